v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {************************************************************************
div23_first.sch  first 2/3 cell of the divider, 3 GHz
************************************************************************} -600 -900 0 0 0.5 0.5 {}
C {iopin.sym} -600 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -670 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -640 0 0 {name=p3 lab=ibias}
C {ipin.sym} -600 -610 0 0 {name=p4 lab=clk_p}
C {ipin.sym} -600 -580 0 0 {name=p5 lab=clk_n}
C {ipin.sym} -600 -550 0 0 {name=p6 lab=p}
C {ipin.sym} -600 -520 0 0 {name=p7 lab=modin_p}
C {ipin.sym} -600 -490 0 0 {name=p8 lab=modin_n}
C {opin.sym} -600 -460 0 0 {name=p9 lab=out_p}
C {opin.sym} -600 -430 0 0 {name=p10 lab=out_n}
C {opin.sym} -600 -400 0 0 {name=p11 lab=modout_p}
C {opin.sym} -600 -370 0 0 {name=p12 lab=modout_n}
T {Bias and reference} -60 -510 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M1 l=0.5u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -370 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=vss}
T {diode for 50 uA, one 4.2u finger, tails at 1.19 times} 30 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 -400 0 0 {name=R1 w=1u l=14.32u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -430 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -370 0 0 {name=l6 sig_type=std_logic lab=vref}
T {3780 ohm, vref 0.27 V below vdd at 71 uA} 290 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -400 0 0 {name=M2 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -430 0 0 {name=l7 sig_type=std_logic lab=vref}
C {lab_pin.sym} 500 -400 0 0 {name=l8 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 540 -370 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 -400 0 0 {name=l10 sig_type=std_logic lab=vss}
T {an eighth of a tail, vref at mid swing} 550 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 -400 0 0 {name=C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 780 -430 0 0 {name=l11 sig_type=std_logic lab=vref}
C {lab_pin.sym} 780 -370 0 0 {name=l12 sig_type=std_logic lab=vss}
T {holds vref against gate kickback} 810 -460 0 0 0.2 0.2 {}
T {Clock amplifier} 2340 290 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2400 400 0 0 {name=R2 w=2u l=1.93u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 370 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2400 430 0 0 {name=l14 sig_type=std_logic lab=ck_p}
T {289 ohm for 0.66 V swing} 2430 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2660 400 0 0 {name=R3 w=2u l=1.93u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2660 370 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2660 430 0 0 {name=l16 sig_type=std_logic lab=ck_n}
T {289 ohm for 0.66 V swing} 2690 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 400 0 0 {name=M3 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 370 0 0 {name=l17 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 2900 400 0 0 {name=l18 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 2940 430 0 0 {name=l19 sig_type=std_logic lab=ck_tl}
C {lab_pin.sym} 2940 400 0 0 {name=l20 sig_type=std_logic lab=vss}
T {steers on the 0.35 V minimum clock} 2950 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 400 0 0 {name=M4 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3200 370 0 0 {name=l21 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 3160 400 0 0 {name=l22 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 3200 430 0 0 {name=l23 sig_type=std_logic lab=ck_tl}
C {lab_pin.sym} 3200 400 0 0 {name=l24 sig_type=std_logic lab=vss}
T {steers on the 0.35 V minimum clock} 3210 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=M5 l=0.5u w=192u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l25 sig_type=std_logic lab=ck_tl}
C {lab_pin.sym} 2380 600 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2420 630 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l28 sig_type=std_logic lab=vss}
T {32 fingers of 6u, 1.43 diodes each} 2430 540 0 0 0.2 0.2 {}
T {p to CML} 1140 -510 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 0 {name=l37 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1180 -400 0 0 {name=l38 sig_type=std_logic lab=p}
C {lab_pin.sym} 1220 -430 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -400 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {small, p settles once a cycle} 1230 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -400 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -430 0 0 {name=l41 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1440 -400 0 0 {name=l42 sig_type=std_logic lab=p}
C {lab_pin.sym} 1480 -370 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -400 0 0 {name=l44 sig_type=std_logic lab=vss}
T {small, p settles once a cycle} 1490 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1720 -400 0 0 {name=R4 w=1u l=34.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1720 -430 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -370 0 0 {name=l46 sig_type=std_logic lab=p_n}
T {9000 ohm, 0.64 V at 71 uA} 1750 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1980 -400 0 0 {name=R5 w=1u l=34.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1980 -430 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 -370 0 0 {name=l48 sig_type=std_logic lab=p_p}
T {9000 ohm, 0.64 V at 71 uA} 2010 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l49 sig_type=std_logic lab=p_n}
C {lab_pin.sym} 1180 -200 0 0 {name=l50 sig_type=std_logic lab=p}
C {lab_pin.sym} 1220 -170 0 0 {name=l51 sig_type=std_logic lab=ps_tl}
C {lab_pin.sym} 1220 -200 0 0 {name=l52 sig_type=std_logic lab=vss}
T {full CMOS drive, so a small pair} 1230 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -230 0 0 {name=l53 sig_type=std_logic lab=p_p}
C {lab_pin.sym} 1440 -200 0 0 {name=l54 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1480 -170 0 0 {name=l55 sig_type=std_logic lab=ps_tl}
C {lab_pin.sym} 1480 -200 0 0 {name=l56 sig_type=std_logic lab=vss}
T {full CMOS drive, so a small pair} 1490 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -200 0 0 {name=M10 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 -230 0 0 {name=l57 sig_type=std_logic lab=ps_tl}
C {lab_pin.sym} 1700 -200 0 0 {name=l58 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1740 -170 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1740 -200 0 0 {name=l60 sig_type=std_logic lab=vss}
T {p settles once a cycle, so 71 uA} 1750 -260 0 0 0.2 0.2 {}
T {Prescaler flop} -60 290 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R6 w=1u l=3.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 430 0 0 {name=l62 sig_type=std_logic lab=fm_n}
T {945 ohm, 0.54 V at 571 uA} 30 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 400 0 0 {name=R7 w=1u l=3.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 370 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 430 0 0 {name=l64 sig_type=std_logic lab=fm_p}
T {945 ohm, 0.54 V at 571 uA} 290 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 400 0 0 {name=M11 l=0.13u w=14.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 370 0 0 {name=l65 sig_type=std_logic lab=fm_n}
C {lab_pin.sym} 500 400 0 0 {name=l66 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 540 430 0 0 {name=l67 sig_type=std_logic lab=fm_sa}
C {lab_pin.sym} 540 400 0 0 {name=l68 sig_type=std_logic lab=vss}
T {as a latch input, 0.19 V from vref steers it} 550 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 400 0 0 {name=M12 l=0.13u w=14.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l69 sig_type=std_logic lab=fm_n}
C {lab_pin.sym} 760 400 0 0 {name=l70 sig_type=std_logic lab=y_p}
C {lab_pin.sym} 800 430 0 0 {name=l71 sig_type=std_logic lab=fm_sa}
C {lab_pin.sym} 800 400 0 0 {name=l72 sig_type=std_logic lab=vss}
T {as a latch input, 0.19 V from vref steers it} 810 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M13 l=0.13u w=14.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 sig_type=std_logic lab=fm_p}
C {lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 630 0 0 {name=l75 sig_type=std_logic lab=fm_sa}
C {lab_pin.sym} 20 600 0 0 {name=l76 sig_type=std_logic lab=vss}
T {matches one gate input} 30 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 600 0 0 {name=M14 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l77 sig_type=std_logic lab=fm_p}
C {lab_pin.sym} 240 600 0 0 {name=l78 sig_type=std_logic lab=fm_n}
C {lab_pin.sym} 280 630 0 0 {name=l79 sig_type=std_logic lab=fm_ho}
C {lab_pin.sym} 280 600 0 0 {name=l80 sig_type=std_logic lab=vss}
T {loop gain near 3 in hold} 290 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 600 0 0 {name=M15 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l81 sig_type=std_logic lab=fm_n}
C {lab_pin.sym} 500 600 0 0 {name=l82 sig_type=std_logic lab=fm_p}
C {lab_pin.sym} 540 630 0 0 {name=l83 sig_type=std_logic lab=fm_ho}
C {lab_pin.sym} 540 600 0 0 {name=l84 sig_type=std_logic lab=vss}
T {loop gain near 3 in hold} 550 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 600 0 0 {name=M16 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l85 sig_type=std_logic lab=fm_sa}
C {lab_pin.sym} 760 600 0 0 {name=l86 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 800 630 0 0 {name=l87 sig_type=std_logic lab=fm_tl}
C {lab_pin.sym} 800 600 0 0 {name=l88 sig_type=std_logic lab=vss}
T {triode switch, narrowed to lighten ck} 810 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M17 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l89 sig_type=std_logic lab=fm_ho}
C {lab_pin.sym} -20 800 0 0 {name=l90 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 20 830 0 0 {name=l91 sig_type=std_logic lab=fm_tl}
C {lab_pin.sym} 20 800 0 0 {name=l92 sig_type=std_logic lab=vss}
T {triode switch, narrowed to lighten ck} 30 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 800 0 0 {name=M18 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l93 sig_type=std_logic lab=fm_tl}
C {lab_pin.sym} 240 800 0 0 {name=l94 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 830 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 800 0 0 {name=l96 sig_type=std_logic lab=vss}
T {8 fingers of 6u, 1.43 diodes each} 290 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R8 w=1u l=2.13u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 430 0 0 {name=l98 sig_type=std_logic lab=out_p}
T {630 ohm, 0.54 V at 857 uA} 1230 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 400 0 0 {name=R9 w=1u l=2.13u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 370 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 430 0 0 {name=l100 sig_type=std_logic lab=out_n}
T {630 ohm, 0.54 V at 857 uA} 1490 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 400 0 0 {name=M19 l=0.13u w=21.6u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 370 0 0 {name=l101 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1700 400 0 0 {name=l102 sig_type=std_logic lab=fm_p}
C {lab_pin.sym} 1740 430 0 0 {name=l103 sig_type=std_logic lab=fs_sa}
C {lab_pin.sym} 1740 400 0 0 {name=l104 sig_type=std_logic lab=vss}
T {about 0.65 V Vgs at the full tail} 1750 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 400 0 0 {name=M20 l=0.13u w=21.6u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l105 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1960 400 0 0 {name=l106 sig_type=std_logic lab=fm_n}
C {lab_pin.sym} 2000 430 0 0 {name=l107 sig_type=std_logic lab=fs_sa}
C {lab_pin.sym} 2000 400 0 0 {name=l108 sig_type=std_logic lab=vss}
T {about 0.65 V Vgs at the full tail} 2010 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M21 l=0.13u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l109 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1180 600 0 0 {name=l110 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1220 630 0 0 {name=l111 sig_type=std_logic lab=fs_ho}
C {lab_pin.sym} 1220 600 0 0 {name=l112 sig_type=std_logic lab=vss}
T {loop gain near 3 in hold} 1230 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 600 0 0 {name=M22 l=0.13u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 570 0 0 {name=l113 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1440 600 0 0 {name=l114 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1480 630 0 0 {name=l115 sig_type=std_logic lab=fs_ho}
C {lab_pin.sym} 1480 600 0 0 {name=l116 sig_type=std_logic lab=vss}
T {loop gain near 3 in hold} 1490 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 600 0 0 {name=M23 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 570 0 0 {name=l117 sig_type=std_logic lab=fs_sa}
C {lab_pin.sym} 1700 600 0 0 {name=l118 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 1740 630 0 0 {name=l119 sig_type=std_logic lab=fs_tl}
C {lab_pin.sym} 1740 600 0 0 {name=l120 sig_type=std_logic lab=vss}
T {triode switch, narrowed to lighten ck} 1750 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 600 0 0 {name=M24 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l121 sig_type=std_logic lab=fs_ho}
C {lab_pin.sym} 1960 600 0 0 {name=l122 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 2000 630 0 0 {name=l123 sig_type=std_logic lab=fs_tl}
C {lab_pin.sym} 2000 600 0 0 {name=l124 sig_type=std_logic lab=vss}
T {triode switch, narrowed to lighten ck} 2010 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M25 l=0.5u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l125 sig_type=std_logic lab=fs_tl}
C {lab_pin.sym} 1180 800 0 0 {name=l126 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 830 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l128 sig_type=std_logic lab=vss}
T {12 fingers of 6u, 1.43 diodes each} 1230 740 0 0 0.2 0.2 {}
T {Modulus flop} -60 1290 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=R10 w=1u l=2.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1430 0 0 {name=l130 sig_type=std_logic lab=mm_p}
T {790 ohm, 0.45 V at 571 uA} 30 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1400 0 0 {name=R11 w=1u l=2.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 1370 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 1430 0 0 {name=l132 sig_type=std_logic lab=mm_n}
T {790 ohm, 0.45 V at 571 uA} 290 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=M26 l=0.13u w=14.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 0 {name=l133 sig_type=std_logic lab=mm_p}
C {lab_pin.sym} 500 1400 0 0 {name=l134 sig_type=std_logic lab=modin_n}
C {lab_pin.sym} 540 1430 0 0 {name=l135 sig_type=std_logic lab=mm_sa}
C {lab_pin.sym} 540 1400 0 0 {name=l136 sig_type=std_logic lab=vss}
T {as a latch input, 0.19 V from vref steers it} 550 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1400 0 0 {name=M27 l=0.13u w=14.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 0 {name=l137 sig_type=std_logic lab=mm_p}
C {lab_pin.sym} 760 1400 0 0 {name=l138 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 800 1430 0 0 {name=l139 sig_type=std_logic lab=mm_sa}
C {lab_pin.sym} 800 1400 0 0 {name=l140 sig_type=std_logic lab=vss}
T {as a latch input, 0.19 V from vref steers it} 810 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=M28 l=0.13u w=14.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l141 sig_type=std_logic lab=mm_n}
C {lab_pin.sym} -20 1600 0 0 {name=l142 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 1630 0 0 {name=l143 sig_type=std_logic lab=mm_sa}
C {lab_pin.sym} 20 1600 0 0 {name=l144 sig_type=std_logic lab=vss}
T {matches one gate input} 30 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1600 0 0 {name=M29 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 0 {name=l145 sig_type=std_logic lab=mm_n}
C {lab_pin.sym} 240 1600 0 0 {name=l146 sig_type=std_logic lab=mm_p}
C {lab_pin.sym} 280 1630 0 0 {name=l147 sig_type=std_logic lab=mm_ho}
C {lab_pin.sym} 280 1600 0 0 {name=l148 sig_type=std_logic lab=vss}
T {loop gain near 3 in hold} 290 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1600 0 0 {name=M30 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 0 {name=l149 sig_type=std_logic lab=mm_p}
C {lab_pin.sym} 500 1600 0 0 {name=l150 sig_type=std_logic lab=mm_n}
C {lab_pin.sym} 540 1630 0 0 {name=l151 sig_type=std_logic lab=mm_ho}
C {lab_pin.sym} 540 1600 0 0 {name=l152 sig_type=std_logic lab=vss}
T {loop gain near 3 in hold} 550 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1600 0 0 {name=M31 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 0 {name=l153 sig_type=std_logic lab=mm_sa}
C {lab_pin.sym} 760 1600 0 0 {name=l154 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 800 1630 0 0 {name=l155 sig_type=std_logic lab=mm_tl}
C {lab_pin.sym} 800 1600 0 0 {name=l156 sig_type=std_logic lab=vss}
T {triode switch, narrowed to lighten ck} 810 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M32 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l157 sig_type=std_logic lab=mm_ho}
C {lab_pin.sym} -20 1800 0 0 {name=l158 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 20 1830 0 0 {name=l159 sig_type=std_logic lab=mm_tl}
C {lab_pin.sym} 20 1800 0 0 {name=l160 sig_type=std_logic lab=vss}
T {triode switch, narrowed to lighten ck} 30 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1800 0 0 {name=M33 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1770 0 0 {name=l161 sig_type=std_logic lab=mm_tl}
C {lab_pin.sym} 240 1800 0 0 {name=l162 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 1830 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1800 0 0 {name=l164 sig_type=std_logic lab=vss}
T {8 fingers of 6u, 1.43 diodes each} 290 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1400 0 0 {name=R12 w=1u l=3.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1370 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 1430 0 0 {name=l166 sig_type=std_logic lab=modout_p}
T {945 ohm, 0.54 V at 571 uA} 1230 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1460 1400 0 0 {name=R13 w=1u l=3.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1460 1370 0 0 {name=l167 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 1430 0 0 {name=l168 sig_type=std_logic lab=modout_n}
T {945 ohm, 0.54 V at 571 uA} 1490 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 1400 0 0 {name=M34 l=0.13u w=14.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 1370 0 0 {name=l169 sig_type=std_logic lab=modout_n}
C {lab_pin.sym} 1700 1400 0 0 {name=l170 sig_type=std_logic lab=mm_p}
C {lab_pin.sym} 1740 1430 0 0 {name=l171 sig_type=std_logic lab=ms_sa}
C {lab_pin.sym} 1740 1400 0 0 {name=l172 sig_type=std_logic lab=vss}
T {about 0.65 V Vgs at the full tail} 1750 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1400 0 0 {name=M35 l=0.13u w=14.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 1370 0 0 {name=l173 sig_type=std_logic lab=modout_p}
C {lab_pin.sym} 1960 1400 0 0 {name=l174 sig_type=std_logic lab=mm_n}
C {lab_pin.sym} 2000 1430 0 0 {name=l175 sig_type=std_logic lab=ms_sa}
C {lab_pin.sym} 2000 1400 0 0 {name=l176 sig_type=std_logic lab=vss}
T {about 0.65 V Vgs at the full tail} 2010 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=M36 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l177 sig_type=std_logic lab=modout_n}
C {lab_pin.sym} 1180 1600 0 0 {name=l178 sig_type=std_logic lab=modout_p}
C {lab_pin.sym} 1220 1630 0 0 {name=l179 sig_type=std_logic lab=ms_ho}
C {lab_pin.sym} 1220 1600 0 0 {name=l180 sig_type=std_logic lab=vss}
T {loop gain near 3 in hold} 1230 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 1600 0 0 {name=M37 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1570 0 0 {name=l181 sig_type=std_logic lab=modout_p}
C {lab_pin.sym} 1440 1600 0 0 {name=l182 sig_type=std_logic lab=modout_n}
C {lab_pin.sym} 1480 1630 0 0 {name=l183 sig_type=std_logic lab=ms_ho}
C {lab_pin.sym} 1480 1600 0 0 {name=l184 sig_type=std_logic lab=vss}
T {loop gain near 3 in hold} 1490 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 1600 0 0 {name=M38 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 1570 0 0 {name=l185 sig_type=std_logic lab=ms_sa}
C {lab_pin.sym} 1700 1600 0 0 {name=l186 sig_type=std_logic lab=ck_p}
C {lab_pin.sym} 1740 1630 0 0 {name=l187 sig_type=std_logic lab=ms_tl}
C {lab_pin.sym} 1740 1600 0 0 {name=l188 sig_type=std_logic lab=vss}
T {triode switch, narrowed to lighten ck} 1750 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1600 0 0 {name=M39 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 1570 0 0 {name=l189 sig_type=std_logic lab=ms_ho}
C {lab_pin.sym} 1960 1600 0 0 {name=l190 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 2000 1630 0 0 {name=l191 sig_type=std_logic lab=ms_tl}
C {lab_pin.sym} 2000 1600 0 0 {name=l192 sig_type=std_logic lab=vss}
T {triode switch, narrowed to lighten ck} 2010 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M40 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l193 sig_type=std_logic lab=ms_tl}
C {lab_pin.sym} 1180 1800 0 0 {name=l194 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 1830 0 0 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1800 0 0 {name=l196 sig_type=std_logic lab=vss}
T {8 fingers of 6u, 1.43 diodes each} 1230 1740 0 0 0.2 0.2 {}
T {Swallow gate} -60 2290 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=R14 w=1u l=7.03u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2430 0 0 {name=l198 sig_type=std_logic lab=y_p}
T {twice a latch load at half current} 30 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 2400 0 0 {name=R15 w=1u l=7.03u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 2370 0 0 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 2430 0 0 {name=l200 sig_type=std_logic lab=y_n}
T {twice a latch load at half current} 290 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2400 0 0 {name=M41 l=0.13u w=7.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2370 0 0 {name=l201 sig_type=std_logic lab=y_p}
C {lab_pin.sym} 500 2400 0 0 {name=l202 sig_type=std_logic lab=modout_n}
C {lab_pin.sym} 540 2430 0 0 {name=l203 sig_type=std_logic lab=y_tl}
C {lab_pin.sym} 540 2400 0 0 {name=l204 sig_type=std_logic lab=vss}
T {half a latch input, as its current} 550 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2400 0 0 {name=M42 l=0.13u w=7.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2370 0 0 {name=l205 sig_type=std_logic lab=y_p}
C {lab_pin.sym} 760 2400 0 0 {name=l206 sig_type=std_logic lab=p_n}
C {lab_pin.sym} 800 2430 0 0 {name=l207 sig_type=std_logic lab=y_tl}
C {lab_pin.sym} 800 2400 0 0 {name=l208 sig_type=std_logic lab=vss}
T {half a latch input, as its current} 810 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=M43 l=0.13u w=7.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l209 sig_type=std_logic lab=y_n}
C {lab_pin.sym} -20 2600 0 0 {name=l210 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 2630 0 0 {name=l211 sig_type=std_logic lab=y_tl}
C {lab_pin.sym} 20 2600 0 0 {name=l212 sig_type=std_logic lab=vss}
T {matches one gate input} 30 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2600 0 0 {name=M44 l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2570 0 0 {name=l213 sig_type=std_logic lab=y_tl}
C {lab_pin.sym} 240 2600 0 0 {name=l214 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 2630 0 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 2600 0 0 {name=l216 sig_type=std_logic lab=vss}
T {half a latch tail} 290 2540 0 0 0.2 0.2 {}
