# Pump current range and reference spur

## 1 Loop gain and crossover

The open-loop gain of the loop is

    L(s) = Icp Kvco Z(s) exp(-s td) / (N s)

    Z(s) = 1 / ((1 + s R3 C3) (s C2 + s C1 / (1 + s R1 C1) + s C3 / (1 + s R3 C3)))

where Icp is the mean of the UP and DN currents in A, Kvco is in Hz/V (the 2 pi of the detector and of the oscillator
cancel), N is the division ratio, td is the detector's sampling delay of 4.3 ns and C3 is the total on vtune, varactors
included. The crossover fc is the frequency where |L(j 2 pi fc)| = 1, and the phase margin is 180° plus the phase of L
there. td moves the margin and leaves fc alone.

The filter keeps its drawn values (R1 12.5 k, C1 63 pF, C2 2.6 pF, R3 20 k, C3 0.5 pF in total), so the zero at 201 kHz,
the poles at 5.1 and 15.9 MHz and the margin of 60.4° at the design point (200 µA, 64 MHz/V, N 24, fc 1.00 MHz) are
unchanged. Because fc lies a factor of five from the zero and from the first pole, the current that crosses at 1 MHz is

    Icp(1 MHz) = 200 µA x (64 MHz/V / Kvco) x (N / 24)

within 0.2 % for Kvco from 60 to 115 MHz/V and N from 23.4 to 24.6. These figures are model figures, from the expression
above evaluated in Python with the drawn values.

## 2 Code currents

Kvco from 60 to 115 MHz/V at ratios of 23.4 to 24.6 needs 108.4 to 218.5 µA for a crossover of 1 MHz, a ratio of 2.02.
Eight codes on a geometric ladder of ratio r reach r^8 with no gain further than half a step from a code, so the ladder
needs r = 2.02^(1/8) = 1.092. Steps of 8 % would reach only 1.08^8 = 1.85 and would leave out either the gains above
106 MHz/V at N 23.4 or those below 65 MHz/V at N 24.6. The codes therefore step by 8.4 to 9.5 %, in whole fingers of the
bank, so a gain inside the span lies within 4.7 % of a code.

The ladder sits 2 % below the centre of the span, because the bandwidth budget has less room above 1 MHz (1.28 against
1.3) than below (0.77 against 0.7). Code 0 then crosses at 1.04 MHz for the largest gain (115 MHz/V at N 23.4) and code
7 at 0.94 MHz for the smallest (60 MHz/V at N 24.6). Against the 4 % of table rounding in the budget, the product moves
from 0.77 to 1.28 to 0.75 to 1.28, still inside 0.7 to 1.3.

The bank and its decode are described in cp.md. icp_ref is vdd / 4 over RSET, an rppd of the same width as R1, so Icp R1
follows vdd alone over the resistor corners. RSET was trimmed so that the pump bench measured about 205.5 µA at code 7 at
tt with the dummy node on its rppd divider. With the follower the bench reads 219.0 µA there (pump_dummy.md), and
RSET was kept, because the pump table was chosen again around the measured currents (model.md section 3). The codes are listed below with the mean of the static UP and DN currents at cp_out = 0.6 V, from a scratch deck of
pump_ref and cp at tt (schematic), and the switched current that the loop sees.

| Code | Fingers | Step (%) | Static mean at 0.6 V (µA) | Switched, scaled from code 7 (µA) | Kvco at 1 MHz, N 24 (MHz/V) |
|------|---------|----------|---------------------------|-----------------------------------|-----------------------------|
| 0    | 58      |          | 121.7                     | 112.9                             | 113                         |
| 1    | 63      | 8.6      | 132.2                     | 122.7                             | 104                         |
| 2    | 69      | 9.5      | 144.6                     | 134.3                             | 95                          |
| 3    | 75      | 8.7      | 156.9                     | 146.0                             | 88                          |
| 4    | 82      | 9.3      | 171.1                     | 159.7                             | 80                          |
| 5    | 89      | 8.5      | 185.1                     | 173.3                             | 74                          |
| 6    | 97      | 9.0      | 200.9                     | 188.9                             | 68                          |
| 7    | 106     | 9.3      | 218.4                     | 206.4                             | 62                          |

The switched column scales the pump bench's code 7 (tt, mean of UP and DN at 0.6 V) by the fingers. The static UP
current of code 7 is 1.827 times that of code 0, against 106 / 58 = 1.828, while the static mean gives 1.795, because the
DN source of the lowest codes runs about 5 % above UP at 0.6 V. The scaled column is therefore good to about 2 %, and the
model measures every code in its own run. The switched mean is about 5 % below the static one, because the sweep sees
the charge of every switching edge.

## 3 Bench

The bench runs three simulations at each corner.

1. The oscillator (vco with coil_pi, vbuf and bias, loaded by div23_first, retime and outbuf as in the vco bench) is
   stepped through bands 0 and 15 with vtune held 75 mV either side of 0.35, 0.6 and 0.85 V. The gain at each point is
   the larger secant of the two bands. The capacitance on vtune is the charge that the vtune source delivers between the
   two plateaus of that band, over 150 mV.
2. Three decks, one for each delay of div behind ref (-0.6, 0.6 and 1.6 ns), each hold three copies of pfd, pump_ref
   and cp at code 7 with cp_out held at 0.35, 0.6 and 0.85 V. The decks are the same but for the delay. The mean output
   current of each copy is taken over each of the first three periods and carried to its settled value (section 6).
   For each point, the two positive delays give the UP current and the current at zero delay, the negative one gives
   the DN current, and the offset is the delay of zero mean current (nermash/spur.py, pump_sweep). The deck where div
   leads also gives the reset delay (the NAND output to the end of the inverter chain) and the width of the reset
   pulse at the up output.
3. Three copies of pfd, pump_ref, cp and lf run in lock for 6 reference periods, each with div placed at its own
   offset, the filter preset to its point and vtune loaded by a MIM capacitor equal to the varactors' capacitance there.
   vcomp sits on each vtune as in the IP, clocked by the copy's buffered reference and fed by a bias cell of its own.
   The spur at each point is 20 log10(Kvco A1 / (2 f_ref)) with A1 the amplitude of vtune at f_ref over the last 2
   periods and Kvco the gain at that point. ref_spur_dbc is the worst of the three.

Under mismatch every instance draws its own devices, so the three delays of one point must run on one pump. Each
point therefore keeps its instance names and its place in every deck, and ngspice draws the same devices for it in
each. The bench checks this on the idle current of each copy at time zero (bleed and leakage, before the detector
leaves reset), which must agree between the decks within 1e-4 of its value. Copies of different draws differ by far
more (29.8 to 36.2 µA at 0.6 V in sample 1 at fast, section 5).

The bench stops on a swept UP or DN current outside 111.8 to 328.8 µA. The bound starts from 205.5 µA, the current of
the ladder's top code (7) at tt, to which RSET is trimmed (pump_ref.md). Over the corners and the crossings already run
the swept currents at code 7 lie within 0.68 times that value (UP at 0.85 V at the cold crossing) and 1.28 times (DN at
0.85 V at fast, 263.8 µA). The bound widens that spread by 1.25 on each side for mismatch and for the crossings of
passives against transistors not yet run. Under mismatch at fast the samples reach 280.3 µA (section 5), 1.36 times the
tt current. Twice or half the tt current lies outside the bound, so a sweep that reads a factor of 2 off at tt stops
the bench.

The band of largest gain is band 0 at every corner, because the gain follows the output frequency. The vco bench's
secants at tt over 0.35 to 0.85 V fall steadily from 95.9 MHz/V (band 0) to 64.3 MHz/V (band 15) without a reversal
(kvco_b00 to kvco_b15, vco bench at tt on the cells of commit d199875). Band 15 is measured as well, so that a change
of that order at one of the three points is caught. Code 7 is the largest current, so the spur is the bound for any
code that the table can choose. The bench took 176 processor seconds at fast on commit b9c9c2b, against 134 s before the comparator was
placed in the lock run (ci_time_pump.md). The lock run alone went from 26.5 to 69.4 s.

## 4 Results

The figures of the pump bench on the cells of commit 85ceb22 (schematic, `signoff sim signoff/nermash.toml pump
--corner CORNER --samples 0`) are listed below for each corner and point. The detector has since been held in reset
through the operating point (crossings_pump.md), and a rerun at tt after that change printed the same figures.

| Corner | vtune (V)  | Kvco (MHz/V)  | Varactors (fF)  | UP (µA) | DN (µA) | Mismatch (%) | Offset (ps) | Ripple (mV) | Spur (dBc)  |
|--------|------------|---------------|-----------------|---------|---------|--------------|-------------|-------------|-------------|
| tt     | 0.35       | 95.0          | 522             | 200.2   | 198.5   | 0.8          | 938         | 2.43        | -60.7       |
| tt     | 0.60       | 101.6         | 388             | 198.0   | 214.8   | -8.1         | 1104        | 3.09        | -58.0       |
| tt     | 0.85       | 79.8          | 272             | 186.9   | 218.6   | -15.6        | 1339        | 3.96        | -58.0       |
| slow   | 0.35       | 76.0          | 497             | 168.8   | 170.9   | -1.3         | 931         | 1.56        | -66.5       |
| slow   | 0.60       | 87.5          | 366             | 166.7   | 184.2   | -10.0        | 1125        | 2.01        | -63.0       |
| slow   | 0.85       | 62.2          | 261             | 156.6   | 188.0   | -18.2        | 1404        | 2.51        | -64.1       |
| fast   | 0.35       | 116.6         | 553             | 247.4   | 236.0   | 4.7          | 947         | 3.93        | -54.7       |
| fast   | 0.60       | 114.9         | 425             | 244.3   | 257.1   | -5.1         | 1090        | 4.86        | -53.0       |
| fast   | 0.85       | 96.8          | 297             | 231.0   | 263.1   | -13.0        | 1304        | 6.30        | -52.2       |

Every point uses band 0, whose gain exceeds band 15's at every corner and point. The spur is the bound at code 7 with
the largest gain, so it lies 12 to 18 dB inside the limit of -40 dBc. The DN current exceeds the UP current towards
0.85 V, where the UP source has the least headroom, and the offset grows with it from about 0.93 to 1.4 ns. The worst
spur of each corner is listed below with the pump current and the detector's reset timing of the same run.

| Corner | ref_spur_dbc | icp_ua, code 7 at 0.6 V | reset_delay_ps | reset_pulse_ps |
|--------|--------------|-------------------------|----------------|----------------|
| tt     | -57.98       | 206.4                   | 171.9          | 571.0          |
| slow   | -63.05       | 175.5                   | 239.0          | 802.3          |
| fast   | -52.24       | 250.7                   | 128.3          | 415.4          |

The row pump_offset holds the least offset at 700 ps or more, above the modulator's wander of two oscillator periods
(684 ps at 2.925 GHz), so that the pump works on one side as the plan requires.

The figures above were taken with the dummy node on its rppd divider. With the follower of cp.md section 6 the offset
lies between 994 and 1099 ps over the corners and points, its spread over vtune (offset_spread_ps) is 15 to 105 ps
instead of 361 to 479 ps, and the ripple is 7 to 10 % lower (pump_dummy.md).

## 5 Failures

Four faults were met in earlier versions of the bench.

- With a 10 ps step limit and 200 ns of warm-up the offset run alone took 8 minutes at tt. The step limit set the number
  of time points, and most of the time was spent in the device models. The step limit was then raised to 20 ps, which
  moved the offset by about 13 ps against 10 ps, and the warm-up cut to 32 ns. Section 6 describes the present runs.
- The filter started near 0 V although every node was given its preset, because `tran ... uic` skips the operating
  point. The run now starts without uic, so ngspice solves the operating point with the listed nodes held.
- The bench took Kvco and the varactor capacitance from earlier vco runs, typed in per corner, and held cp_out at 0.6 V
  alone. The oscillator's own run now gives both at each point, and the mismatch and charge sharing of the dummy branch,
  which grow towards the ends of the range, are measured at 0.35 and 0.85 V as well.
- At ff, bcs, 1.26 V, -40 °C, mismatch sample 1, the bench stopped on a DN current of 430.4 µA at 0.6 V (`make
  range-starts` of commit 9c8e5a8). The bound then was 80 to 400 µA. The current was wrong, not the bound. The sweep
  held the three delays of each point in one deck, as three copies, and under mismatch each copy draws its own
  devices. The idle currents of the three copies at 0.6 V were 36.2, 29.8 and 33.4 µA, and a line through the mean
  currents of three different pumps (-56.8, -10.2 and 13.6 µA) gives a DN current that no pump has. A scratch deck of
  pump_ref and cp at code 7 with the same sample gives a static DN current of 280.7 µA at 0.6 V (271.6 µA without
  mismatch). Each delay now runs in a deck of its own (section 3), and the bound follows the top code and the
  corners' spread (section 3). The fault came from the bench, on the schematic.

After the last fix the run `signoff sim signoff/nermash.toml pump --corner fast` on commit b9c9c2b (nominal and 10
mismatch samples, schematic) completed every run. Sample 1 now reads UP 242.8 µA, DN 257.6 µA and an offset of 1064 ps
at 0.6 V. Its figures and the range over the samples are listed below.

| Figure                              | Nominal        | Sample 1       | Samples 1 to 10  |
|-------------------------------------|----------------|----------------|------------------|
| ref_spur_dbc (dBc)                  | -53.34         | -53.24         | -53.89 to -52.41 |
| offset_min_ps                       | 942.7          | 848.9          | 800.5 to 1011.2  |
| Swept UP and DN, every point (µA)   | 231.1 to 263.8 | 223.0 to 280.3 | 222.9 to 280.3   |
| start_retries                       | 0              | 0              | 0                |

With `--samples 0` on commit 06589af the bench at tt read ref_spur_dbc -59.10 dBc, offset_min_ps 935.9 and swept
currents of 187.1 to 218.6 µA, with no retry. At tt, 1.26 V, -40 °C on commit b8ddb0e it read -58.40 dBc, 927.6 ps
and 196.8 to 226.9 µA, with 3 retries of the oscillator deck (start_ladder.md section 5).

## 6 Run length

Each of the three runs is cut to what its figures need. The cuts were checked on the waveforms of longer runs at tt and
slow (schematic), and the bench's figures before and after are compared in ci_time_pump.md.

The oscillator's frequency follows a step of vtune within one cycle, while a change of band settles in about 3.4 ns at
slow. Each plateau therefore holds 0.4 ns of settling and 1.4 ns of measurement, read over at least two whole cycles,
and a change of band is given 4 ns. The oscillator still has 5 ns to start before the first plateau. The run is
30.6 ns long instead of 45.4 ns.

In the offset sweep, the mean output current of each period approaches its final value geometrically once the clocks
start. While the dummy node was held by an rppd divider and 2 pF, it settled with a time constant of about 10 ns. The
offsets of each period at slow with that cell are listed below, from the sweep of the earlier bench held to 20 ps and
run for eight periods.

| Period | Offset at 0.35 V (ps) | Offset at 0.6 V (ps) | Offset at 0.85 V (ps) |
|--------|-----------------------|----------------------|-----------------------|
| 0      | 877.3                 | 1066.9               | 1336.6                |
| 1      | 905.4                 | 1097.3               | 1372.8                |
| 2      | 919.3                 | 1112.2               | 1389.7                |
| 3      | 926.1                 | 1119.4               | 1397.9                |
| 4      | 929.4                 | 1122.9               | 1401.8                |
| 7      | 932.1                 | 1125.6               | 1404.9                |

The bench measures the first three periods of every copy and fits one ratio to the last two differences of all nine
copies together (nermash/spur.py, settled_means), then adds the rest of each copy's geometric tail. The ratio is
about 0.4 a period at tt, 0.5 at slow and 0.25 at fast. On the run above, periods 0 to 2 carried this way give
931.9, 1125.5 and 1405.0 ps, periods 5 to 7 give 932.4, 1126.0 and 1405.3 ps, and the mean of periods 4 to 7 that the
earlier bench printed was 931.1, 1124.6 and 1403.7 ps.

The follower that now drives the dummy node (cp.md section 6) settles within the first period, and the ratio reads
0.06 at tt, 0.16 at slow and 0.18 at fast (pump_dummy.md). The last differences are then often the step control's
scatter alone, up to 0.032 µA in scratch sweeps at tt and fast, and their ratio can come out negative. A scratch sweep
at tt with an ideal follower stopped that way (ratio -0.033). settled_means therefore takes the last means as they
stand, and the bench prints a ratio of 0, when the ratio lies outside 0 to 0.8 and every last difference is within
2.5 ps of offset at the top code's current (0.064 µA).

The sweep's step follows the truncation error with trtol set to 1 and a ceiling of 100 ps, so the quiet part of each
period is crossed in long steps. Against a run held to 5 ps at slow, the offsets are within 2.4 ps and the UP and DN
currents within 1.2 %, where the 20 ps limit of the earlier bench read the offset at 0.85 V 10 ps low. Every clock
falls 2.4 ns after the reference rises, and in every copy the earlier of ref and div rises at the same instant, so the
edges of all nine copies fall on few time points. The detector acts on rising edges alone, and the mean current of a
copy does not depend on where its period starts, so neither change moves a figure beyond the scatter of the step
control (a few picoseconds of offset). Gmin stepping fails on these decks before source stepping finds the operating
point, so it is skipped.

The ripple in lock settles within a few periods of the preset. The amplitude at slow over two periods, by the period
where the window ends, is listed below, from the lock run of the earlier bench (24 periods held to 20 ps).

| Window ends at period | 0.35 V (µV) | 0.6 V (µV) | 0.85 V (µV) |
|-----------------------|-------------|------------|-------------|
| 4                     | 1494        | 1920       | 2516        |
| 6                     | 1487        | 1909       | 2500        |
| 8                     | 1483        | 1904       | 2493        |
| 12                    | 1482        | 1902       | 2493        |
| 24                    | 1483        | 1903       | 2495        |

The lock run therefore stops after 6 periods and reads the last 2, within 0.4 % of the 8 periods that ended the
24-period run. A plain 100 ps step limit there reads the ripple 1.5 % low against 20 ps, which is 0.13 dB of spur.
vtune_drift is read over the same two periods, while the filter is still sharing the preset charge, so it is larger
than the drift over periods 17 to 24 that the earlier bench printed.

## 7 Bleed bench

The bleed bench (benches/bleed.py) runs the offset sweep of the pump bench alone, with the same deck, and prints the
offset at each point and the least of them. Its row bleed_offset holds the least offset at 700 ps or more, as
pump_offset does on the pump bench. The planted fault bleed_into_dummy fails this row, so the fault is judged at three
corners without the oscillator and lock runs.
