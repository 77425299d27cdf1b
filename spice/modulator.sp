* ============================================================================
* modulator.sp  MASH 1-1-1 modulator and p register in d_cosim
* ============================================================================

* Bus order of the d_cosim input vector, MSB first:
* div_clk rst_n dither n4..n0 f23..f0
.subckt modulator vdd vss div_clk rst_n dither n0 n1 n2 n3 n4
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11
+ f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23
+ p0 p1 p2 p3
+ vsupply=1.2

* ---- input bridges ----
ain [%vd(div_clk vss) %vd(rst_n vss) %vd(dither vss)
+ %vd(n4 vss) %vd(n3 vss) %vd(n2 vss) %vd(n1 vss) %vd(n0 vss)
+ %vd(f23 vss) %vd(f22 vss) %vd(f21 vss) %vd(f20 vss) %vd(f19 vss) %vd(f18 vss)
+ %vd(f17 vss) %vd(f16 vss) %vd(f15 vss) %vd(f14 vss) %vd(f13 vss) %vd(f12 vss)
+ %vd(f11 vss) %vd(f10 vss) %vd(f9 vss) %vd(f8 vss) %vd(f7 vss) %vd(f6 vss)
+ %vd(f5 vss) %vd(f4 vss) %vd(f3 vss) %vd(f2 vss) %vd(f1 vss) %vd(f0 vss) ]
+ [clk_d rst_n_d dither_d n4_d n3_d n2_d n1_d n0_d
+ f23_d f22_d f21_d f20_d f19_d f18_d f17_d f16_d f15_d f14_d f13_d f12_d
+ f11_d f10_d f9_d f8_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d ] in_bridge
.model in_bridge adc_bridge in_low={vsupply / 2} in_high={vsupply / 2}
+ rise_delay=1p fall_delay=1p

* ---- modulator and divider control ----
* ngspice lowers the case of sim_args, so the compiled model is found by a
* relative lower-case path in the run folder.
acosim [clk_d rst_n_d dither_d n4_d n3_d n2_d n1_d n0_d
+ f23_d f22_d f21_d f20_d f19_d f18_d f17_d f16_d f15_d f14_d f13_d f12_d
+ f11_d f10_d f9_d f8_d f7_d f6_d f5_d f4_d f3_d f2_d f1_d f0_d ]
+ [p3_d p2_d p1_d p0_d] mod_cosim
.model mod_cosim d_cosim simulation="ivlng" sim_args=["./mod_cosim.vvp"]
+ delay=1p

* ---- output bridges and drivers ----
aout [p0_d p1_d p2_d p3_d] [%vd(p0_a vss) %vd(p1_a vss) %vd(p2_a vss) %vd(p3_a vss)]
+ out_bridge
.model out_bridge dac_bridge out_low=0 out_high={vsupply} out_undef={vsupply / 2}
+ input_load=1f t_rise=50p t_fall=50p

xbuf0 p0 p0_a vdd vss sg13g2_buf_2
xbuf1 p1 p1_a vdd vss sg13g2_buf_2
xbuf2 p2 p2_a vdd vss sg13g2_buf_2
xbuf3 p3 p3_a vdd vss sg13g2_buf_2

* ---- estimated wire loads ----
xwire0 p0 vss cparasitic c=15f
xwire1 p1 vss cparasitic c=15f
xwire2 p2 vss cparasitic c=15f
xwire3 p3 vss cparasitic c=15f

.ends modulator
