# Pump dummy node held at mid supply

## 1 Failure

The pump's static offset moved with vtune, from 936 ps at 0.35 V to 1338 ps at 0.85 V at tt, and the model's block
runs measured a conductance of 17 to 24 µS at cp_out (pump_leak_c0_us and pump_leak_c7_us) against 1 / R1 of 80 µS.
The fault came from the schematic.

## 2 Cause

Each source is steered to cp_out or to a dummy node, and the dummy node was held near vdd / 2 by two 10 k rppd
resistors and 2 pF. The steered nodes (upc, dnc) therefore swung between vdd / 2 and cp_out at every detector event,
and each period they carried a charge of their capacitance times that difference into the filter. The charge follows
cp_out like a conductance, which makes the filter's integrator lossy and shifts the lock point with vtune.

## 3 Fix

The divider was replaced by a unity-gain follower of cp_out, two complementary single-stage transconductors that sum
onto the dummy node, biased from the pump's own gate lines and compensated by the node's 2 pF (cp.md section 6). The
steered nodes now stay at the output's voltage whichever way they are steered.

## 4 Results

The pump bench's figures before and after are listed below. Before is `signoff sim signoff/nermash.toml pump --corner
CORNER --samples 0` on commit 595670f, after is the same on commit ef6cb17 (schematic, code 7). The spread is the
largest less the least offset over the three points (offset_spread_ps).

| Corner | Run    | Offset at 0.35 / 0.6 / 0.85 V (ps) | Spread (ps) | Ripple at 0.35 / 0.6 / 0.85 V (µV) | ref_spur_dbc | icp_ua |
|--------|--------|------------------------------------|-------------|------------------------------------|--------------|--------|
| tt     | before | 935.9 / 1102.8 / 1337.5            | 401.6       | 2005 / 2477 / 3082                 | -59.10       | 206.4  |
| tt     | after  | 1006.5 / 1022.8 / 1047.3           | 40.8        | 1854 / 2312 / 2771                 | -59.80       | 219.0  |
| slow   | before | 925.8 / 1122.8 / 1404.9            | 479.1       | 1285 / 1580 / 2087                 | -64.08       | 176.1  |
| slow   | after  | 993.6 / 1026.1 / 1098.9            | 105.3       | 1161 / 1448 / 1897                 | -64.91       | 185.9  |
| fast   | before | 942.7 / 1088.5 / 1303.6            | 360.9       | 3232 / 4069 / 4808                 | -53.34       | 251.4  |
| fast   | after  | 1011.6 / 1023.7 / 1026.9           | 15.2        | 2990 / 3770 / 4318                 | -54.00       | 268.8  |

The rows ref_spur and pump_offset are met at every corner before and after. The spread that remains is the sources'
own, because an ideal follower in a scratch copy of the sweep gives 994, 1011 and 1039 ps at tt and 983, 1019 and
1074 ps at slow. The switched current at code 7 rose by 5.6 to 6.9 %, because the edges no longer lose the steered
nodes' charge.

Three mismatch samples at slow (`signoff sim signoff/nermash.toml pump --corner slow --samples 3`, commit 84130d0)
read ref_spur_dbc -64.68 to -65.01, offset_min_ps 892.6 to 1036.9 and offset_spread_ps 49.7 to 232.5, against
spreads of 332 to 591 ps in the same samples of CI run U. Under mismatch each point is its own pump, so the spread
there also holds the differences between three draws.

The model bench's block figures at tt are listed below. Before is CI run U of commit 4344d20, after is `signoff sim
signoff/nermash.toml model --corner tt --samples 0` on commit 5d6141f, whose cells are those of ef6cb17.

| Figure               | Before | After |
|----------------------|--------|-------|
| pump_leak_c0_us      | 19.86  | 2.59  |
| pump_leak_c7_us      | 17.27  | 1.14  |
| pump_offset_c0_ua    | 10.89  | 1.29  |
| pump_offset_c7_ua    | 10.55  | 1.25  |
| icp_pulse_c7_ua      | 197.4  | 210.8 |
| bw_max_mhz           | 1.091  | 1.332 |
| pm_min_deg           | 62.45  | 56.11 |

The loop's gain rises with the pulsed current and with the leak gone, so the same run misses bandwidth_high at tt
(1.332 MHz against at most 1.3) and at tt, -40 °C (1.327 MHz), and pm_min_deg falls to 56.1°. The pump table has not
been chosen again.

The bleed bench at tt (`signoff sim signoff/nermash.toml bleed --corner tt`, commit 5d6141f) reads offset_min_ps
1006.5 and meets bleed_offset (at least 700 ps). With the planted fault bleed_into_dummy applied to a copy of that
commit it reads -6.2 ps at tt, -13.5 ps at slow and -4.9 ps at fast, so the row still catches the fault. The slow and
fast corners of the model and bleed benches were not run without the fault.

## 5 The loop chosen again

The pump table was chosen again from the model stage's parameters of the follower's pump (benches/icp_table.py on
the model runs of commit 73cf8a2), with codes inside the bandwidth rows' limits ranked first (model.md section 3).
The filter kept its values. The model bench on the new table (`signoff sim signoff/nermash.toml model --corner
tt,slow,fast --samples 0`, commit 33a782e, schematic blocks) reads the figures below.

| Corner | Crossover over every band (MHz) | Least margin (°) | Lock time (µs) | Jitter (ps) |
|--------|---------------------------------|------------------|----------------|-------------|
| tt     | 0.804 to 1.054                  | 59.2             | 7.49           | 0.83        |
| slow   | 0.712 to 0.953                  | 59.5             | 8.09           | 0.84        |
| fast   | 0.824 to 1.222                  | 58.7             | 6.32           | 0.91        |

At slow and -40 °C the same runs give 0.490 MHz, against 0.536 MHz before, because the lower codes that the higher
gain takes at the three corners also serve the cold corner, whose gain at the window's top is low (DR-28). That row
stays listed in signoff/pending.
