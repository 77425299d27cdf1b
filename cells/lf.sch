v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
lf.sch   third-order passive loop filter with preset
============================================================} -400 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=force}
C {iopin.sym} -400 90 0 0 {name=p4 lab=cp_out}
C {opin.sym} -400 120 0 0 {name=p5 lab=vtune}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C2
model=cap_cmim
w=41.6u
l=41.6u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 0 {name=l6 sig_type=std_logic lab=cp_out}
C {lab_pin.sym} 0 30 0 0 {name=l7 sig_type=std_logic lab=vss}
T {2.6 pF} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1
w=1u
l=48.09u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -30 0 0 {name=l8 sig_type=std_logic lab=cp_out}
C {lab_pin.sym} 300 30 0 0 {name=l9 sig_type=std_logic lab=c1_top}
T {12.5 k} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1_0
model=cap_cmim
w=59.1u
l=59.1u
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 -30 0 0 {name=l10 sig_type=std_logic lab=c1_top}
C {lab_pin.sym} 600 30 0 0 {name=l11 sig_type=std_logic lab=vss}
T {C1 is 12 x 5.25 pF = 63 pF} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C1_1
model=cap_cmim
w=59.1u
l=59.1u
m=1
spiceprefix=X
}
C {lab_pin.sym} 900 -30 0 0 {name=l12 sig_type=std_logic lab=c1_top}
C {lab_pin.sym} 900 30 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1_2
model=cap_cmim
w=59.1u
l=59.1u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 -30 0 0 {name=l14 sig_type=std_logic lab=c1_top}
C {lab_pin.sym} 1200 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C1_3
model=cap_cmim
w=59.1u
l=59.1u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1500 -30 0 0 {name=l16 sig_type=std_logic lab=c1_top}
C {lab_pin.sym} 1500 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C1_4
model=cap_cmim
w=59.1u
l=59.1u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 230 0 0 {name=l18 sig_type=std_logic lab=c1_top}
C {lab_pin.sym} 0 290 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 260 0 0 {name=C1_5
model=cap_cmim
w=59.1u
l=59.1u
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 230 0 0 {name=l20 sig_type=std_logic lab=c1_top}
C {lab_pin.sym} 300 290 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 260 0 0 {name=C1_6
model=cap_cmim
w=59.1u
l=59.1u
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 230 0 0 {name=l22 sig_type=std_logic lab=c1_top}
C {lab_pin.sym} 600 290 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 260 0 0 {name=C1_7
model=cap_cmim
w=59.1u
l=59.1u
m=1
spiceprefix=X
}
C {lab_pin.sym} 900 230 0 0 {name=l24 sig_type=std_logic lab=c1_top}
C {lab_pin.sym} 900 290 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 260 0 0 {name=C1_8
model=cap_cmim
w=59.1u
l=59.1u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 230 0 0 {name=l26 sig_type=std_logic lab=c1_top}
C {lab_pin.sym} 1200 290 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 260 0 0 {name=C1_9
model=cap_cmim
w=59.1u
l=59.1u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1500 230 0 0 {name=l28 sig_type=std_logic lab=c1_top}
C {lab_pin.sym} 1500 290 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C1_10
model=cap_cmim
w=59.1u
l=59.1u
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 490 0 0 {name=l30 sig_type=std_logic lab=c1_top}
C {lab_pin.sym} 0 550 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 520 0 0 {name=C1_11
model=cap_cmim
w=59.1u
l=59.1u
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 490 0 0 {name=l32 sig_type=std_logic lab=c1_top}
C {lab_pin.sym} 300 550 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 780 0 0 {name=R3
w=1u
l=77.11u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 750 0 0 {name=l34 sig_type=std_logic lab=cp_out}
C {lab_pin.sym} 0 810 0 0 {name=l35 sig_type=std_logic lab=vtune}
T {20 k} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 780 0 0 {name=C3
model=cap_cmim
w=8.35u
l=8.35u
m=1
spiceprefix=X
}
C {lab_pin.sym} 300 750 0 0 {name=l36 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 300 810 0 0 {name=l37 sig_type=std_logic lab=vss}
T {0.105 pF, because the varactors add about 0.38 pF (vco bench, tt) and the wire 15 fF to make 0.5 pF} 340 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 780 0 0 {name=CW0 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 600 750 0 0 {name=l38 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 600 810 0 0 {name=l39 sig_type=std_logic lab=vss}
T {wire to the oscillator} 620 820 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 0 1040 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 1040 0 0 {name=l40 sig_type=std_logic lab=force}
C {lab_pin.sym} 40 1040 0 0 {name=l41 sig_type=std_logic lab=force_n}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 300 1040 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 1040 0 0 {name=l42 sig_type=std_logic lab=force_n}
C {lab_pin.sym} 340 1040 0 0 {name=l43 sig_type=std_logic lab=force_on}
T {NMOS gate follows the PMOS gate, so a slow edge never pulls C1 up} 260 1080 0 0 0.2 0.2 {}
T {inv_16 for the stacked switches' fourfold gate. With inv_4 the NMOS half stayed on longer at release and pulled C1 down by 25 mV at slow and cold} 0 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1040 0 0 {name=MF0A
l=0.13u
w=180u
ng=36
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1070 0 0 {name=l44 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 580 1040 0 0 {name=l45 sig_type=std_logic lab=force_n}
C {lab_pin.sym} 620 1010 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1040 0 0 {name=l47 sig_type=std_logic lab=vdd}
T {180 um each, so MF0A and MF0B in series give 25 ohm at slow} 640 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1040 0 0 {name=RF0
w=4u
l=2.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 1010 0 0 {name=l48 sig_type=std_logic lab=fp}
C {lab_pin.sym} 900 1070 0 0 {name=l49 sig_type=std_logic lab=c1_top}
T {180 ohm, divider halves set vdd / 2} 940 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1040 0 0 {name=RF1
w=4u
l=2.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 1010 0 0 {name=l50 sig_type=std_logic lab=c1_top}
C {lab_pin.sym} 1200 1070 0 0 {name=l51 sig_type=std_logic lab=fn}
T {matches RF0} 1240 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1040 0 0 {name=MF1A
l=0.13u
w=60u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1010 0 0 {name=l52 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1480 1040 0 0 {name=l53 sig_type=std_logic lab=force_on}
C {lab_pin.sym} 1520 1070 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1040 0 0 {name=l55 sig_type=std_logic lab=vss}
T {60 um each; in series with MF1B it keeps C1's source under 150 ohm at every corner} 1540 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MF2
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1270 0 0 {name=l56 sig_type=std_logic lab=c1_top}
C {lab_pin.sym} -20 1300 0 0 {name=l57 sig_type=std_logic lab=force_on}
C {lab_pin.sym} 20 1330 0 0 {name=l58 sig_type=std_logic lab=cp_out}
C {lab_pin.sym} 20 1300 0 0 {name=l59 sig_type=std_logic lab=vss}
T {presets C2 past R1} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=MF3
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 1330 0 0 {name=l60 sig_type=std_logic lab=cp_out}
C {lab_pin.sym} 280 1300 0 0 {name=l61 sig_type=std_logic lab=force_n}
C {lab_pin.sym} 320 1270 0 0 {name=l62 sig_type=std_logic lab=c1_top}
C {lab_pin.sym} 320 1300 0 0 {name=l63 sig_type=std_logic lab=vdd}
T {PMOS half of the gate, twice the NMOS} 340 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=MF0B
l=0.13u
w=180u
ng=36
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 1270 0 0 {name=l64 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 580 1300 0 0 {name=l65 sig_type=std_logic lab=force_n}
C {lab_pin.sym} 620 1330 0 0 {name=l66 sig_type=std_logic lab=fp}
C {lab_pin.sym} 620 1300 0 0 {name=l67 sig_type=std_logic lab=vdd}
T {drain on fp, the smaller diffusion; its junction to the well is the plate's remaining leak} 640 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=MH0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 1270 0 0 {name=l68 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 880 1300 0 0 {name=l69 sig_type=std_logic lab=force_n}
C {lab_pin.sym} 920 1330 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1300 0 0 {name=l71 sig_type=std_logic lab=vss}
T {holds mid_p at vss while idle, so MF0B's gate sits vdd / 2 above its plate side and MF0A leaks into vss. Small, so that it draws little through MF0B as that turns off} 940 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MF1B
l=0.13u
w=60u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1270 0 0 {name=l72 sig_type=std_logic lab=fn}
C {lab_pin.sym} 1180 1300 0 0 {name=l73 sig_type=std_logic lab=force_on}
C {lab_pin.sym} 1220 1330 0 0 {name=l74 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1220 1300 0 0 {name=l75 sig_type=std_logic lab=vss}
T {drain on fn} 1240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1300 0 0 {name=MH1
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 1270 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 1300 0 0 {name=l77 sig_type=std_logic lab=force_on}
C {lab_pin.sym} 1520 1330 0 0 {name=l78 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 1520 1300 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {holds mid_n at vdd while idle, the mirror of MH0 at twice its width} 1540 1340 0 0 0.2 0.2 {}
