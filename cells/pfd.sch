v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
pfd.sch   tristate phase-frequency detector
============================================================} -400 -260 0 0 0.4 0.4 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 90 0 0 {name=p4 lab=div}
C {ipin.sym} -400 120 0 0 {name=p5 lab=rst_n}
C {opin.sym} -400 150 0 0 {name=p6 lab=up}
C {opin.sym} -400 180 0 0 {name=p7 lab=upb}
C {opin.sym} -400 210 0 0 {name=p8 lab=dn}
C {opin.sym} -400 240 0 0 {name=p9 lab=dnb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x0 VDD=vdd VSS=vss prefix=sg13g2_ format="@name @@Y @VDD @VSS sg13g2_tiehi"}
C {lab_pin.sym} 40 0 0 0 {name=l10 sig_type=std_logic lab=d_hi}
C {lab_pin.sym} -40 0 0 0 {name=l11 sig_type=std_logic lab=vss}
T {kit sg13g2_tiehi, which has no xschem symbol, so the inv_1 symbol carries its format} -40 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 320 0 0 0 {name=xu VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 230 -20 0 0 {name=l12 sig_type=std_logic lab=ref}
C {lab_pin.sym} 230 0 0 0 {name=l13 sig_type=std_logic lab=d_hi}
C {lab_pin.sym} 230 20 0 0 {name=l14 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 410 -20 0 0 {name=l15 sig_type=std_logic lab=qu}
C {lab_pin.sym} 410 0 0 0 {name=l16 sig_type=std_logic lab=qu_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 640 0 0 0 {name=xd VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 550 -20 0 0 {name=l17 sig_type=std_logic lab=div}
C {lab_pin.sym} 550 0 0 0 {name=l18 sig_type=std_logic lab=d_hi}
C {lab_pin.sym} 550 20 0 0 {name=l19 sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 730 -20 0 0 {name=l20 sig_type=std_logic lab=qd}
C {lab_pin.sym} 730 0 0 0 {name=l21 sig_type=std_logic lab=qd_n}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 260 0 0 {name=xr0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 240 0 0 {name=l22 sig_type=std_logic lab=qu}
C {lab_pin.sym} -60 280 0 0 {name=l23 sig_type=std_logic lab=qd}
C {lab_pin.sym} 60 260 0 0 {name=l24 sig_type=std_logic lab=both_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 260 0 0 {name=xr1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 280 260 0 0 {name=l25 sig_type=std_logic lab=both_n}
C {lab_pin.sym} 360 260 0 0 {name=l26 sig_type=std_logic lab=dly1}
T {6 inverters set the reset delay} 280 300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 260 0 0 {name=xr2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 600 260 0 0 {name=l27 sig_type=std_logic lab=dly1}
C {lab_pin.sym} 680 260 0 0 {name=l28 sig_type=std_logic lab=dly2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 960 260 0 0 {name=xr3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 920 260 0 0 {name=l29 sig_type=std_logic lab=dly2}
C {lab_pin.sym} 1000 260 0 0 {name=l30 sig_type=std_logic lab=dly3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1280 260 0 0 {name=xr4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1240 260 0 0 {name=l31 sig_type=std_logic lab=dly3}
C {lab_pin.sym} 1320 260 0 0 {name=l32 sig_type=std_logic lab=dly4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 520 0 0 {name=xr5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 520 0 0 {name=l33 sig_type=std_logic lab=dly4}
C {lab_pin.sym} 40 520 0 0 {name=l34 sig_type=std_logic lab=dly5}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 520 0 0 {name=xr6 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 280 520 0 0 {name=l35 sig_type=std_logic lab=dly5}
C {lab_pin.sym} 360 520 0 0 {name=l36 sig_type=std_logic lab=dly6}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 640 520 0 0 {name=xr9 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 580 500 0 0 {name=l37 sig_type=std_logic lab=dly6}
C {lab_pin.sym} 580 540 0 0 {name=l38 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 700 520 0 0 {name=l39 sig_type=std_logic lab=reset_n}
T {rst_n low holds both flops in reset} 600 560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 780 0 0 {name=xup0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 780 0 0 {name=l40 sig_type=std_logic lab=qu}
C {lab_pin.sym} 40 780 0 0 {name=l41 sig_type=std_logic lab=up_a}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 780 0 0 {name=xup1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 280 780 0 0 {name=l42 sig_type=std_logic lab=up_a}
C {lab_pin.sym} 360 780 0 0 {name=l43 sig_type=std_logic lab=up_c}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 640 780 0 0 {name=xup2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 600 780 0 0 {name=l44 sig_type=std_logic lab=up_c}
C {lab_pin.sym} 680 780 0 0 {name=l45 sig_type=std_logic lab=upb}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 780 0 0 {name=MTupn
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 750 0 0 {name=l46 sig_type=std_logic lab=up_a}
C {lab_pin.sym} 940 780 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 810 0 0 {name=l48 sig_type=std_logic lab=up_t}
C {lab_pin.sym} 980 780 0 0 {name=l49 sig_type=std_logic lab=vss}
T {always-on pass gate in place of one inverter, so both phases see equal delay} 1000 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 780 0 0 {name=MTupp
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 810 0 0 {name=l50 sig_type=std_logic lab=up_t}
C {lab_pin.sym} 1260 780 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 750 0 0 {name=l52 sig_type=std_logic lab=up_a}
C {lab_pin.sym} 1300 780 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {matches the NMOS of the pass gate} 1320 820 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 1040 0 0 {name=xup3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 1040 0 0 {name=l54 sig_type=std_logic lab=up_t}
C {lab_pin.sym} 40 1040 0 0 {name=l55 sig_type=std_logic lab=up}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 1300 0 0 {name=xdn0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 1300 0 0 {name=l56 sig_type=std_logic lab=qd}
C {lab_pin.sym} 40 1300 0 0 {name=l57 sig_type=std_logic lab=dn_a}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 320 1300 0 0 {name=xdn1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 280 1300 0 0 {name=l58 sig_type=std_logic lab=dn_a}
C {lab_pin.sym} 360 1300 0 0 {name=l59 sig_type=std_logic lab=dn_c}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 640 1300 0 0 {name=xdn2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 600 1300 0 0 {name=l60 sig_type=std_logic lab=dn_c}
C {lab_pin.sym} 680 1300 0 0 {name=l61 sig_type=std_logic lab=dnb}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1300 0 0 {name=MTdnn
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 1270 0 0 {name=l62 sig_type=std_logic lab=dn_a}
C {lab_pin.sym} 940 1300 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1330 0 0 {name=l64 sig_type=std_logic lab=dn_t}
C {lab_pin.sym} 980 1300 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1300 0 0 {name=MTdnp
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 1330 0 0 {name=l66 sig_type=std_logic lab=dn_t}
C {lab_pin.sym} 1260 1300 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1270 0 0 {name=l68 sig_type=std_logic lab=dn_a}
C {lab_pin.sym} 1300 1300 0 0 {name=l69 sig_type=std_logic lab=vdd}
T {matches the NMOS of the pass gate} 1320 1340 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 1560 0 0 {name=xdn3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 1560 0 0 {name=l70 sig_type=std_logic lab=dn_t}
C {lab_pin.sym} 40 1560 0 0 {name=l71 sig_type=std_logic lab=dn}
C {sg13g2_pr/cap_cpara.sym} 0 1820 0 0 {name=CW0 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 0 1790 0 0 {name=l72 sig_type=std_logic lab=up}
C {lab_pin.sym} 0 1850 0 0 {name=l73 sig_type=std_logic lab=vss}
T {wire to the pump switches} 20 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1820 0 0 {name=CW1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 320 1790 0 0 {name=l74 sig_type=std_logic lab=upb}
C {lab_pin.sym} 320 1850 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 1820 0 0 {name=CW2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 640 1790 0 0 {name=l76 sig_type=std_logic lab=dn}
C {lab_pin.sym} 640 1850 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 1820 0 0 {name=CW3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 960 1790 0 0 {name=l78 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 960 1850 0 0 {name=l79 sig_type=std_logic lab=vss}
