v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
vcomp.sch   clocked window comparator on vtune
============================================================} -400 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=en}
C {iopin.sym} -400 90 0 0 {name=p4 lab=ibias}
C {ipin.sym} -400 120 0 0 {name=p5 lab=vtune}
C {ipin.sym} -400 150 0 0 {name=p6 lab=ref_clk}
C {opin.sym} -400 180 0 0 {name=p7 lab=hi}
C {opin.sym} -400 210 0 0 {name=p8 lab=lo}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RT0
w=1u
l=111.9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l10 sig_type=std_logic lab=vth_hi}
T {29 k} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=RT1
w=1u
l=162.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 320 -30 0 0 {name=l11 sig_type=std_logic lab=vth_hi}
C {lab_pin.sym} 320 30 0 0 {name=l12 sig_type=std_logic lab=vth_lo}
T {42 k} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=RT2
w=1u
l=111.6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 640 -30 0 0 {name=l13 sig_type=std_logic lab=vth_lo}
C {lab_pin.sym} 640 30 0 0 {name=l14 sig_type=std_logic lab=vt_low}
T {29 k less the switch} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=ME0
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -30 0 0 {name=l15 sig_type=std_logic lab=vt_low}
C {lab_pin.sym} 940 0 0 0 {name=l16 sig_type=std_logic lab=en}
C {lab_pin.sym} 980 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=vss}
T {wide, so the lower tap moves under 1 mV} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=ME1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 0 {name=l19 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 260 0 0 {name=l20 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 290 0 0 {name=l21 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 260 0 0 {name=l22 sig_type=std_logic lab=vss}
T {opens the bias input when parked} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=MB0
l=1u
w=5u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 230 0 0 {name=l23 sig_type=std_logic lab=nb}
C {lab_pin.sym} 300 260 0 0 {name=l24 sig_type=std_logic lab=nb}
C {lab_pin.sym} 340 290 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 260 0 0 {name=l26 sig_type=std_logic lab=vss}
T {50 uA from bias, 10 uA a finger} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=MB1
l=1u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 230 0 0 {name=l27 sig_type=std_logic lab=tail_hi}
C {lab_pin.sym} 620 260 0 0 {name=l28 sig_type=std_logic lab=nb}
C {lab_pin.sym} 660 290 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 260 0 0 {name=l30 sig_type=std_logic lab=vss}
T {20 uA tail} 680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=MB2
l=1u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 230 0 0 {name=l31 sig_type=std_logic lab=pb}
C {lab_pin.sym} 940 260 0 0 {name=l32 sig_type=std_logic lab=nb}
C {lab_pin.sym} 980 290 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 260 0 0 {name=l34 sig_type=std_logic lab=vss}
T {20 uA for the PMOS tail} 1000 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 260 0 0 {name=MB3
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 290 0 0 {name=l35 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1260 260 0 0 {name=l36 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1300 230 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 260 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {diode of the PMOS tail mirror} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=MB4
l=1u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 290 0 0 {name=l39 sig_type=std_logic lab=tail_lo}
C {lab_pin.sym} 1580 260 0 0 {name=l40 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1620 230 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 260 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {20 uA tail} 1640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MH0
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 0 {name=l43 sig_type=std_logic lab=ah}
C {lab_pin.sym} -20 520 0 0 {name=l44 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 20 550 0 0 {name=l45 sig_type=std_logic lab=tail_hi}
C {lab_pin.sym} 20 520 0 0 {name=l46 sig_type=std_logic lab=vss}
T {W/L of 1 keeps the pair saturated at 0.85 V, 4 um2 for offset} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=MH1
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 490 0 0 {name=l47 sig_type=std_logic lab=oh}
C {lab_pin.sym} 300 520 0 0 {name=l48 sig_type=std_logic lab=vth_hi}
C {lab_pin.sym} 340 550 0 0 {name=l49 sig_type=std_logic lab=tail_hi}
C {lab_pin.sym} 340 520 0 0 {name=l50 sig_type=std_logic lab=vss}
T {matches MH0} 360 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 520 0 0 {name=MH2
l=1u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 550 0 0 {name=l51 sig_type=std_logic lab=ah}
C {lab_pin.sym} 620 520 0 0 {name=l52 sig_type=std_logic lab=ah}
C {lab_pin.sym} 660 490 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 520 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {wide, so the output sits near 0.7 V, L 1u for offset} 680 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=MH3
l=1u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 550 0 0 {name=l55 sig_type=std_logic lab=oh}
C {lab_pin.sym} 940 520 0 0 {name=l56 sig_type=std_logic lab=ah}
C {lab_pin.sym} 980 490 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 520 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {matches MH2} 1000 560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1280 520 0 0 {name=xh0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1240 520 0 0 {name=l59 sig_type=std_logic lab=oh}
C {lab_pin.sym} 1320 520 0 0 {name=l60 sig_type=std_logic lab=oh_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1600 520 0 0 {name=xh1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1560 520 0 0 {name=l61 sig_type=std_logic lab=oh_n}
C {lab_pin.sym} 1640 520 0 0 {name=l62 sig_type=std_logic lab=dh}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=ML0
l=1u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 810 0 0 {name=l63 sig_type=std_logic lab=al}
C {lab_pin.sym} -20 780 0 0 {name=l64 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 20 750 0 0 {name=l65 sig_type=std_logic lab=tail_lo}
C {lab_pin.sym} 20 780 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {wide pair in weak inversion near 0.35 V, 16 um2 for offset} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 780 0 0 {name=ML1
l=1u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 810 0 0 {name=l67 sig_type=std_logic lab=ol}
C {lab_pin.sym} 300 780 0 0 {name=l68 sig_type=std_logic lab=vth_lo}
C {lab_pin.sym} 340 750 0 0 {name=l69 sig_type=std_logic lab=tail_lo}
C {lab_pin.sym} 340 780 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {matches ML0} 360 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 780 0 0 {name=ML2
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 750 0 0 {name=l71 sig_type=std_logic lab=al}
C {lab_pin.sym} 620 780 0 0 {name=l72 sig_type=std_logic lab=al}
C {lab_pin.sym} 660 810 0 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 780 0 0 {name=l74 sig_type=std_logic lab=vss}
T {loads hold the pair drain near 0.5 V, 4 um2 for offset} 680 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 780 0 0 {name=ML3
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 750 0 0 {name=l75 sig_type=std_logic lab=ol}
C {lab_pin.sym} 940 780 0 0 {name=l76 sig_type=std_logic lab=al}
C {lab_pin.sym} 980 810 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 780 0 0 {name=l78 sig_type=std_logic lab=vss}
T {matches ML2} 1000 820 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1280 780 0 0 {name=xl0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1240 780 0 0 {name=l79 sig_type=std_logic lab=ol}
C {lab_pin.sym} 1320 780 0 0 {name=l80 sig_type=std_logic lab=dl}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 1040 0 0 {name=xfh VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -90 1020 0 0 {name=l81 sig_type=std_logic lab=ref_clk}
C {lab_pin.sym} -90 1040 0 0 {name=l82 sig_type=std_logic lab=dh}
C {lab_pin.sym} -90 1060 0 0 {name=l83 sig_type=std_logic lab=en}
C {lab_pin.sym} 90 1020 0 0 {name=l84 sig_type=std_logic lab=hi}
C {lab_pin.sym} 90 1040 0 0 {name=l85 sig_type=std_logic lab=hi_n}
T {en low clears both flags} -40 1080 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 320 1040 0 0 {name=xfl VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 230 1020 0 0 {name=l86 sig_type=std_logic lab=ref_clk}
C {lab_pin.sym} 230 1040 0 0 {name=l87 sig_type=std_logic lab=dl}
C {lab_pin.sym} 230 1060 0 0 {name=l88 sig_type=std_logic lab=en}
C {lab_pin.sym} 410 1020 0 0 {name=l89 sig_type=std_logic lab=lo}
C {lab_pin.sym} 410 1040 0 0 {name=l90 sig_type=std_logic lab=lo_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1300 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 1300 0 0 {name=l91 sig_type=std_logic lab=en}
C {lab_pin.sym} 40 1300 0 0 {name=l92 sig_type=std_logic lab=en_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1300 0 0 {name=MP0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 1270 0 0 {name=l93 sig_type=std_logic lab=nb}
C {lab_pin.sym} 300 1300 0 0 {name=l94 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 340 1330 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1300 0 0 {name=l96 sig_type=std_logic lab=vss}
T {minimum, static} 360 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1300 0 0 {name=MP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 1330 0 0 {name=l97 sig_type=std_logic lab=pb}
C {lab_pin.sym} 620 1300 0 0 {name=l98 sig_type=std_logic lab=en}
C {lab_pin.sym} 660 1270 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1300 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {minimum, static} 680 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 1300 0 0 {name=CW0 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 960 1270 0 0 {name=l101 sig_type=std_logic lab=hi}
C {lab_pin.sym} 960 1330 0 0 {name=l102 sig_type=std_logic lab=vss}
T {wire to the logic} 980 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1300 0 0 {name=CW1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 0 {name=l103 sig_type=std_logic lab=lo}
C {lab_pin.sym} 1280 1330 0 0 {name=l104 sig_type=std_logic lab=vss}
