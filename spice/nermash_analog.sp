* ============================================================================
* nermash_analog.sp  analog top level joining the leaf cells
* ============================================================================

.subckt nermash_analog vdd vss ref_clk clk_out div_clk p0 p1 p2 p3 en rst_n
+ b0 b1 b2 b3 icp0 icp1 icp2 bleed_en vtune_force dcc_en hi lo

* ---- bias ----
x_bias vdd vss en ib_vco ib_vbuf ib_div1 ib_div2 ib_div3 ib_div4 ib_retime ib_outbuf ib_dcc ib_vcomp bias
x_pref vdd vss en icp_ref pump_ref

* ---- reference distribution ----
x_refbuf ref ref_clk vdd vss sg13g2_buf_4
x_refw ref vss cparasitic c=20f

* ---- detector, pump and filter ----
x_pfd vdd vss ref div_clk rst_n up upb dn dnb pfd
x_cp vdd vss up upb dn dnb icp0 icp1 icp2 bleed_en vtune_force icp_ref cp_out cp
x_lf vdd vss vtune_force cp_out vtune lf
x_vcomp vdd vss en ib_vcomp vtune ref hi lo vcomp

* ---- oscillator and its buffers ----
x_vco vdd vss en ib_vco vtune b0 b1 b2 b3 tank_p tank_n vco
x_coil tank_p tank_n vdd coil_pi
x_vbuf vdd vss ib_vbuf tank_p tank_n ck_p ck_n out_p out_n vbuf

* ---- divider and retiming ----
x_mmd vdd vss ib_div1 ib_div2 ib_div3 ib_div4 ck_p ck_n p0 p1 p2 p3 mod_p mod_n mmd
x_retime vdd vss ib_retime mod_p mod_n ck_p ck_n div_clk retime

* ---- output and duty-cycle corrector ----
x_outbuf vdd vss ib_outbuf out_p out_n vthr clk_out outbuf
x_dcc vdd vss dcc_en ib_dcc clk_out vthr dcc

.ends nermash_analog
