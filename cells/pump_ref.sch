v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
pump_ref.sch   pump reference current, vdd / 4 over rppd
============================================================} -400 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=en}
C {opin.sym} -400 90 0 0 {name=p4 lab=icp_ref}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RA
w=1u
l=216u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 30 0 0 {name=l6 sig_type=std_logic lab=vset}
T {3 x RB, so vset is vdd / 4} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=RB
w=1u
l=72u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=vset}
C {lab_pin.sym} 320 30 0 0 {name=l8 sig_type=std_logic lab=rb_low}
T {19 k} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=ME0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -30 0 0 {name=l9 sig_type=std_logic lab=rb_low}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 660 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {minimum, in series with 19 k} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MT0
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 30 0 0 {name=l13 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 940 0 0 0 {name=l14 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 980 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {diode of the tail mirror} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 0 0 0 {name=RT
w=1u
l=200u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1280 -30 0 0 {name=l17 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1280 30 0 0 {name=l18 sig_type=std_logic lab=rt_low}
T {52 k, about 10 uA of tail} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=ME1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=rt_low}
C {lab_pin.sym} 1580 0 0 0 {name=l20 sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 30 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {minimum, in series with 52 k} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MT1
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 260 0 0 {name=l24 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {copies MT0} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=MI0
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 290 0 0 {name=l27 sig_type=std_logic lab=oa}
C {lab_pin.sym} 300 260 0 0 {name=l28 sig_type=std_logic lab=vset}
C {lab_pin.sym} 340 230 0 0 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 260 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {long pair for low offset} 360 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 260 0 0 {name=MI1
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 290 0 0 {name=l31 sig_type=std_logic lab=vg}
C {lab_pin.sym} 620 260 0 0 {name=l32 sig_type=std_logic lab=vr}
C {lab_pin.sym} 660 230 0 0 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 260 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {matches MI0} 680 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=ML0
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 230 0 0 {name=l35 sig_type=std_logic lab=oa}
C {lab_pin.sym} 940 260 0 0 {name=l36 sig_type=std_logic lab=oa}
C {lab_pin.sym} 980 290 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 260 0 0 {name=l38 sig_type=std_logic lab=vss}
T {matches ML1} 1000 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=ML1
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 230 0 0 {name=l39 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1260 260 0 0 {name=l40 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1300 290 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 260 0 0 {name=l42 sig_type=std_logic lab=vss}
T {long loads keep the systematic offset small} 1320 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 260 0 0 {name=CC
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1600 230 0 0 {name=l43 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1600 290 0 0 {name=l44 sig_type=std_logic lab=vss}
T {0.6 pF dominant pole of the loop} 1640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MN0
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 490 0 0 {name=l45 sig_type=std_logic lab=pd}
C {lab_pin.sym} -20 520 0 0 {name=l46 sig_type=std_logic lab=vg}
C {lab_pin.sym} 20 550 0 0 {name=l47 sig_type=std_logic lab=vr}
C {lab_pin.sym} 20 520 0 0 {name=l48 sig_type=std_logic lab=vss}
T {wide follower, 0.5 V of gate drive at 15 uA} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 520 0 0 {name=RSET
w=1u
l=91.7u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 320 490 0 0 {name=l49 sig_type=std_logic lab=vr}
C {lab_pin.sym} 320 550 0 0 {name=l50 sig_type=std_logic lab=vss}
T {same rppd width as R1 of the filter, so Icp R1 tracks, trimmed for 205.5 uA at code 7} 360 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 520 0 0 {name=MP0
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 550 0 0 {name=l51 sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 520 0 0 {name=l52 sig_type=std_logic lab=pd}
C {lab_pin.sym} 660 490 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 520 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {diode of the 1:1 output mirror} 680 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=MP1
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 550 0 0 {name=l55 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 940 520 0 0 {name=l56 sig_type=std_logic lab=pd}
C {lab_pin.sym} 980 490 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 520 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {1:1 copy into the pump} 1000 560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 780 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 780 0 0 {name=l59 sig_type=std_logic lab=en}
C {lab_pin.sym} 40 780 0 0 {name=l60 sig_type=std_logic lab=en_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 780 0 0 {name=MD0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 810 0 0 {name=l61 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 300 780 0 0 {name=l62 sig_type=std_logic lab=en}
C {lab_pin.sym} 340 750 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 780 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {minimum, static} 360 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 780 0 0 {name=MD1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 810 0 0 {name=l65 sig_type=std_logic lab=pd}
C {lab_pin.sym} 620 780 0 0 {name=l66 sig_type=std_logic lab=en}
C {lab_pin.sym} 660 750 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 780 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {minimum, static} 680 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 780 0 0 {name=MD2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 750 0 0 {name=l69 sig_type=std_logic lab=vg}
C {lab_pin.sym} 940 780 0 0 {name=l70 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 980 810 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 780 0 0 {name=l72 sig_type=std_logic lab=vss}
T {minimum, static} 1000 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 780 0 0 {name=CW0 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l73 sig_type=std_logic lab=icp_ref}
C {lab_pin.sym} 1280 810 0 0 {name=l74 sig_type=std_logic lab=vss}
T {wire to the pump} 1300 820 0 0 0.2 0.2 {}
