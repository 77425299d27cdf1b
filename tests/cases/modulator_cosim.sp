modulator_cosim  d_cosim modulator at 125 MHz, n_int 23, frac 0.5
* ============================================================================
* modulator_cosim.sp  modulator in d_cosim against the Python copy
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include modulator.sp

.param vsup=1.2

* ---- supplies ----
vdd vdd 0 {vsup}
vss vss 0 0

* ---- clock and reset through kit buffers ----
* The clock is a sine squared by the buffer. A pulse source puts a breakpoint
* on every edge, and ngspice 45 then stops with a time step too small at some
* of them once the dac_bridge outputs of the modulator have switched.
vclk clk_src vss sin({vsup / 2} {vsup / 2} 125meg 2n)
rclk clk_src clk_in 100
xclk div_clk clk_in vdd vss sg13g2_buf_4

vrst rst_src vss pulse(0 {vsup} 13n 100p 100p 10u 20u)
rrst rst_src rst_in 100
xrst rst_n rst_in vdd vss sg13g2_buf_1

* ---- modulator, n_int = 23, frac = 2^23, dither on ----
xmod vdd vss div_clk rst_n vdd
+ vdd vdd vdd vss vdd
+ vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vdd
+ p0 p1 p2 p3 modulator vsupply={vsup}

.option method=trap

.control
set num_threads=1
tran 10p 1.64u 0 10p
wrdata modulator_cosim.txt v(div_clk) v(rst_n) v(p0) v(p1) v(p2) v(p3)
quit
.endc

.end
