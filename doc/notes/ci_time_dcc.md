# Processor time of the dcc and power benches

## 1 dcc bench

The dcc bench spends its time in the transistor models. Each time point of its transient takes about three Newton
iterations, and in an 80 ns scratch run of the slow deck the device load took 13.6 of the 15.0 s (KLU gave the same
time), so the processor time follows the number of time points. The bench used to take 50 points a clock period over
560 ns, which is 84 000 points. It now stops 1200 periods after en rises instead of 1500 (460 ns in all), and at the
slow corner it takes 76 points every three periods. The 40 ns with en low stay as they were. At ss, 1.14 V and -40 °C
with the stand-in drive, clk_out only starts to toggle after about 12 ns, and its open duty cycle is still moving at
40 ns.

### 1.1 Run length

The length follows the loop's settling. When en rises, vthr leaves its neutral value with the open duty cycle's
error, which is up to 5.8 % in the slow samples. The error then decays with a time constant of 57 to 119 ns in the
twelve slow runs, fitted to groups of 30 periods from 150 to 380 ns after en. This is set by the 4 pF integrator. The
two filter sections (0.9 and 2 ns) are far faster. The table below gives, for the twelve slow runs of run B
(section 5), the largest change of duty_pct against its value after 1500 periods and the largest drift_abs_pct, had
the bench read them after fewer periods.

| Settling periods | Run length (ns) | Largest change of duty_pct (%) | Largest drift_abs_pct (%) |
|------------------|-----------------|--------------------------------|---------------------------|
| 1000             | 393             | +0.101 (sample 7)              | 0.104 (sample 8)          |
| 1100             | 427             | +0.068 (sample 7)              | 0.061 (sample 3)          |
| 1200             | 460             | +0.049 (sample 7)              | 0.047 (sample 3)          |
| 1300             | 493             | +0.028 (sample 7)              | 0.032 (sample 8)          |
| 1500             | 560             | 0                              | 0.019 (sample 7)          |

At 1200 periods the reading stays within half the tolerance of section 2. drift_pct still compares two windows 150
periods apart after the loop has settled. For a tail of 100 ns it reads 0.65 times the error that is left, so a sample
that settles more slowly raises drift_abs_pct and fails duty_drift_mismatch.

### 1.2 Time step

The step was chosen from scratch runs of the slow deck of run B and the tt deck of run T, with only the tran line
changed. Each figure below is read from the waveform after 1200 periods with the bench's own duty.duty_cycle, and
compared with the run at 50 points a period. The figures at 50 points a period are read from the longer runs B and R
at the same time.

| Corner | Points a period           | duty_pct (%) | Change (%) | duty_open_pct (%) | Change (%) |
|--------|---------------------------|--------------|------------|-------------------|------------|
| slow   | 50 (run B)                | 50.593       |            | 52.770            |            |
| slow   | 25, locked to the clock   | 50.588       | -0.005     | 52.740            | -0.030     |
| slow   | 25, step of 13.33 ps      | 50.540       | -0.053     | 52.684            | -0.086     |
| slow   | 49 / 2                    | 50.552       | -0.041     | 52.710            | -0.060     |
| slow   | 76 / 3                    | 50.556       | -0.037     | 52.710            | -0.060     |
| slow   | 100 / 3                   | 50.578       | -0.015     | 52.741            | -0.029     |
| tt     | 50 (run R)                | 50.377       |            | 48.425            |            |
| tt     | 76 / 3 (run T0)           | 50.266       | -0.111     | 48.393            | -0.032     |
| tt     | 100 / 3                   | 50.297       | -0.080     | 48.391            | -0.034     |

A grid locked to the clock gives an error that depends on where the points fall on the edges. At 25 points a period,
a 0.03 % change of the step moved duty_pct by 0.05 %. With 76 points every three periods the points fall at three
phases of the clock, and the slow corner reads 0.04 % low. The edges of clk_out are 1.5 to 2 times faster at tt and
fast, where the same step reads 0.11 % low, so those corners keep 50 points a period. A cubic fit through four points
at each crossing moved the figures that it was tried on by at most 0.02 %, so the error lies in the simulated edges
and not in the interpolation.

The stand-in drive at ss, 1.14 V and -40 °C keeps 50 points a period at every corner. At vbuf's least swing the start
of the clock in outbuf depends on the step. In scratch runs of that deck, the duty cycle with en low from 36 to 40 ns
read 37.0, 48.2, 50.8, 52.5 and 54.6 % at 25, 33, 40, 50 and 100 points a period, and at 25 points the loop started
from a larger error and still moved by 0.13 % over the last 150 periods.

## 2 dcc figures before and after

Each figure must stay within a tolerance of the run before the change. For duty_pct (rows duty_cycle,
duty_cycle_mismatch and duty_cycle_cold_drive) it is 0.1 % absolute. The smallest margin of these rows is 0.92 %
(sample 3 at 51.075 % against 52 %), so the tolerance leaves nine tenths of it. For drift_abs_pct (rows duty_drift and
duty_drift_mismatch) the figure must stay at or below 0.05 %, half the limit. The other figures feed no row and are
listed for comparison.

The slow corner's run gave the figures below, before in run B and after in run A.

| Figure            | Before  | After   | Difference | Tolerance |
|-------------------|---------|---------|------------|-----------|
| duty_pct          | 50.565  | 50.556  | -0.009     | 0.1       |
| drift_abs_pct     | 0.009   | 0.023   | +0.014     | at most 0.05 |
| duty_open_pct     | 52.770  | 52.710  | -0.060     |           |
| settle_periods    | 480     | 460     | -20        |           |
| dcc_mw            | 1.518   | 1.520   | +0.002     |           |
| vthr_v            | 0.6334  | 0.6339  | +0.0005    |           |
| out_swing_v       | 0.4576  | 0.4575  | -0.0001    |           |
| clk_rise_v_per_ns | 15.43   | 15.22   | -0.21      |           |
| clk_fall_v_per_ns | 15.44   | 15.31   | -0.13      |           |
| duty_pct_per_mv   | 0.1083  | 0.1082  | -0.0001    |           |
| cpu_s             | 120.6   | 59.9    | -60.7      |           |

The stand-in crossing (ss, 1.14 V, -40 °C, out_swing = 0.36 V) of the same runs gave the figures below.

| Figure            | Before  | After   | Difference | Tolerance |
|-------------------|---------|---------|------------|-----------|
| duty_pct          | 50.417  | 50.413  | -0.004     | 0.1       |
| drift_abs_pct     | 0.000   | 0.000   | 0          |           |
| duty_open_pct     | 49.280  | 49.279  | -0.001     |           |
| duty_pct_per_mv   | 1.0812  | 1.0817  | +0.0005    |           |
| cpu_s             | 79.7    | 67.8    | -11.9      |           |

The ten mismatch samples at the slow corner of the same runs gave the figures below.

| Sample | duty_pct before | duty_pct after | Difference | drift_abs_pct before | drift_abs_pct after | cpu_s before | cpu_s after |
|--------|-----------------|----------------|------------|----------------------|---------------------|--------------|-------------|
| 1      | 50.543          | 50.534         | -0.009     | 0.011                | 0.021               | 120.6        | 57.7        |
| 2      | 50.690          | 50.691         | +0.001     | 0.011                | 0.030               | 108.5        | 59.9        |
| 3      | 51.075          | 51.076         | +0.001     | 0.009                | 0.042               | 112.4        | 55.9        |
| 4      | 50.709          | 50.703         | -0.006     | 0.009                | 0.030               | 103.6        | 68.9        |
| 5      | 50.313          | 50.268         | -0.045     | 0.001                | 0.006               | 106.2        | 63.9        |
| 6      | 50.592          | 50.577         | -0.015     | 0.011                | 0.013               | 106.8        | 65.3        |
| 7      | 50.785          | 50.801         | +0.016     | 0.019                | 0.040               | 104.7        | 54.2        |
| 8      | 50.579          | 50.580         | +0.001     | 0.006                | 0.041               | 106.2        | 55.7        |
| 9      | 50.565          | 50.506         | -0.059     | 0.014                | 0.018               | 107.1        | 56.5        |
| 10     | 50.257          | 50.246         | -0.011     | 0.008                | 0.016               | 114.9        | 55.3        |

Every duty_pct lies within 0.06 % of its figure before, and every drift_abs_pct at or below 0.042 %. Samples 5 and 9,
whose loops approach from below, read lowest, because the step's offset and the remaining error then add. The twelve
slow runs took 721 processor seconds against 1291 before.

The tt and fast corners, at 50 points a period, gave the figures below in runs R and F before and run T after. Run R
was taken beside other runs, so its processor time is not compared.

| Corner | Figure        | Before | After  | Difference | Tolerance    |
|--------|---------------|--------|--------|------------|--------------|
| tt     | duty_pct      | 50.382 | 50.384 | +0.002     | 0.1          |
| tt     | drift_abs_pct | 0.014  | 0.005  | -0.009     | at most 0.05 |
| tt     | cpu_s         |        | 94.7   |            |              |
| fast   | duty_pct      | 50.154 | 50.168 | +0.014     | 0.1          |
| fast   | drift_abs_pct | 0.044  | 0.000  | -0.044     | at most 0.05 |
| fast   | cpu_s         | 127.4  | 96.7   | -30.7      |              |

The stand-in crossing at fast read 50.189 % before and 50.180 % after.

## 3 power bench

The power bench needs the band and vtune that give 3.0 GHz before it runs the whole deck. It used to sweep all 16
bands at 7 points each (blocks.tuning_run, 312 ns of the vco bench's deck) and hand the curves to loop.preset. It now
runs the vco bench's deck twice with its own schedule and the vco bench's dwell times. The first run reads every band
at vtune = 0.6 V (79 ns). The second sweeps the 7 points of only the band just above 3.0 GHz at 0.6 V and the band just
below it (41 ns, or 47 ns when band 8 is one of them). A band's frequency rises with vtune and falls with the band at
every vtune, so no other band can place 3.0 GHz nearer the centre of the window, and loop.preset chooses between the
two as before. When the bands at 0.6 V are not in order, the bench sweeps every band as before.

The open-loop run of the whole deck now stops at 22 ns instead of 28 ns. It still holds the divider edge after 12 ns
that places the reference, and 24 oscillator periods after 14 ns for the frequency. The closed loop runs three
reference periods after release instead of four, and the power is still averaged over the last two. In run P1 the
power over the second and third periods was 32.5842 mW, against 32.6009 mW over the third and fourth.

In run P2 the two band runs took 98.5 processor seconds, the open run 105.7 s and the closed run 118.1 s.

## 4 power figures before and after

The power row's tolerance is 1 % (0.33 mW). Its figure lies 57 mW below the limit of 90 mW, and 1 % keeps the
figure as quoted to three digits. The band, vtune and frequency feed the row through the state of the closed loop.
The figures of runs P1 and P2 at tt are listed below.

| Figure                      | Before  | After   | Difference | Tolerance |
|-----------------------------|---------|---------|------------|-----------|
| total_mw                    | 32.6009 | 32.5842 | -0.0167    | 0.33      |
| preset band                 | 7       | 7       | 0          |           |
| preset vtune (V)            | 0.7630  | 0.7635  | +0.0005    |           |
| vtune of the closed loop (V) | 0.7443 | 0.7435  | -0.0007    |           |
| vco_ghz                     | 2.99773 | 2.99835 | +0.00062   |           |
| cpu_s                       | 393.0   | 322.3   | -70.7      |           |

## 5 Runs

Every figure comes from the schematics. The runs below were made with `signoff sim signoff/nermash.toml` on this
machine, with other runs beside them.

| Run | Command (after `signoff sim signoff/nermash.toml`) | Commit  |
|-----|----------------------------------------------------|---------|
| B   | `dcc --corner slow -j 2`                           | a58ef71 |
| A   | `dcc --corner slow -j 2`                           | cd70fa0 |
| T0  | `dcc --corner tt,fast --samples 0 -j 1`            | b2a62fc |
| T   | `dcc --corner tt,fast --samples 0 -j 1`            | bec23b7 |
| F   | `dcc --corner fast --samples 0 -j 1`               | a58ef71 |
| R   | `dcc --corner tt`, the baseline run of the commit  | a58ef71 |
| P1  | `power --corner tt --samples 0 -j 1`               | a58ef71 |
| P2  | `power --corner tt --samples 0 -j 1`               | 484eee3 |

Commit cd70fa0 changes only a comment of benches/dcc.py against bec23b7. Commit b2a62fc took 76 points every three
periods at every corner. Runs F and P1 were made with the bench file of a58ef71 put back in place, and no other file
that they use differs from that commit. The scratch runs of section 1 were run with ngspice from the decks of runs B and T,
and the slow run at a step of 13.33 ps was the bench itself with that step written in.
