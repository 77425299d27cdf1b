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

* ---- leak cells, force low, every filter node held ----
* held at 0.45 and 0.75 V as the model stage holds them for plate_leak_a and plate_leak_s
* Each hold goes through 1 ohm, because a source straight across C1 stalls trap's first steps after the .ic.
vhold_low held_low 0 0.45
xleak_low vdd 0 0 cp_low vt_low lf
vplate_low xleak_low.c1_top plate_low 0
vcp_low cp_low cp_low_ohm 0
vvt_low vt_low vt_low_ohm 0
rplate_low plate_low held_low 1
rcp_low cp_low_ohm held_low 1
rvt_low vt_low_ohm held_low 1

vhold_high held_high 0 0.75
xleak_high vdd 0 0 cp_high vt_high lf
vplate_high xleak_high.c1_top plate_high 0
vcp_high cp_high cp_high_ohm 0
vvt_high vt_high vt_high_ohm 0
rplate_high plate_high held_high 1
rcp_high cp_high_ohm held_high 1
rvt_high vt_high_ohm held_high 1

.ic v(xdut.c1_top)=0 v(cp_out)=0 v(vtune)=0
.option method=trap
.tran 50p 400n

* ---- C1 at release and after the filter has shared its charge ----
.meas tran c1_release find v(xdut.c1_top) at={1n + tforce}
.meas tran vtune_late find v(vtune) at=400n
.meas tran preset_error_mv param='1000 * abs(c1_release - vdd / 2)'
.meas tran late_error_mv param='1000 * abs(vtune_late - vdd / 2)'

* ---- leak into C1's top plate and into cp_out, positive inward ----
* the held cells never move, so the transient's last point is their DC leak
.meas tran plate_leak_low_na find par('1e9 * i(vplate_low)') at=400n
.meas tran plate_leak_high_na find par('1e9 * i(vplate_high)') at=400n
.meas tran cp_leak_low_na find par('1e9 * i(vcp_low)') at=400n
.meas tran cp_leak_high_na find par('1e9 * i(vcp_high)') at=400n

* at vdd / 2 as the model reads plate_leak_a and plate_leak_s; a failed hold above voids the run
.meas tran plate_leak_na param='plate_leak_low_na + (plate_leak_high_na - plate_leak_low_na) * (vdd / 2 - 0.45) / 0.3'
.meas tran cp_leak_na param='cp_leak_low_na + (cp_leak_high_na - cp_leak_low_na) * (vdd / 2 - 0.45) / 0.3'
.end
