v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
vco.sch   HBT LC oscillator core, varactors and band bank
============================================================} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=en}
C {ipin.sym} -400 90 0 0 {name=p4 lab=ibias}
C {ipin.sym} -400 120 0 0 {name=p5 lab=vtune}
C {ipin.sym} -400 150 0 0 {name=p6 lab=b0}
C {ipin.sym} -400 180 0 0 {name=p7 lab=b1}
C {ipin.sym} -400 210 0 0 {name=p8 lab=b2}
C {ipin.sym} -400 240 0 0 {name=p9 lab=b3}
C {iopin.sym} -400 270 0 0 {name=p10 lab=tank_p}
C {iopin.sym} -400 300 0 0 {name=p11 lab=tank_n}
T {---- enable and tail ----} -20 -110 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=XEN
VDD=vdd
VSS=vss
prefix=sg13g2_
}
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=en_n}
T {enable inverter, kit cell} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=MOFF
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 -30 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 0 0 0 {name=l4 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 360 30 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {en low grounds the mirror} 380 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=MD
l=0.26u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 -30 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 660 0 0 0 {name=l8 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 700 30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=vss}
T {diode for the 50 uA bias input} 720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 0 0 0 {name=MT
l=0.26u
w=320u
ng=80
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1000 0 0 0 {name=l12 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1040 30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {80 fingers of MD, 4 mA} 1060 40 0 0 0.2 0.2 {}
T {---- base bias ----} -20 190 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RBT
w=2u
l=1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 270 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 330 0 0 {name=l16 sig_type=std_logic lab=vb}
T {165 ohm, vb about 15 mV under vdd} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 300 0 0 {name=RBB
w=0.5u
l=24u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 340 270 0 0 {name=l17 sig_type=std_logic lab=vb}
C {lab_pin.sym} 340 330 0 0 {name=l18 sig_type=std_logic lab=vb_off}
T {12.5 k, 95 uA in the divider} 380 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 300 0 0 {name=MBS
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 270 0 0 {name=l19 sig_type=std_logic lab=vb_off}
C {lab_pin.sym} 660 300 0 0 {name=l20 sig_type=std_logic lab=en}
C {lab_pin.sym} 700 330 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 300 0 0 {name=l22 sig_type=std_logic lab=vss}
T {no divider current when off} 720 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 300 0 0 {name=CBD
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1020 270 0 0 {name=l23 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1020 330 0 0 {name=l24 sig_type=std_logic lab=vss}
T {0.6 pF decoupling} 1060 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 300 0 0 {name=RB1
w=0.5u
l=6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1360 270 0 0 {name=l25 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1360 330 0 0 {name=l26 sig_type=std_logic lab=base_p}
T {3.2 k, small loss on the tank} 1400 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 300 0 0 {name=RB2
w=0.5u
l=6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1700 270 0 0 {name=l27 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1700 330 0 0 {name=l28 sig_type=std_logic lab=base_n}
T {as RB1} 1740 340 0 0 0.2 0.2 {}
T {---- core ----} -20 490 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=4
}
C {lab_pin.sym} 20 570 0 0 {name=l29 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} -20 600 0 0 {name=l30 sig_type=std_logic lab=base_p}
C {lab_pin.sym} 20 630 0 0 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 600 0 0 {name=l32 sig_type=std_logic lab=vss}
T {Nx 4 for 2 mA with the peaks at 4 mA} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 340 600 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=4
}
C {lab_pin.sym} 360 570 0 0 {name=l33 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 320 600 0 0 {name=l34 sig_type=std_logic lab=base_n}
C {lab_pin.sym} 360 630 0 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 360 600 0 0 {name=l36 sig_type=std_logic lab=vss}
T {as Q1} 380 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 600 0 0 {name=CC1
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
C {lab_pin.sym} 680 570 0 0 {name=l37 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 680 630 0 0 {name=l38 sig_type=std_logic lab=base_p}
T {150 fF against the base, limits forward Vbc} 720 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 600 0 0 {name=CC2
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1020 570 0 0 {name=l39 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 1020 630 0 0 {name=l40 sig_type=std_logic lab=base_n}
T {as CC1} 1060 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 600 0 0 {name=CF
model=cap_cmim
w=33.95u
l=33.95u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1360 570 0 0 {name=l41 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 1360 630 0 0 {name=l42 sig_type=std_logic lab=tank_n}
T {fixed tank capacitance, sets band 0 with vbuf's input} 1400 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 600 0 0 {name=CWP
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 1700 570 0 0 {name=l43 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 1700 630 0 0 {name=l44 sig_type=std_logic lab=vss}
T {tank wire to coil and vbuf} 1740 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2040 600 0 0 {name=CWN
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 2040 570 0 0 {name=l45 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 2040 630 0 0 {name=l46 sig_type=std_logic lab=vss}
T {as CWP} 2080 640 0 0 0.2 0.2 {}
T {---- varactors ----} -20 790 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MVP1
l=0.5u
w=40.6u
ng=19
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 930 0 0 {name=l47 sig_type=std_logic lab=vtune}
C {lab_pin.sym} -20 900 0 0 {name=l48 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 20 870 0 0 {name=l49 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 20 900 0 0 {name=l50 sig_type=std_logic lab=vtune}
T {accumulation, steep at low vtune} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 900 0 0 {name=MVP2
l=0.5u
w=40.6u
ng=19
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 360 930 0 0 {name=l51 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 320 900 0 0 {name=l52 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 360 870 0 0 {name=l53 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 360 900 0 0 {name=l54 sig_type=std_logic lab=vtune}
T {as MVP1} 380 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 680 900 0 0 {name=MVN1
l=0.5u
w=15u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
rfmode=1
}
C {lab_pin.sym} 700 870 0 0 {name=l55 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 660 900 0 0 {name=l56 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 700 930 0 0 {name=l57 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 700 900 0 0 {name=l58 sig_type=std_logic lab=vss}
T {inversion, steep at high vtune, evens Kvco} 720 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1020 900 0 0 {name=MVN2
l=0.5u
w=15u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
rfmode=1
}
C {lab_pin.sym} 1040 870 0 0 {name=l59 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1000 900 0 0 {name=l60 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 1040 930 0 0 {name=l61 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1040 900 0 0 {name=l62 sig_type=std_logic lab=vss}
T {as MVN1} 1060 940 0 0 0.2 0.2 {}
T {---- bank bit 0 ----} -20 1090 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1200 0 0 {name=XB0
VDD=vdd
VSS=vss
prefix=sg13g2_
}
C {lab_pin.sym} -40 1200 0 0 {name=l63 sig_type=std_logic lab=b0}
C {lab_pin.sym} 40 1200 0 0 {name=l64 sig_type=std_logic lab=b0_n}
T {bit inverter} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 340 1200 0 0 {name=C0P
model=cap_cmim
w=8.41u
l=8.41u
m=1
spiceprefix=X
}
C {lab_pin.sym} 340 1170 0 0 {name=l65 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 340 1230 0 0 {name=l66 sig_type=std_logic lab=x0p}
T {LSB, 106 fF, the step that the end margins need} 380 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 1200 0 0 {name=C0N
model=cap_cmim
w=8.41u
l=8.41u
m=1
spiceprefix=X
}
C {lab_pin.sym} 680 1170 0 0 {name=l67 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 680 1230 0 0 {name=l68 sig_type=std_logic lab=x0n}
T {as C0P} 720 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1200 0 0 {name=MS0
l=0.13u
w=17.6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 1170 0 0 {name=l69 sig_type=std_logic lab=x0p}
C {lab_pin.sym} 1000 1200 0 0 {name=l70 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1040 1230 0 0 {name=l71 sig_type=std_logic lab=x0n}
C {lab_pin.sym} 1040 1200 0 0 {name=l72 sig_type=std_logic lab=vss}
T {Ron 36 ohm, Q about 30 with C0P} 1060 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 1200 0 0 {name=R0P
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1360 1170 0 0 {name=l73 sig_type=std_logic lab=b0_n}
C {lab_pin.sym} 1360 1230 0 0 {name=l74 sig_type=std_logic lab=x0p}
T {5.3 k, pulls the plates up when off} 1400 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 1200 0 0 {name=R0N
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1700 1170 0 0 {name=l75 sig_type=std_logic lab=b0_n}
C {lab_pin.sym} 1700 1230 0 0 {name=l76 sig_type=std_logic lab=x0n}
T {as R0P} 1740 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 1200 0 0 {name=MP0P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 1170 0 0 {name=l77 sig_type=std_logic lab=x0p}
C {lab_pin.sym} 2020 1200 0 0 {name=l78 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2060 1230 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 1200 0 0 {name=l80 sig_type=std_logic lab=vss}
T {fast pull-down when on} 2080 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1200 0 0 {name=MP0N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2400 1170 0 0 {name=l81 sig_type=std_logic lab=x0n}
C {lab_pin.sym} 2360 1200 0 0 {name=l82 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2400 1230 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 1200 0 0 {name=l84 sig_type=std_logic lab=vss}
T {as MP0P} 2420 1240 0 0 0.2 0.2 {}
T {---- bank bit 1 ----} -20 1390 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1500 0 0 {name=XB1
VDD=vdd
VSS=vss
prefix=sg13g2_
}
C {lab_pin.sym} -40 1500 0 0 {name=l85 sig_type=std_logic lab=b1}
C {lab_pin.sym} 40 1500 0 0 {name=l86 sig_type=std_logic lab=b1_n}
T {bit inverter} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 340 1500 0 0 {name=C1P
model=cap_cmim
w=11.83u
l=11.83u
m=1
spiceprefix=X
}
C {lab_pin.sym} 340 1470 0 0 {name=l87 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 340 1530 0 0 {name=l88 sig_type=std_logic lab=x1p}
T {2 times the area of C0P} 380 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 1500 0 0 {name=C1N
model=cap_cmim
w=11.83u
l=11.83u
m=1
spiceprefix=X
}
C {lab_pin.sym} 680 1470 0 0 {name=l89 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 680 1530 0 0 {name=l90 sig_type=std_logic lab=x1n}
T {as C1P} 720 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1500 0 0 {name=MS1
l=0.13u
w=35.2u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 1470 0 0 {name=l91 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 1000 1500 0 0 {name=l92 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1040 1530 0 0 {name=l93 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 1040 1500 0 0 {name=l94 sig_type=std_logic lab=vss}
T {2 times MS0, same Q} 1060 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 1500 0 0 {name=R1P
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1360 1470 0 0 {name=l95 sig_type=std_logic lab=b1_n}
C {lab_pin.sym} 1360 1530 0 0 {name=l96 sig_type=std_logic lab=x1p}
T {as R0P} 1400 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 1500 0 0 {name=R1N
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1700 1470 0 0 {name=l97 sig_type=std_logic lab=b1_n}
C {lab_pin.sym} 1700 1530 0 0 {name=l98 sig_type=std_logic lab=x1n}
T {as R0P} 1740 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 1500 0 0 {name=MP1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 1470 0 0 {name=l99 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 2020 1500 0 0 {name=l100 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2060 1530 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 1500 0 0 {name=l102 sig_type=std_logic lab=vss}
T {as MP0P} 2080 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1500 0 0 {name=MP1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2400 1470 0 0 {name=l103 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 2360 1500 0 0 {name=l104 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2400 1530 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 1500 0 0 {name=l106 sig_type=std_logic lab=vss}
T {as MP0P} 2420 1540 0 0 0.2 0.2 {}
T {---- bank bit 2 ----} -20 1690 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1800 0 0 {name=XB2
VDD=vdd
VSS=vss
prefix=sg13g2_
}
C {lab_pin.sym} -40 1800 0 0 {name=l107 sig_type=std_logic lab=b2}
C {lab_pin.sym} 40 1800 0 0 {name=l108 sig_type=std_logic lab=b2_n}
T {bit inverter} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 340 1800 0 0 {name=C2P
model=cap_cmim
w=16.69u
l=16.69u
m=1
spiceprefix=X
}
C {lab_pin.sym} 340 1770 0 0 {name=l109 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 340 1830 0 0 {name=l110 sig_type=std_logic lab=x2p}
T {4 x C0P less 1.6 %, evens the step from band 3 to 4} 380 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 1800 0 0 {name=C2N
model=cap_cmim
w=16.69u
l=16.69u
m=1
spiceprefix=X
}
C {lab_pin.sym} 680 1770 0 0 {name=l111 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 680 1830 0 0 {name=l112 sig_type=std_logic lab=x2n}
T {as C2P} 720 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1800 0 0 {name=MS2
l=0.13u
w=70.4u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 1770 0 0 {name=l113 sig_type=std_logic lab=x2p}
C {lab_pin.sym} 1000 1800 0 0 {name=l114 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1040 1830 0 0 {name=l115 sig_type=std_logic lab=x2n}
C {lab_pin.sym} 1040 1800 0 0 {name=l116 sig_type=std_logic lab=vss}
T {4 times MS0, same Q} 1060 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 1800 0 0 {name=R2P
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1360 1770 0 0 {name=l117 sig_type=std_logic lab=b2_n}
C {lab_pin.sym} 1360 1830 0 0 {name=l118 sig_type=std_logic lab=x2p}
T {as R0P} 1400 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 1800 0 0 {name=R2N
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1700 1770 0 0 {name=l119 sig_type=std_logic lab=b2_n}
C {lab_pin.sym} 1700 1830 0 0 {name=l120 sig_type=std_logic lab=x2n}
T {as R0P} 1740 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 1800 0 0 {name=MP2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 1770 0 0 {name=l121 sig_type=std_logic lab=x2p}
C {lab_pin.sym} 2020 1800 0 0 {name=l122 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2060 1830 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 1800 0 0 {name=l124 sig_type=std_logic lab=vss}
T {as MP0P} 2080 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 1800 0 0 {name=MP2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2400 1770 0 0 {name=l125 sig_type=std_logic lab=x2n}
C {lab_pin.sym} 2360 1800 0 0 {name=l126 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2400 1830 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 1800 0 0 {name=l128 sig_type=std_logic lab=vss}
T {as MP0P} 2420 1840 0 0 0.2 0.2 {}
T {---- bank bit 3 ----} -20 1990 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 2100 0 0 {name=XB3
VDD=vdd
VSS=vss
prefix=sg13g2_
}
C {lab_pin.sym} -40 2100 0 0 {name=l129 sig_type=std_logic lab=b3}
C {lab_pin.sym} 40 2100 0 0 {name=l130 sig_type=std_logic lab=b3_n}
T {bit inverter} 40 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 340 2100 0 0 {name=C3P
model=cap_cmim
w=23.58u
l=23.58u
m=1
spiceprefix=X
}
C {lab_pin.sym} 340 2070 0 0 {name=l131 sig_type=std_logic lab=tank_p}
C {lab_pin.sym} 340 2130 0 0 {name=l132 sig_type=std_logic lab=x3p}
T {8 x C0P less 1.6 %, evens the step from band 7 to 8} 380 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 2100 0 0 {name=C3N
model=cap_cmim
w=23.58u
l=23.58u
m=1
spiceprefix=X
}
C {lab_pin.sym} 680 2070 0 0 {name=l133 sig_type=std_logic lab=tank_n}
C {lab_pin.sym} 680 2130 0 0 {name=l134 sig_type=std_logic lab=x3n}
T {as C3P} 720 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 2100 0 0 {name=MS3
l=0.13u
w=140.8u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 2070 0 0 {name=l135 sig_type=std_logic lab=x3p}
C {lab_pin.sym} 1000 2100 0 0 {name=l136 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1040 2130 0 0 {name=l137 sig_type=std_logic lab=x3n}
C {lab_pin.sym} 1040 2100 0 0 {name=l138 sig_type=std_logic lab=vss}
T {8 times MS0, same Q} 1060 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 2100 0 0 {name=R3P
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1360 2070 0 0 {name=l139 sig_type=std_logic lab=b3_n}
C {lab_pin.sym} 1360 2130 0 0 {name=l140 sig_type=std_logic lab=x3p}
T {as R0P} 1400 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 2100 0 0 {name=R3N
w=0.5u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1700 2070 0 0 {name=l141 sig_type=std_logic lab=b3_n}
C {lab_pin.sym} 1700 2130 0 0 {name=l142 sig_type=std_logic lab=x3n}
T {as R0P} 1740 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 2100 0 0 {name=MP3P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2060 2070 0 0 {name=l143 sig_type=std_logic lab=x3p}
C {lab_pin.sym} 2020 2100 0 0 {name=l144 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2060 2130 0 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2060 2100 0 0 {name=l146 sig_type=std_logic lab=vss}
T {as MP0P} 2080 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 2100 0 0 {name=MP3N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2400 2070 0 0 {name=l147 sig_type=std_logic lab=x3n}
C {lab_pin.sym} 2360 2100 0 0 {name=l148 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2400 2130 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2400 2100 0 0 {name=l150 sig_type=std_logic lab=vss}
T {as MP0P} 2420 2140 0 0 0.2 0.2 {}
