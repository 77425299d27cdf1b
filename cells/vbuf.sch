v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
vbuf.sch   tank buffers for the divider and output
============================================================} -400 -300 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 90 0 0 {name=p4 lab=in_p}
C {ipin.sym} -400 120 0 0 {name=p5 lab=in_n}
C {opin.sym} -400 150 0 0 {name=p6 lab=div_p}
C {opin.sym} -400 180 0 0 {name=p7 lab=div_n}
C {opin.sym} -400 210 0 0 {name=p8 lab=out_p}
C {opin.sym} -400 240 0 0 {name=p9 lab=out_n}
T {---- swing loop ----} -20 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {diode for the 50 uA bias input} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=MT
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 -30 0 0 {name=l5 sig_type=std_logic lab=otail}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 360 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {amplifier tail, 1:1} 380 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=M1
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 -30 0 0 {name=l9 sig_type=std_logic lab=om}
C {lab_pin.sym} 660 0 0 0 {name=l10 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 700 30 0 0 {name=l11 sig_type=std_logic lab=otail}
C {lab_pin.sym} 700 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {L 0.5u keeps the offset low} 720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 0 0 0 {name=M2
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 -30 0 0 {name=l13 sig_type=std_logic lab=vgt}
C {lab_pin.sym} 1000 0 0 0 {name=l14 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1040 30 0 0 {name=l15 sig_type=std_logic lab=otail}
C {lab_pin.sym} 1040 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {as M1} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=M3
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 30 0 0 {name=l17 sig_type=std_logic lab=om}
C {lab_pin.sym} 1340 0 0 0 {name=l18 sig_type=std_logic lab=om}
C {lab_pin.sym} 1380 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {mirror load} 1400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M4
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 30 0 0 {name=l21 sig_type=std_logic lab=vgt}
C {lab_pin.sym} 1680 0 0 0 {name=l22 sig_type=std_logic lab=om}
C {lab_pin.sym} 1720 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {as M3} 1740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2040 0 0 0 {name=CC
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2040 -30 0 0 {name=l25 sig_type=std_logic lab=vgt}
C {lab_pin.sym} 2040 30 0 0 {name=l26 sig_type=std_logic lab=vss}
T {0.6 pF, dominant pole of the loop} 2080 40 0 0 0.2 0.2 {}
T {---- shutdown without bias ----} -20 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MSD
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l27 sig_type=std_logic lab=nobias}
C {lab_pin.sym} -20 300 0 0 {name=l28 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 330 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l30 sig_type=std_logic lab=vss}
T {holds nobias low while ibias flows} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 300 0 0 {name=MSL
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 360 330 0 0 {name=l31 sig_type=std_logic lab=nobias}
C {lab_pin.sym} 320 300 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 270 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 300 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {weak pull-up, about 1 uA} 380 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 300 0 0 {name=MSO
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 270 0 0 {name=l35 sig_type=std_logic lab=vgt}
C {lab_pin.sym} 660 300 0 0 {name=l36 sig_type=std_logic lab=nobias}
C {lab_pin.sym} 700 330 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 300 0 0 {name=l38 sig_type=std_logic lab=vss}
T {grounds the tail gates} 720 340 0 0 0.2 0.2 {}
T {---- swing reference ----} -20 490 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RA
w=0.5u
l=30u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 570 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 630 0 0 {name=l40 sig_type=std_logic lab=vref}
T {vref is 0.5 vdd, a swing of 0.5 vdd} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 600 0 0 {name=RB
w=0.5u
l=30u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 340 570 0 0 {name=l41 sig_type=std_logic lab=vref}
C {lab_pin.sym} 340 630 0 0 {name=l42 sig_type=std_logic lab=vss}
T {38 uA through the divider} 380 640 0 0 0.2 0.2 {}
T {---- replica at a sixteenth of the divider buffer ----} -20 790 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RR1
w=3.5u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 870 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 930 0 0 {name=l44 sig_type=std_logic lab=rep1}
T {sixteen load units in series} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 900 0 0 {name=RR2
w=3.5u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 870 0 0 {name=l45 sig_type=std_logic lab=rep1}
C {lab_pin.sym} 260 930 0 0 {name=l46 sig_type=std_logic lab=rep2}
T {as RR1} 300 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 900 0 0 {name=RR3
w=3.5u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 870 0 0 {name=l47 sig_type=std_logic lab=rep2}
C {lab_pin.sym} 520 930 0 0 {name=l48 sig_type=std_logic lab=rep3}
T {as RR1} 560 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 900 0 0 {name=RR4
w=3.5u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 870 0 0 {name=l49 sig_type=std_logic lab=rep3}
C {lab_pin.sym} 780 930 0 0 {name=l50 sig_type=std_logic lab=rep4}
T {as RR1} 820 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 900 0 0 {name=RR5
w=3.5u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 870 0 0 {name=l51 sig_type=std_logic lab=rep4}
C {lab_pin.sym} 1040 930 0 0 {name=l52 sig_type=std_logic lab=rep5}
T {as RR1} 1080 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 900 0 0 {name=RR6
w=3.5u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 870 0 0 {name=l53 sig_type=std_logic lab=rep5}
C {lab_pin.sym} 1300 930 0 0 {name=l54 sig_type=std_logic lab=rep6}
T {as RR1} 1340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 900 0 0 {name=RR7
w=3.5u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 870 0 0 {name=l55 sig_type=std_logic lab=rep6}
C {lab_pin.sym} 1560 930 0 0 {name=l56 sig_type=std_logic lab=rep7}
T {as RR1} 1600 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 900 0 0 {name=RR8
w=3.5u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 870 0 0 {name=l57 sig_type=std_logic lab=rep7}
C {lab_pin.sym} 1820 930 0 0 {name=l58 sig_type=std_logic lab=rep8}
T {as RR1} 1860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RR9
w=3.5u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1170 0 0 {name=l59 sig_type=std_logic lab=rep8}
C {lab_pin.sym} 0 1230 0 0 {name=l60 sig_type=std_logic lab=rep9}
T {as RR1} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1200 0 0 {name=RR10
w=3.5u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 1170 0 0 {name=l61 sig_type=std_logic lab=rep9}
C {lab_pin.sym} 260 1230 0 0 {name=l62 sig_type=std_logic lab=rep10}
T {as RR1} 300 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1200 0 0 {name=RR11
w=3.5u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 1170 0 0 {name=l63 sig_type=std_logic lab=rep10}
C {lab_pin.sym} 520 1230 0 0 {name=l64 sig_type=std_logic lab=rep11}
T {as RR1} 560 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1200 0 0 {name=RR12
w=3.5u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 1170 0 0 {name=l65 sig_type=std_logic lab=rep11}
C {lab_pin.sym} 780 1230 0 0 {name=l66 sig_type=std_logic lab=rep12}
T {as RR1} 820 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1200 0 0 {name=RR13
w=3.5u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 1170 0 0 {name=l67 sig_type=std_logic lab=rep12}
C {lab_pin.sym} 1040 1230 0 0 {name=l68 sig_type=std_logic lab=rep13}
T {as RR1} 1080 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 1200 0 0 {name=RR14
w=3.5u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 1170 0 0 {name=l69 sig_type=std_logic lab=rep13}
C {lab_pin.sym} 1300 1230 0 0 {name=l70 sig_type=std_logic lab=rep14}
T {as RR1} 1340 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 1200 0 0 {name=RR15
w=3.5u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 1170 0 0 {name=l71 sig_type=std_logic lab=rep14}
C {lab_pin.sym} 1560 1230 0 0 {name=l72 sig_type=std_logic lab=rep15}
T {as RR1} 1600 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 1200 0 0 {name=RR16
w=3.5u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 1170 0 0 {name=l73 sig_type=std_logic lab=rep15}
C {lab_pin.sym} 1820 1230 0 0 {name=l74 sig_type=std_logic lab=vrep}
T {as RR1} 1860 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1200 0 0 {name=MRI
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2100 1170 0 0 {name=l75 sig_type=std_logic lab=vrep}
C {lab_pin.sym} 2060 1200 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 1230 0 0 {name=l77 sig_type=std_logic lab=srep}
C {lab_pin.sym} 2100 1200 0 0 {name=l78 sig_type=std_logic lab=vss}
T {fully on, gate at the tank DC level} 2120 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 1200 0 0 {name=MRT
l=0.26u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2360 1170 0 0 {name=l79 sig_type=std_logic lab=srep}
C {lab_pin.sym} 2320 1200 0 0 {name=l80 sig_type=std_logic lab=vgt}
C {lab_pin.sym} 2360 1230 0 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 1200 0 0 {name=l82 sig_type=std_logic lab=vss}
T {a sixteenth of MDT} 2380 1240 0 0 0.2 0.2 {}
T {---- divider and retime clock buffer ----} -20 1390 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=RDP
w=3.5u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1470 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1530 0 0 {name=l84 sig_type=std_logic lab=div_n}
T {109 ohm against about 250 fF of clock gates} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 1500 0 0 {name=RDN
w=3.5u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 340 1470 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1530 0 0 {name=l86 sig_type=std_logic lab=div_p}
T {as RDP} 380 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 1500 0 0 {name=MDP
l=0.13u
w=96u
ng=48
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 1470 0 0 {name=l87 sig_type=std_logic lab=div_n}
C {lab_pin.sym} 660 1500 0 0 {name=l88 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 700 1530 0 0 {name=l89 sig_type=std_logic lab=sdiv}
C {lab_pin.sym} 700 1500 0 0 {name=l90 sig_type=std_logic lab=vss}
T {wide for gain on the small tank swing of band 15 at slow} 720 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1500 0 0 {name=MDN
l=0.13u
w=96u
ng=48
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 1470 0 0 {name=l91 sig_type=std_logic lab=div_p}
C {lab_pin.sym} 1000 1500 0 0 {name=l92 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1040 1530 0 0 {name=l93 sig_type=std_logic lab=sdiv}
C {lab_pin.sym} 1040 1500 0 0 {name=l94 sig_type=std_logic lab=vss}
T {as MDP} 1060 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1500 0 0 {name=MDT
l=0.26u
w=32u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 1470 0 0 {name=l95 sig_type=std_logic lab=sdiv}
C {lab_pin.sym} 1340 1500 0 0 {name=l96 sig_type=std_logic lab=vgt}
C {lab_pin.sym} 1380 1530 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1500 0 0 {name=l98 sig_type=std_logic lab=vss}
T {4.4 mA at tt, L 0.26u for output resistance} 1400 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 1500 0 0 {name=CWDP
model=cparasitic
C=25f
spiceprefix=X
}
C {lab_pin.sym} 1700 1470 0 0 {name=l99 sig_type=std_logic lab=div_p}
C {lab_pin.sym} 1700 1530 0 0 {name=l100 sig_type=std_logic lab=vss}
T {wire to div23_first and retime} 1740 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2040 1500 0 0 {name=CWDN
model=cparasitic
C=25f
spiceprefix=X
}
C {lab_pin.sym} 2040 1470 0 0 {name=l101 sig_type=std_logic lab=div_n}
C {lab_pin.sym} 2040 1530 0 0 {name=l102 sig_type=std_logic lab=vss}
T {as CWDP} 2080 1540 0 0 0.2 0.2 {}
T {---- output clock buffer, loads ----} -20 1690 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=ROP1
w=3.5u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 1770 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1830 0 0 {name=l104 sig_type=std_logic lab=op1}
T {four units, a quarter of the current} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1800 0 0 {name=ROP2
w=3.5u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 260 1770 0 0 {name=l105 sig_type=std_logic lab=op1}
C {lab_pin.sym} 260 1830 0 0 {name=l106 sig_type=std_logic lab=op2}
T {as ROP1} 300 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1800 0 0 {name=ROP3
w=3.5u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 520 1770 0 0 {name=l107 sig_type=std_logic lab=op2}
C {lab_pin.sym} 520 1830 0 0 {name=l108 sig_type=std_logic lab=op3}
T {as ROP1} 560 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1800 0 0 {name=ROP4
w=3.5u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 780 1770 0 0 {name=l109 sig_type=std_logic lab=op3}
C {lab_pin.sym} 780 1830 0 0 {name=l110 sig_type=std_logic lab=out_n}
T {as ROP1} 820 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1800 0 0 {name=RON1
w=3.5u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 1770 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 1830 0 0 {name=l112 sig_type=std_logic lab=on1}
T {as ROP1} 1080 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 1800 0 0 {name=RON2
w=3.5u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 1770 0 0 {name=l113 sig_type=std_logic lab=on1}
C {lab_pin.sym} 1300 1830 0 0 {name=l114 sig_type=std_logic lab=on2}
T {as ROP1} 1340 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 1800 0 0 {name=RON3
w=3.5u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1560 1770 0 0 {name=l115 sig_type=std_logic lab=on2}
C {lab_pin.sym} 1560 1830 0 0 {name=l116 sig_type=std_logic lab=on3}
T {as ROP1} 1600 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1820 1800 0 0 {name=RON4
w=3.5u
l=1.2u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1820 1770 0 0 {name=l117 sig_type=std_logic lab=on3}
C {lab_pin.sym} 1820 1830 0 0 {name=l118 sig_type=std_logic lab=out_p}
T {as ROP1} 1860 1840 0 0 0.2 0.2 {}
T {---- output clock buffer ----} -20 1990 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MOP
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2070 0 0 {name=l119 sig_type=std_logic lab=out_n}
C {lab_pin.sym} -20 2100 0 0 {name=l120 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 20 2130 0 0 {name=l121 sig_type=std_logic lab=sout}
C {lab_pin.sym} 20 2100 0 0 {name=l122 sig_type=std_logic lab=vss}
T {a quarter of MDP, outbuf is light} 40 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 2100 0 0 {name=MON
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 2070 0 0 {name=l123 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 320 2100 0 0 {name=l124 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 360 2130 0 0 {name=l125 sig_type=std_logic lab=sout}
C {lab_pin.sym} 360 2100 0 0 {name=l126 sig_type=std_logic lab=vss}
T {as MOP} 380 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 2100 0 0 {name=MOT
l=0.26u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 2070 0 0 {name=l127 sig_type=std_logic lab=sout}
C {lab_pin.sym} 660 2100 0 0 {name=l128 sig_type=std_logic lab=vgt}
C {lab_pin.sym} 700 2130 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 2100 0 0 {name=l130 sig_type=std_logic lab=vss}
T {a quarter of MDT} 720 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1020 2100 0 0 {name=CWOP
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 1020 2070 0 0 {name=l131 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 1020 2130 0 0 {name=l132 sig_type=std_logic lab=vss}
T {wire to outbuf} 1060 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1360 2100 0 0 {name=CWON
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 1360 2070 0 0 {name=l133 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 1360 2130 0 0 {name=l134 sig_type=std_logic lab=vss}
T {as CWOP} 1400 2140 0 0 0.2 0.2 {}
