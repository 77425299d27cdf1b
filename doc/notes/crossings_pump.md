# Detector, pump and filter at the crossings

## 1 Runs

The pump and lf benches were run once, outside CI, at the three corners and at the two crossings that the ranges allow,
with the cells of this branch (schematic, estimated wire loads). The crossings keep the passives of their process
corner. The five points are listed below.

| Point | Process | Supply (V) | Temperature (°C) | Passives and HBT | Command                                                                 |
|-------|---------|------------|------------------|------------------|-------------------------------------------------------------------------|
| tt    | tt      | 1.20       | 27               | typical          | `signoff sim signoff/nermash.toml pump --corner tt --samples 0`         |
| slow  | ss      | 1.14       | 125              | wcs              | `... --corner slow`                                                     |
| fast  | ff      | 1.26       | -40              | bcs              | `... --corner fast`                                                     |
| cold  | ss      | 1.14       | -40              | wcs              | `... --corner slow --at temp=-40`                                       |
| hot   | ff      | 1.14       | 125              | bcs              | `... --corner fast --at vdd=1.14 --at temp=125`                         |

The lf bench was run with the same corner options. The static current of every code comes from a scratch deck of
pump_ref and cp with cp_out held at 0.35, 0.6 and 0.85 V by a source, using each run's own models and netlists.

## 2 Results

The figures are listed below. Switched currents, offsets and spurs are those of the pump bench at code 7, and the
mismatch is UP less DN over their mean.

| Figure                                               | tt                 | slow                | fast               | cold               | hot                 |
|------------------------------------------------------|--------------------|---------------------|--------------------|--------------------|---------------------|
| Static Icp, code 0, mean at 0.6 V (µA)               | 121.7              | 102.5               | 150.0              | 88.6               | 142.9               |
| Static Icp, code 3, mean at 0.6 V (µA)               | 156.9              | 132.2               | 193.4              | 115.3              | 183.3               |
| Static Icp, code 7, mean at 0.6 V (µA)               | 218.4              | 183.9               | 269.3              | 162.2              | 253.4               |
| Static mismatch, worst code, 0.35 / 0.6 / 0.85 V (%) | -1.2 / -5.7 / -8.8 | -1.6 / -6.8 / -10.3 | -1.3 / -4.6 / -7.7 | -0.6 / -4.1 / -7.8 | -3.3 / -8.7 / -12.6 |
| Switched Icp, code 7, mean at 0.6 V (µA)             | 206.4              | 175.5               | 250.7              | 159.2              | 236.9               |
| Switched mismatch at 0.35 V (%)                      | 0.8                | -1.3                | 4.7                | -6.2               | -0.8                |
| Switched mismatch at 0.60 V (%)                      | -8.1               | -10.0               | -5.1               | -12.2              | -11.6               |
| Switched mismatch at 0.85 V (%)                      | -15.6              | -18.2               | -13.0              | -20.6              | -20.6               |
| Offset at 0.35 V (ps)                                | 938                | 931                 | 947                | 924                | 978                 |
| Offset at 0.60 V (ps)                                | 1104               | 1125                | 1090               | 1070               | 1190                |
| Offset at 0.85 V (ps)                                | 1339               | 1404                | 1304               | 1327               | 1468                |
| Kvco, band 0, at 0.35 V (MHz/V)                      | 95.0               | 76.0                | 116.6              | 89.6               | 88.8                |
| Kvco, band 0, at 0.60 V (MHz/V)                      | 101.6              | 87.5                | 114.9              | 101.4              | 100.9               |
| Kvco, band 0, at 0.85 V (MHz/V)                      | 79.8               | 62.2                | 96.8               | 29.4               | 64.5                |
| Spur at 0.35 V (dBc)                                 | -60.7              | -66.5               | -54.7              | -65.2              | -57.5               |
| Spur at 0.60 V (dBc)                                 | -58.0              | -63.0               | -53.0              | -61.7              | -54.5               |
| Spur at 0.85 V (dBc)                                 | -58.0              | -64.1               | -52.2              | -69.8              | -57.3               |
| ref_spur_dbc, worst (dBc)                            | -58.0              | -63.0               | -52.2              | -61.7              | -54.5               |
| Reset delay (ps)                                     | 172                | 239                 | 128                | 232                | 158                 |
| Reset pulse at up (ps)                               | 571                | 802                 | 415                | 788                | 519                 |
| lf preset error (mV)                                 | 2.9                | 3.8                 | 3.4                | 7.1                | 10.4                |
| lf release error (mV)                                | 7.6                | 9.2                 | 0.4                | 14.0               | 8.8                 |

Every row holds at the five points: ref_spur at -40 dBc or less, pump_offset at 700 ps or more, and lf_preset and
lf_release at 25 mV or less. Icp R1 follows vdd over the resistor corners, so the low static current at the cold point
(162 µA at code 7) comes with a larger R1 and does not lower the loop gain by the same ratio.

## 3 Failures

The cases below failed or moved a figure at one of the points, each with its cause and its fix or listing.

- The pump bench stopped at the cold point on its first run, because the operating point of the offset sweep did not
  converge (ngspice gave up on gmin and source stepping). With nine detectors whose flops were free the operating
  point had no defined state. The bench now holds rst_n low until 1 ns, so the flops start in reset, and the cold run
  then completed. The figures above at tt, slow and fast come from the runs before that change (commit 85ceb22). A
  rerun at tt after it (commit 52a4bdf) printed the same figures, apart from the last digit of two ripples and drifts.
- The reset delay is 128 ps at the fast corner, below the planned 150 to 250 ps, while the other points lie between 158
  and 239 ps. It is listed and not mended. pfd.md gives the reason.
- At the cold point the oscillator's gain at 0.85 V falls to 29 MHz/V in band 0 (101 MHz/V at 0.6 V), and band 15 to
  14 MHz/V. This is the oscillator's loss of swing at ss, 1.14 V and -40 °C (vco_bias_crossings.md), and it is listed
  for the oscillator. The spur at that point uses the gain as measured.
- The switched DN current exceeds the UP current by up to 20.6 % at 0.85 V at the cold and hot points, against 12.6 %
  for the static currents of the worst code. No row fails, and the offset stays between 924 and 1468 ps. Note that with
  the bleed the pump works on one side in lock, so the loop's incremental gain follows the UP current, which lies 6 to
  10 % below the mean of UP and DN at 0.85 V. It is listed for the model, which takes the mean.
- lf_release came out at 0.39 mV at the fast corner, which the sign-off command read as a figure in the wrong unit and
  left unmeasured. The lf bench's entry now lists its figures in as_printed.
