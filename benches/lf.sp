* nermash lf preset: force from a cold filter for 50 ns
* ============================================================================
* lf.sp  loop filter force switch presets C1 from cold
* ============================================================================

.param tforce=50n

vsupply vdd 0 {vdd}
vforce force_src 0 pwl(0 0 1n 0 1.05n {vdd} {1n + tforce} {vdd} {1.05n + tforce} 0)
rforce force_src force 1k
xdut vdd 0 force cp_out vtune lf

* the oscillator held off loads vtune with its own varactors; its tank sits at vdd, as the coil holds it in DC
xvco vdd 0 0 0 vtune 0 0 0 0 vdd vdd vco

.ic v(xdut.c1_top)=0 v(cp_out)=0 v(vtune)=0
.option method=trap
.tran 50p 400n

* ---- C1 at release and after the filter has shared its charge ----
.meas tran c1_release find v(xdut.c1_top) at={1n + tforce}
.meas tran vtune_late find v(vtune) at=400n
.meas tran preset_error_mv param='1000 * abs(c1_release - vdd / 2)'
.meas tran late_error_mv param='1000 * abs(vtune_late - vdd / 2)'
.end
