v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cp.sch   cascoded charge pump with dummy branch and bleed
============================================================} -400 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=up}
C {ipin.sym} -400 90 0 0 {name=p4 lab=upb}
C {ipin.sym} -400 120 0 0 {name=p5 lab=dn}
C {ipin.sym} -400 150 0 0 {name=p6 lab=dnb}
C {ipin.sym} -400 180 0 0 {name=p7 lab=icp0}
C {ipin.sym} -400 210 0 0 {name=p8 lab=icp1}
C {ipin.sym} -400 240 0 0 {name=p9 lab=icp2}
C {ipin.sym} -400 270 0 0 {name=p10 lab=bleed_en}
C {ipin.sym} -400 300 0 0 {name=p11 lab=vtune_force}
C {iopin.sym} -400 330 0 0 {name=p12 lab=icp_ref}
C {iopin.sym} -400 360 0 0 {name=p13 lab=cp_out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MR0
l=1u
w=8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l14 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 20 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l17 sig_type=std_logic lab=vss}
T {16 uA from pump_ref, 2 uA a finger} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MB0
l=1u
w=19u
ng=19
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -30 0 0 {name=l18 sig_type=std_logic lab=bank0}
C {lab_pin.sym} 300 0 0 0 {name=l19 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 340 30 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l21 sig_type=std_logic lab=vss}
T {152 uA base, 19 fingers} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MK0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -30 0 0 {name=l22 sig_type=std_logic lab=pc}
C {lab_pin.sym} 620 0 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 30 0 0 {name=l24 sig_type=std_logic lab=bank0}
C {lab_pin.sym} 660 0 0 0 {name=l25 sig_type=std_logic lab=vss}
T {code switch, drop under 20 mV} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=MB1
l=1u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -30 0 0 {name=l26 sig_type=std_logic lab=bank1}
C {lab_pin.sym} 940 0 0 0 {name=l27 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 980 30 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l29 sig_type=std_logic lab=vss}
T {16 uA step} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MK1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -30 0 0 {name=l30 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1260 0 0 0 {name=l31 sig_type=std_logic lab=icp0}
C {lab_pin.sym} 1300 30 0 0 {name=l32 sig_type=std_logic lab=bank1}
C {lab_pin.sym} 1300 0 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MB2
l=1u
w=4u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l34 sig_type=std_logic lab=bank2}
C {lab_pin.sym} 1580 0 0 0 {name=l35 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 1620 30 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l37 sig_type=std_logic lab=vss}
T {32 uA step} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MK2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 230 0 0 {name=l38 sig_type=std_logic lab=pc}
C {lab_pin.sym} -20 260 0 0 {name=l39 sig_type=std_logic lab=icp1}
C {lab_pin.sym} 20 290 0 0 {name=l40 sig_type=std_logic lab=bank2}
C {lab_pin.sym} 20 260 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 260 0 0 {name=MB3
l=1u
w=8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 230 0 0 {name=l42 sig_type=std_logic lab=bank3}
C {lab_pin.sym} 300 260 0 0 {name=l43 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 340 290 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 260 0 0 {name=l45 sig_type=std_logic lab=vss}
T {64 uA step} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=MK3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 230 0 0 {name=l46 sig_type=std_logic lab=pc}
C {lab_pin.sym} 620 260 0 0 {name=l47 sig_type=std_logic lab=icp2}
C {lab_pin.sym} 660 290 0 0 {name=l48 sig_type=std_logic lab=bank3}
C {lab_pin.sym} 660 260 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MPA0
l=0.5u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 550 0 0 {name=l50 sig_type=std_logic lab=pa0}
C {lab_pin.sym} -20 520 0 0 {name=l51 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 490 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {one quarter of the UP source, 25 uA a finger} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 520 0 0 {name=MPB0
l=0.2u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 550 0 0 {name=l54 sig_type=std_logic lab=pg}
C {lab_pin.sym} 300 520 0 0 {name=l55 sig_type=std_logic lab=pc}
C {lab_pin.sym} 340 490 0 0 {name=l56 sig_type=std_logic lab=pa0}
C {lab_pin.sym} 340 520 0 0 {name=l57 sig_type=std_logic lab=vdd}
T {cascode at the same density, short for headroom} 360 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 520 0 0 {name=RP
w=1u
l=6u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 640 490 0 0 {name=l58 sig_type=std_logic lab=pg}
C {lab_pin.sym} 640 550 0 0 {name=l59 sig_type=std_logic lab=pc}
T {cascode gate offset, about 0.1 V at code 3} 680 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=MPA1
l=0.5u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 550 0 0 {name=l60 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 940 520 0 0 {name=l61 sig_type=std_logic lab=pg}
C {lab_pin.sym} 980 490 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 520 0 0 {name=l63 sig_type=std_logic lab=vdd}
T {copy of the reference for the DN side} 1000 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 520 0 0 {name=MPB1
l=0.2u
w=32u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 550 0 0 {name=l64 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1260 520 0 0 {name=l65 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1300 490 0 0 {name=l66 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 1300 520 0 0 {name=l67 sig_type=std_logic lab=vdd}
T {matches MPB0} 1320 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 520 0 0 {name=RN
w=1u
l=9u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 490 0 0 {name=l68 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1600 550 0 0 {name=l69 sig_type=std_logic lab=ng}
T {cascode gate offset of the NMOS side} 1640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNB0
l=0.4u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 750 0 0 {name=l70 sig_type=std_logic lab=ng}
C {lab_pin.sym} -20 780 0 0 {name=l71 sig_type=std_logic lab=nc}
C {lab_pin.sym} 20 810 0 0 {name=l72 sig_type=std_logic lab=na0}
C {lab_pin.sym} 20 780 0 0 {name=l73 sig_type=std_logic lab=vss}
T {cascode, 0.4u for output resistance} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 780 0 0 {name=MNA0
l=0.5u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 750 0 0 {name=l74 sig_type=std_logic lab=na0}
C {lab_pin.sym} 300 780 0 0 {name=l75 sig_type=std_logic lab=ng}
C {lab_pin.sym} 340 810 0 0 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 780 0 0 {name=l77 sig_type=std_logic lab=vss}
T {one quarter of the DN source} 360 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=MPA2
l=0.5u
w=128u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1070 0 0 {name=l78 sig_type=std_logic lab=pa2}
C {lab_pin.sym} -20 1040 0 0 {name=l79 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 1010 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1040 0 0 {name=l81 sig_type=std_logic lab=vdd}
T {4 x reference, 200 uA at code 3} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1040 0 0 {name=MPB2
l=0.2u
w=128u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 1070 0 0 {name=l82 sig_type=std_logic lab=upc}
C {lab_pin.sym} 300 1040 0 0 {name=l83 sig_type=std_logic lab=pc}
C {lab_pin.sym} 340 1010 0 0 {name=l84 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 340 1040 0 0 {name=l85 sig_type=std_logic lab=vdd}
T {4 x MPB0} 360 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1040 0 0 {name=MSU0
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 1070 0 0 {name=l86 sig_type=std_logic lab=cp_out}
C {lab_pin.sym} 620 1040 0 0 {name=l87 sig_type=std_logic lab=upb}
C {lab_pin.sym} 660 1010 0 0 {name=l88 sig_type=std_logic lab=upc}
C {lab_pin.sym} 660 1040 0 0 {name=l89 sig_type=std_logic lab=vdd}
T {steers UP to the output} 680 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1040 0 0 {name=MSU1
l=0.13u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 1070 0 0 {name=l90 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 940 1040 0 0 {name=l91 sig_type=std_logic lab=up}
C {lab_pin.sym} 980 1010 0 0 {name=l92 sig_type=std_logic lab=upc}
C {lab_pin.sym} 980 1040 0 0 {name=l93 sig_type=std_logic lab=vdd}
T {steers UP to the dummy} 1000 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MNA2
l=0.5u
w=64u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1270 0 0 {name=l94 sig_type=std_logic lab=na2}
C {lab_pin.sym} -20 1300 0 0 {name=l95 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 1330 0 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l97 sig_type=std_logic lab=vss}
T {4 x reference} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1300 0 0 {name=MNB2
l=0.4u
w=64u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 1270 0 0 {name=l98 sig_type=std_logic lab=dnc}
C {lab_pin.sym} 300 1300 0 0 {name=l99 sig_type=std_logic lab=nc}
C {lab_pin.sym} 340 1330 0 0 {name=l100 sig_type=std_logic lab=na2}
C {lab_pin.sym} 340 1300 0 0 {name=l101 sig_type=std_logic lab=vss}
T {4 x MNB0} 360 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1300 0 0 {name=MSD0
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 1270 0 0 {name=l102 sig_type=std_logic lab=dnc}
C {lab_pin.sym} 620 1300 0 0 {name=l103 sig_type=std_logic lab=dn}
C {lab_pin.sym} 660 1330 0 0 {name=l104 sig_type=std_logic lab=cp_out}
C {lab_pin.sym} 660 1300 0 0 {name=l105 sig_type=std_logic lab=vss}
T {steers DN to the output} 680 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1300 0 0 {name=MSD1
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 1270 0 0 {name=l106 sig_type=std_logic lab=dnc}
C {lab_pin.sym} 940 1300 0 0 {name=l107 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 980 1330 0 0 {name=l108 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 980 1300 0 0 {name=l109 sig_type=std_logic lab=vss}
T {steers DN to the dummy} 1000 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MNA3
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1530 0 0 {name=l110 sig_type=std_logic lab=na3}
C {lab_pin.sym} -20 1560 0 0 {name=l111 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 1590 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1560 0 0 {name=l113 sig_type=std_logic lab=vss}
T {half the reference, Icp / 8} 40 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1560 0 0 {name=MNB3
l=0.4u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 1530 0 0 {name=l114 sig_type=std_logic lab=blc}
C {lab_pin.sym} 300 1560 0 0 {name=l115 sig_type=std_logic lab=nc}
C {lab_pin.sym} 340 1590 0 0 {name=l116 sig_type=std_logic lab=na3}
C {lab_pin.sym} 340 1560 0 0 {name=l117 sig_type=std_logic lab=vss}
T {half of MNB0} 360 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1560 0 0 {name=MSB0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 1530 0 0 {name=l118 sig_type=std_logic lab=blc}
C {lab_pin.sym} 620 1560 0 0 {name=l119 sig_type=std_logic lab=bleed_en}
C {lab_pin.sym} 660 1590 0 0 {name=l120 sig_type=std_logic lab=cp_out}
C {lab_pin.sym} 660 1560 0 0 {name=l121 sig_type=std_logic lab=vss}
T {bleed switch, 25 uA only} 680 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=RD0
w=0.5u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1790 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1850 0 0 {name=l123 sig_type=std_logic lab=dummy}
T {10 k each, dummy held near vdd / 2} 40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1820 0 0 {name=RD1
w=0.5u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 320 1790 0 0 {name=l124 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 320 1850 0 0 {name=l125 sig_type=std_logic lab=vss}
T {matches RD0} 360 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1820 0 0 {name=CD
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X
}
C {lab_pin.sym} 640 1790 0 0 {name=l126 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 640 1850 0 0 {name=l127 sig_type=std_logic lab=vss}
T {2 pF absorbs the 0.2 pC of one offset pulse} 680 1860 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 2080 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 2080 0 0 {name=l128 sig_type=std_logic lab=vtune_force}
C {lab_pin.sym} 40 2080 0 0 {name=l129 sig_type=std_logic lab=force_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2080 0 0 {name=MF0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 2050 0 0 {name=l130 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 300 2080 0 0 {name=l131 sig_type=std_logic lab=vtune_force}
C {lab_pin.sym} 340 2110 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 2080 0 0 {name=l133 sig_type=std_logic lab=vss}
T {force stops every source} 360 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2080 0 0 {name=MF1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 2110 0 0 {name=l134 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 2080 0 0 {name=l135 sig_type=std_logic lab=force_n}
C {lab_pin.sym} 660 2050 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 2080 0 0 {name=l137 sig_type=std_logic lab=vdd}
T {minimum, static gate line} 680 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2080 0 0 {name=MF2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 2110 0 0 {name=l138 sig_type=std_logic lab=pc}
C {lab_pin.sym} 940 2080 0 0 {name=l139 sig_type=std_logic lab=force_n}
C {lab_pin.sym} 980 2050 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 2080 0 0 {name=l141 sig_type=std_logic lab=vdd}
T {minimum, static gate line} 1000 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2080 0 0 {name=MF3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 2050 0 0 {name=l142 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1260 2080 0 0 {name=l143 sig_type=std_logic lab=vtune_force}
C {lab_pin.sym} 1300 2110 0 0 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 2080 0 0 {name=l145 sig_type=std_logic lab=vss}
T {minimum, static gate line} 1320 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2080 0 0 {name=MF4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 2050 0 0 {name=l146 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1580 2080 0 0 {name=l147 sig_type=std_logic lab=vtune_force}
C {lab_pin.sym} 1620 2110 0 0 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2080 0 0 {name=l149 sig_type=std_logic lab=vss}
T {minimum, static gate line} 1640 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MH0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 2370 0 0 {name=l150 sig_type=std_logic lab=hold_p}
C {lab_pin.sym} -20 2340 0 0 {name=l151 sig_type=std_logic lab=force_n}
C {lab_pin.sym} 20 2310 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2340 0 0 {name=l153 sig_type=std_logic lab=vdd}
T {small against the 5 k halves} 40 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 2340 0 0 {name=RH0
w=0.5u
l=9.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 320 2310 0 0 {name=l154 sig_type=std_logic lab=hold_p}
C {lab_pin.sym} 320 2370 0 0 {name=l155 sig_type=std_logic lab=cp_out}
T {5 k halves, the filter makes the strong preset} 360 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 2340 0 0 {name=RH1
w=0.5u
l=9.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 640 2310 0 0 {name=l156 sig_type=std_logic lab=cp_out}
C {lab_pin.sym} 640 2370 0 0 {name=l157 sig_type=std_logic lab=hold_n}
T {matches RH0} 680 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2340 0 0 {name=MH1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 2310 0 0 {name=l158 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 940 2340 0 0 {name=l159 sig_type=std_logic lab=vtune_force}
C {lab_pin.sym} 980 2370 0 0 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 2340 0 0 {name=l161 sig_type=std_logic lab=vss}
T {small against the 5 k halves} 1000 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 2340 0 0 {name=CW0 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1280 2310 0 0 {name=l162 sig_type=std_logic lab=cp_out}
C {lab_pin.sym} 1280 2370 0 0 {name=l163 sig_type=std_logic lab=vss}
T {wire to the loop filter} 1300 2380 0 0 0.2 0.2 {}
