# Processor time of the model and vco benches

## 1 Design

The model bench (benches/loop.py --stage model) measures the blocks at its corner through benches/blocks.py, feeds
them to the phase-domain model and prints the model's rows with the jitter of benches/noise_runs.py. The loop bench
runs the same block measurements before its transistor loop, and the planted fault lf_r1_short reruns the model bench
at every corner, so the block runs are paid nine times in CI. The vco bench (benches/vco.py) runs the loaded tuning
transient, a start-up run and six comparator ramp runs.

Every run now measures what its rows read with a shorter deck. The changes are listed below.

| Run                 | Before                                                    | Now                                                        |
|---------------------|-----------------------------------------------------------|------------------------------------------------------------|
| pump_dc             | 32 pumps in one deck, one DC sweep of cp_out              | One pump, inputs set by alter, one sweep for each of the 32 code and state settings |
| pump_pulse          | Six detector and pump cases, periods 3 to 6 read, 59 ns   | Periods 3 and 4 read, 43 ns, operating point by source stepping at once |
| detector            | 44 ns, widths of pulses 2 to 4                            | 28 ns, widths of pulse 2, source stepping at once          |
| vco (model)         | The vco bench's deck, vbuf loaded by div23_first, retime and outbuf | The same schedule, vbuf loaded by 200 fF a side on the divider clock and 25 fF on the output |
| start (model)       | The loaded deck for 20 ns                                 | The capacitance-loaded deck for 20 ns                      |
| impulse sensitivity | 24 kicks                                                  | 16 kicks, the same five harmonics and 200 steps a cycle    |
| spur sweep          | Nine fractional words with the dither on, nine with it off | Nine words with the dither on                             |
| vco bench tuning    | 0.8 ns after each vtune step before the 1.6 ns read       | 0.5 ns after each step                                     |
| vco bench vcomp     | Ramps 60 mV either side of each threshold, 20 ns holds    | Unchanged (ramps of 45 mV with 10 ns holds failed, below)  |

The 32 pump copies in one matrix spent most of their time in the common operating point. A single copy swept 32
times takes about 6 s in place of 61 to 83 s, and its currents agree with the 32-copy deck within 0.002 %.

The pulsed detector and pump decks fail both kinds of gmin stepping, so they are now sent to source stepping at once. Their
step stays at 20 ps. A scratch trial of the tt decks at 50 ps moved the charge per period of the pulsed cases by up
to 4 % and widened the reset pulses by 30 ps, which the loop gain cannot absorb. The charge per period still drifts
slowly after period 3, and reading periods 3 and 4 in place of 3 to 6 moves the pulse gain by 0.07 % and the offset
by 0.35 % at tt. The reset pulse widths of pulses 2 and 3 agree within 0.2 ps at tt and fast, so one pulse is read.

The model's tuning run drops the next stages, which hold 113 of the deck's 180 MOS transistors. Their load on vbuf's
divider clock was set to 200 fF a side, because the band frequencies then match the loaded deck within 0.013 % at tt
(scratch runs of the tt deck gave 0.11 % low with 60 fF and 0.032 % high with 250 fF). An offset of 0.05 % would
already move one lock point across an entry of the pump table. The slopes of the cubic fits at the window ends agree
within 1.1 %, which is the size of the plateaus' own scatter. Reading the loaded run's plateaus from 0.4 ns after each
step in place of 0.8 ns moves the same slopes by up to 2.3 %, so the model's run keeps its 0.8 ns. The loaded deck
stays in the vco bench, whose rows name the loads, and is still the default of blocks.tuning_run, which the power
bench calls.

The impulse sensitivity's mean sets the oscillator's flicker term and is the first thing a coarser run loses. On the
fast parameters of the before run, 100 steps a cycle moved L(1 MHz) by 4 dB, and 12 kicks with three harmonics by
1 dB, while 16 kicks with five harmonics moved it by 0.06 dB (scratch runs of noise_runs.jitter). The dither-off spur sweep fed no row and is no longer
run.

The vco bench's frequency settles within one cycle of a vtune step, and its rows need frequency to about 1e-4, so the
settling was shortened there. The read stays 1.6 ns long, because the swing needs three whole cycles at the lowest
band. A faster comparator ramp (4 mV/ns) was tried and failed, because vtune lags its source through 20 kΩ and
0.5 pF, and the output fell after the window had closed.

## 2 Model bench figures

The model bench was run on the schematic with `signoff sim signoff/nermash.toml model --corner tt --samples 0`,
before at commit a58ef71 and after at commit ed8ca5e. The row figures at tt are compared below, with the tolerance
that each row allows. Every jitter figure in this note belongs to the run named with it and counts the pump by the
earlier method of doc/notes/jitter.md, so it compares two versions of the code and is not the present estimate.

| Row figure               | Before   | After    | Difference | Tolerance | Limit     |
|--------------------------|----------|----------|------------|-----------|-----------|
| bw_min_mhz               | 0.85373  | 0.85760  | +0.45 %    | 1 %       | 0.7 min   |
| bw_max_mhz               | 1.07472  | 1.08453  | +0.91 %    | 1 %       | 1.3 max   |
| pm_min_deg               | 63.351   | 63.271   | -0.08 deg  | 0.5 deg   | 55 min    |
| lock_time_us             | 6.808    | 6.872    | +0.94 %    | 3 %       | 10 max    |
| jitter_ps                | 1.17648  | 1.17846  | +0.17 %    | 2 %       | 1.5 max   |
| frac_spur_dbc            | -60.117  | -60.131  | -0.01 dB   | 0.5 dB    | -45 max   |

bandwidth_low keeps about 6 % of margin at slow and bandwidth_high about 2 % at fast (model.md section 9), and the
crossover follows the loop gain almost in proportion, so both bandwidth figures are held to 1 %. On the before run's
parameters a pulse gain 1 % higher raises both crossovers by 0.92 % and lowers the least margin by 0.08 deg. The
margin row has 8 deg in hand, so 0.5 deg is allowed. The lock time is the last of four cases and moves in steps of the
harness's band search, so 3 % (0.2 µs) is allowed against 3.2 µs of margin. In these runs the jitter had 17 to 27 %
of margin over the corners and the spur 12.8 dB or more, so 2 % and 0.5 dB are allowed. The lock cases read 6.872,
2.808, 6.272 and 6.704 µs after, against 6.752, 2.920, 6.272 and 6.808 µs before.

The block figures at tt that feed the rows are compared below. The pump, filter and oscillator figures are held to a
fraction of the 1 % that the loop gain must keep.

| Block figure             | Before   | After    | Difference | Tolerance |
|--------------------------|----------|----------|------------|-----------|
| icp_up_c0_ua             | 118.215  | 118.213  | -0.002 %   | 0.2 %     |
| icp_dn_c7_ua             | 220.857  | 220.856  | -0.000 %   | 0.2 %     |
| bleed_fraction           | 0.126517 | 0.126518 | +0.001 %   | 0.2 %     |
| icp_pulse_c0_ua          | 109.168  | 109.151  | -0.016 %   | 0.5 %     |
| icp_pulse_c7_ua          | 197.324  | 197.177  | -0.074 %   | 0.5 %     |
| pump_leak_c0_us          | 19.9208  | 19.9196  | -0.006 %   | 2 %       |
| pump_offset_c7_ua        | 10.4248  | 10.4612  | +0.35 %    | 2 %       |
| reset_delay_ps           | 583.047  | 583.052  | +0.005 ps  | 5 ps      |
| r1_kohm                  | 12.4249  | 12.4249  | 0          | 0.2 %     |
| c1_pf                    | 63.0576  | 63.0576  | 0          | 0.2 %     |
| c2_pf                    | 2.6193   | 2.6193   | 0          | 0.2 %     |
| r3_kohm                  | 19.8809  | 19.8809  | 0          | 0.2 %     |
| vcomp_low_v              | 0.353669 | 0.353669 | 0          | 2 mV      |
| vcomp_high_v             | 0.844958 | 0.844958 | 0          | 2 mV      |
| bias_start_ns            | 107.688  | 107.688  | 0          | 5 %       |
| c_varactor_pf            | 0.409719 | 0.409745 | +0.006 %   | 1 %       |
| fmin_ghz                 | 2.74656  | 2.74622  | -0.012 %   | 0.03 %    |
| fmax_ghz                 | 3.25852  | 3.25849  | -0.001 %   | 0.03 %    |
| kvco_min_mhz_per_v       | 65.4341  | 65.4721  | +0.06 %    | 1 %       |
| kvco_max_mhz_per_v       | 110.779  | 110.809  | +0.03 %    | 1 %       |
| loop_points              | 83       | 83       | 0          | 0         |
| osc_start_ns             | 4.444    | 4.450    | +0.14 %    | 5 %       |
| vco_isf_rms_rad_per_pc   | 0.593848 | 0.592658 | -0.20 %    | 5 %       |
| jitter_oscillator_ps     | 0.27989  | 0.28269  | +1.0 %     | 15 %      |
| jitter_pump_ps           | 0.98940  | 0.99045  | +0.11 %    | 2 %       |

The frequencies are held to 0.03 %, below the 0.05 % that moves a lock point to another table entry. The whole reset
delay costs about 0.2 deg of margin through the sampling delay (model.md section 5). A leak 2 % higher lowers the
crossovers by 0.3 %, and the offset does not enter them. In these runs the oscillator carried 4 to 6 % of the
jitter's power, so 15 % on its share was under 1 % on the row.

The same comparison at slow, where bandwidth_low has the least margin, is listed below. The before run used an
export of commit a58ef71 and the after run commit ed8ca5e, with the same command at `--corner slow`.

| Row figure               | Before   | After    | Difference | Tolerance |
|--------------------------|----------|----------|------------|-----------|
| bw_min_mhz               | 0.74388  | 0.74544  | +0.21 %    | 1 %       |
| bw_max_mhz               | 0.99427  | 0.99779  | +0.35 %    | 1 %       |
| pm_min_deg               | 63.159   | 63.126   | -0.03 deg  | 0.5 deg   |
| lock_time_us             | 8.088    | 8.128    | +0.49 %    | 3 %       |
| jitter_ps                | 1.28516  | 1.28627  | +0.09 %    | 2 %       |
| frac_spur_dbc            | -61.898  | -61.842  | +0.06 dB   | 0.5 dB    |

The comparison at fast, where bandwidth_high has the least margin, is listed below, from the same two commits.

| Row figure               | Before   | After    | Difference | Tolerance |
|--------------------------|----------|----------|------------|-----------|
| bw_min_mhz               | 0.85834  | 0.85671  | -0.19 %    | 1 %       |
| bw_max_mhz               | 1.27615  | 1.27859  | +0.19 %    | 1 %       |
| pm_min_deg               | 62.873   | 62.832   | -0.04 deg  | 0.5 deg   |
| lock_time_us             | 6.656    | 6.656    | 0          | 3 %       |
| jitter_ps                | 1.22500  | 1.22860  | +0.29 %    | 2 %       |
| frac_spur_dbc            | -57.808  | -57.930  | -0.12 dB   | 0.5 dB    |

At fast the oscillator's share of the jitter rose from 0.233 to 0.259 ps (11 %) and L(1 MHz) by 0.9 dB. This
follows the operating point more than the kicks. Lowering every band's frequency by 0.02 % in the before run's fast
parameters moves the noise runs' vtune by a few millivolts, and it raised the share to 0.247 ps with 24 kicks and to
0.254 ps with 16 (scratch runs of noise_runs.jitter). The share is 4 % of the jitter's power at fast, and the row
moved by 0.3 %. The pulsed pump's offset moved by 1.0 % and its gain by 0.36 % at fast, inside their tolerances.
Reading only pulse 2 lengthens the reset delay at fast by 2.2 ps, because pulse 4 of the case with the edges together
was 7.5 ps shorter than pulses 2 and 3 in the before run. The bandwidth sweep holds one more lock point at fast (87
against 86), where a band now reaches a ratio at its window's edge.

## 3 vco bench figures

The vco bench was run on the schematic with `signoff sim signoff/nermash.toml vco --corner tt --samples 0`, before
at commit a58ef71 and after at commit b40af26 (benches/vco.py is the same at ed8ca5e). Its row figures are compared
below.

| Row figure               | Before   | After    | Difference | Tolerance | Limit     |
|--------------------------|----------|----------|------------|-----------|-----------|
| fmin_ghz                 | 2.74656  | 2.74657  | +0.000 %   | 0.05 %    | 2.925 max |
| fmax_ghz                 | 3.25852  | 3.25856  | +0.001 %   | 0.05 %    | 3.075 min |
| overlap_pct              | 60.88    | 60.80    | -0.08      | 1         | 30 min    |
| window_overlap_pct       | 29.61    | 29.94    | +0.33      | 1         | 10 min    |
| vbuf_ck_swing_v          | 0.463    | 0.463    | 0          | 0.005     | 0.35 min  |

The frequency rows have 6 % of margin, so 0.05 % is far inside it. The band step is 25 to 38 MHz, so a point of
overlap is 0.25 to 0.38 MHz, and the overlap rows, with 30 and 20 points of margin, are held to one point. The swing
has 113 mV of margin and is held to 5 mV. The after run above had the comparator's ramps cut to 45 mV either side
with 10 ns holds, which moved vcomp_low_v from 0.3537 to 0.3538 V, vcomp_high_v from 0.8436 to 0.8449 V and
vcomp_offset_mv from 8.06 to 7.92. In the CI run of commit e0da414 those ramps left mismatch seed 4 at slow and at
fast with one crossing of a threshold and none back, so the vco bench failed there, and the ramps are back at 60 mV
and 20 ns. The comparator's figures are then those of the bench before, and window_overlap_pct moves by the shorter
wait after each vtune step alone. The least clock swing stays at 0.463 V and moved from
band 14 to band 15, which tie to the millivolt.

## 4 Processor time

The processor seconds of each run at tt, as the benches print them, are listed below. The before runs shared the
machine with other benches and read 10 to 30 % high, and each after run shared it with one other bench.

| Run                     | Before (s) | After (s) |
|-------------------------|------------|-----------|
| pump_dc                 | 83.0       | 6.2       |
| pump_pulse              | 138.0      | 90.6      |
| detector                | 29.2       | 10.6      |
| filter                  | 0.2        | 0.2       |
| vcomp                   | 25.6       | 23.0      |
| vco tuning (model)      | 232.8      | 71.9      |
| start (model)           | 15.4       | 4.8       |
| Blocks in total         | 524.2      | 207.3     |
| Noise runs              | 88.5       | 64.6      |
| Model bench (cpu_s)     | 698.7      | 316.1     |
| vco bench tuning        | 244.9      | 160.7     |
| vco bench (cpu_s)       | 342.3      | 222.8     |

The rest of the model bench, the spur sweep, the lock harness and the bandwidth points, took about 44 s after. A
scratch timing of the spur sweep on the before run's parameters gave 59 s with both dither settings.

The model bench took 611.7 s before and 300.8 s after at fast, and 321.8 s after at slow, each beside one other
bench.

## 5 Planted fault

tests/faults/lf_r1_short.patch was applied to an export of commit ed8ca5e, the netlists were rebuilt
(`make netlists`) and the model bench was run at slow (`signoff sim signoff/nermash.toml model --corner slow
--samples 0`). R1 measured 1.45 kΩ, and bandwidth_low failed at 0.384 MHz against its 0.7 MHz minimum. phase_margin
(15.9 deg) and jitter (1.65 ps) failed beside it, and two of the four lock cases did not lock, so lock_time printed
no figure and failed as well.

## 6 Block runs split for wall time

The model bench runs at every corner, the planted fault lf_r1_short runs it again at every corner (the sign-off
command ran two of those three runs at a time in run H of doc/notes/ci_time.md), and the loop bench runs the same
block stage before its transistor loop. So the wall time of one model bench counts up to three times in CI. Its
wall time was set by two runs one after the other: the oscillator's tuning transient (about 125 s, the longest block
run) and then the impulse-sensitivity run of the noise (about 87 s, of 92 s of noise runs, in the fault's run at fast
in run H). Both are now split into runs side by side, each as its own ngspice process on its own core:

| Run                    | Before                                   | After                                                  |
|------------------------|------------------------------------------|--------------------------------------------------------|
| tuning (model)         | one deck through the 16 bands            | bands 0 to 7 (vco_low) and 8 to 15 (vco_high), each from its own operating point, the same plateaus a band |
| pulsed pump            | one deck with the six cases              | one deck for code 0 and one for code 7, three cases each |
| impulse sensitivity    | one run with 16 kicks                    | two runs from the same start, kicks at phases 0 to 7 and 8 to 15 sixteenths, fitted together |
| block runs at a time   | 3                                        | 5, each still waiting for a free core (nermash/bench.py) |

Each split run pays its own operating point and start: the second tuning half its first 3 ns and band 8's 8 ns wait,
the second kick run the 8 ns before its first kick. The vco bench's own tuning run, the power bench's and the pump
bench's oscillator runs are not split.

### 6.1 Figures at tt

Before is the model bench at tt in run H (commit 110e5f7, inside CI); its decks are deterministic, and the vco and
pump benches of the same code gave run H's figures to the last digit outside CI. After is `signoff sim
signoff/nermash.toml model --corner tt` on the code of commit 35c7ddf. All figures come from the schematic; the
tolerances are those of section 2.

| Figure                   | Before   | After    | Difference | Tolerance |
|--------------------------|----------|----------|------------|-----------|
| bw_min_mhz               | 0.857602 | 0.85875  | +0.13 %    | 1 %       |
| bw_max_mhz               | 1.08453  | 1.08535  | +0.08 %    | 1 %       |
| pm_min_deg               | 63.2705  | 63.2457  | -0.02 deg  | 0.5 deg   |
| lock_time_us             | 6.872    | 6.872    | 0          | 3 %       |
| jitter_ps                | 1.17846  | 1.17835  | -0.01 %    | 2 %       |
| frac_spur_dbc            | -60.131  | -60.087  | +0.04 dB   | 0.5 dB    |
| icp_pulse_c0_ua          | 109.151  | 109.083  | -0.06 %    | 0.5 %     |
| icp_pulse_c7_ua          | 197.177  | 197.438  | +0.13 %    | 0.5 %     |
| pump_leak_c0_us          | 19.9196  | 19.8637  | -0.28 %    | 2 %       |
| pump_leak_c7_us          | 17.3647  | 17.2741  | -0.52 %    | 2 %       |
| pump_offset_c0_ua        | 10.8016  | 10.8874  | +0.79 %    | 2 %       |
| pump_offset_c7_ua        | 10.4612  | 10.5526  | +0.87 %    | 2 %       |
| reset_delay_ps           | 583.052  | 583.052  | 0          | 5 ps      |
| fmin_ghz                 | 2.74622  | 2.74621  | -0.000 %   | 0.03 %    |
| fmax_ghz                 | 3.25849  | 3.25849  | 0          | 0.03 %    |
| kvco_min_mhz_per_v       | 65.4721  | 65.4155  | -0.09 %    | 1 %       |
| kvco_max_mhz_per_v       | 110.809  | 110.809  | 0          | 1 %       |
| c_varactor_pf            | 0.409745 | 0.409745 | 0          | 1 %       |
| loop_points              | 83       | 83       | 0          | 0         |
| osc_start_ns             | 4.450    | 4.450    | 0          | 5 %       |
| vco_isf_rms_rad_per_pc   | 0.592658 | 0.592586 | -0.01 %    | 5 %       |
| jitter_oscillator_ps     | 0.28269  | 0.28241  | -0.10 %    | 15 %      |
| jitter_pump_ps           | 0.99045  | 0.98997  | -0.05 %    | 2 %       |

Every figure stays inside its tolerance. The pulsed cases no longer share their time points with the cases of the
other code, which moves the charges by up to 0.13 % and the fitted offset and leak, which are small differences of
those charges, by up to 0.9 %. The bands of the first half, and band 15, read as before; the least gain moves by
0.09 %. The lock cases gave 6.872, 2.792, 6.272 and 6.704 µs against 6.872, 2.808, 6.272 and 6.704 µs before. The
impulse sensitivity's mean moved from -1.09e-3 to -0.99e-3 rad/pC, a value near zero, with the oscillator's share of
the jitter moving by 0.1 %.

### 6.2 Time

The before and after code were run at the same time, each as `signoff sim signoff/nermash.toml model --corner tt` in
its own tree, with both trees' simulators taking cores from one folder of lock files (NERMASH_CORES_DIR), so that
the two saw the same machine.

| Figure                   | Before (110e5f7 code) | After (35c7ddf) |
|--------------------------|-----------------------|-----------------|
| Wall time                | 268 s                 | 156 s           |
| cpu_s                    | 546.3                 | 545.8           |
| cpu_vco_s                | 150.0                 | 134.4 (two runs) |
| cpu_pulse_s              | 119.9                 | 124.2 (two runs) |
| noise_cpu_s              | 109.4                 | 128.4           |

The processor time stays the same and the wall time falls by 42 %. The second kick run adds about 19 s of noise runs;
the tuning halves took less between them than the single run, inside the spread of this machine
(doc/notes/ci_time.md, section 6.3: the same unchanged comparator deck took 35.8 s in run H and 44.4 s alone on the
day of this comparison).
