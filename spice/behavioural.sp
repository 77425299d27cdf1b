* ============================================================================
* behavioural.sp  behavioural stand-ins with the cells' ports
* ============================================================================

* ---- phase-frequency detector ----
.subckt pfd_beh vdd vss ref div rst_n up upb dn dnb
abridge [ref div rst_n] [refd divd rstd] pfd_in
adhigh dhigh pfd_one
adlow dlow pfd_zero
aup dhigh refd dlow clear upd upbd pfd_ff
adn dhigh divd dlow clear dnd dnbd pfd_ff
aclear [upd dnd] both pfd_and
aor [both rstb] clear pfd_or
ainv rstd rstb pfd_not
aout [upd upbd dnd dnbd] [up upb dn dnb] pfd_out
.model pfd_in   adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model pfd_one  d_pullup
.model pfd_zero d_pulldown
.model pfd_ff   d_dff clk_delay=60p set_delay=60p reset_delay=60p
.model pfd_and  d_and rise_delay=150p fall_delay=20p
.model pfd_or   d_or rise_delay=1p fall_delay=1p
.model pfd_not  d_inverter rise_delay=1p fall_delay=1p
.model pfd_out  dac_bridge out_low=0 out_high=1.2 t_rise=30p t_fall=30p
.ends pfd_beh

* ---- charge pump, 152 + 16 * code uA, bleed Icp / 8 ----
* The output current fades within 0.1 V of either rail, as a real pump's does,
* which keeps the operating point defined while the detector is held in reset.
.subckt cp_beh vdd vss up upb dn dnb icp0 icp1 icp2 bleed_en vtune_force icp_ref cp_out
.param half=0.6
bpump vss cp_out i = (152u + 16u*((v(icp0)>half) + 2*(v(icp1)>half) + 4*(v(icp2)>half)))
+ * (v(vtune_force)<half)
+ * ((v(up)>half)*0.5*(1 + tanh((v(vdd) - v(cp_out) - 0.1)/0.02))
+ - ((v(dn)>half) + (v(bleed_en)>half)/8)*0.5*(1 + tanh((v(cp_out) - 0.1)/0.02)))
.ends cp_beh

* ---- oscillator: phase integrator, band step and gain as parameters ----
.subckt vco_beh vdd vss en ibias vtune b0 b1 b2 b3 tank_p tank_n
+ f_band0=3.205g step=0.0085 kvco=64meg vmid=0.6 swing=0.3 cvt=0.25p
.param half=0.6
bfreq freq vss v = 1e-9 * (f_band0 * (1 - step*((v(b0)>half) + 2*(v(b1)>half) + 4*(v(b2)>half) + 8*(v(b3)>half)))
+ + kvco*(v(vtune) - vmid))
* the phase integrates frequency in GHz, so it counts cycles per ns
aphase %v(freq) %v(phase) phase_integrator
.model phase_integrator int(gain=1e9 out_ic=0 out_lower_limit=-1e15 out_upper_limit=1e15 limit_range=1)
cvtune vtune vss {cvt}
btp tank_p vss v = v(vdd) - swing + swing*sin(6.283185307*v(phase))
btn tank_n vss v = v(vdd) - swing - swing*sin(6.283185307*v(phase))
.ends vco_beh

* ---- loop filter of ideal elements ----
.subckt lf_beh vdd vss force cp_out vtune
r1 cp_out c1_top 12.5k
c1 c1_top vss 63p
c2 cp_out vss 2.6p
r3 cp_out vtune 20k
c3 vtune vss 0.25p
.ends lf_beh

* ---- oscillator buffers as followers ----
.subckt vbuf_beh vdd vss ibias in_p in_n div_p div_n out_p out_n
bdp div_p vss v = v(in_p)
bdn div_n vss v = v(in_n)
bop out_p vss v = v(in_p)
bon out_n vss v = v(in_n)
.ends vbuf_beh
