# Phase-domain model

## 1 Design

nermash/model.py models the loop in the phase domain. The tristate detector sets UP on a reference edge and DN on a
divider edge, and clears both the reset delay after the second one. The pump drives Ip (UP - DN) into cp_out, less
the bleed of bleed_fraction Icp, where Icp is the DC current and Ip the charge per second of pulse. While the detector
runs, the pump also carries the leak and offset of its steered nodes, I0 - G v(cp_out) (section 8). The filter nodes (cp_out, C1's top plate and vtune) are propagated exactly over
each interval of constant current. The oscillator runs at the band's measured f(vtune), a cubic spline through the
vco bench's points, and the divider's edge ends the modulus that the caller presents. The bit-exact modulator of
nermash/mash.py sets the modulus in the model's own runs, one divider period after the edge that made it.

The loop gain for the bandwidth rows is G = Icp Z Kvco e^(-s td) / (s N), where Z is the filter's transimpedance to
vtune and td the sampling delay. The crossover is read where |G| = 1 and the phase margin there, and the closed-loop
-3 dB frequency is printed beside it. The sampling delay is half a reference period plus half the width of the
locked UP pulse (the bleed's eighth of a period and the reset delay). Kvco is the slope of a least-squares cubic
through the band's points, for the reason given in section 5.

The parameters are one JSON dict. Each is measured by benches/blocks.py at the corner, as listed below.

| Parameter                             | Measurement                                                                      |
|---------------------------------------|----------------------------------------------------------------------------------|
| icp_a                                 | DC current into cp_out held at 0.6 V, mean of UP and DN, each code on its own pump |
| bleed_fraction                        | Bleed-only current less the idle current, over icp_a, mean of the codes          |
| reset_delay_s                         | UP and DN widths with reference and divider edges together, detector loaded by its pump |
| r1, c1, c2, r3                        | AC admittances of the filter at cp_out with vtune held and at vtune with cp_out held |
| c3                                    | Drawn C3 from the AC run plus c_varactor                                          |
| c_varactor                            | Charge into vtune over the vco bench's vtune step, as benches/vco.py reads it    |
| curves                                | Every band at seven vtune points, the vco bench's schedule with vbuf's next stages as capacitance |
| vcomp_high_v, vcomp_low_v             | vtune ramps through each threshold both ways, clocked comparator, mean of the two |
| bias_start_s                          | Comparator's bias current reaching 90 % of its settled value after en rises      |
| osc_start_s                           | Tank reaching half its swing after a kick of its kT/C charge, bias already up, next stages as capacitance |
| icp_pulse_a, pump_leak_s, pump_offset_a | Charge per period into cp_out held at 0.45 and 0.75 V, divider 0.8 and 1.6 ns behind the reference, detector and pump with the bleed on, codes 0 and 7, linear in code between them |
| force_divider_ohm, force_switch_ohm   | Admittance at cp_out while force is high, split by the voltage of C1's top plate |
| plate_leak_a, plate_leak_s            | Current into C1's top plate from the lf cell's own devices, every node held at 0.45 and 0.75 V |
| sampling_delay_s                      | Computed from t_ref, bleed_fraction and reset_delay_s                            |

The model bench prints the block figures, the extremes of bandwidth and margin with the band, vtune and ratio that
gave each, the lock time from the logic's RTL around the Plant (benches/logic_lock.py), and the fractional spur. The
bandwidth points are every band at both window ends and the centre, and every ratio from 23.4 to 24.6 in steps of
0.05 at each band that holds it inside the window. The pump code at each point is the table's entry for its ratio.

## 2 Runs

The figures below come from benches/model_stage.run at each corner through `signoff sim` with all blocks as
schematics. The model bench's command (benches/loop.py --stage model) was not yet on this branch, so a scratch
command bench called model_stage.run in the same environment. The tt and fast runs were made at commit 480c3c6. At
the slow corner the block runs of commit 3552374 completed, its spur sweep stopped on a ratio outside the range
(since fixed), and the model rows were computed at commit 480c3c6 from the saved parameters.

The block figures are listed below.

| Figure                      | tt      | slow    | fast    |
|-----------------------------|---------|---------|---------|
| Icp code 0 (µA)             | 167.0   | 139.3   | 205.0   |
| Icp code 7 (µA)             | 283.9   | 236.5   | 348.9   |
| Bleed fraction              | 0.1257  | 0.1255  | 0.1258  |
| Reset delay (ps)            | 583     | 816     | 426     |
| R1 (kΩ)                     | 12.42   | 13.93   | 11.09   |
| C1 (pF)                     | 63.06   | 69.32   | 56.76   |
| C2 (pF)                     | 2.619   | 2.880   | 2.359   |
| R3 (kΩ)                     | 19.88   | 22.30   | 17.73   |
| C3 with varactors (pF)      | 0.510   | 0.500   | 0.537   |
| Varactors on vtune (pF)     | 0.383   | 0.362   | 0.422   |
| vcomp high, low (V)         | 0.844, 0.354 | 0.799, 0.334 | 0.883, 0.373 |
| Bias start (ns)             | 287     | 260     | 235     |
| Oscillator start (ns)       | 4.3     | 6.4     | 3.0     |
| Sampling delay (ns)         | 4.79    | 4.91    | 4.72    |

The model's rows of that run, with the table generated then (every entry at code 0), are listed below. Section 3 gives
the present table's figures.

| Row                               | tt                  | slow                | fast                | Limit        |
|-----------------------------------|---------------------|---------------------|---------------------|--------------|
| Least crossover (MHz)             | 0.892, band 15      | 0.689, band 15      | 1.005, band 15      | 0.7          |
| Greatest crossover (MHz)          | 1.197, band 0       | 1.015, band 0       | 1.450, band 0       | 1.3          |
| Least phase margin (deg)          | 58.5                | 59.0                | 57.3                | 55           |
| Closed-loop -3 dB (MHz)           | 1.45 to 2.06        | 1.09 to 1.73        | 1.63 to 2.53        | -            |
| Kvco at the points (MHz/V)        | 63 to 101           | 49 to 87            | 68 to 116           | -            |
| Lock time, worst case (µs)        | 9.72 at 24.0        | 9.55 at 24.6        | 15.98 at 24.0       | 10           |
| Fractional spur, dither on (dBc)  | -60.6               | -62.9               | -58.7               | -45, stretch |
| Fractional spur, dither off (dBc) | -44.4 at 24.125     | -47.1 at 24.125     | -41.7 at 24.125     | -            |

The table was generated from an earlier tt run (commit 37a8dd8) in which every entry was at code 3, and that run
gave 1.14 to 1.52 MHz with 54.9 deg. The block runs take about 213 processor seconds at tt and 258 at fast (154 and
191 of them the tuning transient), and the model rows about 60 more.

## 3 Pump table

The pump's bank steps geometrically, by 8.2 to 9.4 % a code (58 to 106 fingers). The pulsed gain, leak and offset
are measured at codes 0 and 7, taken per ampere of the DC current at those codes, drawn linearly in code between
them, and scaled by the DC current measured at every code (benches/blocks.py, pulse_pump). A straight line in code
between the two pulsed measurements would lie 1.9 to 4.1 % above this at codes 1 to 6 at every corner, against
about 6 % of margin on bandwidth_low at slow.

benches/icp_table.py reads the model stage's params.json of tt, slow and fast and writes ICP_TABLE_RESET in
rtl/nermash_pkg.sv. For each entry it takes every lock point that the index rule sends there at each corner. Codes
whose crossovers all lie inside the limits of the rows bandwidth_low and bandwidth_high (read from
signoff/nermash.limits.toml) come first, and among them it picks the code that keeps the worse end nearest, on a log
scale, to 0.98 MHz. Where no code fits, the code nearest the limit it misses is taken. The code width, the entry
count and the index rule are set once, in the package, and the model reads them from there; a test runs the
package's icp_index in Icarus against the model's table_index at every entry boundary and every lock ratio
(tests/test_pump_table.py).

The table was chosen again once the pump's dummy node was driven by a follower of cp_out (pump_dummy.md). The
follower removed the pump's leak at cp_out and raised the switched current by 6 to 7 %, so the former table gave
1.332 MHz at tt and 1.545 MHz at fast. Centring alone then left entry 0 at 0.772 to 1.318 MHz and entry 15 at 0.775
to 1.310 MHz, because their window-end points span a gain ratio of 1.71 over the corners and the codes step by 9 %.
The limits therefore rank first. The table below gives the model's crossover and margin on every band with the
present table (`signoff sim signoff/nermash.toml model --corner tt,slow,fast --samples 0` at commit 33a782e, read by
benches/band_table.py, which `make band-table` runs after the same command; schematic
blocks). Each cell spans the band's lock points, its window's ends and centre and every ratio that it holds inside the
window.

<!-- begin band-table: generated by benches/band_table.py; do not edit -->
| Band | tt: MHz | tt: margin (°) | slow: MHz | slow: margin (°) | fast: MHz | fast: margin (°) |
|------|------------|-------------------|------------|-------------------|------------|-------------------|
| 0 | 0.835 to 0.975 | 60.0 | 0.712 to 0.835 | 60.7 | 0.891 to 1.205 | 59.0 |
| 1 | 0.823 to 0.950 | 60.2 | 0.737 to 0.933 | 59.7 | 0.868 to 1.175 | 59.1 |
| 2 | 0.820 to 0.923 | 60.3 | 0.830 to 0.903 | 60.1 | 0.871 to 1.143 | 59.3 |
| 3 | 0.804 to 0.904 | 60.4 | 0.804 to 0.896 | 60.1 | 0.851 to 1.116 | 59.5 |
| 4 | 0.812 to 0.986 | 59.9 | 0.831 to 0.929 | 59.8 | 0.868 to 1.100 | 59.6 |
| 5 | 0.865 to 1.023 | 59.6 | 0.816 to 0.953 | 59.5 | 0.840 to 1.063 | 59.7 |
| 6 | 0.880 to 1.005 | 59.7 | 0.835 to 0.933 | 59.7 | 0.839 to 1.047 | 59.8 |
| 7 | 0.879 to 0.982 | 59.9 | 0.815 to 0.914 | 59.9 | 0.824 to 1.024 | 59.9 |
| 8 | 0.923 to 1.054 | 59.2 | 0.797 to 0.896 | 60.1 | 0.838 to 1.113 | 59.5 |
| 9 | 0.909 to 1.041 | 59.4 | 0.786 to 0.879 | 60.3 | 0.831 to 1.188 | 59.0 |
| 10 | 0.977 to 1.034 | 59.4 | 0.782 to 0.862 | 60.5 | 0.901 to 1.175 | 59.1 |
| 11 | 0.960 to 1.012 | 59.6 | 0.763 to 0.847 | 60.6 | 0.883 to 1.152 | 59.2 |
| 12 | 0.935 to 1.026 | 59.5 | 0.796 to 0.830 | 60.8 | 0.924 to 1.156 | 59.2 |
| 13 | 0.920 to 0.986 | 59.8 | 0.739 to 0.817 | 60.9 | 0.940 to 1.222 | 58.7 |
| 14 | 0.902 to 0.974 | 59.9 | 0.732 to 0.803 | 61.0 | 0.947 to 1.212 | 58.8 |
| 15 | 0.887 to 0.958 | 60.0 | 0.716 to 0.789 | 61.1 | 1.010 to 1.192 | 58.9 |
| All | 0.804 to 1.054 | 59.2 | 0.712 to 0.953 | 59.5 | 0.824 to 1.222 | 58.7 |
<!-- end band-table -->

The filter keeps its values, because the least margin is 58.7° against the 55° of the row. Lock takes 7.49, 8.09 and
6.32 µs at tt, slow and fast in the same runs. The least crossover at slow, 0.712 MHz, lies on band 0 at the window's
low end (vtune 0.334 V, ratio 24.55, entry 15 and code 1), and the greatest at fast, 1.222 MHz, on band 13 at the
window's low end (vtune 0.371 V, ratio 23.42, entry 0 and code 4). At slow and cold the
same table gives 0.490 MHz, which stays listed (bandwidth_low_cold in signoff/pending). No fixed code centres all
three corners, because Kvco and Icp R1 both fall at slow and rise at fast, so the table spends the room between the
corners and the limits (section 9). The table must be generated again once the pump's codes or the oscillator's bank
and bias have changed.

## 4 Failures met

The spline's slope was first taken as Kvco. The vco bench's plateaus scatter by up to 0.47 MHz about a smooth curve
at tt (band 8's point at 0.3 V, which follows the bank's largest step), and the spline turned that into 98 MHz/V at
0.354 V where a cubic fit gives 90 MHz/V. The gain now comes from the least-squares cubic, and the bench prints the
largest distance of a point from it (curve_residual_max_mhz).

The filter preset was first one resistance from cp_out and C1 to vdd / 2, set to the 1.08 kΩ measured at cp_out.
That is mostly the switch from cp_out to C1, so C1 was preset ten times too slowly. The divider on C1 (102 Ω at tt)
and the switch are now measured apart and modelled as such. The switch was at first read with R1 in parallel
(980 Ω at tt, 1063 Ω once R1 is taken out), and the tt lock cases give the same times with either value.

The comparator's ramps were first fixed at 0.30 to 0.40 V and 0.80 to 0.90 V, and the slow corner's high threshold
of 0.799 V fell outside. The ramps now run 80 mV either side of 0.29 vdd and 0.71 vdd.

The enable's edge couples a spike into the comparator's bias current, which at fast exceeded 90 % of the settled
current and gave a bias start of 0.05 ns. The start is now the last rise through 90 %.

The detector's reset delay was first read from the second rise and the second fall of each output counted from
time zero. At ss_bcs, 1.14 V, -40 °C (`make crossings` of commit 33a782e) the operating point left up set in one
detector and dn in the other, so the count paired a fall with the rise of the next period and read -7.2 ns, which
stopped the bench. Each pulse is now found from half a period ahead of its own reference edge, and the same deck
then reads 0.80, 0.80, 1.80 and 0.79 ns for the four widths (ngspice on that run's deck).

## 5 Open findings

The lock time misses 10 µs at fast (16.0 µs) and lies within 0.5 µs of it at tt and slow. The loop's own settling does
not explain it. A Python loop around the same tt Plant from a 50 ns preset at band 7 reaches 10 ppm 3.8 µs after
release at code 0 or 3, while the RTL's lock pin rises at 3.6 µs and 10 ppm follows only at 9.7 µs (tt, code 0).
At tt with every entry at code 3 the RTL cases took 14.8 to 15.9 µs.

The bandwidth rows fail at slow (0.689 MHz) and fast (1.450 MHz) at the bands outside the specified range (band 15
at ratio 21.2, band 0 at 26.6). Kvco at the lock points spans 49 to 116 MHz/V over the corners, more than the ±6 %
that the plan allowed after the table, and Icp R1 rises 10 % from tt to fast. A table chosen at tt cannot centre all
three corners.

The drawn C3 measures 0.126 pF at tt (0.105 pF of MIM and 15 fF of wire), so C3 in total is 0.51 pF as planned.

The reset delay is 583 ps at tt and 816 ps at slow, against 150 to 250 ps in the plan. It costs about 0.2 deg of
margin at 1 MHz through the sampling delay.

## 6 Planted fault

tests/faults/lf_r1_short.patch draws R1 at a tenth of its length. On a scratch copy of commit 492bbfa with the patch
applied, the model stage at tt (same scratch command bench) measured R1 at 1.31 kΩ, a least crossover of
0.431 MHz and a least margin of 9.7 deg, and no lock case reached 10 ppm, so bandwidth_low, phase_margin and
lock_time fail.

## 7 Limits of the model

In the Plant the pump's pulse gain, leak and offset are measured at codes 0 and 7 only, and the codes between are
interpolated linearly. The bandwidth rows, the pump table generator and the noise shaping take that pulsed gain and
its leak (model.pump_gain). The model carries no device noise. The jitter comes from
benches/noise_runs.py. The oscillator starts from a kick of its kT/C charge, which stands in for noise. The spur
figure is the highest peak of the output phase's spectrum. With the dither on, that peak is shaped quantization
noise and not a line, so the figure bounds the spurs from above. The bandwidth sweep takes every band that holds a
ratio inside the window, which includes the band that the search picks.

## 8 Overshoot against the transistors

The loop bench's model_overshoot row compares the Plant's step response with the settling run at the same corner.
Before this change the model's overshoot was 2 to 4 points above the transistors' at every corner (doc/notes/loop.md
section 14). The saved settling runs of that table at fast (commit 366d0d7) and slow (commit cae94b0) were examined
by scratch scripts, and the model was rerun on their saved parameters. The model also crossed zero well before the
transistors (cycle 31 against 51 at fast, 36 against 54 at slow), so its loop was both faster and less damped.

The experiments and their results are listed below. Rows 1 to 3 and 5 use the saved schematic runs, and row 4 is
blocks.pulse_deck at the fast and slow corners through the same headers and netlists.

| Experiment                                                    | Result                                                        |
|---------------------------------------------------------------|---------------------------------------------------------------|
| 1 Oscillator gain at the lock point, spline and deck's line   | 79.4 and 78.5 MHz/V at fast, 84.8 and 83.1 at slow. A straight line in the model moves its overshoot from 15.80 to 15.90 % at fast |
| 2 Divider error per cycle from the settling run's vtune       | The fitted line predicts the measured change with a slope of 0.987 at fast |
| 3 Charge per cycle in the settling run, fitted to the error and v(cp_out) | 184 µA and -38 µS at fast, 131 µA and -22 µS at slow. The residual falls from 3.8 to 0.85 fC rms at fast once v(cp_out) is included |
| 4 Pump in pulsed operation, code 0                            | 184.1 µA, 22.4 µS and 13.1 µA at fast, 124.9 µA, 17.5 µS and 9.2 µA at slow, against DC currents of 205.0 and 139.3 µA |
| 5 Model with row 4 against the saved transistor responses     | Overshoot 12.71 against 12.22 % at fast and 10.03 against 10.32 % at slow. Settling 1.42 against 1.49 µs and 1.69 against 1.74 µs |

The oscillator side was ruled out by rows 1 and 2, so the difference lay in the pump. The pump steers each source
between cp_out and the dummy node, which the bleed divider holds near vdd / 2. The source's and sink's inner nodes
move between the two at every detector event, so each period they carry a charge of about C (v_dummy - v(cp_out))
into cp_out. That charge follows v(cp_out) like a conductance of C / T (about 0.18 pF over 8 ns at fast), which
makes the filter's integrator lossy and damps the loop. The DC sweep holds the switches still and cannot see it.
The pulsed gain alone lowers the loop gain and raises the overshoot (16.57 % at fast), so the leak is the effect that
brings the model to the transistors. The dummy node has since been driven by a follower of cp_out, which takes the
leak at tt from 17 to 20 µS down to 1.1 to 2.6 µS (pump_dummy.md).

The model now carries the measured pulse gain, leak and offset, and the Plant starts the locked run at the lag where
the net charge is zero, Ip lag = bleed_fraction Icp T - (I0 - G vtune) T. Row 3 weighed the filter's voltages with
the design's capacitances rather than the corner's, which moved its fit (section 8.1). The loop bench at fast with this change (commit 8c7b202, schematic) gave an overshoot of 12.50 % on
transistors and 12.24 % in the model, so overshoot_error_pct is 2.07 and settle_error_pct 0.39. Its other figures
are given in doc/notes/loop.md section 11. The tt and slow corners were not rerun on transistors.

The pump bench in pulsed operation adds about 110 processor seconds to the model stage at fast.

### 8.1 Leak of C1's top plate when hot

At ff, bcs and 125 °C the model's overshoot lay 2.2 to 3.2 points above the transistors' (40.5 % apart at 1.26 V,
loop bench at fast with temp 125 on the schematic, a run outside CI on commit 270082a with the window comparator
already out of the settling run). Scratch scripts
on that run's settling waveform compared each link of the loop with the model.

| Link                                   | Transistors                                | Model               |
|----------------------------------------|--------------------------------------------|---------------------|
| Charge a period against lag and v(cp_out), the corner's capacitances | 210.9 µA, 37.1 µS, residual 1.7 fC | 218.5 µA, 26.7 µS |
| The same with the previous period's lag as well | 207.5 µA, -8.0 µA of memory, 26.3 µS, residual 0.9 fC | no memory |
| C1 from the current in R1 and the plate's voltage, with a constant term | 56.8 pF and 0.4 µA into the plate | 55.9 pF, no leak |
| Oscillator cycles per divider period against the fitted line | integer within 0.001 | the same line |
| C1's plate at the step, against its own settled value | -5.1 mV | -0.5 mV |

Neither the fitted pump (overshoot 9.9 % in the model) nor a memory of the previous lag (11.2 %) closed the gap. The
plate did. The force path of the lf cell leaks about 0.4 µA into C1's top plate at 125 °C (ff), which in lock
flows out through R1, so the plate settles I R1 = 4.7 mV above vtune. The settling deck started every filter node at
vtune, so the transistors stepped the plate's voltage as well as the phase. The model with the plate moved by
-4.7 mV at the step gives 7.92 % against the transistors' 7.94 %.

The model stage now measures the plate's leak at each corner, with every node of the lf cell held at 0.45 and at
0.75 V (plate_leak_a - plate_leak_s v), and the model carries it in the filter, in its lock offset and in the
preset of the plate. The loop bench starts the plate where the leak holds it in lock. Its figures after the change
are listed below (loop bench, schematic, `make crossings` on commit 7e620c9, doc/notes/crossings.md section 4).

| Point                   | Plate leak at vdd / 2 (µA) | Overshoot, transistors and model (%) | overshoot_error_pct | settle_error_pct |
|-------------------------|----------------------------|--------------------------------------|---------------------|------------------|
| ff, bcs, 1.26 V, 125 °C | 0.49                       | 10.84, 11.14                         | 2.76                | 1.60             |
| ff, bcs, 1.14 V, 125 °C | 0.47                       | 11.93, 11.93                         | 0.01                | 3.60             |

The leak changes nothing in the product beyond a static offset. The pump supplies the 0.4 µA, which moves the
divider's lag by 15 ps against the bleed's 1 ns.

## 9 Crossover against the 0.8 to 1.2 MHz aimed at

The specification's rows hold the crossover to 0.7 to 1.3 MHz at every band and corner, and the design aimed at 0.8
to 1.2 MHz for margin. The model bench at the commit that set vbuf's swing to 0.42 vdd and CF to 33.95 µm
(`signoff sim signoff/nermash.toml model --corner C`, schematic blocks) gives the ranges below, over every lock
point of the bandwidth rows, and over those with a ratio inside the specified 23.4 to 24.6 (scratch script on the
same params.json files and the same table, not in CI).

| Corner | Every lock point (MHz) | Extremes at                             | Ratios 23.4 to 24.6 only (MHz) |
|--------|------------------------|-----------------------------------------|--------------------------------|
| tt     | 0.854 to 1.075         | band 5 at 24.57, band 9 at 23.26        | 0.854 to 1.061                 |
| slow   | 0.744 to 0.994         | band 15 at 21.07 (code 7), band 5 at 23.36 | 0.770 to 0.993              |
| fast   | 0.858 to 1.276         | band 7 at 25.22, band 0 at 27.00 (code 4) | 0.916 to 1.210               |

The aim is not met. Two causes are left, and no table can remove either:

- The table's index covers ratios 23.4 to 24.6 and clamps outside it. The window ends of band 15 at slow (ratio 21.07)
  and band 0 at fast (27.00) take the end entries' codes. At 21.07 slow already takes code 7, the ladder's top
  (206 µA at tt), so a wider index would lower the fast extreme but not raise the slow one.
- Inside the specified range the crossover still spans 0.770 to 1.210 MHz, a ratio of 1.57 against the aim's 1.5.
  At one output frequency the tank's total capacitance is the same at every corner, so Kvco follows the varactors'
  MOS corner (capacitance on vtune 391 fF at slow, 443 fF at fast) and Icp R1 follows vdd (the pump reference is
  k vdd / RSET, pump_ref.md). Both fall at slow and rise at fast by 5 to 8 % each.

What would widen it: a pump reference that does not follow vdd would move slow to about 0.81 MHz and fast to about
1.15 MHz inside the range, and a ladder whose top is about 15 % higher would serve band 15 at slow. Neither was built
in this release; the item stands in signoff/pending.

## 10 Shorter block runs

The block runs were shortened without moving the model's figures by more than their tolerances (ci_time_model.md).
The tuning and start runs load vbuf with 200 fF a side on the divider clock and 25 fF on the output in place of
div23_first, retime and outbuf, which keeps every band's frequency within 0.013 % of the loaded deck at tt. The pump's
DC currents come from one pump swept once for each code and state. The spur sweep runs with the dither on only, so
the bench no longer prints the dither-off figures of section 2.
