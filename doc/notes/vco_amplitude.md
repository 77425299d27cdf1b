# VCO amplitude loop

## 1 Design

The attempts below were made to hold the tank swing over the corners and so the oscillator's gain at slow and cold
(DR-22). None of them is in cells/vco.sch, which keeps the fixed tail mirror. Each was run from a working copy of
vco.sch that differed from the committed cell by the devices named, in the run folders named, which are not kept.

In attempt 2 the tail of the oscillator was set by a proportional amplitude loop inside vco.sch. Two source followers (MK1, MK2,
16 µm by 0.13 µm) on tank_p and tank_n charge node pk to the tank's peak less one gate-source drop. MSK draws a copy
of the bias current (ib_vco, vdd / 4 over rppd in the bias cell) from pk through RK, four rppd strips of 1 µm by
40 µm in parallel, so pkl lies a fixed share of vdd below pk (about 0.15 V at tt). A replica follower MKR with its
gate on vdd and the same current (MSR) gives sr, the tank's mean less the same gate-source drop. The pair MA1 and MA2
compares pkl with sr, so the loop holds the single-sided tank peak near ib_vco times RK, which is a fixed share of vdd.

MA2's drain current, with a floor of 25 µA from MFX, flows into the PMOS diode MPL. MPO mirrors it twice into MDT,
which is a 200 µA diode at tt, and MT copies MDT twenty times. The tail can therefore move from about 1 mA to 7 mA.
A larger swing raises pkl, MA1 takes more of the 150 µA pair current, and the tail current falls.

The devices of the loop are listed below with their currents at tt as set by their ratios to MD.

| Device     | Size (µm)                | Current       | Role                                                |
|------------|--------------------------|---------------|-----------------------------------------------------|
| MK1, MK2   | 16 / 0.13                | 50 µA average | Peak followers on the tank                          |
| RK1 to RK4 | 1 / 40 rppd, in parallel | 50 µA         | Shift of pk by ib_vco times RK                      |
| MSK, MSR   | 16 / 1, 4 fingers        | 50 µA each    | Copies of MD, the bias input diode                  |
| MKR        | 16 / 0.13                | 50 µA         | Replica of MK1 at the tank's mean                   |
| MA1, MA2   | 24 / 0.26, 6 fingers     | 150 µA a pair | Error amplifier, inputs near 0.6 V at cold          |
| MAT        | 48 / 1, 12 fingers       | 150 µA        | Pair tail, sets the loop gain                       |
| MFX        | 8 / 1, 2 fingers         | 25 µA         | Floor of the tail current                           |
| MPL, MPO   | 16 / 0.5, 32 / 0.5       | 100, 200 µA   | Mirror of 1 to 2 into the tail-gate diode           |
| MDT        | 16 / 0.5, 4 fingers      | 200 µA        | Tail-gate diode, low impedance for a fast loop      |
| MT         | 320 / 0.5, 80 fingers    | 4 mA          | Tail, 0.5 µm for less drain-induced shift at 0.27 V |
| MTO        | 1 / 0.13                 | 0             | en low grounds the tail gate                        |

The loop has no dominant capacitor. Its poles are the tank's envelope (about 1 ns), the tail-gate node and RK with
MA1's gate. A scratch transient of the schematic with the vco bench's loads, started from an 8 mV offset on the tank,
settles within 6 ns on band 0 at fast and on band 15 at cold. From 6 to 80 ns its frequency in 4 ns windows stays
within 0.001 % of its value from 70 to 80 ns. The loop bench itself was not run.

At start-up pk is low, MA2 takes the whole pair current and the tail starts at its greatest current, so the
oscillator starts sooner than with the fixed mirror.

## 2 Attempts

Every figure below is from the vco bench on the schematic with estimated wire loads, in the run folder named. The
tank swing is differential peak to peak over every band and tuning point, and its share is against tt of the same
cell.

| Attempt | Change | Runs | Figures | Outcome |
|---------|--------|-------------------|---------|---------|
| 0 | None, the cell as found | build/amp/ tt_0, slow_0, fast_0, cold_0, hot_0 | Swing at tt 0.823 to 1.195 V. Cold -33 to -31 %, slow -31 to -25 %, fast +40 to +34 %, hot +24 to +21 % | Reference |
| 1 | MT and MD at 1 µm length in place of 0.26 µm | build/amp/ tt_1, cold_1 | Swing at tt 0.791 to 1.113 V, cold 0.584 to 0.847 V (-26 to -24 %). osc_start_s 27.1 ns at both. vcomp_window_overlap 8.84 % at cold | Rejected. The 4x gate area on ibias charges from 50 µA, which slows the start 2.3 times, and the corner spread of rppd stays |
| 2 | Amplitude loop of section 1 | build/amp/ tt_2, slow_2, fast_2, cold_2, hot_2 | Section 3 | Not kept. The spread is narrower but cold, slow and fast are still outside ±25 %, the least crossover at cold stays at 0.528 MHz, and the highest frequency at slow and cold falls by a further 5 to 6 MHz |
| 3 | MT at 120 fingers of MD in place of 80 (6 mA), no loop, at cold only | build/cold/vco_cold and model_cold, with vco_cold_base and model_cold_base for the committed cell | Section 4 | Not kept. The swing at cold comes to tt's, but the least crossover there moves only from 0.536 to 0.552 MHz, the oscillator takes 51 % more power, and vcomp_window_overlap falls to 9.3 % |

In scratch runs of band 15 the 1 µm tail gave about 9 % more current at cold. A tail twice as wide at 0.26 µm, the
other way to lower its saturation voltage, lowered the swing at every corner instead, and the cause was not isolated.

## 3 Results

The figures of attempt 2 at the five points are listed below (vco bench, schematic, runs tt_2, slow_2, fast_2,
cold_2 and hot_2 in build/amp/).

| Figure                                    | tt             | slow           | fast           | cold           | hot            |
|-------------------------------------------|----------------|----------------|----------------|----------------|----------------|
| Tank swing (V)                            | 0.791 to 0.943 | 0.585 to 0.776 | 1.010 to 1.146 | 0.561 to 0.696 | 0.900 to 1.083 |
| Tank swing against tt (%)                 | 0              | -26 to -18     | +28 to +22     | -29 to -26     | +14 to +15     |
| Lowest frequency (GHz)                    | 2.7394         | 2.6272         | 2.8695         | 2.6262         | 2.8773         |
| Highest frequency (GHz)                   | 3.2459         | 3.1148         | 3.3932         | 3.1137         | 3.3978         |
| Least overlap (%)                         | 62.8           | 44.4           | 81.6           | 34.4           | 71.5           |
| Overlap inside vcomp's window (%)         | 29.2           | 11.3           | 47.4           | 11.6           | 25.8           |
| vbuf ck_p, ck_n (V)                       | 0.527          | 0.395          | 0.579          | 0.487          | 0.455          |
| osc_start_s (ns)                          | 10.0           | 15.8           | 7.2            | 12.4           | 9.5            |
| Oscillator power (mW)                     | 5.03           | 4.24           | 5.98           | 3.78           | 5.11           |
| Band 15 gain, vtune 0.85 to 0.9 V (MHz/V) | 60.5           | 41.4           | 73.4           | 8.8            | 69.8           |

The power moves by +4 % at tt, +10 % at slow and cold, -4 % at fast and -3 % at hot against attempt 0. The start is
faster at every point, and the lowest frequency at hot now keeps the 1.5 % margin of a drawn tank (2.881 GHz).

The model bench on attempt 2 gives the figures below (model, block figures from the schematic, runs model_cold and
model_fast in build/amp/). The model measures the oscillator in its own runs, and its pump table codes in
rtl/nermash_pkg.sv are still those fitted on the cell as found. The noise of the loop's devices is counted in the
jitter as its own group (benches/noise_runs.py).

| Point | bandwidth_low (MHz) | bandwidth_high (MHz) | phase_margin (deg) | jitter (ps) |
|-------|---------------------|----------------------|--------------------|-------------|
| cold  | 0.528               | 1.012                | 62.6               | 1.259       |
| fast  | 0.913               | 1.282                | 62.5               | 1.300       |

Note that the noise deck of benches/noise_runs.py holds the tank by sources at each bias point of the cycle. The loop
then sees the held voltages and not the running peak, so it sets another tail current there than in the running
oscillator, and the jitter above carries that error until the deck also holds the tail gate (xvco.tg) at its running
value.

## 4 The gain at cold

Attempt 3 tested whether the swing sets the oscillator's gain at the window's top at cold, with the tail raised by
half so that the swing there comes to tt's (vco and model benches at ss, wcs, 1.14 V, -40 °C on the schematic, run
with the cell of attempt 3 and again with the committed cell in the same working copy).

| Figure at cold                                    | Committed cell          | Tail raised by half      |
|---------------------------------------------------|-------------------------|--------------------------|
| Tank swing (V)                                    | 0.548 to 0.819          | 0.876 to 1.361           |
| Band 15 gain, 0.6 to 0.75, 0.75 to 0.85, 0.85 to 0.9 V (MHz/V) | 75.9, 36.2, 9.2 | 61.0, 44.2, 22.8     |
| Band 0 gain, the same steps (MHz/V)               | 103.8, 68.7, 31.2       | 84.2, 67.3, 52.4         |
| Least crossover (MHz)                             | 0.536, band 15, 0.807 V | 0.552, band 1, 0.807 V   |
| Greatest crossover (MHz), least phase margin (°)  | 1.008, 62.6             | 0.984, 63.0              |
| Oscillator power (mW)                             | 3.43                    | 5.18                     |
| vcomp_window_overlap (%)                          | 12.1                    | 9.3                      |

The swing is therefore a minor cause. Scratch decks of the two varactors at 3 GHz, with each C-V curve averaged over
a sine of the tank's swing about its common mode (1.137 V at cold, vdd less 3 mV across the coil), predict the
bench's gains within about 15 %. The inversion-mode NMOS varactor (MVN) sets the fall. Its C-V step, taken where its
capacitance is half way down with no swing, lies at vtune 0.788 V at tt and 0.664 V at cold. Of the 124 mV, about
53 mV come from vdd (the tank sits at vdd through the coil), 27 mV from the temperature and 44 mV from the ss models.
Between 0.85 and 0.9 V at cold MVN sits at its floor of 22.7 fF, with a slope of -2 fF/V against -244 fF/V at tt.
The accumulation PMOS varactor (MVP) keeps -24 fF/V there against -37 fF/V at tt. For band 15 between 0.85 and 0.9 V
the prediction levels off near 28 MHz/V above 0.34 V a side, so no swing restores tt's gain there. Moving MVN's step
does. With its gate at 1.20 V instead of 1.137 V the prediction is 35 MHz/V at 0.23 V a side, and at 1.25 V 45 MHz/V.
Every band at the window's top reads 0.55 to 0.6 MHz at cold, so the least crossover needs about 25 % more gain
times pump current there. A bias of the varactors' gates that tracks MVN's threshold, or a window whose top follows
the step, is the remedy that the numbers point to, and it is not built.

## 5 What attempt 2 left

The loop narrows the corner spread from -33 to +40 % to -29 to +28 %, but it does not reach ±25 % at cold, slow and
fast. Two effects remain, both read in scratch runs of band 15 (schematic). The shift ib_vco times RK moves by -12 %
at cold and +11 % at fast against tt, where vdd alone would move it by -6 and +6 %. RK and ib_vco follow rppd as
intended, but MSK carries 1.13 times ib_vco at tt, 1.06 at cold and 1.18 at fast, because its drain sits at 0.54 to
0.76 V against 0.36 to 0.43 V on MD. At cold the pair's common source sits near 0.1 V, so MAT leaves the loop too
little current to reach its target.

In a scratch trial the pair was made twice as wide and MD with its copies twice as wide at 2 µm, which lowers their
saturation voltage and the copy error. Band 15 then read -24.5 % at cold and +25.5 % at fast, but the oscillator
started in 16.0, 25.3 and 12.0 ns at tt, slow and fast, because ibias then carries four times the gate area and
charges from 50 µA. That trial was not taken into the cell.

The least bandwidth at cold stays at 0.528 MHz against at least 0.7 MHz. The swing of band 15 at cold grew by 2 %
only, so its gain between vtune 0.85 and 0.9 V stays at 8.8 MHz/V. Band 0's gain there fell from 31 to 20 MHz/V,
because the loop lowered band 0's swing at cold from 0.819 to 0.696 V.

The highest frequency at slow and cold fell by 5 to 6 MHz, to 3.1148 and 3.1137 GHz. That is above the 3.075 GHz of
tuning_high but below the 3.121 GHz that the 1.5 % margin of a drawn tank needs, which the cell as found also missed
(3.1197 and 3.1195 GHz).
