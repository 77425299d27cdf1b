# Closed loop

## 1 Behavioural loop

The loop was first closed with every block on a stand-in of spice/behavioural.sp (ideal detector, pump and filter, a
phase-integrating oscillator) and a behavioural divider that shares the modulator's d_cosim instance
(benches/behavioural/loop_cosim.sv). That divider model now serves the settling run of the two-run form, and
`benches/loop.py --swap pfd,cp,lf,vco,vbuf` puts any of the other blocks back on their stand-ins.
At ratio 24.3 with a 0.4 ns phase step it settled to a lock error of 3.2 ps, with no count error and no cycle of the
wrong sign, in 206 processor seconds (tt, behavioural).

## 2 Failures met

The behavioural divider gave no output, and the loop railed. The d_cosim shim maps the nodes of a bus to the Verilog
vector MSB first, so the clock and the reset had been swapped. The input lists are now written MSB first.

A second d_cosim instance for the divider stopped with "This VVP simulation has already run and can not be reused".
The Icarus shim holds one simulation in a process, so a deck has one d_cosim instance, and the behavioural divider
sits in a wrapper of its own beside the modulator.

The operating point failed with a singular matrix at the oscillator's phase node and at the pump output, and the
.ic presets of the filter were lost in the transient fallback, so vtune started near 0 V. The phase now integrates
in an XSPICE integrator with an initial value, and the ideal pump's current fades within 0.1 V of either rail, as a
real pump's does.

While the detector was held in reset, the bleed pulled cp_out down by Ibleed R1 (0.31 V), so the oscillator was
8 MHz off at release. The bench now enables the bleed together with the detector.

The reference was placed against divider edges taken from an open-loop run at the first vtune guess, and the
corrected vtune moved the divider by 0.3 ns in 40 ns, so the phase step came out at 80 ps instead of 400 ps. Two
open-loop runs are made: the first corrects vtune, and the second gives the edges at the corrected vtune.

## 3 Blocks swapped to transistors

The detector, pump, filter, bias and pump reference went first, with the oscillator, its buffers and the divider
still behavioural. This deck had to resolve the 3 GHz sine of the behavioural oscillator, so it stepped at 5 ps and
ran at about 1.3 processor seconds a nanosecond under the load of other runs. A settling run of 2 us would have taken
most of an hour, and it was stopped after 30 minutes. The settling run was therefore moved to an oscillator that
makes events and no waveform (an XSPICE d_osc fitted to this corner's open-loop transistor runs) and the behavioural
divider, so that only the detector's edges set the time step. With the transistor detector, pump, filter, bias and
pump reference, that deck settled from a 1.4 ns error in 0.6 us of simulated time in 255 processor seconds.

The whole deck on first-cut transistors ran 20 ns in 110 processor seconds with KLU and 147 with Sparse, which gave
the same divider edges to within a femtosecond. That is about 5.5 s a nanosecond, so a 1.6 us settling run on
transistors alone would take about 2.5 hours. The loop bench therefore takes the two-run form at every corner:
the settling run on the fitted oscillator and divider, and ten reference cycles on transistors alone, started in
lock with the same phase step, for the count and the sign.

## 4 Netlisting

xschem returned 10 for the pfd schematic while writing a netlist that looked whole. The kit's xschemrc reads files
under $PDK_ROOT/$PDK, and the machine's default PDK names another kit, so the rc file stopped part way. The Makefile
now sets PDK to ihp-sg13g2 itself and fails on any non-zero exit of xschem.

## 5 Sign of the pump's charge

The first ten-cycle run at tt counted one cycle of the wrong sign out of seven: a divider 61 ps early against a net
charge of +1.5 fC. The charge was read from the filter capacitors' voltages at the two ends of each window, and the
varactors put a ripple of 40 mV peak to peak on vtune and 11 mV on cp_out at twice the oscillator frequency. Sampled
at one instant, that ripple was worth about 15 fC, as much as 70 ps of pump current. Each voltage is now averaged over
three oscillator periods at the window's ends, and the same run then reads charges within a few percent of
200 uA times the phase error, with no cycle of the wrong sign.

## 6 Time reversal in the Icarus shim

At the slow corner the open-loop run of the fitted model stopped the bench with "Error: time reversal ... in Icarus
Shim VPI", eight times in 36 ns. The analog solver rejects a step at a divider edge after the d_cosim model has
already advanced, and the shim cannot step back, so it goes on from its own later time. The divider periods of that
run agree within 2 ps, the same spread as at tt where no reversal was reported, so the lines are counted instead of
failing the run. Any other error still fails it.

The count is printed per run, beside the figures that guard that run's function. The settling run prints
settle_time_reversals next to its lock error, and the ten-cycle transistor run prints cosim_time_reversals next to
count_errors and wrong_sign. A reversal that made the modulator late would show as a count error or a cycle of the
wrong sign in the same run.

## 7 Divider delay of the fitted model

The fitted divider's delay used to be read from the last oscillator edge before each divider edge. At the slow
corner the retime and converter take longer than one oscillator period, so that reading wrapped and the bench
clamped the delay at 1 ps. The open-loop run now also saves the mmd's output (mod_p, mod_n), and the delay is taken
from the first rising oscillator edge after the mmd's output rises, which is the edge where the retime's first flop
takes it. The bench fails when the delays of one run spread by more than a quarter period or when the fitted delay
is not positive.

## 8 xschem in parallel

With `make -j` in CI several xschem runs started in the same second and two of them failed to create their
temporary folder under /tmp, which has the same random name for runs started together. The netlists were still
written, but such runs can also exit 1, so CI now builds the netlists one at a time, which takes a few seconds.

## 9 Presets from the model stage

The bench used to carry the preset band, the vtune guess and the varactors' share per corner, typed from earlier vco
bench runs, so a changed oscillator would have left the loop starting from the old one. The loop stage now runs the
model stage first and takes everything from its parameters of the same run. The preset band is the band whose
measured curve gives the target inside vcomp's two thresholds, nearest their centre, and vtune is read from that
curve. The varactors' capacitance on vtune is the stage's c_varactor, and the pump code is the one that the
table in rtl/nermash_pkg.sv gives for the ratio, read through the model's parser. The fitted oscillator takes its
gain from the same curve at the preset, and its frequency from one open-loop transistor run. A second open-loop run
at a corrected vtune is made only when the first is more than 2 MHz off the target.

## 10 Oscillator start

The whole deck started the oscillator with an .ic of 50 mV across the tank, and a run at band 15 at fast with vtune
0.603 V stopped at the initial timepoint with "Timestep too small ... trouble with xip.x_vco.xq1" under KLU and Sparse
alike. On this branch's cells that case did not recur: open-loop runs with the old .ic at bands 0, 14 and 15 at fast,
vtune 0.55 to 0.74 V in 10 mV steps, all passed their operating point (scratch runs of the previous loop.py). The .ic
is removed all the same, because it moves the operating point of the oscillator's transistors. A current pulse of
1 mA for 50 ps into the tank, 20 ps after the start, now starts the oscillator from its own operating point, and the
tank reaches full swing within 2 ns (fast, band 15, 0.603 V).

The loop stage also starts the whole deck open-loop at the two ends of the range, 2.925 and 3.075 GHz, on the bands
that the model stage picks for them, for 14 ns each. A start fails when ngspice fails, when the divider gives no
edge, or when the frequency after 5 ns is more than 1 % off. The count is printed as start_failures (row
loop_start).

## 11 Comparison with the model

The model's response to the bench's phase step is held against the settling run at the same corner. Both are the
divider edge minus the reference edge once a reference cycle, with the modulator's quantization phase removed and
the mean of the last 32 cycles subtracted. The reference is placed 0.8 ns beyond the bleed offset, but the
quantization phase of the release edge moves the step by up to one oscillator period, so the model is given the
step that the transistor run measured (initial_error_ps). The settling time is read where the error stays within
3 % of each run's own first error, and the overshoot is the largest excursion past zero, as a fraction of that
error. The model's undershoot is 13 to 16 %, so the 3 % band lies on the slow tail, where the reading moves smoothly
with the tolerance. The settling run lasts 1.5 times the model's settling time at the corner, from a model run of
8 us made before it.

The first run placed the step at 0.4 ns, and the quantization phase left 145 ps of it (loop bench at tt, with a
temporary stand-in for the model stage that held design values and the vco bench's tt curves). At 3 % that is 4 ps,
close to the run's lock error of 2.6 ps, so the step is now 0.8 ns.

The model's overshoot was 2 to 4 points above the transistors' at every corner (section 14), because the model's
pump had no leak. The pump's steered nodes carry a charge that follows v(cp_out) at every detector event, which makes
the filter's integrator lossy, and its pulse gain lies 10 % below the DC current. Both are now measured by the model
stage and carried by the Plant (doc/notes/model.md section 8). The settling deck was left as it was. The rerun at
fast is listed below (`signoff sim signoff/nermash.toml loop --corner fast` at commit 8c7b202, schematic, every row
of the bench met).

| Figure                                    | fast          |
|-------------------------------------------|---------------|
| Preset band and pump code at 3.0375 GHz   | 10, 0         |
| Oscillator gain at the preset (MHz/V)     | 89.9          |
| Step measured at release (ps)             | 509           |
| Lock error (ps)                           | 2.2           |
| Settling time, transistors and model (us) | 1.345, 1.340  |
| Overshoot, transistors and model (%)      | 12.50, 12.24  |
| settle_error_pct                          | 0.39          |
| overshoot_error_pct                       | 2.07          |
| Count errors and wrong sign, ten cycles   | 0, 0 of 9     |
| Processor seconds: starts, transistors, settling | 139, 498, 657 |

At ff, bcs and 125 °C the lf cell's force path leaks about 0.4 µA into C1's top plate, which in lock holds the plate
4.7 mV above vtune. Every deck now starts the plate there (model.plate_voltage on the model stage's plate_leak_a and
plate_leak_s), so that the settling run steps the phase alone (doc/notes/model.md section 8.1). The ten cycles'
charges are weighed with the corner's measured capacitances. The settling run of this table left out the window
comparator, which it now holds again (section 18).

## 12 Sign of the pump's charge in the ten cycles

At fast the ten-cycle run counted one cycle of the wrong sign: a cycle 60 ps late against the settling run's offset
of 1312 ps, with a net charge of -3.6 fC. A line fitted to the charge against the error of the same run crosses zero
67 ps later than that offset, so the cycle lay on the correct side of the transistors' own settled value. The
settling run's divider edge comes from the fitted model through a kit buffer, and the ten-cycle run's from the
retime. The cycles are now judged about the ten-cycle run's zero-charge error (phase.zero_charge_error), which
keeps a pump of the wrong sign visible, because the zero does not depend on the slope.

## 13 make run

`make run` in a fresh clone ended with "make: *** [Makefile:58: run] Error 1" after 9 minutes, and the lock
transient was never drawn. `signoff sim` exits 1 whenever a row of the bench is missed or has no figure, and at that
time the bench printed neither model_settling nor model_overshoot. The target now ignores that exit status, draws
the plot whenever the run left its settling waveform, and fails when the bench did not print its last figure
(form_two_run or form_whole), which it prints only after every simulation has passed.

## 14 Results of the loop stage

The table below holds the loop stage's figures at the three corners. All are schematic runs with estimated wire
loads, with every analog block on transistors except the oscillator side of the settling run. The tt column is
`make run` in a fresh clone of commit 865982e with an empty HOME, which took 22 minutes and drew
doc/lock_transient.png. The fast column is `signoff sim signoff/nermash.toml loop --corner fast` at commit 366d0d7,
whose start runs still read the frequency from 7 ns (so its one start failure is that window, not the oscillator)
and whose sign count was made about the settling run's offset. The slow column is the bench at commit cae94b0, run
through a scratch driver that left out the model stage's fractional-spur sweep, because that sweep stops at
slow with "no band holds ratio 24.9980 for the spur run".

| Figure                                      | tt         | fast       | slow       |
|---------------------------------------------|------------|------------|------------|
| Bands at 2.925 and 3.075 GHz                 | 9, 4       | 15, 9      | 5, 0       |
| start_failures                              | 0          | 1          | 0          |
| Preset band and pump code at 3.0375 GHz      | 5, 0       | 11, 0      | 1, 0       |
| Oscillator gain at the preset (MHz/V)        | 83.0       | 78.5       | 83.1       |
| Preset error of the open-loop run (MHz)      | 1.07       | 1.85       | 1.39       |
| Divider delay of the fitted model (ps)       | 244        | 205        | 289        |
| Settling run (us)                            | 2.34       | 2.07       | 2.70       |
| Lock error (ps)                              | 2.3        | 2.4        | 2.0        |
| Step measured at release (ps)               | 551        | 283        | 457        |
| Settling time, transistors and model (us)   | 1.53, 1.38 | 1.49, 1.26 | 1.74, 1.50 |
| Overshoot, transistors and model (%)        | 11.8, 14.1 | 12.2, 15.8 | 10.3, 13.3 |
| settle_error_pct                            | 10.0       | 15.1       | 13.7       |
| overshoot_error_pct                         | 19.5       | 29.3       | 28.6       |
| Count errors, ten cycles                    | 0 of 8     | 0 of 8     | 0 of 8     |
| Wrong sign, ten cycles                      | 0 of 9     | 1 of 7     | 0 of 7     |
| Zero-charge error above the settling run's offset (ps) | 111 | 67   | 89         |
| Time reversals, settling and ten-cycle runs | 0, 0       | 0, 0       | 0, 0       |
| Processor seconds: starts, transistors, settling | 76, 354, 568 | 43, 441, 471 | 68, 268, 511 |

The model's overshoot is 2 to 4 points above the transistors' at every corner. That meets model_overshoot at tt
by a small margin and misses it at fast and slow by about 9 %, while the settling times agree within 20 % at every
corner. The fast run's wrong-sign cycle is the one of section 12, and the same data judged about the run's own
zero-charge error give 0 of 7. The divider delay at slow is 349 ps before the 60 ps of the bench's converter model
are taken off, which is longer than the oscillator's period of 329 ps.

The loop stage adds 14 to 17 processor minutes to the 4 minutes of the model stage's simulations, against an aim
of 12 for the whole bench. The settling run costs most. Its mean time step is about 30 ps, set by the switching of the
detector, pump and buffers around each reference and divider edge (doc/notes/ci_time_loop.md, section 3).

## 15 Operating point of the transistor oscillator under KLU and Sparse

In the CI run of commit f9d4bdd the loop bench at fast stopped at the operating point of its first open-loop run
(band 10, vtune 0.541 V) with "Timestep too small; initial timepoint: trouble with xip.x_vco.xq1" under KLU, the case
of section 10 again with the new bias cell. A copy of that deck found its operating point under Sparse. With every
transistor deck moved to Sparse, the start run at tt (band 9 for 2.925 GHz) then failed in the same way, where KLU had
passed. Neither solver alone serves every band and corner, and the oscillator's own operating point is not at fault,
since the other solver finds it. A deck whose operating point fails is now run once more with the other solver, and
the bench prints the count as solver_retries. Any other failure, and a failure under both solvers, still stops the
bench.

## 16 Start failures by start voltage, and the solver ladder

With vbuf's swing reference at 0.58 vdd, the loop bench at tt (commit 2924701 with that change) failed its start at
3.075 GHz (band 4, vtune 0.476 V) under both solvers, and counted it in loop_start. The bench's log seemed to end
without a message because it holds ngspice's standard output before its standard error; the message was "Timestep
too small; initial timepoint: trouble with xip.x_vco.xq1" again. Each failing run also printed "The temperature
limiting function received NaN": the HBTs' self-heating takes a NaN during the Newton steps of the operating point,
gmin stepping then finds a point, and the first time step from it fails.

Scratch runs of the start deck (0.2 ns each, not in CI) mapped the failures by start voltage, with the run folders
of the loop bench at tt (vbuf at 0.58 vdd), fast (commit 2924701) and slow (commit f9d4bdd) for header and netlist:

| Corner | Decks                                             | KLU fails                  | Sparse fails    | KLU, 1 Tohm shunt fails    | Sparse, 1 Tohm shunt fails |
|--------|---------------------------------------------------|----------------------------|-----------------|----------------------------|----------------------------|
| tt     | 16 bands x 10 vtune, 0.4 to 0.8 V                 | 32: every band at 0.5, 0.7 | 24 of those 32  | 14: at 0.5 V               | 0 of those 14              |
| fast   | 7 bands x 0.45, 0.541, 0.75 V; 16 bands x 0.7, 0.8 V | 0                       | not run         | 32 of 80 (16 bands x 0.4 to 0.8 V): every band at 0.7, 0.8 | not run |
| slow   | 16 bands x 0.4 to 0.8 V in steps of 0.1 V         | not run                    | not run         | 0 of 80                    | not run                    |

The failures follow the start voltage and the corner, not the band, so the bank and the oscillator's bias are not
their cause, and a .ic on the tank, a .nodeset on the tank or on vcomp's flags, Gear integration, more Newton steps
(itl1 500) and source stepping each failed at least one of the failing decks. The bench therefore climbs a ladder on a
failure at the operating point or before the oscillator's kick: KLU, Sparse, KLU with `rshunt=1e12`, Sparse with it.
The shunt is 1 Tohm from every node to ground, 1.2 pA at vdd against the pump's 22 uS leak. On the 64 failing decks of
the table above (tt at 0.5 and 0.7 V, fast at 0.7 and 0.8 V, every band) the ladder passed every deck: 32 on KLU, 8 on
Sparse, 12 on KLU with the shunt and 12 on Sparse with it. Each retry is counted in solver_retries, each attempt keeps
its log (loop_attemptN.log) until the next deck, and a deck that fails on every rung, or fails later in its run, still
stops the bench.

## 17 Runs side by side

The loop stage runs its transistor decks as separate ngspice processes, one thread each and at most three at a time.
The two starts and the fit run start together once the model stage's parameters are known. When the fit is done,
the settling run (with its short open-loop run of the fitted model before it) and the ten transistor cycles start
together. The count and the sign are read after both have ended, because the sign windows are placed about the
settling run's offset.

Each run has its own subfolder of the run folder (start_low, start_high, fit, open_model, settling, cycles), with its
own loop.sp, analog.sp, loop.raw, logs and links to the compiled modulator models. Runs with fixed file names in one
folder would read each other's decks and waveforms. The settling waveform is moved to settle.raw in the run folder,
and phase_error.npy and model_error.npy are written there, as before.

The processor time of each run is the resource usage of its own ngspice process, taken from wait4 when the process
is reaped. The bench prints it per folder (cpu_start_low_s, cpu_fit_s, cpu_settling_s and so on), together with the
former sums cpu_start_ends_s, cpu_transistor_s and cpu_settle_s, the wall time of the loop stage (wall_loop_s) and
cpu_s, which still covers the whole bench. The first run that fails kills the others' processes, and the bench fails
with every failure that this stop did not cause. A failed start is still counted in loop_start and stops nothing.
Retries on the solver ladder are counted under a lock. doc/notes/ci_time_loop.md holds the timing and the
comparison with the sequential bench.

## 18 Window comparator in the settling run

The settling run had left vcomp out for CI's time (doc/notes/ci_time_loop.md section 2.10), although only the
oscillator and the dividers may be behavioural there. It now holds vcomp on transistors, like the ten cycles and
the open-loop runs. The comparator's inputs load vtune, and the model did not carry that load. The run below is
`signoff sim signoff/nermash.toml loop --corner tt --samples 0` at commit 56c96cd (schematic). Run O of commit
93e4f24 left vcomp out and ran the extracted div23_first, which the settling run sees only through the fit, and its
bench code is otherwise the same.

| Figure                         | Run O, without vcomp | 56c96cd, with vcomp | Model with vcomp's load |
|--------------------------------|----------------------|---------------------|-------------------------|
| lock_error_ps                  | 2.3                  | 1.77                |                         |
| settle_transistor_us           |                      | 1.467               | 1.467                   |
| settle_model_us                |                      | 1.422               | 1.420                   |
| settle_error_pct               | 0.6                  | 3.02                | 3.18                    |
| overshoot_transistor_pct       |                      | 11.53               | 11.53                   |
| overshoot_model_pct            |                      | 10.59               | 10.79                   |
| overshoot_error_pct            | 5.7                  | 8.13                | 6.46                    |

The comparator's input capacitance on vtune is now measured at each corner by an AC source at vdd / 2 on vtune with
the bias and vcomp enabled, in the filter deck of the block stage (c_vcomp_pf), and counts in the model's C3 with the
drawn capacitor and the varactors. At tt it is 68.1 fF, against a C3 of 536 fF before. The last column is the model recomputed with that C3 on the transistor waveform of the same run
(the settling deck does not read C3), and it gives back 1.7 of the 2.4 points that the overshoot error gained. The
same C3 moves the tt model rows from 0.831, 1.094 MHz and 63.2° to 0.830, 1.091 MHz and 62.4° (bw_min, bw_max,
pm_min). `signoff sim signoff/nermash.toml model --corner tt --samples 0` at commit 1ee9185 gave exactly these
figures with c_vcomp_pf 0.0681, and met every row, with a lock time of 7.86 µs, 1.17 ps of jitter and a worst
fractional spur of -60.8 dBc. The filter deck takes about 2 s instead of 0.6 s with the bias and
vcomp in it.

The slow corner was run in the same way at commit 56c96cd, and the model recomputed with the comparator's 72.4 fF
measured at slow by the new filter deck on that run's header and netlist.

| Figure                         | Run O, without vcomp | 56c96cd, with vcomp | Model with vcomp's load |
|--------------------------------|----------------------|---------------------|-------------------------|
| lock_error_ps                  | 2.3                  | 2.30                |                         |
| settle_transistor_us           |                      | 1.587               | 1.587                   |
| settle_model_us                |                      | 1.554               | 1.553                   |
| settle_error_pct               | 1.6                  | 2.10                | 2.16                    |
| overshoot_transistor_pct       |                      | 10.21               | 10.21                   |
| overshoot_model_pct            |                      | 9.71                | 9.91                    |
| overshoot_error_pct            | 2.5                  | 4.89                | 2.92                    |

At slow the load takes the overshoot error back to within 0.4 points of run O. Both corners' counts, signs and
starts stayed at zero. The slow model rows move from 0.742, 1.000 MHz and 63.1° to 0.741, 0.997 MHz and 62.3°, and
the least crossover at slow-cold (bandwidth_low_cold, pending) can be expected to fall by a similar share, which
was not computed. The fast corner
and the fast-hot crossing were not run with vcomp, and the loop bench was not rerun with the new C3.

The loop bench with the comparator's capacitance in the model ran in run Q (doc/notes/ci_time.md section 11,
commit d4ba3d3, extracted div23_first) at tt and fast. Its agreement rows and lock figures are listed below. The
run at slow passed the bench's time-out and gave no figure, and loop_hot did not run.

| Figure                   | tt    | fast  |
|--------------------------|-------|-------|
| c_vcomp_pf               | 0.068 | 0.056 |
| lock_error_ps            | 2.15  | 2.19  |
| settle_error_pct         | 0.94  | 0.94  |
| overshoot_error_pct      | 4.37  | 4.09  |
| count_errors, wrong_sign | 0, 0  | 0, 0  |
| start_retries            | 3     | 0     |
