# Loop bench, runs side by side and processor time

## 1 Runs

After the model stage's block measurements, the loop stage runs its decks as separate ngspice processes in two
groups, with one thread an ngspice process and at most three processes at a time. Each run has its own subfolder of
the run folder with its own deck, analog.sp, raw file, logs and links to the compiled modulator models. The
processor time of a run is the resource usage of its own ngspice process, read by wait4 when that process is reaped.
The block measurements themselves (pump, pulsed pump, detector, filter, comparator, tuning and start) run the same way
since commit b6c390c (three processes at a time then, five since 35c7ddf, doc/notes/ci_time_model.md section 6), in
the run folder, longest first, each deck with its own files, and are read once all have ended (benches/blocks.py,
side_by_side). This shortens the wall time of the model stage in both the model and the loop bench and left their
decks and figures as they were; the split decks of 35c7ddf moved the figures inside their tolerances.

The table below lists the runs in the order in which they start.

| Group | Folder     | Deck                                                  | Gives                                       |
|-------|------------|-------------------------------------------------------|---------------------------------------------|
| 1     | start_low  | whole deck, open loop at 2.925 GHz, 14 ns             | loop_start                                  |
| 1     | start_high | whole deck, open loop at 3.075 GHz, 14 ns             | loop_start                                  |
| 1     | fit        | whole deck, open loop at the preset, 21 ns, once or twice | fitted oscillator and divider, divider edges |
| 2     | open_model | fitted model, open loop, 21 ns                        | divider edges of the settling deck          |
| 2     | settling   | fitted model, settling length (2.38 µs at tt)         | lock, model_settling, model_overshoot       |
| 2     | cycles     | whole deck, release plus ten reference cycles         | loop_count, loop_sign                       |

The settling run follows open_model in the same thread, and the cycles run starts beside them. The count and the
sign are read after both have ended, because the sign windows are placed about the settling run's offset. The
settling waveform goes to settle.raw in the run folder, next to phase_error.npy and model_error.npy, where
`make run` and benches/plot_lock.py read them.

A run that fails kills the live processes of the others, and the bench fails once every thread has ended. A start
that fails to simulate or misses its frequency is counted in loop_start as before and stops nothing.

## 2 Shortenings examined

All figures in this section come from the schematic at tt. The decks are those of the before run of section 3
(commit a58ef71), or made from its parameters in the same way, and were rerun outside CI with other runs
beside them.

### 2.1 Fit run length, taken

The fit run lasted T_OPEN (28 ns) and read the frequency over its second half. The reference placement needs the
first divider edge after T_RELEASE (12 ns), which lies at 18.4 ns at tt, and the divider delay needs two edges. The
fit run now ends at T_FIT (21 ns) and reads the frequency from T_RELEASE on, over 27 oscillator periods. T_OPEN and
T_RELEASE keep their values for the power and loop-timing benches. The open_model run is shortened to T_FIT as
well.

The table below compares the 28 ns fit run with the same waveform cut at 21 ns.

| Figure                      | 28 ns, from 14 ns | 21 ns, from 12 ns | Difference |
|-----------------------------|-------------------|-------------------|------------|
| Frequency (MHz)             | 3038.953          | 3039.002          | +0.049     |
| Divider delay (ps)          | 290.26            | 290.19            | -0.07      |
| Reference path delay (ps)   | 376.799           | 376.803           | +0.004     |
| Divider edges (ns)          | 10.503, 18.401, 26.298 | 10.503, 18.401 | same before 21 ns |

The frequency moves by 0.05 MHz, against the 2 MHz of PRESET_LIMIT, and lock_vtune by 0.5 mV. Reading from 10.5 ns
would have moved it by 0.115 MHz, because the oscillator is still drifting down by a few tens of kilohertz a nanosecond.
The edges before 21 ns are the same, so the cycles deck is the same apart from the reference phase in its fifth
digit.

### 2.2 Start run length, not taken

The low start's waveform cut at 12 ns reads 0.029 % off its target against 0.027 % at 14 ns, with the divider edge at
10.9 ns. The window from T_SWING (5 ns) to 12 ns holds 20.5 periods at 2.925 GHz, and the frequency reading needs 21
rising crossings. A start could then fail on the window alone. Starting the window earlier would read the tank before
the model stage's oscillator start time (4.4 ns at tt). The two starts cost 76 s at tt and run beside the fit, so the
length is kept.

### 2.3 Time step of the whole deck, not taken

The 28 ns fit deck took 4434 accepted time points, against 4308 at its maximum step of 6.5 ps, so that step is what
sets the cost of every whole-deck run. The trapezoidal rule lowers a resonator's frequency by about (ωh)²/12,
which is 0.13 % at 6.5 ps and 0.30 % at 10 ps at 3.04 GHz. The longer step would move the start and fit frequencies
by about 5 MHz against the model stage's curves, past PRESET_LIMIT, and it was not tried.

### 2.4 Time step of the settling run, not taken

The settling run's mean step is 32 ps, but the fitted oscillator does not set it. In a settled reference period the
step stays at the deck's maximum of 50 ps for 5.3 ns (105 points). In the remaining 2.7 ns the detector, the pump and
the reference and divider buffers switch, and 147 points are taken there at 18 ps on average. A quarter of all
time points are rejected.

The table below gives the same settling deck with a longer maximum step.

| Maximum step | Accepted points | Rejected points | Processor s | lock_error_ps | settle_error_pct | overshoot_error_pct |
|--------------|-----------------|-----------------|-------------|---------------|------------------|---------------------|
| 50 ps        | 75497           |                 | 596         | 2.72          | 3.01             | 4.94                |
| 100 ps       | 60473           | 20766           | 590         | 2.46          | 3.12             | 6.42                |
| 200 ps       | 53842           | 20893           | 573         | 2.31          | 0.45             | 5.32                |

The 50 ps row is the bench's own run (section 3), whose raw file holds its accepted points. A fourfold step saves 4 %
and moves the comparison figures by up to 2.6 points, so the deck is kept. The spread of these figures under a pure
change of time step is used as their tolerance in section 3.

### 2.5 Settling run length, not taken

The settling run lasts 1.5 times the model's settling time. Cutting the waveform of section 3's before run shows
what a shorter run would read.

| Margin | settle_transistor_us | settle_model_us | settle_error_pct | overshoot_error_pct | lock_error_ps |
|--------|----------------------|-----------------|------------------|---------------------|---------------|
| 1.5    | 1.424                | 1.381           | 3.01             | 4.94                | 2.72          |
| 1.4    | 1.354                | 1.335           | 1.44             | 4.96                | 2.59          |
| 1.3    | 1.321                | 1.296           | 1.86             | 5.01                | 2.64          |
| 1.2    | 1.233                | 1.221           | 0.98             | 5.49                | 3.40          |

Both settling times fall by 5 to 13 %, because the mean of the last 32 cycles that each error is referred to is
taken on a tail that has not settled yet. The row figures stay inside their tolerance, but the settling times
themselves are read less accurately, so the margin is kept.

### 2.6 Second fit run

A second fit run is made only when the first is more than 2 MHz off its target, which keeps the ten transistor
cycles within about 50 ps of drift from the reference. At tt the first run is 1.5 MHz off and no second run is
made. The second run is kept for the corners where it is needed; since commit 110e5f7 it serves the ten cycles
alone (section 2.9).

### 2.7 Where the settling run spends its time

The settling deck of the tt run of CI at commit b6c390c was rerun outside CI, cut to its first 300 ns, three
copies side by side, with `rusage all` after the run. ngspice spent 95.5 of its 106.6 s in loading the matrix, that
is in evaluating the devices, at 3.5 Newton iterations a time point (42 365 iterations, 11 965 points). The table
below gives the copies.

| Copy                                                                  | Points | Iterations | Processor s |
|-----------------------------------------------------------------------|--------|------------|-------------|
| the deck as CI ran it                                                 | 11 965 | 42 365     | 106.6       |
| the bias outputs that feed blocks outside the deck held by 10 kΩ each | 11 960 | 42 306     | 106.5       |
| the window comparator left out, to see its share only                 | 11 949 | 42 187     | 77.7        |

The bias outputs left open cost nothing. The comparator, which samples vtune at every reference edge, takes about
a quarter of the device load; it stays, because the settling run keeps every block of the loop that is not fitted
on transistors. So the run's cost follows the devices that it keeps and the points that their edges need. The maximum step of
section 2.4 is the only solver setting that was tried on it.

### 2.8 Solver tolerances of the settling run, not taken

The settling deck of the tt run of CI at commit 79c7df9 (run G of doc/notes/ci_time.md) was cut to its first
320 ns and run four times side by side on an otherwise idle machine, each copy with other options added to its
solver line and `rusage all` after the run.

| Options added to the solver line | Accepted points | Rejected points | Newton iterations | Processor s |
|----------------------------------|-----------------|-----------------|-------------------|-------------|
| none, the deck as CI ran it      | 10 089          | 2 651           | 45 072            | 135.4       |
| abstol=1e-10 vntol=1e-5          | 10 098          | 2 635           | 43 140            | 131.7       |
| trtol=10                         | 10 089          | 2 651           | 45 072            | 138.2       |
| all three                        | 10 098          | 2 635           | 43 140            | 132.6       |

trtol does not move a single time point, so the steps are set by the maximum step and the breakpoints of the
switching edges, not by the truncation error. abstol a hundred times and vntol ten times looser save 4 % of the Newton
iterations and 3 % of the time, so the deck keeps the kit's defaults.

### 2.9 Settling run from the first fit, taken

Where the first fit run lies more than 2 MHz off its target (at fast), the bench made a second one and only then
started the settling run, so at fast the settling run, the longest of the bench, began one fit run later than at
tt and slow. The settling run replaces the oscillator by a line through the measured point with the gain of the
band's measured curve, and the line holds whichever side of the target that point lies. Only the ten transistor
cycles need a start near lock, to keep them within about 50 ps of drift. So the settling run now takes the first
fit, and the second fit run, where one is needed, runs before the ten cycles beside the settling run. The figure
preset_error_mhz is now the first fit's error, which the settling run's model starts from; cycles_preset_error_mhz
is the error of the fit that the ten cycles start from, and open_loop_runs counts both fit runs as before.

The before run is the fast corner of run G of doc/notes/ci_time.md (commit 79c7df9, inside CI); the after run is
`signoff sim signoff/nermash.toml loop --corner fast` on the code of commit 110e5f7, with nothing else running. The
tolerances are those of section 3. All figures come from the schematic.

| Figure                                   | Row             | Before   | After    | Difference | Tolerance |
|------------------------------------------|-----------------|----------|----------|------------|-----------|
| start_failures                           | loop_start      | 0        | 0        | 0          | 0         |
| start_error_pct                          | loop_start      | 0.1415   | 0.1415   | 0          | 0.1       |
| preset_error_mhz (fit of the settling run) |               | -0.061   | 2.877    | first fit  |           |
| cycles_preset_error_mhz                  |                 | not printed | -0.061 | the same fit as before | 0.2 |
| open_loop_runs                           |                 | 2        | 2        | 0          | 0         |
| div_delay_ps                             |                 | 183.60   | 183.64   | +0.04      | 1         |
| lock_error_ps                            | lock, lock_tt   | 2.09     | 2.16     | +0.07      | 1         |
| initial_error_ps                         |                 | 480.5    | 481.2    | +0.7       | 10        |
| settle_transistor_us                     | model_settling  | 1.267    | 1.297    | +0.030     | 0.07      |
| settle_model_us                          | model_settling  | 1.224    | 1.224    | 0          | 0.07      |
| settle_error_pct                         | model_settling  | 3.41     | 5.64     | +2.22      | 3         |
| overshoot_transistor_pct                 | model_overshoot | 11.80    | 11.72    | -0.08      | 0.4       |
| overshoot_model_pct                      | model_overshoot | 11.71    | 11.71    | 0          | 0.4       |
| overshoot_error_pct                      | model_overshoot | 0.71     | 0.07     | -0.64      | 3         |
| count_errors (of 8 periods)              | loop_count      | 0        | 0        | 0          | 0         |
| wrong_sign (of 8 cycles)                 | loop_sign       | 0        | 0        | 0          | 0         |
| sign_zero_shift_ps                       | loop_sign       | 82.4     | 83.1     | +0.6       | 10        |
| settle_time_reversals, cosim_time_reversals, solver_retries | | 0, 0, 0 | 0, 0, 0 | 0          | printed   |

Every figure stays inside its tolerance. The settling run's fitted line now passes through a point 32 mV from lock
(2.88 MHz at 88.9 MHz/V) instead of through lock itself; the settling time on transistors moves by 0.03 µs, less
than half its tolerance, and settle_error_pct by 2.2 points, inside the 3 points of a pure change of time step
(section 2.4). The ten cycles ran from the same fit as before and gave the same count and sign. The bench's
processor seconds were 2025 after against 2600 before, but the before run had the rest of CI beside it, so the two
are not compared; in the after run the settling run began 8 s after the first fit, and the loop stage took 1000 s of
wall time.

### 2.10 Window comparator out of the settling run, taken and withdrawn

The window comparator only watches vtune once the loop is locked, and it holds about a quarter of the settling
run's devices. The settling run left it out with the oscillator side until commit 56c96cd, which put it back,
because only the oscillator and the dividers may be behavioural there (section 6, doc/notes/loop.md section 18). The
same settling deck was run with and without it, side by side on one machine, from the run of the loop bench at ff,
bcs, 1.26 V and 125 °C (schematic) of doc/notes/model.md section 8.1 before the plate's start was changed.

| Settling deck      | Processor s | initial_error_ps | Settled lag (ps) | Overshoot (%) | lock_error_ps |
|--------------------|-------------|------------------|------------------|---------------|---------------|
| With vcomp         | 707         | 262.3            | 1337.3           | 8.05          | 1.93          |
| Without vcomp      | 533         | 269.3            | 1334.3           | 7.94          | 1.58          |

The comparator's clocked kickback on vtune moves the settled lag by 3 ps and the step by 7 ps. The model holds no
comparator either, so the run without it is the closer match. A third run without the comparator and with a
100 ps maximum step, started 7 minutes later under another load, took 457 s and read 8.00 %. Section 2.4 measured
1 % for that step, so the two readings disagree and the step was kept at 50 ps.

## 3 Before and after at tt

The before run is `signoff sim signoff/nermash.toml loop --corner tt --samples 0` on an export of commit a58ef71,
and the after run is the same command at commit 3ea1ac9. A second run of a58ef71 gave the same figures to the last
digit and 1504 processor seconds. Both runs had other benches running beside them, which raises their processor
seconds. All figures come from the schematic.

The tolerances follow from the accuracy each row needs. Counts must not change. The start error and the preset
error may move by a tenth of their limits (0.1 points of 1 % and 0.2 MHz of 2 MHz), and the fitted divider delay by
1 ps of its 329 ps oscillator period. The lock error may move by 1 ps, which is 5 % of its 20 ps limit and about
the spread of section 2.4. The two comparison figures may move by 3 points, which is their spread under a change of
time step alone and leaves at least 10 points to the 20 % limit.
That spread has a plain cause. Between 1.30 and 1.45 µs the transistors' error stays within 2.4 to 3.9 % of its
first value and moves by 0.2 to 0.3 points from cycle to cycle, so the cycle at which it last leaves the 3 % band
can shift by several cycles with any change of the deck. The figures that feed the rows may move by the spread of
section 2.4 with some room, which is 0.07 µs for a settling time, 0.4 points for an overshoot and 10 ps for the
measured step and the zero-charge shift.

The table below holds every row figure of the bench and the figures that feed them.

| Figure                                   | Row             | Before  | After   | Difference | Tolerance |
|------------------------------------------|-----------------|---------|---------|------------|-----------|
| start_failures                           | loop_start      | 0       | 0       | 0          | 0         |
| start_error_pct                          | loop_start      | 0.0543  | 0.0543  | 0          | 0.1       |
| preset_error_mhz                         |                 | 1.453   | 1.502   | +0.049     | 0.2       |
| open_loop_runs                           |                 | 1       | 1       | 0          | 0         |
| div_delay_ps                             |                 | 230.26  | 230.19  | -0.07      | 1         |
| lock_error_ps                            | lock, lock_tt   | 2.72    | 1.99    | -0.73      | 1         |
| initial_error_ps                         |                 | 575.6   | 577.3   | +1.7       | 10        |
| settle_transistor_us                     | model_settling  | 1.424   | 1.373   | -0.051     | 0.07      |
| settle_model_us                          | model_settling  | 1.381   | 1.381   | 0          | 0.07      |
| settle_error_pct                         | model_settling  | 3.01    | 0.60    | -2.42      | 3         |
| overshoot_transistor_pct                 | model_overshoot | 11.33   | 11.50   | +0.17      | 0.4       |
| overshoot_model_pct                      | model_overshoot | 10.77   | 10.77   | 0          | 0.4       |
| overshoot_error_pct                      | model_overshoot | 4.94    | 6.34    | +1.41      | 3         |
| count_errors (of 8 periods)              | loop_count      | 0       | 0       | 0          | 0         |
| wrong_sign (of 9 cycles)                 | loop_sign       | 0       | 0       | 0          | 0         |
| sign_zero_shift_ps                       | loop_sign       | 99.5    | 99.8    | +0.3       | 10        |
| settle_time_reversals                    |                 | 0       | 0       | 0          | printed   |
| cosim_time_reversals                     |                 | 0       | 0       | 0          | printed   |
| solver_retries                           |                 | 0       | 0       | 0          | printed   |

Every figure stays inside its tolerance. The settling deck differs from the before run only in the fitted
frequency (+0.05 MHz), the divider delay (-0.07 ps) and the start values that follow from them (0.5 mV).

The table below gives the processor seconds of each run and the wall time. The before run prints its sums only, and
its wall times are taken from the times of its files.

| Run                               | Before (s) | After (s) |
|-----------------------------------|------------|-----------|
| start_low and start_high          | 76         | 40 + 42   |
| fit and cycles (cpu_transistor_s) | 299        | 64 + 238  |
| open_model and settling (cpu_settle_s) | 596   | 8 + 596   |
| whole bench (cpu_s)               | 1375       | 1401      |
| loop stage, wall                  | 1018       | 677       |
| whole bench, wall                 | 1422       | 1088      |

The bench's processor time is unchanged within the load of the machine. The fit run is 7 ns shorter and took 64 s,
against 76 s of analysis for the 28 ns deck of section 2.3. The loop stage's wall time falls by a third, because the settling run now sets it alone.

## 4 Before and after at slow

The slow corner was run in the same way, before on the export of commit a58ef71 and after at commit 5e099bf, whose
loop stage differs from 3ea1ac9 only in the handling of a terminating signal. The before figures agree with the CI
run of commit e11b4fb in README.md section 2. All figures come from the schematic.

The table below holds the row figures at slow, with the tolerances of section 3.

| Figure                                   | Row             | Before  | After   | Difference | Tolerance |
|------------------------------------------|-----------------|---------|---------|------------|-----------|
| start_failures                           | loop_start      | 0       | 0       | 0          | 0         |
| start_error_pct                          | loop_start      | 0.0456  | 0.0456  | 0          | 0.1       |
| preset_error_mhz                         |                 | 0.652   | 0.749   | +0.098     | 0.2       |
| open_loop_runs                           |                 | 1       | 1       | 0          | 0         |
| div_delay_ps                             |                 | 306.75  | 306.61  | -0.14      | 1         |
| lock_error_ps                            | lock, lock_tt   | 2.27    | 2.12    | -0.15      | 1         |
| initial_error_ps                         |                 | 242.7   | 243.2   | +0.4       | 10        |
| settle_transistor_us                     | model_settling  | 1.638   | 1.657   | +0.020     | 0.07      |
| settle_model_us                          | model_settling  | 1.520   | 1.520   | 0          | 0.07      |
| settle_error_pct                         | model_settling  | 7.19    | 8.29    | +1.10      | 3         |
| overshoot_transistor_pct                 | model_overshoot | 9.76    | 9.71    | -0.05      | 0.4       |
| overshoot_model_pct                      | model_overshoot | 9.91    | 9.91    | 0          | 0.4       |
| overshoot_error_pct                      | model_overshoot | 1.52    | 2.02    | +0.50      | 3         |
| count_errors (of 8 periods)              | loop_count      | 0       | 0       | 0          | 0         |
| wrong_sign (of 7 cycles)                 | loop_sign       | 0       | 0       | 0          | 0         |
| sign_zero_shift_ps                       | loop_sign       | 44.6    | 46.4    | +1.8       | 10        |
| settle_time_reversals                    |                 | 0       | 0       | 0          | printed   |
| cosim_time_reversals                     |                 | 0       | 0       | 0          | printed   |
| solver_retries                           |                 | 0       | 0       | 0          | printed   |

Every figure stays inside its tolerance. The fit frequency rises by 0.10 MHz at slow, twice the shift at tt, which is
still half of its tolerance.

The table below gives the processor seconds at slow.

| Run                               | Before (s) | After (s) |
|-----------------------------------|------------|-----------|
| start_low and start_high          | 71         | 35 + 35   |
| fit and cycles (cpu_transistor_s) | 243        | 49 + 205  |
| open_model and settling (cpu_settle_s) | 585   | 4 + 669   |
| whole bench (cpu_s)               | 1299       | 1403      |
| loop stage, wall                  | 910        | 752       |

The settling deck is the same in both runs apart from the fitted values, yet it took 15 % more processor time
after. Both runs had other benches beside them, and in the after run the cycles run was beside it as well. At tt the
same run took the same time before and after, so the difference is put down to the load of the machine.

## 5 After at fast

The fast corner was run after only, at commit 5e099bf, and is held against the CI run of commit e11b4fb in
README.md section 2, whose tt and slow figures the before runs of sections 3 and 4 repeat. All figures come from the
schematic.

The table below holds the row figures at fast.

| Figure                       | Row             | CI run of e11b4fb | After  | Tolerance |
|------------------------------|-----------------|-------------------|--------|-----------|
| start_failures               | loop_start      | 0                 | 0      | 0         |
| lock_error_ps                | lock, lock_tt   | 3.2               | 3.00   | 1         |
| settle_error_pct             | model_settling  | 4.2               | 4.90   | 3         |
| overshoot_error_pct          | model_overshoot | 1.0               | 1.64   | 3         |
| count_errors                 | loop_count      | 0                 | 0 of 8 | 0         |
| wrong_sign                   | loop_sign       | 0                 | 0 of 7 | 0         |
| time reversals               |                 | 0, 0              | 0, 0   | printed   |
| solver_retries               |                 | 0                 | 0      | printed   |

At fast the first fit run lies more than 2 MHz off its target and a second run is made (open_loop_runs 2,
cpu_fit_s 131 s for both). The first run's deck, rerun for 28 ns, reads 2.028 MHz off from 14 ns and
2.102 MHz off from 12 ns to 21 ns, so the former length would have made the second run as well. At fast the first
divider edge comes at 5.2 ns instead of 10.5 ns at tt. The first edge after T_RELEASE lies at most one divider
period (8.2 ns) after it, inside T_FIT at every corner.

The loop stage took 622 s of wall time, and the processor seconds were 49 and 56 for the starts, 131 for the two fit
runs, 4 for open_model, 474 for settling and 249 for cycles, with 1379 s for the whole bench.

## 6 Window comparator back in the settling run

With vcomp back, the settling run is the deck of section 2.10's first row, so it costs about 170 s more at each
corner, or about 700 s over the four settling runs of CI (tt, slow, fast and the fast-hot crossing). The run below is
`signoff sim signoff/nermash.toml loop --corner tt --samples 0` at commit 56c96cd (schematic), made while other
bench runs and a CI run shared the machine, with a load average of 8 to 9 on its 8 cores.

The table below gives its processor seconds by run against the after run of section 3, whose decks are the same
apart from vcomp in the settling run and the plate's start voltage.

| Run                               | Section 3, 3ea1ac9 (s) | 56c96cd (s) | Ratio |
|-----------------------------------|------------------------|-------------|-------|
| block stage                       | not printed            | 477         |       |
| start_low and start_high          | 40 + 42                | 184 + 188   | 4.5   |
| fit                               | 64                     | 131         | 2.1   |
| cycles                            | 238                    | 613         | 2.6   |
| open_model and settling           | 8 + 596                | 14 + 1431   | 2.4   |
| whole bench (cpu_s)               | 1401                   | 3042        | 2.2   |

Decks that did not change took 2.1 to 2.6 times their former processor time, so the load of the machine, and not
the comparator, sets the ratios of this run. Each start made its first attempt on the first rung of the solver
ladder and failed at its start (start_retries 3), as in run O. The block stage took 212 s for the tuning halves,
152 s for the pulsed pump, 66 s for the comparator, 24 s for the detector, 13 s for the oscillator start, 9 s for
the DC pump and 0.6 s for the filter. The bench's own Python took 4 s.

The slow corner, run next in the same way and under the same load, took 2791 s against 1403 s in section 4: 400 s
for the block stage, 107 and 150 s for the starts, 151 s for the fit, 525 s for the cycles and 11 and 1443 s for
open_model and settling.

No shortening was taken. The candidates were judged as follows.

* Time step, solver tolerances and length of the settling run: sections 2.4, 2.5, 2.7 and 2.8 measured them, and
  none saves more than 4 % of that run without moving a settling time or a comparison figure.
* Block stage: every deck but the oscillator start feeds the presets or the model that the rows compare with. The
  start deck's 13 s give the lock time only, which the loop bench does not compute.
* Second fit run: it is made at fast alone, where it took 65 s of section 5's 131 s. Without it the ten cycles
  would start about 2.9 MHz off, which is 75 ps of drift over ten cycles against the 50 ps that PRESET_LIMIT keeps.

The model bench makes the same block decks at the same corner, 477 s of this run. A loop bench that
read the model bench's parameters of the same CI run instead of measuring them again would save more than the
comparator costs, but it would make one bench wait for another, and it was not tried.
