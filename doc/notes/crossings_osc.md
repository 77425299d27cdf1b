# Oscillator blocks at the corners and crossings

## 1 Runs

The bias, the oscillator with vbuf and its loads, and the window comparator were run at the three signed-off corners
and at the two crossings that the specified ranges allow. The crossings keep the process and passive corners of the
signed-off corner nearest to them and move vdd and temperature with --at, as listed below.

| Point | Process, passives | vdd (V) | Temperature (°C) | Command                                                           |
|-------|-------------------|---------|------------------|-------------------------------------------------------------------|
| tt    | tt, typ           | 1.20    | 27               | signoff sim signoff/nermash.toml vco --corner tt                  |
| slow  | ss, wcs           | 1.14    | 125              | signoff sim signoff/nermash.toml vco --corner slow                |
| fast  | ff, bcs           | 1.26    | -40              | signoff sim signoff/nermash.toml vco --corner fast                |
| cold  | ss, wcs           | 1.14    | -40              | signoff sim signoff/nermash.toml vco --corner slow --at temp=-40  |
| hot   | ff, bcs           | 1.14    | 125              | signoff sim signoff/nermash.toml vco --corner fast --at vdd=1.14 --at temp=125 |

The vco bench holds bias, vco, vbuf, div23_first, retime, outbuf and vcomp, so one run gives the figures of all three
blocks. The bias currents come from a scratch run of the bias netlist alone into diode loads (bias.md), and the
lowest tank node from the vco bench at commit 00e7c03. Every other figure below is from the same five commands on
the schematic with estimated wire loads, at the commit that set vbuf's swing reference to 0.58 vdd and CF to 33.95 µm
(vco_vbuf_swing.md section 4). None of the crossing runs is in CI; the three corners are.

## 2 Results

The figures of each block are listed below. The tank swing is differential peak to peak, and the vbuf swings are the
least single-ended peak to peak over every band and tuning point.

| Figure                                   | tt            | slow          | fast          | cold          | hot           |
|------------------------------------------|---------------|---------------|---------------|---------------|---------------|
| ib_vco, vdd / 4 over rppd (µA)           | 50.1          | 42.9          | 59.0          | 43.0          | 53.3          |
| ib_div1, vdd / 4 over rppd (µA)          | 60.1          | 51.4          | 70.7          | 51.6          | 63.9          |
| ib_vcomp, beta multiplier (µA)           | 50.9          | 59.7          | 48.0          | 32.3          | 82.7          |
| Lowest frequency (GHz)                   | 2.7466        | 2.6318        | 2.8782        | 2.6324        | 2.8842        |
| Highest frequency (GHz)                  | 3.2585        | 3.1236        | 3.4055        | 3.1271        | 3.4069        |
| Least overlap (%)                        | 60.9          | 42.5          | 82.9          | 35.4          | 68.8          |
| Overlap inside vcomp's window (%)        | 29.6          | 10.6          | 49.1          | 11.9          | 27.4          |
| vcomp lower, upper threshold (V)         | 0.354, 0.844  | 0.335, 0.800  | 0.374, 0.884  | 0.335, 0.805  | 0.337, 0.794  |
| vcomp offset, 5 samples (mV)             | 8.1           | 7.6           | 8.3           | 8.2           | 7.5           |
| Tank swing (V)                           | 0.830 to 1.216 | 0.574 to 0.910 | 1.163 to 1.630 | 0.554 to 0.835 | 1.023 to 1.459 |
| Tank swing against tt (%)                | 0             | -31 to -25    | +40 to +34    | -33 to -31    | +23 to +20    |
| Lowest tank node (V)                     | 0.853         | 0.880         | 0.821         | 0.899         | 0.736         |
| vbuf ck_p, ck_n (V)                      | 0.463         | 0.356         | 0.512         | 0.409         | 0.434         |
| vbuf out_p, out_n (V)                    | 0.441         | 0.318         | 0.510         | 0.380         | 0.418         |
| Gain spread inside the window (%)        | 6.2           | 7.5           | 9.4           | 34.7          | 6.0           |
| osc_start_s (ns)                         | 11.8          | 19.6          | 8.2           | 14.7          | 9.9           |
| Oscillator power (mW)                    | 4.84          | 3.85          | 6.25          | 3.42          | 5.27          |
| vbuf power (mW)                          | 7.55          | 6.04          | 9.08          | 6.24          | 7.44          |

At the cold crossing a scratch run of the same deck at commit 96d2f78, before the divider currents were raised, held
band 15 at vtune 0.3 V, where vbuf's output swing is least, with outbuf's threshold at vdd / 2 and the corrector off.
clk_out toggled at the tank frequency (2.635 GHz) between -0.04 and 0.98 V.

vbuf's swing reference has since moved to 0.5 vdd. Its divider-clock swing at slow and at the cold point from the runs
after that change is in vco_vbuf_swing.md section 5 (0.390 and 0.481 V). The other figures above were not run again.

## 3 Failures

The divider clock holds at least 0.35 V at all five points, and the rows tuning_low, tuning_high, band_overlap,
vcomp_window_overlap and vbuf_clock_swing are met at the crossings as well as at the corners. The items below are
not met.

| Item | Points | Cause | Status |
|------|--------|-------|--------|
| Tank swing within ±25 % of tt | slow, fast, cold | The tail current is vdd / 4 over rppd, and the coil is not rppd, so the swing follows the rppd corner (±10 %) and vdd (±5 %). The tail mirror loses a further 15 % at cold, where the emitters sit at 0.3 V and the 0.26 µm tail runs with little drain voltage. At slow the swing falls 31 % on 14 % less current, so losses in the tank at 125 °C take the rest, and which device loses most was not isolated. | Listed. An amplitude loop on the tank is the remedy and is not built. |
| Gain inside the window at cold | cold | The small swing no longer smooths the varactors' C-V curve, so the gain of band 15 falls from 76 MHz/V between 0.6 and 0.75 V to 9 MHz/V between 0.85 and 0.9 V, and band 0's from 104 to 33 MHz/V. Before the bias change band 0 fell to 14 MHz/V. | Listed. A tail raised until the cold swing equals tt's lifts band 15 to 22.8 MHz/V only, because the NMOS varactor's C-V step lies 124 mV lower at cold (vco_amplitude.md section 4). |
| Lowest frequency at hot | hot | 2.8842 GHz is 1.4 % below 2.925 GHz, under the 1.5 % that a drawn tank needs, because hot keeps the fast passives at a lower supply. | Listed. The signed-off fast corner holds 1.60 %. |
| ib_vcomp at cold | cold | The beta multiplier gives 32.3 µA, which the comparator, outbuf and the corrector take. The comparator's thresholds at cold are within 5 mV of slow's, and its offset within 1 mV. | Listed for outbuf and the corrector, whose benches are not part of this run. |

Note that the collectors no longer saturate at the hot crossing. The lowest tank node is 0.74 V there, against about
0.3 V with the beta multiplier's current (vco_bias_crossings.md).
