v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias.sch   beta multiplier and swing-holding CML currents
============================================================} -400 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=en}
C {opin.sym} -400 90 0 0 {name=p4 lab=ib_vco}
C {opin.sym} -400 120 0 0 {name=p5 lab=ib_vbuf}
C {opin.sym} -400 150 0 0 {name=p6 lab=ib_div1}
C {opin.sym} -400 180 0 0 {name=p7 lab=ib_div2}
C {opin.sym} -400 210 0 0 {name=p8 lab=ib_div3}
C {opin.sym} -400 240 0 0 {name=p9 lab=ib_div4}
C {opin.sym} -400 270 0 0 {name=p10 lab=ib_retime}
C {opin.sym} -400 300 0 0 {name=p11 lab=ib_outbuf}
C {opin.sym} -400 330 0 0 {name=p12 lab=ib_dcc}
C {opin.sym} -400 360 0 0 {name=p13 lab=ib_vcomp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l17 sig_type=std_logic lab=vss}
T {unit device of the multiplier, L 2u for matching} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN2
l=2u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 280 0 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 30 0 0 {name=l20 sig_type=std_logic lab=vres}
C {lab_pin.sym} 320 0 0 0 {name=l21 sig_type=std_logic lab=vss}
T {K = 4 against MN1, same finger} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1
w=1u
l=72u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -30 0 0 {name=l22 sig_type=std_logic lab=vres}
C {lab_pin.sym} 600 30 0 0 {name=l23 sig_type=std_logic lab=vss}
T {18.7 k, sets the core to 5 uA at tt} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP1
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 30 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 880 0 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 -30 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {5 uA unit mirror, core kept small for the power budget} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP2
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 30 0 0 {name=l28 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1180 0 0 0 {name=l29 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 -30 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l31 sig_type=std_logic lab=vdd}
T {diode of the PMOS mirror} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 260 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 260 0 0 {name=l32 sig_type=std_logic lab=en}
C {lab_pin.sym} 40 260 0 0 {name=l33 sig_type=std_logic lab=en_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=MS1
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 290 0 0 {name=l34 sig_type=std_logic lab=vsu}
C {lab_pin.sym} 280 260 0 0 {name=l35 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 320 230 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 260 0 0 {name=l37 sig_type=std_logic lab=vdd}
T {weak pull-up, under 1 uA} 340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 260 0 0 {name=MS2
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 230 0 0 {name=l38 sig_type=std_logic lab=vsu}
C {lab_pin.sym} 580 260 0 0 {name=l39 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 290 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 260 0 0 {name=l41 sig_type=std_logic lab=vss}
T {releases start-up once vbn rises} 640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=MS3
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 230 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 880 260 0 0 {name=l43 sig_type=std_logic lab=vsu}
C {lab_pin.sym} 920 290 0 0 {name=l44 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 920 260 0 0 {name=l45 sig_type=std_logic lab=vss}
T {injects current while the core is off} 940 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MS4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 230 0 0 {name=l46 sig_type=std_logic lab=vsu}
C {lab_pin.sym} 1180 260 0 0 {name=l47 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1220 290 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 260 0 0 {name=l49 sig_type=std_logic lab=vss}
T {holds start-up off when disabled} 1240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 260 0 0 {name=ME1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 290 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1480 260 0 0 {name=l51 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 230 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 260 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {en low turns every PMOS off} 1540 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=ME2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 520 0 0 {name=l55 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 20 550 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l57 sig_type=std_logic lab=vss}
T {en low discharges vbn} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=MO0
l=1u
w=10u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 810 0 0 {name=l58 sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} -20 780 0 0 {name=l59 sig_type=std_logic lab=vq}
C {lab_pin.sym} 20 750 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l61 sig_type=std_logic lab=vdd}
T {5 x MQ for 50 uA at tt, tank and vbuf} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 780 0 0 {name=MO1
l=1u
w=10u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 810 0 0 {name=l62 sig_type=std_logic lab=ib_vbuf}
C {lab_pin.sym} 280 780 0 0 {name=l63 sig_type=std_logic lab=vq}
C {lab_pin.sym} 320 750 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 780 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 780 0 0 {name=MO2
l=1u
w=12u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 810 0 0 {name=l66 sig_type=std_logic lab=ib_div1}
C {lab_pin.sym} 580 780 0 0 {name=l67 sig_type=std_logic lab=vq}
C {lab_pin.sym} 620 750 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 780 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 780 0 0 {name=MO3
l=1u
w=12u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 810 0 0 {name=l70 sig_type=std_logic lab=ib_div2}
C {lab_pin.sym} 880 780 0 0 {name=l71 sig_type=std_logic lab=vq}
C {lab_pin.sym} 920 750 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 780 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=MO4
l=1u
w=12u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 810 0 0 {name=l74 sig_type=std_logic lab=ib_div3}
C {lab_pin.sym} 1180 780 0 0 {name=l75 sig_type=std_logic lab=vq}
C {lab_pin.sym} 1220 750 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 780 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 780 0 0 {name=MO5
l=1u
w=12u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 810 0 0 {name=l78 sig_type=std_logic lab=ib_div4}
C {lab_pin.sym} 1480 780 0 0 {name=l79 sig_type=std_logic lab=vq}
C {lab_pin.sym} 1520 750 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 780 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MO6
l=1u
w=12u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 0 {name=l82 sig_type=std_logic lab=ib_retime}
C {lab_pin.sym} -20 1040 0 0 {name=l83 sig_type=std_logic lab=vq}
C {lab_pin.sym} 20 1010 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1040 0 0 {name=l85 sig_type=std_logic lab=vdd}
T {6 x MQ for 60 uA at tt, so the dividers keep 51 uA at slow} 640 820 0 0 0.2 0.2 {}
T {10 x MP1 for 50 uA, beta-multiplier outputs from here} 340 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1040 0 0 {name=MO7
l=1u
w=10u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1070 0 0 {name=l86 sig_type=std_logic lab=ib_outbuf}
C {lab_pin.sym} 280 1040 0 0 {name=l87 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 1010 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1040 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1040 0 0 {name=MO8
l=1u
w=10u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1070 0 0 {name=l90 sig_type=std_logic lab=ib_dcc}
C {lab_pin.sym} 580 1040 0 0 {name=l91 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 1010 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1040 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1040 0 0 {name=MO9
l=1u
w=10u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 1070 0 0 {name=l94 sig_type=std_logic lab=ib_vcomp}
C {lab_pin.sym} 880 1040 0 0 {name=l95 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 1010 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1040 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=CW0 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l98 sig_type=std_logic lab=ib_vco}
C {lab_pin.sym} 0 1330 0 0 {name=l99 sig_type=std_logic lab=vss}
T {wire to consumer} 20 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1300 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 1270 0 0 {name=l100 sig_type=std_logic lab=ib_vbuf}
C {lab_pin.sym} 300 1330 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1300 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 1270 0 0 {name=l102 sig_type=std_logic lab=ib_div1}
C {lab_pin.sym} 600 1330 0 0 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1300 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 1270 0 0 {name=l104 sig_type=std_logic lab=ib_div2}
C {lab_pin.sym} 900 1330 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1300 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 0 {name=l106 sig_type=std_logic lab=ib_div3}
C {lab_pin.sym} 1200 1330 0 0 {name=l107 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1300 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 1270 0 0 {name=l108 sig_type=std_logic lab=ib_div4}
C {lab_pin.sym} 1500 1330 0 0 {name=l109 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1560 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l110 sig_type=std_logic lab=ib_retime}
C {lab_pin.sym} 0 1590 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1560 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 1530 0 0 {name=l112 sig_type=std_logic lab=ib_outbuf}
C {lab_pin.sym} 300 1590 0 0 {name=l113 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1560 0 0 {name=CW8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 1530 0 0 {name=l114 sig_type=std_logic lab=ib_dcc}
C {lab_pin.sym} 600 1590 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1560 0 0 {name=CW9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 1530 0 0 {name=l116 sig_type=std_logic lab=ib_vcomp}
C {lab_pin.sym} 900 1590 0 0 {name=l117 sig_type=std_logic lab=vss}
T {---- swing reference, vdd / 4 over rppd ----} -20 1710 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=RA
w=1u
l=216u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1790 0 0 {name=l1001 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1850 0 0 {name=l1002 sig_type=std_logic lab=vset}
T {3 x RB, so vset is vdd / 4} 40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1820 0 0 {name=RB
w=1u
l=72u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 1790 0 0 {name=l1003 sig_type=std_logic lab=vset}
C {lab_pin.sym} 300 1850 0 0 {name=l1004 sig_type=std_logic lab=rb_low}
T {19 k} 340 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1820 0 0 {name=MEA
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 1790 0 0 {name=l1005 sig_type=std_logic lab=rb_low}
C {lab_pin.sym} 580 1820 0 0 {name=l1006 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 1850 0 0 {name=l1007 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1820 0 0 {name=l1008 sig_type=std_logic lab=vss}
T {no divider current when off} 640 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1820 0 0 {name=MAT
l=1u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 1850 0 0 {name=l1009 sig_type=std_logic lab=atail}
C {lab_pin.sym} 880 1820 0 0 {name=l1010 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 1790 0 0 {name=l1011 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1820 0 0 {name=l1012 sig_type=std_logic lab=vdd}
T {10 uA amplifier tail from the core} 940 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1820 0 0 {name=MI0
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1850 0 0 {name=l1013 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1180 1820 0 0 {name=l1014 sig_type=std_logic lab=vset}
C {lab_pin.sym} 1220 1790 0 0 {name=l1015 sig_type=std_logic lab=atail}
C {lab_pin.sym} 1220 1820 0 0 {name=l1016 sig_type=std_logic lab=vdd}
T {PMOS pair, inputs near 0.3 V} 1240 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1820 0 0 {name=MI1
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1850 0 0 {name=l1017 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1480 1820 0 0 {name=l1018 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1520 1790 0 0 {name=l1019 sig_type=std_logic lab=atail}
C {lab_pin.sym} 1520 1820 0 0 {name=l1020 sig_type=std_logic lab=vdd}
T {matches MI0} 1540 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=ML0
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2050 0 0 {name=l1021 sig_type=std_logic lab=oa}
C {lab_pin.sym} -20 2080 0 0 {name=l1022 sig_type=std_logic lab=oa}
C {lab_pin.sym} 20 2110 0 0 {name=l1023 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2080 0 0 {name=l1024 sig_type=std_logic lab=vss}
T {long loads for a small offset} 40 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2080 0 0 {name=ML1
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 2050 0 0 {name=l1025 sig_type=std_logic lab=vg}
C {lab_pin.sym} 280 2080 0 0 {name=l1026 sig_type=std_logic lab=oa}
C {lab_pin.sym} 320 2110 0 0 {name=l1027 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2080 0 0 {name=l1028 sig_type=std_logic lab=vss}
T {matches ML0} 340 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2080 0 0 {name=CC
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 2050 0 0 {name=l1029 sig_type=std_logic lab=vg}
C {lab_pin.sym} 600 2110 0 0 {name=l1030 sig_type=std_logic lab=vss}
T {0.6 pF dominant pole of the loop} 640 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2080 0 0 {name=MF
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 2050 0 0 {name=l1031 sig_type=std_logic lab=vq}
C {lab_pin.sym} 880 2080 0 0 {name=l1032 sig_type=std_logic lab=vg}
C {lab_pin.sym} 920 2110 0 0 {name=l1033 sig_type=std_logic lab=vr}
C {lab_pin.sym} 920 2080 0 0 {name=l1034 sig_type=std_logic lab=vss}
T {follower, drain left 0.2 V at ss} 940 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2080 0 0 {name=RS
w=1u
l=118u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 2050 0 0 {name=l1035 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1200 2110 0 0 {name=l1036 sig_type=std_logic lab=vss}
T {30 k, 10 uA at tt, same rppd as the CML loads} 1240 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2080 0 0 {name=MQ
l=1u
w=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 2110 0 0 {name=l1037 sig_type=std_logic lab=vq}
C {lab_pin.sym} 1480 2080 0 0 {name=l1038 sig_type=std_logic lab=vq}
C {lab_pin.sym} 1520 2050 0 0 {name=l1039 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 2080 0 0 {name=l1040 sig_type=std_logic lab=vdd}
T {diode of the 1:5 output mirror} 1540 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MEQ
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2370 0 0 {name=l1041 sig_type=std_logic lab=vq}
C {lab_pin.sym} -20 2340 0 0 {name=l1042 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 2310 0 0 {name=l1043 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2340 0 0 {name=l1044 sig_type=std_logic lab=vdd}
T {en low turns the CML outputs off} 40 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2340 0 0 {name=MEG
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 2310 0 0 {name=l1045 sig_type=std_logic lab=vg}
C {lab_pin.sym} 280 2340 0 0 {name=l1046 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 320 2370 0 0 {name=l1047 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2340 0 0 {name=l1048 sig_type=std_logic lab=vss}
T {en low grounds the follower gate} 340 2380 0 0 0.2 0.2 {}
