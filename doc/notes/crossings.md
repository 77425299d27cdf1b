# Blocks at the crossings of the ranges

## 1 Runs

Every block was run once, outside CI, at the first two crossings that the specified ranges allow as well as at
the three signed-off corners, each in the shortest bench that holds it, on the schematic with estimated wire
loads. These crossings keep the process and passive corner of the signed-off corner nearest to them and move the
supply and temperature with `--at`.

| Point          | Process, passives | vdd (V) | Temperature (°C) |
|----------------|-------------------|---------|------------------|
| Slow and cold  | ss, wcs           | 1.14    | -40              |
| Fast and hot   | ff, bcs           | 1.14    | 125              |

The third crossing sets the transistors against the resistors and capacitors. The configuration
crossings/passives.toml includes signoff/nermash.toml and adds the two corners below, which `make crossings` runs
at -40 and 125 °C. The HBTs take the transistors' side. The configuration stays outside signoff/, so CI does not
run it. They were run at commit 99c77aa, and their tables are in section 4 and their failures in
crossings_passives.md.

| Corner | MOS | HBT | Resistors and capacitors |
|--------|-----|-----|--------------------------|
| ss_bcs | ss  | wcs | bcs                      |
| ff_wcs | ff  | bcs | wcs                      |

Each bench runs at the supply end that is worse for its blocks, or at both ends where that is not clear, as
listed below.

| Bench | ss_bcs (V)   | ff_wcs (V)   | Reason |
|-------|--------------|--------------|--------|
| vco   | 1.14, 1.26   | 1.14, 1.26   | The varactor's C-V step follows the tank's common mode and vcomp's window follows vdd, and the two do not move alike (DR-28 of doc/design_review.rst), so the coverage inside the window can shrink at either end. vbuf's swing binds at 1.14 V. |
| mmd   | 1.14         | 1.14         | The CML cells' swing and speed and the read window of p bind at the low end, and the wcs passives of ff_wcs slow the cells. The fast cells at 1.26 V are held in CI at the fast corner. |
| pump  | 1.14, 1.26   | 1.14, 1.26   | The cascodes' headroom at vtune 0.85 V binds at 1.14 V, and the mismatch of the UP and DN currents and the switches' leakage grow at 1.26 V. |
| lf    | 1.14, 1.26   | 1.14, 1.26   | The force switch's on-resistance sets the preset at 1.14 V, and its leakage into C1 after release grows at 1.26 V. |
| dcc   | 1.14, 1.26   | 1.14, 1.26   | outbuf's headroom binds at 1.14 V, and the corrector's loop gain, which is 28 times apart between the first two crossings, is highest at 1.26 V. |
| bleed | 1.14, 1.26   | 1.14, 1.26   | The offset is the bleed current against the pump's currents, whose headroom binds at 1.14 V and whose mismatch grows at 1.26 V. |
| model | 1.14         | 1.26         | The least crossover comes with the least oscillator gain, pump current and R1, which all fall with ss transistors, bcs resistors and the low supply (the slow and cold miss of section 4 is at 1.14 V). The greatest crossover and the least phase margin come with ff transistors, wcs resistors and 1.26 V. |
| loop  | 1.14, -40 °C | not run      | The point of least bandwidth, with the longest settling, and the coldest start of the whole deck, whose starts took the most retries at slow and cold (18 in the former run of section 4). |

The blocks, the bench and the note that holds the table of each are listed below.

| Blocks                        | Bench            | Table and failures                |
|-------------------------------|------------------|-----------------------------------|
| bias, vco, vbuf, vcomp        | vco              | crossings_osc.md                  |
| div23_first, div23, retime    | mmd              | crossings_divider.md              |
| pfd, cp, pump_ref, lf         | pump, lf         | crossings_pump.md                 |
| outbuf, dcc                   | dcc              | crossings_output.md               |
| pump_ref, pfd, cp             | bleed            | section 4 (passive crossings)     |

## 2 Results

Every block works at both crossings. The divider counts with no error at 3.075 GHz with the design minimum clock,
the oscillator covers 2.925 to 3.075 GHz with the overlap inside vcomp's window above 10 %, the pump holds its spur
below -54 dBc, and the corrector settles to 50.4 to 50.6 %. The items below are not met at a crossing, and each
stays listed in its note.

| Item                                              | Point                | Note                  |
|---------------------------------------------------|----------------------|-----------------------|
| Tank swing within ±25 % of tt (-33 %)             | slow and cold        | crossings_osc.md      |
| Oscillator gain falls to 9 to 33 MHz/V at 0.85 to 0.9 V | slow and cold   | crossings_osc.md      |
| Lowest frequency 1.4 % below 2.925 GHz, under the 1.5 % margin for a drawn tank | fast and hot | crossings_osc.md |
| Divider speed margin (3.3 GHz at both crossings, 3.1 GHz at slow) | both   | crossings_divider.md  |
| Pump's switched DN current 20.6 % above UP at 0.85 V | both             | crossings_pump.md     |
| Corrector's loop gain 28 times apart between the crossings | both        | crossings_output.md   |

The slow and cold crossing is held in CI by the dcc row duty_cycle_cold_drive. No other crossing runs in CI.

## 3 Starts over the range

Every deck of the model stage and of the pump bench starts through the ladder of its kind (nermash/bench.py):
the detector, pulsed-pump and pump-sweep decks on source stepping (`gminsteps=0`) and then on ngspice's own
gmin stepping, the noise decks on Sparse alone, the decks that hold the oscillator on the next tank offset, and
the whole-loop decks on the loop bench's four solver lines. `make range-starts` runs both benches once, outside
CI, at each corner's process with the supply at 1.14 and 1.26 V and the temperature at -40 and 125 °C, and the
pump bench's ten mismatch samples at each of those points. The table below is written by that target from its
run folders. A deck is counted on a later rung when its final deck holds a rung past the first, and as not
started when its last attempt failed at its start by the test of any ladder that the deck holds. For the tank
ladder that includes a time step that fails before 20 ps, so a deck whose every tank offset failed that way is not
started, and the target then fails. The block below was written by the target itself at commit 3080962, whose
oscillator decks start on the HBT ladder of doc/notes/start_ladder.md section 5 and whose pump sweep runs each
delay in a deck of its own. The former block, of the target's first form at commit 9c8e5a8, was kept by hand.

<!-- begin range-starts: generated by make range-starts (benches/range_starts.py); do not edit -->
Run: commit 3080962, 2026-12-25, folder build/range_starts.

| Corner | vdd (V) | Temp. (°C) | Model stage | Pump bench | Pump under mismatch |
|---|---|---|---|---|---|
| tt | 1.14 | -40 | ended; 0 retries | ended; 0 retries | 10 of 10 ended; 0 retries |
| tt | 1.14 | 125 | ended; 0 retries | ended; 0 retries | 10 of 10 ended; 0 retries |
| tt | 1.26 | -40 | ended; 0 retries | ended; 6 retries; later rung: pump_tuning (tank 4) | 10 of 10 ended; 28 retries; later rung: pump_tuning (tank 2), pump_tuning (tank 4), pump_tuning (tank 6) |
| tt | 1.26 | 125 | ended; 0 retries | ended; 0 retries | 10 of 10 ended; 0 retries |
| slow | 1.14 | -40 | ended; 3 retries; later rung: detector (flops 2), pump_pulse_c0 (flops 2), pump_pulse_c7 (flops 2) | ended; 0 retries | 10 of 10 ended; 19 retries; later rung: pump_lock (flops 2), pump_lock (flops 3), pump_sweep_0 (flops 2), pump_sweep_0 (flops 3), pump_sweep_1 (flops 2), pump_sweep_1 (flops 3), pump_sweep_2 (flops 2), pump_sweep_2 (flops 3) |
| slow | 1.14 | 125 | ended; 0 retries | ended; 0 retries | 10 of 10 ended; 0 retries |
| slow | 1.26 | -40 | ended; 4 retries; later rung: detector (flops 2), pump_pulse_c0 (flops 3), pump_pulse_c7 (flops 2) | ended; 1 retries; later rung: pump_lock (flops 2) | 10 of 10 ended; 2 retries; later rung: pump_lock (flops 2) |
| slow | 1.26 | 125 | ended; 0 retries | ended; 0 retries | 10 of 10 ended; 0 retries |
| fast | 1.14 | -40 | ended; 0 retries | ended; 0 retries | 10 of 10 ended; 0 retries |
| fast | 1.14 | 125 | ended; 0 retries | ended; 0 retries | 10 of 10 ended; 0 retries |
| fast | 1.26 | -40 | ended; 0 retries | ended; 0 retries | 10 of 10 ended; 0 retries |
| fast | 1.26 | 125 | ended; 0 retries | ended; 0 retries | 10 of 10 ended; 0 retries |
<!-- end range-starts -->

Every deck of both benches started at every point and every run ended, on the first rung at most of them. The slow
corner's process at -40 °C needs gmin stepping for the detector and pulsed decks, and the 1 Tohm shunt for some of
them and for the pump's sweep and lock decks under mismatch. The pump's oscillator run at tt, 1.26 V, -40 °C still
climbs as far as the sixth tank offset with the HBT nodeset (doc/notes/start_ladder.md section 5). The run at ff,
1.26 V, -40 °C, mismatch sample 1, which the former block shows stopped on the pump bench's bound of 80 to 400 µA
(a DN current of 430.4 µA from three different pumps in one deck), now ends with each delay in a deck of its own.

## 4 The benches at the crossings

`make crossings` runs the model bench at slow and cold and at fast and hot with the supply at 1.14 and 1.26 V, and
the benches of section 1 at the four points of the passive crossing. The loop bench follows at slow and cold, at
fast and hot with 1.26 V, and at ss_bcs, 1.14 V, -40 °C. Fast and hot with 1.14 V is the point of CI's loop_hot
bench, so it is not run again here. Each run goes into its own --out folder, build/crossings/POINT/BENCH, where
POINT is named PROCESS_TEMPERATURE_SUPPLY (for example ss_bcs_cold_1v14). A point's benches run side by side, and
the points follow one another. The model benches run before the loop benches, so that no model bench waits for cores
behind the loop's runs within its 20-minute time-out (the runs of section 4 were made while the loop bench's
simulators took free cores first; since then only its settling run goes ahead of the queue, nermash/bench.py), and
two loop benches run at a time. Every run sets both vdd and temp, so that each row of its bench runs at that point alone and one folder
holds one point. The model's rows come from the phase-domain model with the block figures that its own run
measured on the schematic, and the loop's from the transistors with the extracted div23_first.

The tables below are written by benches/crossings.py from the runs' own folders. Each figure is the one in the
run's spec/values.csv and each verdict the one in its spec/table.md, both left by `signoff sim`. A run that is
missing or cannot be read, or a row that was not measured, is listed under the tables and fails the target.
Each miss stands in signoff/pending. The target is run again after any change to a block, and before the
datasheet takes its figures.

<!-- begin crossings: generated by make crossings (benches/crossings.py); do not edit -->
Each point is listed below with signoff's name for it and the commit of its runs.

| Point | Where | Runs |
|---|---|---|
| slow_cold_1v14 | slow temp=-40.0 vdd=1.14 | commit 33a782e, 2026-12-25; commit bd2380c, 2026-12-25 |
| fast_hot_1v14 | fast temp=125.0 vdd=1.14 | commit 33a782e, 2026-12-25 |
| fast_hot_1v26 | fast temp=125.0 vdd=1.26 | commit 33a782e, 2026-12-25; commit bd2380c, 2026-12-25 |
| ss_bcs_cold_1v14 | ss_bcs temp=-40.0 vdd=1.14 | commit 33a782e, 2026-12-25; commit bd2380c, 2026-12-25 |
| ss_bcs_cold_1v26 | ss_bcs temp=-40.0 vdd=1.26 | commit 33a782e, 2026-12-25 |
| ss_bcs_hot_1v14 | ss_bcs temp=125.0 vdd=1.14 | commit 33a782e, 2026-12-25 |
| ss_bcs_hot_1v26 | ss_bcs temp=125.0 vdd=1.26 | commit 33a782e, 2026-12-25 |
| ff_wcs_cold_1v14 | ff_wcs temp=-40.0 vdd=1.14 | commit 33a782e, 2026-12-25 |
| ff_wcs_cold_1v26 | ff_wcs temp=-40.0 vdd=1.26 | commit 33a782e, 2026-12-25 |
| ff_wcs_hot_1v14 | ff_wcs temp=125.0 vdd=1.14 | commit 33a782e, 2026-12-25 |
| ff_wcs_hot_1v26 | ff_wcs temp=125.0 vdd=1.26 | commit 33a782e, 2026-12-25 |

The model bench gave the figures below, each with signoff's verdict.

| Row | Limit | Unit | Netlist | slow_cold_1v14 | fast_hot_1v14 | fast_hot_1v26 | ss_bcs_cold_1v14 | ss_bcs_hot_1v14 | ff_wcs_cold_1v26 | ff_wcs_hot_1v26 |
|---|---|---|---|---|---|---|---|---|---|---|
| lock_time | at most 10 | us | schematic | 8.44 met | 6.232 met | **not measured** | 6.264 met | 6.064 met | 7.744 met | 7.376 met |
| bandwidth_low | at least 0.7 | MHz | schematic | **0.4905 missed** | 0.8345 met | 0.9163 met | **0.5426 missed** | 0.7205 met | 0.7813 met | 0.925 met |
| bandwidth_high | at most 1.3 | MHz | schematic | 0.9152 met | 1.066 met | 1.17 met | 0.9144 met | 0.9866 met | **1.311 missed** | 1.172 met |
| phase_margin | at least 55 | deg | schematic | 60.49 met | 59.7 met | 58.75 met | 57.11 met | 60 met | **54.46 missed** | 55.74 met |
| jitter | at most 1.5 | ps | schematic | 0.8509 met | 0.8018 met | 0.8173 met | 0.8769 met | 0.8849 met | 0.7925 met | 0.7361 met |
| frac_spur | at most -45 | dBc | schematic | -63.47 met (stretch) | -60.81 met (stretch) | -59.9 met (stretch) | -61.45 met (stretch) | -61.29 met (stretch) | -61.47 met (stretch) | -61.74 met (stretch) |
| bandwidth_low_cold | at least 0.7 | MHz | schematic | **0.4905 missed** | 0.8345 met | 0.9163 met | **0.5426 missed** | 0.7205 met | 0.7813 met | 0.925 met |
| bandwidth_high_cold | at most 1.3 | MHz | schematic | 0.9152 met | 1.066 met | 1.17 met | 0.9144 met | 0.9866 met | **1.311 missed** | 1.172 met |
| phase_margin_cold | at least 55 | deg | schematic | 60.49 met | 59.7 met | 58.75 met | 57.11 met | 60 met | **54.46 missed** | 55.74 met |

The vco bench gave the figures below, each with signoff's verdict.

| Row | Limit | Unit | Netlist | ss_bcs_cold_1v14 | ss_bcs_cold_1v26 | ss_bcs_hot_1v14 | ss_bcs_hot_1v26 | ff_wcs_cold_1v14 | ff_wcs_cold_1v26 | ff_wcs_hot_1v14 | ff_wcs_hot_1v26 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tuning_low | at most 2.925 | GHz | schematic | 2.888 met | 2.878 met | 2.89 met | 2.88 met | 2.626 met | 2.617 met | 2.624 met | 2.617 met |
| tuning_high | at least 3.075 | GHz | schematic | 3.417 met | 3.408 met | 3.417 met | 3.401 met | 3.116 met | 3.107 met | 3.11 met | 3.101 met |
| band_overlap | at least 30 | % | schematic | 70.75 met | 86.4 met | 71.45 met | 72.71 met | 38.57 met | 48.28 met | 38.56 met | 39.64 met |
| vcomp_window_overlap | at least 10 | % | schematic | 38.23 met | 57.87 met | 34.67 met | 47.19 met | **1.23 missed** | 18.48 met | **0.16 missed** | 12.72 met |
| vbuf_clock_swing | at least 0.35 | V | schematic | 0.565 met | 0.627 met | 0.449 met | 0.546 met | 0.465 met | 0.525 met | 0.398 met | 0.449 met |

The pump bench gave the figures below, each with signoff's verdict.

| Row | Limit | Unit | Netlist | ss_bcs_cold_1v14 | ss_bcs_cold_1v26 | ss_bcs_hot_1v14 | ss_bcs_hot_1v26 | ff_wcs_cold_1v14 | ff_wcs_cold_1v26 | ff_wcs_hot_1v14 | ff_wcs_hot_1v26 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ref_spur | at most -40 | dBc | schematic | -56.4 met | -53.4 met | -56.43 met | **not measured** | -63.12 met | -62.29 met | -63.49 met | -62.46 met |
| pump_offset | at least 700 | ps | schematic | 998.9 met | 1010 met | 988.3 met | **not measured** | 1010 met | 1008 met | 1024 met | 1025 met |

The lf bench gave the figures below, each with signoff's verdict.

| Row | Limit | Unit | Netlist | ss_bcs_cold_1v14 | ss_bcs_cold_1v26 | ss_bcs_hot_1v14 | ss_bcs_hot_1v26 | ff_wcs_cold_1v14 | ff_wcs_cold_1v26 | ff_wcs_hot_1v14 | ff_wcs_hot_1v26 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| lf_preset | at most 25 | mV | schematic | 7.138 met | 8.098 met | 2.87 met | 4.023 met | 1.684 met | 1.393 met | 6.876 met | 6.679 met |
| lf_release | at most 25 | mV | schematic | 14.1 met | 13.35 met | 8.306 met | 8.523 met | 0.9151 met | 0.4847 met | 5.128 met | 5.223 met |

The dcc bench gave the figures below, each with signoff's verdict.

| Row | Limit | Unit | Netlist | ss_bcs_cold_1v14 | ss_bcs_cold_1v26 | ss_bcs_hot_1v14 | ss_bcs_hot_1v26 | ff_wcs_cold_1v14 | ff_wcs_cold_1v26 | ff_wcs_hot_1v14 | ff_wcs_hot_1v26 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| duty_cycle | at least 48, at most 52 | % | schematic | 50.36 met | 50.24 met | 51.08 met | 50.91 met | 50.06 met | 50.07 met | 50.55 met | 50.29 met |
| duty_drift | at most 0.1 | % | schematic | 0 met | 0.001 met | 0.08 met | 0.089 met | 0 met | 0 met | 0.068 met | 0.014 met |
| duty_cycle_cold_drive | at least 48, at most 52 | % | schematic | **not measured** | 50.41 met (out_swing=0.36) | 51.22 met (out_swing=0.36) | 51.01 met (out_swing=0.36) | 50.11 met (out_swing=0.36) | 50.07 met (out_swing=0.36) | 50.65 met (out_swing=0.36) | 50.37 met (out_swing=0.36) |

The bleed bench gave the figures below, each with signoff's verdict.

| Row | Limit | Unit | Netlist | ss_bcs_cold_1v14 | ss_bcs_cold_1v26 | ss_bcs_hot_1v14 | ss_bcs_hot_1v26 | ff_wcs_cold_1v14 | ff_wcs_cold_1v26 | ff_wcs_hot_1v14 | ff_wcs_hot_1v26 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| bleed_offset | at least 700 | ps | schematic | 998.9 met | 1010 met | 988.3 met | **not measured** | 1010 met | 1008 met | 1024 met | 1025 met |

The mmd bench gave the figures below, each with signoff's verdict.

| Row | Limit | Unit | Netlist | ss_bcs_cold_1v14 | ss_bcs_hot_1v14 | ff_wcs_cold_1v14 | ff_wcs_hot_1v14 |
|---|---|---|---|---|---|---|---|
| mmd_count | at most 0 |  | schematic | 0 met | **not measured** | 0 met | 0 met |
| mmd_p_setup | at least 0 | ps | schematic | 3448 met | **not measured** | 4064 met | 4065 met |

The loop bench gave the figures below, each with signoff's verdict.

| Row | Limit | Unit | Netlist | slow_cold_1v14 | ss_bcs_cold_1v14 | fast_hot_1v26 |
|---|---|---|---|---|---|---|
| lock_tt | at most 20 | ps | schematic | 1.942 met | 2.537 met | 1.599 met |
| lock | at most 20 | ps | schematic | 1.942 met | 2.537 met | 1.599 met |
| loop_count | at most 0 |  | schematic | 0 met | 0 met | 0 met |
| loop_sign | at most 0 |  | schematic | 0 met | 0 met | 0 met |
| model_settling | at most 20 | % | schematic | 0.4277 met | 0.2452 met | 1.229 met |
| model_overshoot | at most 20 | % | schematic | 11.27 met | 9.794 met | 10.51 met |
| loop_start | at most 0 |  | schematic | 0 met | 0 met | 0 met |

Missed: bandwidth_low at slow_cold_1v14 (0.4905 MHz); bandwidth_low_cold at slow_cold_1v14 (0.4905 MHz); bandwidth_low at ss_bcs_cold_1v14 (0.5426 MHz); bandwidth_low_cold at ss_bcs_cold_1v14 (0.5426 MHz); bandwidth_high at ff_wcs_cold_1v26 (1.311 MHz); phase_margin at ff_wcs_cold_1v26 (54.46 deg); bandwidth_high_cold at ff_wcs_cold_1v26 (1.311 MHz); phase_margin_cold at ff_wcs_cold_1v26 (54.46 deg); vcomp_window_overlap at ff_wcs_cold_1v14 (1.23 %); vcomp_window_overlap at ff_wcs_hot_1v14 (0.16 %).

Failed: Lock from cold start, band search included, to within 10 ppm, worst over the output range (model) not measured at fast_hot_1v26 (the model bench, not measured); Reference spur, from the detector-and-pump bench in lock with the oscillator's gain (transistors) not measured at ss_bcs_hot_1v26 (the pump bench, not measured); Least static offset of div behind ref at vtune 0.35, 0.6 and 0.85 V, which the bleed must hold above the modulator's wander of two oscillator periods (684 ps at 2.925 GHz) so that the pump works on one side (transistors) not measured at ss_bcs_hot_1v26 (the pump bench, not measured); Output duty cycle after correction at ss, 1.14 V and -40 C, outbuf driven by a stand-in at vbuf's design minimum of 0.35 V per side (transistors) not measured at ss_bcs_cold_1v14 (the dcc bench, not measured); Least static offset of div behind ref at vtune 0.35, 0.6 and 0.85 V, from the pump's offset sweep alone, without the oscillator and lock runs (transistors) not measured at ss_bcs_hot_1v26 (the bleed bench, not measured); Divider periods at 3.075 GHz, p alternating 0111 and 1000, whose count differs from the p applied (transistors) not measured at ss_bcs_hot_1v14 (the mmd bench, not measured); Least time from a change of p to the next read of p by any divider cell (transistors) not measured at ss_bcs_hot_1v14 (the mmd bench, not measured).
<!-- end crossings -->

The tables above come from `make crossings` on commit 33a782e, the pump with the dummy node's follower and the pump
table chosen again for it (pump_dummy.md). Its loop stage ran at commit bd2380c, which adds the detector bench's fix
of model.md section 4, and the model bench at ss_bcs, 1.14 V, -40 °C, which had stopped on that fault, was run again
at bd2380c. The netlist column is signoff sim's own word, and the mmd and loop decks hold the extracted div23_first.
The loop meets every row at its three points, and its settling and overshoot agree with the model within 1.2 and
11.3 %. At slow and cold and at ss_bcs, 1.14 V, -40 °C bandwidth_low misses (0.490 and 0.543 MHz), from the
oscillator's gain at the window's top (DR-28 of doc/design_review.rst); the follower raised the loop's gain at the
three corners, so the table took lower codes, which the cold points feel. At ff_wcs, 1.26 V, -40 °C the greatest
crossover (1.311 MHz) and now the phase margin (54.46°) miss at one point, band 4 at the window's low end, because
the margin falls with the pump's leak gone. At fast, 1.26 V, 125 °C the lock case at ratio 23.4 ends its search on a
band whose lock point lies 3.5 mV inside vcomp's window, and the lock detector never sees a whole window inside, so
lock_time has no figure. At ss_bcs, 1.26 V, 125 °C the pump and bleed benches stopped in their offset sweep, whose
means settle within the first period with the follower and whose last differences lie just above the bench's bound
for the step control's scatter. The band overlap inside vcomp's window at ff_wcs and 1.14 V, the divider at the
oscillator's top at ss_bcs, 1.14 V, 125 °C and outbuf at the design minimum drive at ss_bcs, 1.14 V, -40 °C miss as
before (crossings_passives.md). Each miss stands in signoff/pending with its figure.
