v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -420 -220 2020 -220 {}
T {outbuf.sch   CML to CMOS output buffer with movable threshold} -400 -200 0 0 0.4 0.4 {}
L 4 -420 -150 2020 -150 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 90 0 0 {name=p4 lab=in_p}
C {ipin.sym} -400 120 0 0 {name=p5 lab=in_n}
C {ipin.sym} -400 150 0 0 {name=p6 lab=vthr}
C {opin.sym} -400 180 0 0 {name=p7 lab=clk_out}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC1
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=th_p}
T {54 fF, five times the gate it feeds} -40 55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 0 0 0 {name=RF1
w=0.5u
l=75u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 340 -30 0 0 {name=l3 sig_type=std_logic lab=st1}
C {lab_pin.sym} 340 30 0 0 {name=l4 sig_type=std_logic lab=th_p}
T {39 k self-bias, holds th_p at the trip point} 300 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=MA1
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 -30 0 1 {name=l5 sig_type=std_logic lab=st1}
C {lab_pin.sym} 660 0 0 0 {name=l6 sig_type=std_logic lab=th_p}
C {lab_pin.sym} 700 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Gain inverter, fanout of one} 640 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=MA2
l=0.13u
w=4.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 30 0 1 {name=l9 sig_type=std_logic lab=st1}
C {lab_pin.sym} 1000 0 0 0 {name=l10 sig_type=std_logic lab=th_p}
C {lab_pin.sym} 1040 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {PMOS at 2.2x, trip near half supply} 980 55 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 0 0 0 {name=CC2
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 0 {name=l13 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1360 30 0 0 {name=l14 sig_type=std_logic lab=th_n}
T {Dummy on in_n, balances the vbuf load} 1320 55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 0 0 0 {name=RF2
w=0.5u
l=75u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1700 -30 0 0 {name=l15 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1700 30 0 0 {name=l16 sig_type=std_logic lab=th_n}
T {Matches RF1} 1660 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MA3
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 190 0 1 {name=l17 sig_type=std_logic lab=dummy}
C {lab_pin.sym} -20 220 0 0 {name=l18 sig_type=std_logic lab=th_n}
C {lab_pin.sym} 20 250 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Dummy inverter, same input load as MA1} -40 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 220 0 0 {name=MA4
l=0.13u
w=4.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 360 250 0 1 {name=l21 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 320 220 0 0 {name=l22 sig_type=std_logic lab=th_n}
C {lab_pin.sym} 360 190 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 220 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {Dummy inverter, PMOS} 300 275 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 680 220 0 0 {name=CW2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 680 190 0 0 {name=l25 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 680 250 0 0 {name=l26 sig_type=std_logic lab=vss}
T {Stands in for the MG1 gate} 640 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 220 0 0 {name=MG1
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 190 0 1 {name=l27 sig_type=std_logic lab=st2}
C {lab_pin.sym} 1000 220 0 0 {name=l28 sig_type=std_logic lab=st1}
C {lab_pin.sym} 1040 250 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 220 0 1 {name=l30 sig_type=std_logic lab=vss}
T {Second gain inverter} 980 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 220 0 0 {name=MG2
l=0.13u
w=4.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 250 0 1 {name=l31 sig_type=std_logic lab=st2}
C {lab_pin.sym} 1340 220 0 0 {name=l32 sig_type=std_logic lab=st1}
C {lab_pin.sym} 1380 190 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 220 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {Second gain inverter, PMOS} 1320 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 220 0 0 {name=MG3
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 190 0 1 {name=l35 sig_type=std_logic lab=st3}
C {lab_pin.sym} 1680 220 0 0 {name=l36 sig_type=std_logic lab=st2}
C {lab_pin.sym} 1720 250 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 220 0 1 {name=l38 sig_type=std_logic lab=vss}
T {Third gain inverter, for slow and cold} 1660 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MG4
l=0.13u
w=4.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 1 {name=l39 sig_type=std_logic lab=st3}
C {lab_pin.sym} -20 440 0 0 {name=l40 sig_type=std_logic lab=st2}
C {lab_pin.sym} 20 410 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 440 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {Third gain inverter, PMOS} -40 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 440 0 0 {name=MG5
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 410 0 1 {name=l43 sig_type=std_logic lab=st4}
C {lab_pin.sym} 320 440 0 0 {name=l44 sig_type=std_logic lab=st3}
C {lab_pin.sym} 360 470 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 440 0 1 {name=l46 sig_type=std_logic lab=vss}
T {Fourth gain inverter} 300 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 440 0 0 {name=MG6
l=0.13u
w=4.4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 470 0 1 {name=l47 sig_type=std_logic lab=st4}
C {lab_pin.sym} 660 440 0 0 {name=l48 sig_type=std_logic lab=st3}
C {lab_pin.sym} 700 410 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 440 0 1 {name=l50 sig_type=std_logic lab=vdd}
T {Fourth gain inverter, PMOS} 640 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 440 0 0 {name=MB1
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 410 0 1 {name=l51 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1000 440 0 0 {name=l52 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1040 470 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 440 0 1 {name=l54 sig_type=std_logic lab=vss}
T {Bias diode, 50 uA, same as the dcc diode} 980 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 440 0 0 {name=MB2
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 410 0 1 {name=l55 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1340 440 0 0 {name=l56 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1380 470 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 440 0 1 {name=l58 sig_type=std_logic lab=vss}
T {Copy into the PMOS diode} 1320 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 440 0 0 {name=MB3
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 470 0 1 {name=l59 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1680 440 0 0 {name=l60 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1720 410 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 440 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {PMOS diode, one unit} 1660 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MS4
l=0.5u
w=32u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 690 0 1 {name=l63 sig_type=std_logic lab=rise}
C {lab_pin.sym} -20 660 0 0 {name=l64 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 630 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 660 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {400 uA rise current, eight units, fast enough to square st5 at ss and -40 C} -40 715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 660 0 0 {name=MS3
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 360 690 0 1 {name=l67 sig_type=std_logic lab=st5}
C {lab_pin.sym} 320 660 0 0 {name=l68 sig_type=std_logic lab=st4}
C {lab_pin.sym} 360 630 0 1 {name=l69 sig_type=std_logic lab=rise}
C {lab_pin.sym} 360 660 0 1 {name=l70 sig_type=std_logic lab=vdd}
T {Rising-edge switch, sized for 400 uA} 300 715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 660 0 0 {name=MS1
l=0.13u
w=6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 630 0 1 {name=l71 sig_type=std_logic lab=st5}
C {lab_pin.sym} 660 660 0 0 {name=l72 sig_type=std_logic lab=st4}
C {lab_pin.sym} 700 690 0 1 {name=l73 sig_type=std_logic lab=fall}
C {lab_pin.sym} 700 660 0 1 {name=l74 sig_type=std_logic lab=vss}
T {Falling-edge switch, sized for 400 uA} 640 715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 660 0 0 {name=MS2
l=0.5u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 630 0 1 {name=l75 sig_type=std_logic lab=fall}
C {lab_pin.sym} 1000 660 0 0 {name=l76 sig_type=std_logic lab=vthr}
C {lab_pin.sym} 1040 690 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 660 0 1 {name=l78 sig_type=std_logic lab=vss}
T {Fall current set by vthr, 8x the dcc bias diode} 980 715 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1360 660 0 0 {name=CW3 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1360 630 0 0 {name=l79 sig_type=std_logic lab=st5}
C {lab_pin.sym} 1360 690 0 0 {name=l80 sig_type=std_logic lab=vss}
T {Local wire} 1320 715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 660 0 0 {name=MI1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 630 0 1 {name=l81 sig_type=std_logic lab=st6}
C {lab_pin.sym} 1680 660 0 0 {name=l82 sig_type=std_logic lab=st5}
C {lab_pin.sym} 1720 690 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 660 0 1 {name=l84 sig_type=std_logic lab=vss}
T {Squares the starved edges} 1660 715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MI2
l=0.13u
w=3.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 910 0 1 {name=l85 sig_type=std_logic lab=st6}
C {lab_pin.sym} -20 880 0 0 {name=l86 sig_type=std_logic lab=st5}
C {lab_pin.sym} 20 850 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 880 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {Squares the starved edges, PMOS} -40 935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 880 0 0 {name=MI3
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 850 0 1 {name=l89 sig_type=std_logic lab=st7}
C {lab_pin.sym} 320 880 0 0 {name=l90 sig_type=std_logic lab=st6}
C {lab_pin.sym} 360 910 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 880 0 1 {name=l92 sig_type=std_logic lab=vss}
T {Taper of 3 into the driver} 300 935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 880 0 0 {name=MI4
l=0.13u
w=8.8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 910 0 1 {name=l93 sig_type=std_logic lab=st7}
C {lab_pin.sym} 660 880 0 0 {name=l94 sig_type=std_logic lab=st6}
C {lab_pin.sym} 700 850 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 880 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {Taper of 3, PMOS} 640 935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 880 0 0 {name=MD1
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1040 850 0 1 {name=l97 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 1000 880 0 0 {name=l98 sig_type=std_logic lab=st7}
C {lab_pin.sym} 1040 910 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1040 880 0 1 {name=l100 sig_type=std_logic lab=vss}
T {Driver for 100 fF and the wire at 3 GHz} 980 935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 880 0 0 {name=MD2
l=0.13u
w=26u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 910 0 1 {name=l101 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 1340 880 0 0 {name=l102 sig_type=std_logic lab=st7}
C {lab_pin.sym} 1380 850 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 880 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {Driver, PMOS} 1320 935 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1700 880 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1700 850 0 0 {name=l105 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 1700 910 0 0 {name=l106 sig_type=std_logic lab=vss}
T {Wire to the pad and to the dcc sense} 1660 935 0 0 0.2 0.2 {}
