# Pump bench processor time

## 1 Runs

The pump bench runs an oscillator run, an offset sweep and a lock run at each corner and mismatch sample (pump.md
section 3). Each run is now cut to what its figures need, as pump.md section 6 describes. The runs before and after
are listed below.

| Run         | Before                                                       | After                                                        |
|-------------|--------------------------------------------------------------|--------------------------------------------------------------|
| pump_tuning | 45.4 ns at 6 ps, plateaus of 0.8 ns settling and 2.4 ns read | 30.6 ns at 6 ps, plateaus of 0.4 ns settling and 1.4 ns read |
| pump_sweep  | 9 copies, 66 ns, 20 ps limit, 32 ns warm-up, 4 periods read  | 9 copies, 26 ns, trtol 1 and 100 ps limit, 3 periods settled |
| pump_lock   | 3 copies, 24 periods at a 20 ps limit, last 8 read           | 3 copies, 6 periods at a 100 ps limit, last 2 read           |

Gmin stepping is skipped in the sweep and the lock run, because it fails there before source stepping finds the
operating point. On the earlier sweep deck at tt it took about 20 s of the 24 s that the operating point cost.

## 2 Row figures at slow

Slow is the binding corner of both rows. The figures of the rows and of the block figures that feed them are listed
below, from the schematic. Before is a run of `signoff sim signoff/nermash.toml pump --corner slow --samples 0` on
commit a58ef71. After is the nominal run of `signoff sim signoff/nermash.toml pump --corner slow` on commit 4cc16de,
which printed the same figures as a run with `--samples 0` on commit 99025e7.

| Figure                | Before  | After   | Difference | Tolerance |
|-----------------------|---------|---------|------------|-----------|
| ref_spur_dbc          | -62.53  | -62.51  | +0.02      | 1 dB      |
| ref_spur_v035_dbc     | -65.68  | -65.74  | -0.06      | 1 dB      |
| ref_spur_v060_dbc     | -62.69  | -62.76  | -0.07      | 1 dB      |
| ref_spur_v085_dbc     | -62.53  | -62.51  | +0.02      | 1 dB      |
| kvco_v035_mhz_per_v   | 87.71   | 88.10   | +0.4 %     | 5 %       |
| kvco_v060_mhz_per_v   | 96.39   | 96.03   | -0.4 %     | 5 %       |
| kvco_v085_mhz_per_v   | 74.85   | 75.05   | +0.3 %     | 5 %       |
| ripple_v035_uv        | 1482.7  | 1465.9  | -1.1 %     | 5 %       |
| ripple_v060_uv        | 1902.8  | 1894.7  | -0.4 %     | 5 %       |
| ripple_v085_uv        | 2494.7  | 2496.2  | +0.1 %     | 5 %       |
| cvtune_v035_ff        | 531.7   | 531.4   | -0.1 %     | 5 %       |
| cvtune_v060_ff        | 394.1   | 394.4   | +0.1 %     | 5 %       |
| cvtune_v085_ff        | 263.2   | 263.3   | +0.0 %     | 5 %       |
| offset_min_ps         | 931.1   | 932.2   | +1.1 ps    | 20 ps     |
| offset_v035_ps        | 931.1   | 932.2   | +1.1 ps    | 20 ps     |
| offset_v060_ps        | 1124.6  | 1131.0  | +6.4 ps    | 20 ps     |
| offset_v085_ps        | 1403.7  | 1416.2  | +12.5 ps   | 20 ps     |
| icp_up_v035_ua        | 168.80  | 167.42  | -0.8 %     | 2 %       |
| icp_up_v060_ua        | 166.73  | 164.23  | -1.5 %     | 2 %       |
| icp_up_v085_ua        | 156.55  | 153.90  | -1.7 %     | 2 %       |
| icp_dn_v035_ua        | 170.94  | 172.85  | +1.1 %     | 2 %       |
| icp_dn_v060_ua        | 184.20  | 187.16  | +1.6 %     | 2 %       |
| icp_dn_v085_ua        | 187.98  | 191.04  | +1.6 %     | 2 %       |

Every figure lies inside its tolerance. The offsets and currents moved by the step control of the sweep, not by its
shorter length. Against a sweep held to 5 ps at slow (the same deck, three periods settled), the offsets after are
within 2.4 ps and the currents within 1.2 %, while the offsets before were up to 10.1 ps low and the currents within
1.1 %. The two benches err on opposite sides, which is why the offset at 0.85 V moves by 12.5 ps.

## 3 Tolerances

The spur rows (ref_spur at every corner, ref_spur_mismatch over ten samples at slow) hold 12 to 22 dB inside their
limit of -40 dBc. A tolerance of 1 dB is under a tenth of the least margin and still tells the corners and the
points apart. The spur is 20 log10 of Kvco times the ripple, so 5 % on each of them is 0.4 dB, and the two together
stay inside 1 dB. The varactor capacitance sets the stand-in on vtune, and 5 % of it moves the ripple by less.

The row pump_offset holds the least offset at 700 ps, and slow reads 931 ps, a margin of 231 ps. A tolerance of 20 ps
is under a tenth of that margin and is close to the 13 ps that the earlier halving of the step limit moved the offset
(pump.md section 5). The offset is the bleed charge of one period over the UP current, so 2 % of the current is
about 20 ps of offset at 1 ns.

## 4 Other printed figures

The figures that no row uses are listed below from the same two runs.

| Figure                      | Before  | After   | Note                                                  |
|-----------------------------|---------|---------|-------------------------------------------------------|
| kvco_b00_v035_mhz_per_v     | 87.71   | 88.10   | band 0 is the band used at every point                |
| kvco_b00_v060_mhz_per_v     | 96.39   | 96.03   |                                                       |
| kvco_b00_v085_mhz_per_v     | 74.85   | 75.05   |                                                       |
| kvco_b15_v035_mhz_per_v     | 51.81   | 58.71   | the band change is now given 4 ns instead of 2 ns     |
| kvco_b15_v060_mhz_per_v     | 56.39   | 56.52   |                                                       |
| kvco_b15_v085_mhz_per_v     | 49.20   | 49.21   |                                                       |
| mismatch_v035_pct           | -1.26   | -3.19   | follows the UP and DN currents                        |
| mismatch_v060_pct           | -9.96   | -13.05  |                                                       |
| mismatch_v085_pct           | -18.24  | -21.53  |                                                       |
| vtune_drift_v035_mv_per_us  | -6.57   | -58.82  | read over periods 5 and 6 instead of 17 to 24         |
| vtune_drift_v060_mv_per_us  | -4.40   | -5.85   |                                                       |
| vtune_drift_v085_mv_per_us  | -3.90   | 16.13   |                                                       |
| offset_max_ps               | 1403.7  | 1416.2  |                                                       |
| icp_ua                      | 175.47  | 175.69  |                                                       |
| reset_delay_ps              | 239.0   | 238.0   |                                                       |
| reset_pulse_ps              | 802.3   | 804.2   |                                                       |
| sweep_settling_ratio        |         | 0.487   | new, the per-period ratio of the sweep's settling     |

The band-15 gain at 0.35 V was read before while the band change still settled. The plateau then started 2.8 ns after
the change, and at slow the frequency was still falling until about 3.4 ns. The new figure is settled, and band 0 keeps
the larger gain at every point. The drift is read over the last two periods of the shorter lock run, while the filter
still shares the preset charge between its capacitors.

## 5 Other corners

The same comparison at fast, where ref_spur has its least margin, and at tt is summarized below. Before at fast is a
run of the bench of commit a58ef71 made for this comparison, and before at tt is the baseline run of that commit. After
is the bench of commit 99025e7, whose pump.py is that of commit 4cc16de.

| Figure                | tt before | tt after | fast before | fast after | Tolerance |
|-----------------------|-----------|----------|-------------|------------|-----------|
| ref_spur_dbc          | -57.34    | -57.49   | -52.16      | -52.24     | 1 dB      |
| offset_min_ps         | 937.6     | 935.8    | 946.6       | 942.0      | 20 ps     |
| offset_max_ps         | 1338.6    | 1338.3   | 1304.2      | 1302.6     | 20 ps     |
| kvco_v060_mhz_per_v   | 111.22    | 111.20   | 131.73      | 131.62     | 5 %       |
| ripple_v085_uv        | 3808.8    | 3733.6   | 5927.8      | 5882.9     | 5 %       |
| icp_ua                | 206.39    | 206.59   | 250.73      | 251.82     | 2 %       |

The ripple reads 0.8 to 2 % lower after, which is the 100 ps step limit of the lock run. At fast the reset delay reads
121.4 ps against 128.3 ps and the reset pulse 409.9 ps against 415.4 ps. Both are printed only and are now read in the
third period of the sweep instead of the fifth.

## 6 Processor time

The processor seconds of one run of the bench are listed below (cpu_s, and after also the time of each ngspice run,
which the bench prints). Every run had other simulations beside it on the same machine, so the times read somewhat
high.

| Corner | Before (s) | After (s) | pump_tuning (s) | pump_sweep (s) | pump_lock (s) |
|--------|------------|-----------|-----------------|----------------|---------------|
| tt     | 490.0      | 105.5     | 23.5            | 60.0           | 21.7          |
| slow   | 365.8      | 99.3      | 21.8            | 56.1           | 21.1          |
| fast   | 427.2      | 134.0     | 29.9            | 77.3           | 26.5          |

The sweep is now the largest share. Its nine copies switch at different instants, so its time points are set by the
union of their edges.

The run at slow with its ten mismatch samples (11 runs on commit 4cc16de, started together) took 100.8 to 117.9 s a
run and 109.2 s on average, 1198 s in all, while the machine held more runs than it has cores. For the 13 runs of the
pump bench in CI (tt, slow, fast and ten samples) this is about 1400 s against 4880 s before.

## 7 Bleed bench

The bleed bench runs the sweep alone (pump.md section 7). Its figures on the clean cells and with the planted fault
bleed_into_dummy applied to a copy of the tree (`make netlists`, then `signoff sim signoff/nermash.toml bleed --corner
CORNER --samples 0`) are listed below, from the bench of commit 99025e7.

| Cells             | Corner | offset_v035_ps | offset_v060_ps | offset_v085_ps | bleed_offset (min 700 ps) | cpu_s |
|-------------------|--------|----------------|----------------|----------------|---------------------------|-------|
| clean             | tt     | 935.8          | 1103.1         | 1338.3         | met, 935.8                | 58.7  |
| clean             | slow   | 932.2          | 1131.0         | 1416.2         | met, 932.2                | 55.0  |
| clean             | fast   | 942.0          | 1087.6         | 1302.6         | met, 942.0                | 76.8  |
| bleed_into_dummy  | slow   | -82.5          | 71.3           | 284.6          | missed, -82.5             | 53.7  |

The bench prints the same offsets as the pump bench at each corner. The fault now costs three runs of about 60 s where
it cost three runs of the whole pump bench, and the bench adds three such runs to the normal run.

## 8 Mismatch samples at slow

Every sample of the run at slow started its oscillator and passed both rows. Its figures are listed below (ref_spur
and ref_spur_mismatch read ref_spur_dbc, pump_offset reads offset_min_ps).

| Run            | ref_spur_dbc | Worst vtune (V) | offset_min_ps | sweep_settling_ratio | cpu_s |
|----------------|--------------|-----------------|---------------|----------------------|-------|
| nominal        | -62.51       | 0.85            | 932.2         | 0.487                | 108.8 |
| sample 1       | -62.07       | 0.85            | 928.8         | 0.491                | 107.2 |
| sample 2       | -62.54       | 0.85            | 942.2         | 0.500                | 109.4 |
| sample 3       | -62.72       | 0.60            | 934.4         | 0.471                | 107.0 |
| sample 4       | -62.61       | 0.60            | 942.4         | 0.437                | 108.6 |
| sample 5       | -62.52       | 0.60            | 957.3         | 0.476                | 108.3 |
| sample 6       | -62.43       | 0.60            | 964.0         | 0.469                | 109.6 |
| sample 7       | -62.48       | 0.60            | 982.5         | 0.471                | 110.2 |
| sample 8       | -63.00       | 0.85            | 920.1         | 0.457                | 100.8 |
| sample 9       | -62.73       | 0.85            | 897.1         | 0.468                | 113.8 |
| sample 10      | -62.33       | 0.85            | 973.9         | 0.484                | 117.9 |

The settling ratio of the sweep stays between 0.44 and 0.50 under mismatch, well inside the limit of 0.8 at which
settled_means refuses to carry the means on. At tt, three of the ten samples of the baseline run of commit a58ef71
stopped in the oscillator run at its first step (6e-14 s). Those samples are not part of CI, and the shorter oscillator
run has not been run at tt with samples.


## 9 Oscillator run on the stand-in loads

The oscillator run now takes the tuning deck of the model stage, where vbuf drives 200 fF a side on the divider clock
and 25 fF a side on the output in place of div23_first, retime and outbuf (doc/notes/ci_time_model.md). The figures
that the run gives are listed below, from `signoff sim signoff/nermash.toml pump --corner slow --samples 0` and the
same at fast on the schematic, before and after the change (the after column of section 2, and the CI run of commit
e0da414 at fast).

| Corner | Figure              | Loaded deck | Stand-in loads | Difference | Tolerance |
|--------|---------------------|-------------|----------------|------------|-----------|
| slow   | kvco_v035_mhz_per_v | 88.10       | 88.34          | +0.27 %    | 5 %       |
| slow   | kvco_v060_mhz_per_v | 96.03       | 96.06          | +0.03 %    | 5 %       |
| slow   | kvco_v085_mhz_per_v | 75.05       | 75.21          | +0.21 %    | 5 %       |
| slow   | ref_spur_dbc        | -62.51      | -62.48         | +0.03      | 1 dB      |
| fast   | kvco_v035_mhz_per_v | 118.50      | 119.05         | +0.46 %    | 5 %       |
| fast   | kvco_v060_mhz_per_v | 131.62      | 132.02         | +0.30 %    | 5 %       |
| fast   | kvco_v085_mhz_per_v | 99.44       | 100.35         | +0.92 %    | 5 %       |
| fast   | ref_spur_dbc        | -52.24      | -52.22         | +0.02      | 1 dB      |

The run took 8.8 s at slow and 9.7 s at fast in place of about 24 s, so each of the 13 runs of the bench is about
15 s shorter. The offsets and currents come from the sweep, which did not change.
