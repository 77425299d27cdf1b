v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -420 -220 2020 -220 {}
T {dcc.sch   duty-cycle corrector of the output clock} -400 -200 0 0 0.4 0.4 {}
L 4 -420 -150 2020 -150 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=en}
C {ipin.sym} -400 90 0 0 {name=p4 lab=ibias}
C {ipin.sym} -400 120 0 0 {name=p5 lab=clk_out}
C {opin.sym} -400 150 0 0 {name=p6 lab=vthr}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RS1
w=0.5u
l=38u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=sense1}
T {20 k, ladder pole near 24 MHz with CS2 and the gate of MP2} -40 55 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 340 0 0 0 {name=CS1
model=cap_cmim
w=5.5u
l=5.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l3 sig_type=std_logic lab=sense1}
C {lab_pin.sym} 340 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {45 fF} 300 55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 0 0 0 {name=RS2
w=0.5u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 680 -30 0 0 {name=l5 sig_type=std_logic lab=sense1}
C {lab_pin.sym} 680 30 0 0 {name=l6 sig_type=std_logic lab=avg}
T {10 k, sets the ripple with CS2} 640 55 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 0 0 0 {name=CS2
model=cap_cmim
w=11.5u
l=11.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l7 sig_type=std_logic lab=avg}
C {lab_pin.sym} 1020 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {200 fF, ripple on avg below 5 mV} 980 55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 0 0 0 {name=RS3
w=0.5u
l=114u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1360 -30 0 0 {name=lrs3a sig_type=std_logic lab=avg}
C {lab_pin.sym} 1360 30 0 0 {name=lrs3b sig_type=std_logic lab=vss}
T {60 k, avg at 2/3 of the mean of clk_out, so the tail keeps 80 mV over its saturation voltage} 1320 55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 0 0 0 {name=RD1
w=0.5u
l=38u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1700 -30 0 0 {name=lrd1a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 30 0 0 {name=lrd1b sig_type=std_logic lab=ref1}
T {Copy of RS1} 1660 55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 880 0 0 {name=RD2
w=0.5u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 850 0 0 {name=lrd2a sig_type=std_logic lab=ref1}
C {lab_pin.sym} 0 910 0 0 {name=lrd2b sig_type=std_logic lab=ref2}
T {Copy of RS2} -40 935 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 880 0 0 {name=RD3
w=0.5u
l=114u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 340 850 0 0 {name=lrd3a sig_type=std_logic lab=ref2}
C {lab_pin.sym} 340 910 0 0 {name=lrd3b sig_type=std_logic lab=ref3}
T {Copy of RS3} 300 935 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 680 880 0 0 {name=RD4
w=0.5u
l=38u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 680 850 0 0 {name=lrd4a sig_type=std_logic lab=ref3}
C {lab_pin.sym} 680 910 0 0 {name=lrd4b sig_type=std_logic lab=ref4}
T {Copy of RS1} 640 935 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1020 880 0 0 {name=RD5
w=0.5u
l=19u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1020 850 0 0 {name=lrd5a sig_type=std_logic lab=ref4}
C {lab_pin.sym} 1020 910 0 0 {name=lrd5b sig_type=std_logic lab=ref}
T {Copy of RS2} 980 935 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 880 0 0 {name=RD6
w=0.5u
l=114u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1360 850 0 0 {name=lrd6a sig_type=std_logic lab=ref}
C {lab_pin.sym} 1360 910 0 0 {name=lrd6b sig_type=std_logic lab=vss}
T {Copy of RS3, ref at 1/3 of vdd} 1320 935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MB1
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 190 0 1 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 220 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 250 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Bias diode, its Vgs is the neutral vthr} -40 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 220 0 0 {name=MB2
l=2.5u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 190 0 1 {name=l17 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 220 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 360 250 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 220 0 1 {name=l20 sig_type=std_logic lab=vss}
T {Tail near 6 uA at tt, 1:8 of the bias} 300 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 220 0 0 {name=MB3
l=1u
w=32u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 250 0 1 {name=l21 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 660 220 0 0 {name=l22 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 700 190 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 220 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {PMOS diode for the tail} 640 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 220 0 0 {name=MT1
l=1u
w=32u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1040 250 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1000 220 0 0 {name=l26 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1040 190 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1040 220 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {Tail, 1:1 with MB3, wide for 0.1 to 0.16 V of saturation voltage} 980 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 220 0 0 {name=ME1
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 250 0 1 {name=l29 sig_type=std_logic lab=src}
C {lab_pin.sym} 1340 220 0 0 {name=l30 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1380 190 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1380 220 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {Opens the tail when en is low, under 10 mV across it} 1320 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 220 0 0 {name=MP1
l=2u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 250 0 1 {name=l33 sig_type=std_logic lab=mir}
C {lab_pin.sym} 1680 220 0 0 {name=l34 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1720 190 0 1 {name=l35 sig_type=std_logic lab=src}
C {lab_pin.sym} 1720 220 0 1 {name=l36 sig_type=std_logic lab=src}
T {Input pair in its own well, 0.8 mV sigma of offset, narrow to keep its gate off avg} 1660 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MP2
l=2u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 1 {name=l37 sig_type=std_logic lab=vthr}
C {lab_pin.sym} -20 440 0 0 {name=l38 sig_type=std_logic lab=avg}
C {lab_pin.sym} 20 410 0 1 {name=l39 sig_type=std_logic lab=src}
C {lab_pin.sym} 20 440 0 1 {name=l40 sig_type=std_logic lab=src}
T {Input pair, inverting side} -40 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 440 0 0 {name=ML1
l=4u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 360 410 0 1 {name=l41 sig_type=std_logic lab=mir}
C {lab_pin.sym} 320 440 0 0 {name=l42 sig_type=std_logic lab=mir}
C {lab_pin.sym} 360 470 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 440 0 1 {name=l44 sig_type=std_logic lab=vss}
T {Strong inversion, Vgs within 50 mV of vthr over corners} 300 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 440 0 0 {name=ML2
l=4u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 410 0 1 {name=l45 sig_type=std_logic lab=vthr}
C {lab_pin.sym} 660 440 0 0 {name=l46 sig_type=std_logic lab=mir}
C {lab_pin.sym} 700 470 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 440 0 1 {name=l48 sig_type=std_logic lab=vss}
T {Mirror output} 640 495 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1020 440 0 0 {name=CI1
model=cap_cmim
w=41u
l=41u
m=1
spiceprefix=X}
C {lab_pin.sym} 1020 410 0 0 {name=l49 sig_type=std_logic lab=vthr}
C {lab_pin.sym} 1020 470 0 0 {name=l50 sig_type=std_logic lab=vss}
T {2.5 pF integrator, 0.9 of the loop gain of the 4 pF design} 980 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 440 0 0 {name=MX1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 410 0 1 {name=l51 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1340 440 0 0 {name=l52 sig_type=std_logic lab=en}
C {lab_pin.sym} 1380 470 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 440 0 1 {name=l54 sig_type=std_logic lab=vss}
T {Enable inverter} 1320 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 440 0 0 {name=MX2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 470 0 1 {name=l55 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 1680 440 0 0 {name=l56 sig_type=std_logic lab=en}
C {lab_pin.sym} 1720 410 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 440 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {Enable inverter} 1660 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MX3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 1 {name=l59 sig_type=std_logic lab=vthr}
C {lab_pin.sym} -20 660 0 0 {name=l60 sig_type=std_logic lab=en_n}
C {lab_pin.sym} 20 690 0 1 {name=l61 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 660 0 1 {name=l62 sig_type=std_logic lab=vss}
T {Parks vthr at the diode voltage when en is low} -40 715 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 660 0 0 {name=MX4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 360 690 0 1 {name=l63 sig_type=std_logic lab=vthr}
C {lab_pin.sym} 320 660 0 0 {name=l64 sig_type=std_logic lab=en}
C {lab_pin.sym} 360 630 0 1 {name=l65 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 360 660 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {Parking switch, PMOS side} 300 715 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 680 660 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 680 630 0 0 {name=l67 sig_type=std_logic lab=vthr}
C {lab_pin.sym} 680 690 0 0 {name=l68 sig_type=std_logic lab=vss}
T {Wire to the outbuf threshold input} 640 715 0 0 0.2 0.2 {}
