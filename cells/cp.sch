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
w=32u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l14 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 20 30 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l17 sig_type=std_logic lab=vss}
T {32 fingers, so one code step is five to nine fingers} 40 40 0 0 0.2 0.2 {}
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
T {one quarter of the UP source} 40 560 0 0 0.2 0.2 {}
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
T {cascode gate offset, about 0.1 V at code 7} 680 560 0 0 0.2 0.2 {}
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
T {4 x reference, 205 uA at code 7} 40 1080 0 0 0.2 0.2 {}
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
T {bleed switch, 26 uA at most} 680 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MBF0
l=0.5u
w=32u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1790 0 0 {name=l389 sig_type=std_logic lab=ntail}
C {lab_pin.sym} -20 1820 0 0 {name=l390 sig_type=std_logic lab=ng}
C {lab_pin.sym} 20 1850 0 0 {name=l391 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1820 0 0 {name=l392 sig_type=std_logic lab=vss}
T {Icp / 2 tail, twice MNA0} 40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1820 0 0 {name=MBF1
l=0.5u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 1790 0 0 {name=l393 sig_type=std_logic lab=pload}
C {lab_pin.sym} 300 1820 0 0 {name=l394 sig_type=std_logic lab=cp_out}
C {lab_pin.sym} 340 1850 0 0 {name=l395 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 340 1820 0 0 {name=l396 sig_type=std_logic lab=vss}
T {W/L 64 near weak inversion, on from 0.45 V} 360 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1820 0 0 {name=MBF2
l=0.5u
w=32u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 1790 0 0 {name=l397 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 620 1820 0 0 {name=l398 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 660 1850 0 0 {name=l399 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 660 1820 0 0 {name=l400 sig_type=std_logic lab=vss}
T {matches MBF1} 680 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1820 0 0 {name=MBF3
l=0.5u
w=64u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 1790 0 0 {name=l401 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1820 0 0 {name=l402 sig_type=std_logic lab=pload}
C {lab_pin.sym} 980 1850 0 0 {name=l403 sig_type=std_logic lab=pload}
C {lab_pin.sym} 980 1820 0 0 {name=l404 sig_type=std_logic lab=vdd}
T {wide, MBF1 stays saturated at 0.9 V} 1000 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1820 0 0 {name=MBF4
l=0.5u
w=64u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 1790 0 0 {name=l405 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1820 0 0 {name=l406 sig_type=std_logic lab=pload}
C {lab_pin.sym} 1300 1850 0 0 {name=l407 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1300 1820 0 0 {name=l408 sig_type=std_logic lab=vdd}
T {matches MBF3} 1320 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1820 0 0 {name=MBF5
l=0.5u
w=64u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1790 0 0 {name=l409 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 1820 0 0 {name=l410 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1620 1850 0 0 {name=l411 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 1620 1820 0 0 {name=l412 sig_type=std_logic lab=vdd}
T {Icp / 2 tail, twice MPA0} 1640 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1820 0 0 {name=MBF6
l=0.25u
w=64u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1940 1790 0 0 {name=l413 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 1900 1820 0 0 {name=l414 sig_type=std_logic lab=cp_out}
C {lab_pin.sym} 1940 1850 0 0 {name=l415 sig_type=std_logic lab=nload}
C {lab_pin.sym} 1940 1820 0 0 {name=l416 sig_type=std_logic lab=ptail}
T {W/L 256, bulk on source, on up to 0.55 V} 1960 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1820 0 0 {name=MBF7
l=0.25u
w=64u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2260 1790 0 0 {name=l417 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 2220 1820 0 0 {name=l418 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 2260 1850 0 0 {name=l419 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 2260 1820 0 0 {name=l420 sig_type=std_logic lab=ptail}
T {matches MBF6} 2280 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1820 0 0 {name=MBF8
l=1u
w=64u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2580 1790 0 0 {name=l421 sig_type=std_logic lab=nload}
C {lab_pin.sym} 2540 1820 0 0 {name=l422 sig_type=std_logic lab=nload}
C {lab_pin.sym} 2580 1850 0 0 {name=l423 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 1820 0 0 {name=l424 sig_type=std_logic lab=vss}
T {long for output resistance} 2600 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1820 0 0 {name=MBF9
l=1u
w=64u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2900 1790 0 0 {name=l425 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 2860 1820 0 0 {name=l426 sig_type=std_logic lab=nload}
C {lab_pin.sym} 2900 1850 0 0 {name=l427 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2900 1820 0 0 {name=l428 sig_type=std_logic lab=vss}
T {matches MBF8} 2920 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 1820 0 0 {name=CD
model=cap_cmim
w=36u
l=36u
m=1
spiceprefix=X
}
C {lab_pin.sym} 3200 1790 0 0 {name=l429 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 3200 1850 0 0 {name=l430 sig_type=std_logic lab=vss}
T {2 pF takes the DN charge of the UP window} 3240 1860 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MB0
l=1u
w=58u
ng=58
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2570 0 0 {name=l301 sig_type=std_logic lab=bank0}
C {lab_pin.sym} -20 2600 0 0 {name=l302 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 20 2630 0 0 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2600 0 0 {name=l304 sig_type=std_logic lab=vss}
T {58 fingers set code 0} 40 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2600 0 0 {name=MK0
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 2570 0 0 {name=l305 sig_type=std_logic lab=pc}
C {lab_pin.sym} 300 2600 0 0 {name=l306 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 2630 0 0 {name=l307 sig_type=std_logic lab=bank0}
C {lab_pin.sym} 340 2600 0 0 {name=l308 sig_type=std_logic lab=vss}
T {always on, matches the code switches} 360 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2600 0 0 {name=MB1
l=1u
w=5u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 2570 0 0 {name=l309 sig_type=std_logic lab=bank1}
C {lab_pin.sym} 620 2600 0 0 {name=l310 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 660 2630 0 0 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 2600 0 0 {name=l312 sig_type=std_logic lab=vss}
T {5 more fingers, code 1 is 63} 680 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2600 0 0 {name=MK1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 2570 0 0 {name=l313 sig_type=std_logic lab=pc}
C {lab_pin.sym} 940 2600 0 0 {name=l314 sig_type=std_logic lab=code1}
C {lab_pin.sym} 980 2630 0 0 {name=l315 sig_type=std_logic lab=bank1}
C {lab_pin.sym} 980 2600 0 0 {name=l316 sig_type=std_logic lab=vss}
T {code switch, drop under 20 mV} 1000 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2600 0 0 {name=MB2
l=1u
w=6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 2570 0 0 {name=l317 sig_type=std_logic lab=bank2}
C {lab_pin.sym} 1260 2600 0 0 {name=l318 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 1300 2630 0 0 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 2600 0 0 {name=l320 sig_type=std_logic lab=vss}
T {6 more fingers, code 2 is 69} 1320 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2600 0 0 {name=MK2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 2570 0 0 {name=l321 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1580 2600 0 0 {name=l322 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1620 2630 0 0 {name=l323 sig_type=std_logic lab=bank2}
C {lab_pin.sym} 1620 2600 0 0 {name=l324 sig_type=std_logic lab=vss}
T {code switch, drop under 20 mV} 1640 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2600 0 0 {name=MB3
l=1u
w=6u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 2570 0 0 {name=l325 sig_type=std_logic lab=bank3}
C {lab_pin.sym} 1900 2600 0 0 {name=l326 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 1940 2630 0 0 {name=l327 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 2600 0 0 {name=l328 sig_type=std_logic lab=vss}
T {6 more fingers, code 3 is 75} 1960 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2600 0 0 {name=MK3
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2260 2570 0 0 {name=l329 sig_type=std_logic lab=pc}
C {lab_pin.sym} 2220 2600 0 0 {name=l330 sig_type=std_logic lab=code3}
C {lab_pin.sym} 2260 2630 0 0 {name=l331 sig_type=std_logic lab=bank3}
C {lab_pin.sym} 2260 2600 0 0 {name=l332 sig_type=std_logic lab=vss}
T {code switch, drop under 20 mV} 2280 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MB4
l=1u
w=7u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2830 0 0 {name=l333 sig_type=std_logic lab=bank4}
C {lab_pin.sym} -20 2860 0 0 {name=l334 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 20 2890 0 0 {name=l335 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2860 0 0 {name=l336 sig_type=std_logic lab=vss}
T {7 more fingers, code 4 is 82} 40 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2860 0 0 {name=MK4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 2830 0 0 {name=l337 sig_type=std_logic lab=pc}
C {lab_pin.sym} 300 2860 0 0 {name=l338 sig_type=std_logic lab=icp2}
C {lab_pin.sym} 340 2890 0 0 {name=l339 sig_type=std_logic lab=bank4}
C {lab_pin.sym} 340 2860 0 0 {name=l340 sig_type=std_logic lab=vss}
T {code switch, drop under 20 mV} 360 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2860 0 0 {name=MB5
l=1u
w=7u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 2830 0 0 {name=l341 sig_type=std_logic lab=bank5}
C {lab_pin.sym} 620 2860 0 0 {name=l342 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 660 2890 0 0 {name=l343 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 2860 0 0 {name=l344 sig_type=std_logic lab=vss}
T {7 more fingers, code 5 is 89} 680 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2860 0 0 {name=MK5
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 2830 0 0 {name=l345 sig_type=std_logic lab=pc}
C {lab_pin.sym} 940 2860 0 0 {name=l346 sig_type=std_logic lab=code5}
C {lab_pin.sym} 980 2890 0 0 {name=l347 sig_type=std_logic lab=bank5}
C {lab_pin.sym} 980 2860 0 0 {name=l348 sig_type=std_logic lab=vss}
T {code switch, drop under 20 mV} 1000 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2860 0 0 {name=MB6
l=1u
w=8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 2830 0 0 {name=l349 sig_type=std_logic lab=bank6}
C {lab_pin.sym} 1260 2860 0 0 {name=l350 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 1300 2890 0 0 {name=l351 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 2860 0 0 {name=l352 sig_type=std_logic lab=vss}
T {8 more fingers, code 6 is 97} 1320 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2860 0 0 {name=MK6
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 2830 0 0 {name=l353 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1580 2860 0 0 {name=l354 sig_type=std_logic lab=code6}
C {lab_pin.sym} 1620 2890 0 0 {name=l355 sig_type=std_logic lab=bank6}
C {lab_pin.sym} 1620 2860 0 0 {name=l356 sig_type=std_logic lab=vss}
T {code switch, drop under 20 mV} 1640 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2860 0 0 {name=MB7
l=1u
w=9u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1940 2830 0 0 {name=l357 sig_type=std_logic lab=bank7}
C {lab_pin.sym} 1900 2860 0 0 {name=l358 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 1940 2890 0 0 {name=l359 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 2860 0 0 {name=l360 sig_type=std_logic lab=vss}
T {9 more fingers, code 7 is 106} 1960 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2860 0 0 {name=MK7
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2260 2830 0 0 {name=l361 sig_type=std_logic lab=pc}
C {lab_pin.sym} 2220 2860 0 0 {name=l362 sig_type=std_logic lab=code7}
C {lab_pin.sym} 2260 2890 0 0 {name=l363 sig_type=std_logic lab=bank7}
C {lab_pin.sym} 2260 2860 0 0 {name=l364 sig_type=std_logic lab=vss}
T {code switch, drop under 20 mV} 2280 2900 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or3_1.sym} 0 3200 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 3160 0 0 {name=l365 sig_type=std_logic lab=icp0}
C {lab_pin.sym} -60 3200 0 0 {name=l366 sig_type=std_logic lab=icp1}
C {lab_pin.sym} -60 3240 0 0 {name=l367 sig_type=std_logic lab=icp2}
C {lab_pin.sym} 60 3200 0 0 {name=l368 sig_type=std_logic lab=code1}
T {minimum, static code lines} -40 3260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 320 3200 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 3180 0 0 {name=l369 sig_type=std_logic lab=icp1}
C {lab_pin.sym} 260 3220 0 0 {name=l370 sig_type=std_logic lab=icp2}
C {lab_pin.sym} 380 3200 0 0 {name=l371 sig_type=std_logic lab=code2}
T {minimum, static code lines} 280 3260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a21o_1.sym} 640 3200 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 3160 0 0 {name=l372 sig_type=std_logic lab=icp0}
C {lab_pin.sym} 560 3200 0 0 {name=l373 sig_type=std_logic lab=icp1}
C {lab_pin.sym} 560 3240 0 0 {name=l374 sig_type=std_logic lab=icp2}
C {lab_pin.sym} 720 3200 0 0 {name=l375 sig_type=std_logic lab=code3}
T {minimum, static code lines} 600 3260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 960 3200 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 900 3180 0 0 {name=l376 sig_type=std_logic lab=icp0}
C {lab_pin.sym} 900 3220 0 0 {name=l377 sig_type=std_logic lab=icp1}
C {lab_pin.sym} 1020 3200 0 0 {name=l378 sig_type=std_logic lab=low_any}
T {minimum, static code lines} 920 3260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1280 3200 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1220 3180 0 0 {name=l379 sig_type=std_logic lab=low_any}
C {lab_pin.sym} 1220 3220 0 0 {name=l380 sig_type=std_logic lab=icp2}
C {lab_pin.sym} 1340 3200 0 0 {name=l381 sig_type=std_logic lab=code5}
T {minimum, static code lines} 1240 3260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1600 3200 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1540 3180 0 0 {name=l382 sig_type=std_logic lab=icp1}
C {lab_pin.sym} 1540 3220 0 0 {name=l383 sig_type=std_logic lab=icp2}
C {lab_pin.sym} 1660 3200 0 0 {name=l384 sig_type=std_logic lab=code6}
T {minimum, static code lines} 1560 3260 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 1920 3200 0 0 {name=x8 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1860 3160 0 0 {name=l385 sig_type=std_logic lab=icp0}
C {lab_pin.sym} 1860 3200 0 0 {name=l386 sig_type=std_logic lab=icp1}
C {lab_pin.sym} 1860 3240 0 0 {name=l387 sig_type=std_logic lab=icp2}
C {lab_pin.sym} 1980 3200 0 0 {name=l388 sig_type=std_logic lab=code7}
T {minimum, static code lines} 1880 3260 0 0 0.2 0.2 {}
