# Processor and wall time of CI

CI has 120 minutes and may run on a machine with only 2 cores, so its processor time is aimed at 150 minutes or less
(which leaves room for the drawn cell in every bench and the logic's flow under 180) and its wall time on 8 cores at
45 minutes or less. This note gathers the runs of `.ci/run` that measured both, the processor time of each bench in
them, and what the aim still misses. The shortening of each bench, with its figures before and after and the tolerance
each row allows, is in its own note:

| Benches            | Note                          |
|--------------------|-------------------------------|
| pump, bleed        | doc/notes/ci_time_pump.md     |
| model, vco         | doc/notes/ci_time_model.md    |
| dcc, power         | doc/notes/ci_time_dcc.md      |
| loop               | doc/notes/ci_time_loop.md     |
| div23_first        | doc/notes/layout_div23_first.md, section 2 |

## 1 What is measured

`.ci/run` prints the machine's core count first, and at its end the core count, the wall time and the processor time
of its shell and of every child it waited for (bash `times`), whatever its status. `make test` runs the drawn cell's
configuration beside the synthesizer's, then lists the processor seconds that each bench run printed as cpu_s (the
bench's own process and every process it waited for, rows and planted faults alike) in build/bench_seconds.txt, with
their sum. The difference between that sum and the run's total is the build, pytest and the sign-off command's own
work. Time is printed and recorded; no test fails on it.

## 2 Runs

Runs B to E are `.ci/run` in a fresh clone with an empty HOME and nothing else running on the machine. Run A is the
fresh-clone run of a58ef71 as it was recorded then, with its processor seconds by bench (section 3).

| Run | Commit  | Machine                          | Wall time        | Processor time          | Sum of bench runs |
|-----|---------|----------------------------------|------------------|-------------------------|-------------------|
| A   | a58ef71 | 8 cores, the machine of that day | 85 min           | 337 min                 | about 20 260 s    |
| B   | dc61046 | 8 cores, another machine         | 1939 s (32.3 min) | 9335 s (155.6 min)     | not kept          |
| C   | dc61046 | 8 cores, AMD EPYC at 2.0 GHz     | 3881 s (64.7 min) | 19 847 s (330.8 min)   | 19 623 s          |
| D   | b6c390c | 8 cores, the machine of run C    | 3050 s (50.8 min) | 17 439 s (290.6 min)   | 17 252 s          |
| E   | 9cfac04 | 8 cores, the machine of run C    | 3117 s (52.0 min) | 17 659 s (294.3 min)   | 17 480 s          |
| F   | d215cd4 | 8 cores, the machine of run C    | 2828 s (47.1 min) | 15 188 s (253.1 min)   | 14 999 s, failed  |
| G   | 79c7df9 | 8 cores, the machine of run C    | 3260 s (54.3 min) | 17 691 s (294.8 min)   | 17 507 s          |
| H   | 110e5f7 | 8 cores, the machine of run C    | 2820 s (47.0 min) | 16 832 s (280.5 min)   | 16 629 s          |
| I   | 35c7ddf | 8 cores, the machine of run C, another day | 3011 s (50.2 min) | 18 857 s (314.3 min) | 18 671 s |
| J   | 29260f5 | 8 cores, the machine of run C, with other runs beside it | 3669 s (61.2 min) | 13 784 s (229.7 min) | failed, loop at slow |
| K   | a4dfb01 | 8 cores, the machine of run C, with other runs beside it | 3687 s (61.5 min) | 15 268 s (254.5 min) | failed, loop at slow |
| L   | 7f70805 | 8 cores, the machine of run C, another day | 2059 s (34.3 min) | 13 934 s (232.2 min) | 13 771 s |

Run F failed: after the change to one ngspice runner, the pump bench's own function of that name called itself, so
the pump and bleed benches and the bleed_into_dummy fault gave no figure; commit 79c7df9 mended it, and the other
figures of F equal G's. Runs G and H are green, and every row figure of both equals D's at every corner, sample and
crossing, except the three loop rows at fast that the settling run's first fit moves in H (doc/notes/ci_time_loop.md,
section 2.9). In G the three settling runs took 1215, 1255 and 1210 processor seconds against 984, 968 and 874 in F
and 1038, 1023 and 954 in H, on the same decks at tt and slow, so the loop bench's time in CI moves by a quarter
from run to run on this machine for reasons outside the decks.

Run E differs from D in documents only; it took 2.2 % more wall time and 1.3 % more processor time than D, with every
row figure the same, a measure of the spread of one machine from run to run. Runs B and C are the same commit, and C
took 2.13 times the processor seconds and 2.0 times the wall time of B. The machine of a run is not chosen, so a
figure in minutes holds only for the machine it was taken on, and the shortening of a bench is judged in this note and
the bench notes by runs on one machine. On the machine of run C a bench also takes more processor time when every core
is busy: the model bench at tt, run alone with `signoff sim signoff/nermash.toml model --corner tt` on the code of
b6c390c, with one short run beside it for its first minute, took 390.3 processor seconds against 598.3 inside run C,
with every one of its printed figures the same except the processor seconds (its block runs took 111.9 s against 155.1
s for the oscillator's tuning and 92.9 s against 117.8 s for the pulsed pump).

## 3 Processor seconds by bench

The table below gives the processor seconds of each bench, summed over its runs, from the figures that the runs
printed (run A from its record, C, D, H and I from build/bench_seconds.txt of the run). Run B kept only its total and the
loop bench's runs (1093.7, 1017.7 and 1219.0 s at tt, slow and fast).

| Bench                         | Runs | A, a58ef71 | C, dc61046 | D, b6c390c | H, 110e5f7 | I, 35c7ddf |
|-------------------------------|------|------------|------------|------------|------------|------------|
| loop                          | 3    | 5247       | 6862       | 6333       | 6314 | 7411 |
| pump                          | 13   | 4880       | 2050       | 1932       | 1776 | 1795 |
| dcc                           | 14   | 1650       | 1787       | 1640       | 1397 | 1478 |
| vco                           | 3    | 849        | 1732       | 1605       | 1380 | 1479 |
| model                         | 3    | 1790       | 1851       | 1419       | 1445 | 1443 |
| div23_first                   | 3    | about 780  | 1478       | 847        | 806 | 824 |
| mmd                           | 2    | 945 with power and logic | 606 | 612  | 559 | 653 |
| power                         | 1    |            | 601        | 549        | 500 | 593 |
| logic                         | 1    |            | 398        | 277        | 256 | 268 |
| bleed                         | 3    | no bench   | 277        | 312        | 275 | 336 |
| fault lf_r1_short (model)     | 3    | 4120 for the three faults | 1386 | 1233 | 1374 | 1753 |
| fault bleed_into_dummy        | 3    | (pump bench) | 257      | 244        | 282 | 330 |
| fault logic_search_direction (logic) | 1 |          | 337        | 246        | 264 | 309 |
| All bench runs                | 53   | about 20 260 | 19 623   | 17 252     | 16 629 | 18 671 |

Runs A and C/D were taken on different machines, so a bench's figures in column A and in columns C and D are not
compared here; its own note compares it on one machine. Between C and D, the model bench and the lf_r1_short fault
fell by the faster spur sweep and div23_first by the scan that ends at slow. The logic bench and its fault fell by
about 30 %, which the faster model that its cases run around would explain; their cases were not timed apart. The loop
bench took 8 % less with the same decks, its block runs now side by side, on a machine whose load differs from run to
run. Every row figure of D is the same as in C at every corner, sample and crossing
(build/signoff/nermash/spec/values.csv and build/signoff/div23_first/spec/values.csv compared line by line), and the
three planted faults of the synthesizer and the layout fault of the drawn cell were caught in both.

## 4 Changes after run C

Three changes followed run C. None changes a deck that a row is measured on.

1. **The block measurements side by side.** benches/blocks.py runs the seven block decks of the model stage
   (pump, pulsed pump, detector, filter, comparator, tuning and start) three at a time, longest first, each with
   the processor time of its own ngspice process from wait4, and reads them once all have ended. The model and
   loop benches use it. Their processor time stays; their wall time falls by about the length of the shorter
   runs. The model bench at tt gave every figure as in run C (section 2).
2. **The model's filter step in floats.** The phase-domain model propagated the three filter nodes with numpy on
   three-element vectors, whose call overhead was most of the model's time. nermash/model.py now writes the same
   modal solution out in floats. On the tt parameters of run C, run alone, the fractional-spur sweep took 27.3
   processor seconds against 63.7. frac_spur_dbc read -60.130703267 against -60.130703264 dBc, the four lock
   cases gave the same band, pump code and lock time, and a 2 µs step response of the model moved by at most
   4e-22 s. The model's tests pass unchanged.
3. **The divider cell's clock scan ends at its first miscount.** fmax_ghz is the highest clock below which every
   listed clock counts, so no higher clock can change it. At slow, where the extracted cell miscounts at 3.075 GHz,
   the bench runs that clock alone: 52.8 processor seconds against 581.5, with the same figures.

## 5 Changes after run E

1. **One core for each simulator.** The sign-off command gives each bench run one of the machine's cores, but the
   model and loop benches ran up to three ngspice processes on theirs, the logic bench three Icarus processes, and
   `make test` ran the drawn cell's configuration beside the synthesizer's with all the machine's cores each, so a
   run of CI could start more simulators than the machine has cores. That costs both processor and wall time. The
   detector deck of the model stage, run N times side by side with nothing else on the machine, gave:

   | Copies at once | Processor s a copy | Wall s a copy |
   |----------------|--------------------|---------------|
   | 1              | 15.7               | 15.7          |
   | 4              | 19.0               | 19.1          |
   | 8              | 20.6               | 20.7          |
   | 12             | 25.0               | 36.1          |
   | 16             | 27.5               | 54.3          |

   Sixteen copies at once on 8 cores took 54 s, where two rounds of eight take 41 s, and a third more processor
   time a copy. Every simulator process of the benches now first takes one of as many lock files as the machine has
   cores, in build/cores, and waits while all are taken (nermash/bench.py, `core`; tests/test_cores.py). One runner,
   `bench.ngspice`, starts every ngspice process of the benches on such a core and reads its time from wait4; the
   loop bench starts its processes through it with a launch of its own that keeps the bench's stop. The drawn
   cell's configuration runs on two of the sign-off command's slots. On 8 cores this changed the processor time
   little (runs G and H against D); its purpose is a smaller machine, where the sign-off command runs as many benches
   as there are cores and the model and loop benches would each have run three simulators on one.
2. **The loop bench claims first.** It sets the length of CI, so its simulators take the next core that comes free
   before any other waiting simulator (a locked file first-* in build/cores while one waits). Its block stage at tt
   took 157 s of wall time in run G against 284 s in run F.
3. **The model's noise runs beside its sweeps.** The noise runs go on in a thread beside the model's bandwidth
   points, spur sweep and lock cases. The model bench at tt alone gave the same rows and took 3 min 40 s of wall time
   against 4 min 4 s, with a pump run beside it for its first two minutes.
4. **The settling run from the first fit** (doc/notes/ci_time_loop.md, section 2.9): at fast the settling run no
   longer waits for the second fit run. In run H the rows took 2234 s against 2629 s in G and 2440 s in D.

Solver tolerances of the settling run were also tried and not taken (doc/notes/ci_time_loop.md, section 2.8).

## 6 Changes after run H

### 6.1 Block runs side by side

The model bench's wall time counts up to three times in CI: at every corner, again under the planted fault
lf_r1_short (whose runs the sign-off command made two at a time in run H, so that its fast corner began only after
its slow one, and the planted faults took 480 s after the rows), and in the block stage of the loop bench, whose
settling run waits for it. The model bench's tuning run, its pulsed pump and its impulse-sensitivity run are now
split into runs side by side (doc/notes/ci_time_model.md, section 6). Run beside the code of run H on the same
machine at the same time, the model bench at tt took 156 s of wall time against 268 s, with the same processor
time, and every figure inside its tolerance.

### 6.2 KLU for the block decks, not taken

The whole-deck runs and the settling run of the loop bench use KLU. Eleven decks of run H were each run twice side
by side outside CI, once as written (Sparse, the default) and once with `klu` on their options line, eight
processes or fewer at a time on the 8 cores. For the pulsed pump, the offset sweep, the model's tuning and the dcc
decks the two runs' measures and written waveforms were compared and agreed to their printed digits; the outputs
of the other seven pairs were not compared.

| Deck (run H, tt)       | Sparse (s) | KLU (s) | Second pair, Sparse and KLU (s) |
|------------------------|------------|---------|---------------------------------|
| model: pulsed pump     | 113.0      | 102.8   |                                 |
| model: tuning          | 149.8      | 121.4   |                                 |
| model: comparator      | 43.3       | 43.9    |                                 |
| model: detector        | 20.6       | 16.9    |                                 |
| model: start           | 20.6       | 10.9    | 9.2 and 11.9                    |
| pump: offset sweep     | 110.7      | 99.3    |                                 |
| pump: lock             | 38.3       | 31.3    |                                 |
| vco bench: tuning      | 276.3      | 261.1   |                                 |
| vco bench: start       | 31.4       | 34.9    |                                 |
| dcc                    | 151.6      | 188.2   | 147.9 and 147.6                 |
| power: band sweep      | 47.3       | 51.4    | 61.8 and 57.4                   |

The pairs scatter by up to a quarter either way, and a pair repeated can change sign, so these figures do not
measure the solver. ngspice's own account does: in the pump's offset sweep under KLU, 65.6 s of the 72.1 s of
analysis went to loading the matrix (evaluating the devices: about 2 060 PSP transistors in nine copies of the
detector, reference and pump), 2.6 s to factoring and 0.8 s to solving. A solver can save at most those 3.4 s, 5 %
of the run. The decks keep their solver.

### 6.3 The machine's spread from hour to hour

The comparator deck of the model bench at tt, unchanged, took 35.8 processor seconds inside run H (with the rest of
CI beside it) and 44.4 s alone on the day of the comparison of section 6.1. The spread between runs of CI (section
2) is therefore partly the machine's own speed, which moves by a quarter between hours, and a figure in processor
seconds compares two codes only when both run at the same time, as in section 6.1.

### 6.4 Run I

Run I is `.ci/run` on a fresh clone of commit 35c7ddf with an empty HOME and nothing else running, on the machine of
run C on the day of section 6.3. It was green: SIGNOFF OPEN with only the pending rows failing, the three planted
faults and the layout fault caught. It took 3011 s of wall time and 18 857 processor seconds, 7 % and 12 % more than
run H, on a day when the unchanged comparator deck ran a quarter slower; the loop bench, whose decks 35c7ddf leaves
as they were, took 7411 processor seconds against 6314 in H. So the two runs do not compare the codes, and section
6.1 does that. The planted faults, whose model bench runs were split, took 393 s after the rows against 480 s in
run H, though their processor seconds rose by 27 %. The lf_r1_short fault's model runs took 217, 265 and 174 s of
wall time at slow, tt and fast against 258, 263 and 221 s in H; its fast run starts when its slow one ends. The rows' check took 2519 s against 2234 s.

Every row figure of I equals H's, except those that follow the model stage's parameters. The table below gives
those, with the tolerances of doc/notes/ci_time_model.md section 2 and doc/notes/ci_time_loop.md section 3. All come
from the model or the schematic as in H.

| Row figure                 | Corner | H        | I        | Difference | Tolerance |
|----------------------------|--------|----------|----------|------------|-----------|
| lock_time_us               | slow   | 8.128    | 8.088    | -0.5 %     | 3 %       |
| bw_min_mhz                 | tt, slow, fast | 0.8576, 0.7454, 0.8567 | 0.8588, 0.7492, 0.8584 | +0.13, +0.51, +0.19 % | 1 % |
| bw_max_mhz                 | tt, slow, fast | 1.0845, 0.9978, 1.2786 | 1.0854, 1.0034, 1.2811 | +0.08, +0.56, +0.19 % | 1 % |
| pm_min_deg                 | tt, slow, fast | 63.27, 63.13, 62.83 | 63.25, 63.08, 62.80 | -0.02, -0.05, -0.03 deg | 0.5 deg |
| jitter_ps                  | tt, slow, fast | 1.1785, 1.2863, 1.2286 | 1.1784, 1.2820, 1.2299 | -0.01, -0.33, +0.10 % | 2 % |
| frac_spur_dbc              | tt, slow, fast | -60.13, -61.84, -57.93 | -60.09, -61.78, -57.91 | +0.04, +0.06, +0.02 dB | 0.5 dB |
| lock_error_ps              | fast   | 2.16     | 2.57     | +0.41      | 1         |
| settle_error_pct           | tt, slow, fast | 0.12, 11.99, 5.64 | 0.25, 12.08, 4.68 | +0.13, +0.09, -0.96 | 3 |
| overshoot_error_pct        | tt, slow, fast | 4.03, 2.67, 0.07 | 3.95, 2.59, 0.42 | -0.08, -0.07, +0.35 | 3 |
| solver_retries             | tt, slow, fast | 4, 0, 0 | 2, 0, 1 | | printed |

The lock error at tt and slow, the count, the sign, the starts and every figure of the other benches are the same
in both runs.

## 7 What the aim still misses

Run I is the last run, and both aims stay open (section 6.4). The split of section 6.1 shortens the model bench's
wall time, not its processor time. After it, nine tenths of a simulation's time are spent evaluating the PSP
transistors (section 2.7 of doc/notes/ci_time_loop.md, section 6.2 here), so the processor time follows the
transistors that a bench holds and the time points that their edges need; no solver setting tried moved it by more
than the machine's own spread. What would still cut it changes what a bench simulates or the design: a duty-cycle
loop that settles in fewer of the dcc bench's 1200 periods, fewer tuning points a band in the model stage (whose
gain is a cubic through seven), or a loop bench that reads the block stage of the model bench of the same run
instead of running its own, which the sign-off command's separate bench runs do not offer.


Before run I, run H took 280.5 processor minutes against the 150 aimed at and 47.0 minutes of wall time against the
45 aimed at, on 8 cores of the machine of run C. Both aims stayed open, and the row ci_time in signoff/pending says so. The loop
bench began 915 s into the rows' check, after the vco, model, pump, dcc and power runs that come before its rows in
the locked limits, and its settling runs (about 1000 s each) then set the end of the rows' check; the planted faults
took 480 s after it. The text below is the list as it stood after run D; its figures are run D's.



Run D took 290.6 processor minutes against the 150 aimed at and 50.8 minutes of wall time against the 45 aimed at, on
8 cores of the machine of run C. On 2 cores of that machine it would take at least about 145 minutes of wall time,
past CI's 120. The same commit dc61046 took 155.6 processor minutes and 32.3 minutes of wall time on the machine of
run B. Scaled by that ratio, run D would take about 136 processor minutes and 25 minutes of wall time there, but it
was not run there, and such a scaling is an estimate only. So both aims stay open. What is still to be done, largest
first:

- **The loop bench, 37 % of run D.** Its settling runs took 978, 1009 and 867 processor seconds at tt, slow and
  fast, its ten-cycle runs 378, 355 and 493 s, its fit runs 192, 92 and 302 s (two fit runs at fast, where the
  first was more than 2 MHz off its target), and the rest went to its block measurements and its two starts. The
  settling run's time step and length were examined in doc/notes/ci_time_loop.md, sections 2.4 and 2.5: a fourfold
  step saved 4 %, and a shorter run read the settling times themselves 5 to 13 % low, so both were kept. Section
  2.7 there finds nine tenths of the run in evaluating the devices that it keeps on transistors.
- **The wall time.** In run D the sign-off command started the runs in the order of their rows in the locked limits,
  so the loop bench began 887 to 905 s into the rows' check and its longest corner then took 1536 s: the block
  runs, the fit and the settling run follow one another. The rows took 2440 s and the planted faults 510 s after them
  (the lf_r1_short fault runs the model bench at its three corners).
- **The pump's offset sweep.** It took 92 processor seconds on average in each of the pump bench's 13 runs (1202 s,
  62 % of that bench), and the bleed bench and its fault run the same sweep six times more.
- **The dcc bench's 14 runs** (1640 s) and the vco bench's tuning transient (313 to 431 s of each of its runs).
- **Busy cores.** On this machine a run takes about half as much processor time again when every core is busy
  (section 2), and the sign-off command kept all 8 cores busy for most of the rows' check.

## 8 Runs J to L, the drawn cell in the loop

Runs J to L simulate the extracted div23_first in every bench that holds it. J and K ran with other simulations of
the same work beside them, so their times are not compared. Both failed on the loop bench at slow alone, J at the
start of its ten-cycle deck and K on the bench's 45 minutes, and both causes are in doc/notes/loop_extracted_cell.md.
Run L is `.ci/run` on a fresh clone of commit 7f70805 with an empty HOME and nothing else running. It was green:
SIGNOFF OPEN with only the pending rows failing, the three planted faults of the synthesizer caught, and SIGNOFF PASS
for div23_first with its layout fault caught.

The table below gives the processor seconds of each bench in runs I and L, from build/bench_seconds.txt.

| Bench                         | I, 35c7ddf | L, 7f70805 |
|-------------------------------|------------|------------|
| loop                          | 7411       | 5125       |
| vco                           | 1479       | 1484       |
| pump                          | 1795       | 1332       |
| mmd                           | 653        | 1074       |
| dcc                           | 1478       | 1097       |
| model                         | 1443       | 922        |
| div23_first                   | 824        | 611        |
| power                         | 593        | 463        |
| bleed                         | 336        | 214        |
| logic                         | 268        | 157        |
| fault lf_r1_short (model)     | 1753       | 952        |
| fault bleed_into_dummy        | 330        | 197        |
| fault logic_search_direction  | 309        | 143        |
| All bench runs                | 18 671     | 13 771     |

The machine ran faster on the day of run L. The dcc, bleed and logic benches, whose decks did not change, took 26 %,
36 % and 41 % less than in run I, so the fall of the total does not measure the change. The mmd bench grew by its new
parts, the oscillator's run on band 0 and the count of ratios 20 and 28 at its top, each with a short run that trims
the clock source (1074 s against 653 s, while the unchanged benches fell). The loop bench took 1640, 1583 and 1902 s at
tt, slow and fast, its settling runs 747, 698 and 671 s. With Magic's extraction in the whole IP, before the smallest
couplings were lumped, one start run at tt took 1920 s in run J against 186 s for the other (section 2 of
loop_extracted_cell.md). Processor time stays over the 150 minutes aimed at, and the wall time of run L is inside the
45 minutes.

## 9 Run M, the start ladders and the pump's code ladder

Run M is `.ci/run` on a fresh clone of commit aa40676 with an empty HOME and nothing else running, on the machine of
run L one day later. It was green with the same verdicts as run L, in 1974 s of wall time and 13 019 processor
seconds (217.0 minutes) against 2059 s and 13 934 s. The change adds the ladder tests, the Icarus test of the pump
table and the tables' tests to pytest, and no simulation at the signed-off corners, where every deck but the loop's
started on its first rung as before (start_retries 0 in the model bench, 3, 3 and 1 in the loop bench). The table
below gives the processor seconds of each bench in runs L and M, from build/bench_seconds.txt.

| Bench                         | L, 7f70805 | M, aa40676 |
|-------------------------------|------------|------------|
| loop                          | 5125       | 4516       |
| vco                           | 1484       | 1661       |
| pump                          | 1332       | 1393       |
| mmd                           | 1074       | 894        |
| dcc                           | 1097       | 949        |
| model                         | 922        | 1031       |
| div23_first                   | 611        | 605        |
| power                         | 463        | 373        |
| bleed                         | 214        | 187        |
| logic                         | 157        | 127        |
| fault lf_r1_short (model)     | 952        | 818        |
| fault bleed_into_dummy        | 197        | 178        |
| fault logic_search_direction  | 143        | 124        |
| All bench runs                | 13 771     | 12 857     |

The unchanged dcc, bleed and logic benches took 13 to 19 % less than in run L, so the machine again ran faster, and
the fall of the total is not the change's. The vco bench, whose decks did not change, took 12 % more. The model bench
took 12 % more; its decks changed only by the flops' option line and the new table's codes in its noise runs, and the
cause of its growth was not measured. The loop bench's settling runs took
622, 645 and 623 s. Processor time stays over the 150 minutes aimed at.

## 10 Runs N and O, the rows at the crossings

Run N is `.ci/run` on a fresh clone of commit 270082a and run O on a fresh clone of commit 93e4f24, both with an
empty HOME on one machine of 8 cores on the same day. Nothing else ran beside run O. For the first 10 to 15 minutes
of run N up to three scratch ngspice runs of the oscillator ran beside it, so its wall time is high by an unknown
amount. Both were green. Run O adds the model bench at ss, wcs, 1.14 V and -40 °C and the loop bench at ff, bcs,
1.14 V and 125 °C, and its settling runs leave out the window comparator (doc/notes/ci_time_loop.md section 2.10).
The table below gives the processor seconds of each bench, from build/bench_seconds.txt.

| Bench                         | N, 270082a | O, 93e4f24 |
|-------------------------------|------------|------------|
| loop                          | 5389       | 5576       |
| vco                           | 1643       | 1477       |
| model                         | 1013       | 1348       |
| pump                          | 1370       | 1252       |
| fault lf_r1_short (model)     | 992        | 1069       |
| mmd                           | 1069       | 1043       |
| dcc                           | 1143       | 1003       |
| div23_first                   | 675        | 582        |
| power                         | 452        | 395        |
| fault bleed_into_dummy        | 203        | 212        |
| bleed                         | 215        | 201        |
| fault logic_search_direction  | 146        | 152        |
| logic                         | 161        | 150        |
| All bench runs                | 14 470     | 14 459     |
| Whole run, wall (s)           | 2193       | 2387       |
| Whole run, processor (s)      | 14 629     | 14 631     |

The loop bench's settling runs at tt, slow and fast took 767, 748 and 684 s in run N and 543, 558 and 521 s in run
O, which pays for most of the new loop run at the hot crossing (1202 s, of which 454 s settling). The new model run at
the cold crossing took 399 s. The unchanged vco, pump, dcc and div23_first benches took 8 to 14 % less in run O, which
suggests that the scratch runs beside run N cost about that share of its time. That share was not measured. The wall time grew by 194 s, because
the hot loop run is one of the last to start. Processor time stays over the 150 minutes aimed at.


## 11 Run Q, the window comparator in the settling run, stopped

Run Q is `.ci/run` on a fresh clone of commit d4ba3d3 with an empty HOME, confined by `taskset -c 4-7` to four of
the machine's eight cores, while `make crossings` ran on the other four. It is the first CI run on this machine, and
no run of the former commit was made here alone, so it has no figure to be compared with. A run of commit 69f7976
beside other benches on the shared core lock was not usable: its benches waited for cores past their time-outs.

Run Q was stopped after 91 minutes, when the loop bench at slow had passed its 45-minute time-out. The loop benches
of tt, slow and fast started together and shared the four cores with the other benches, and the slow corner's
settling run began 29 minutes into its bench, after the other two corners' runs. The benches that had ended took
the processor seconds below, by their own cpu_s.

| Bench         | Runs ended | Processor s, run Q | Processor s, run O, same runs |
|---------------|------------|--------------------|-------------------------------|
| loop, tt      | 1          | 2861               | 1370                          |
| loop, fast    | 1          | 3173               | 1691                          |
| vco           | 2          | 1769               | about 985                     |
| model         | 4          | 2076               | 1348                          |
| pump          | 13         | 1955               | 1252                          |
| dcc           | 14         | 1753               | 1003                          |
| mmd           | 2          | 1706               | 1043                          |
| div23_first   | 3          | 1029               | 582                           |

The benches whose decks did not change (vco, div23_first) took 1.8 times their processor seconds of run O, so this
machine is slower by about that share. The settling run took 1342 s at tt and 1222 s at fast, against 543 and 521 s
in run O, or 1.37 and 1.30 times run O once the machine's share is taken out. That is the window comparator
(section 2.10 of doc/notes/ci_time_loop.md measured 1.33 times), and it is not yet paid for inside the loop bench.
At this machine's speed the loop bench no longer fits its time-out when three corners share four cores, and a
CI machine of two cores would pass its 120 minutes. The processor time of the loop bench must come down before the
next fresh-clone run.


## 12 The CI run of commit 5510e79, and the queue for the cores

The CI run of commit 5510e79 on a machine of 8 cores failed after 3918 s of wall time and 24 374 processor seconds
(406.2 minutes). Of its log only the end was kept: it shows the planted faults logic_search_direction and
bleed_into_dummy failing because their rows, logic_bench and bleed_offset, failed without the fault too. The start
of the log, with the rows' own reasons, was not kept, so the cause below is read from run Q and not from that run.

In run Q the logic bench started 20 minutes after the three loop benches, while their simulators held every core,
and its run folder was last written 13 min 54 s after it was made, for about 150 processor seconds of work; the
bleed bench started after it. Until then each simulator of the loop bench took the next core that came free before any other
waiting simulator (section 5, item 2). Three or four loop benches with up to three simulators each kept a loop
simulator waiting nearly all the time, so every other bench waited behind all of them, and a bench with a short
time-out (bleed 10 minutes, logic 15) ran out of time while it waited. With the window comparator the loop's runs
are longer, and the wait with them.

### 12.1 Run R, the code before the wire loads and the comparator, on this machine

Run R is `.ci/run` on a fresh clone of commit 69f7976 with an empty HOME, with nothing else running on a machine of
8 cores, the same machine as runs Q and S. It failed after 3650 s of wall time and 22 733 processor seconds (378.9
minutes): the power bench (20-minute time-out) and the logic bench (15 minutes) had not ended when their time-outs
came, so the rows power, logic_bench, logic_reset and modulator_bit_exact had no figure and the planted fault
logic_search_direction could catch nothing. The loop benches started 17 minutes into the sign-off run, beside the
power and logic benches, and the logic bench's folder was last written 267 s after it was made: its simulators
then waited behind the loop's until the time-out. So the commit that was green on the machine of runs N and O fails
on this one in the same way as the CI run of 5510e79, and the cause is the order in which the cores were served.
The processor time of the two benches that were stopped is missing from both totals.

The loop bench took 2083, 2056 and 2716 processor seconds at tt, slow and fast and 1724 s at the hot crossing,
against 1370, 1312, 1691 and 1202 s in run O, so this machine is about 1.5 times slower than run O's.

### 12.2 The cores as shared now

A first change served the waiting simulators in the order they came, with the loop's settling run ahead. Run S,
`.ci/run` on a fresh clone of commit 6a7c53f on the same machine with nothing else running, was stopped about 40
minutes into the sign-off run, as it could no longer pass: with the sign-off command running 8 bench runs at once,
the three loop benches' settling and ten-cycle runs held six of the eight cores for 10 to 22 minutes, and the
power bench (20-minute time-out) and two bleed runs (10 minutes) waited behind eleven tickets. The vco bench also
ran out of its 20 minutes at slow and fast, before any loop bench started: its band run alone took 792 and 921
processor seconds there (880 at tt, where the bench ended at 1172 s of its 1200), and the start-up run and six
comparator runs follow it one after another.

So two things changed (nermash/bench.py `core`, tests/test_cores.py; benches/vco.py; Makefile `test`):

1. **Each bench run's own simulator runs at once.** The sign-off command gives each bench run one core, so the
   first simulator that a bench run holds at a time is its own and starts at once, marked by a locked file own-*
   named after the run's folder; a further simulator of the same run (a thread or a worker process) is extra and
   takes a core only while the own simulators and the extra ones that hold cores leave one free. Extra simulators
   are served in the order they came, the loop's settling run first while the settling runs that hold cores hold
   fewer than half of them. A bench's time-out now counts its own work and never a wait behind another bench.
   `make test` runs the synthesizer's configuration with `-j` half the cores (4 of 8 here), beside the drawn
   cell's two, so that the extra simulators of the loop, model and vco benches have cores to run on.
2. **The vco bench runs side by side.** Its run through the bands is split in two halves from their own
   operating points, as the model stage's already was, and both halves, the start-up run and the six comparator
   runs go through a pool of three threads, longest first. The supply powers p_vco_mw and p_vbuf_mw are now the
   time average of both halves' supply currents, where the one run took the mean of its samples.
   `signoff sim signoff/nermash.toml vco --corner tt` of commit 40f0fc4, alone on the machine, took 6 min 24 s of
   wall time and 885 processor seconds (383 and 371 for the halves), and printed every figure of run S's vco
   bench at tt to its last digit, except the gains of bands 8, 9 and 11 to 15 (at most 0.45 % apart, band 8),
   their frequencies at 0.6 V (at most 70 kHz) and kvco_spread_pct (6.43 against 6.22 %), which no row holds;
   the second half now starts on band 8 from its own operating point.

### 12.3 Run T, the present code

Run T is `.ci/run` on a fresh clone of commit 8861017 with an empty HOME, with nothing else running on the machine
of runs R and S. It was green: SIGNOFF OPEN for the synthesizer with the same four rows open as in run O (the three
rows of the logic's flow and bandwidth_low_cold), its three planted faults caught, and SIGNOFF PASS for the drawn
div23_first. It took 5640 s of wall time (94 minutes) and 28 211 processor seconds (470.2 minutes). The table gives
the processor seconds of each bench, from build/bench_seconds.txt of both runs; the loop bench's row holds its run at
the hot crossing (loop_hot in run T). Run R's power and logic benches were stopped at their time-outs and printed no
processor time.

| Bench | R, 69f7976 | T, 8861017 |
|-------|------------|------------|
| loop | 8578 | 11300 |
| vco | 2497 | 3332 |
| model | 2368 | 2735 |
| pump | 1823 | 2192 |
| mmd | 1692 | 1825 |
| dcc | 1396 | 1789 |
| fault lf_r1_short (model) | 1677 | 1547 |
| div23_first | 990 | 1218 |
| power | stopped at its time-out | 900 |
| bleed | 327 | 257 |
| logic | stopped at its time-out | 322 |
| fault logic_search_direction (logic) | 315 | 292 |
| fault bleed_into_dummy (bleed) | 309 | 232 |
| all bench runs | 21973 | 27940 |

The loop bench took 2963, 2735 and 3411 processor seconds at tt, slow and fast and 2191 s at the hot crossing,
against 2083, 2056, 2716 and 1724 s in run R: 1.32 times in all. Its settling runs took 1453, 1417 and 1347 s at tt,
slow and fast. Of the benches whose decks did not change between the runs beyond the wires of cell 1 and the HBTs'
nodeset, div23_first took 1.23 times and vco 1.33 times run R's processor seconds, although vco alone on the machine
took 885 s at tt against 1139 s here; so part of the rise comes from the load of the machine, which this pair of
runs does not separate.

No bench run reached its time-out: the loop benches at tt, slow and fast took 31, 30 and 30 minutes of wall time
(their run folders' times) and loop_hot 22, against their 45, the vco bench 10 to 15 minutes and the power bench 15,
against their 20. The wall time rose from run R's
3650 s: with four of the synthesizer's bench runs at a time the machine's load average stayed near 4 while the
benches of one simulator each ran (the dcc and pump samples), and the hot loop run started last and ran its last
19 minutes alone, with a load average near 1. Running more bench runs at once would use those cores, at the price
of the extra simulators that the loop benches need beside their own; that was not tried.


## 13 Run U, the logic's flow in CI

Run U is `.ci/run` on a fresh clone of commit 4344d20 with an empty HOME, alone on the machine of runs R to T (one
boot, 8 cores). It adds the flow bench, which takes the control logic through the ORFS flow on two of the machine's
cores and times and measures it (doc/logic_flow.rst), and the logic bench's four cases of the sequencer's limits. It
was green: SIGNOFF OPEN for the synthesizer with bandwidth_low_cold its only open row, every figure of run T's rows
the same, the three planted faults caught, and SIGNOFF PASS for div23_first. It took 4838 s of wall time (80.6
minutes) and 24 788 processor seconds (413.1 minutes), against run T's 5640 s and 28 211 s.

The processor seconds of each bench in both runs, from build/bench_seconds.txt, are listed below.

| Bench | T, 8861017 | U, 4344d20 | U / T |
|-------|------------|------------|-------|
| loop | 11300 | 10072 | 0.89 |
| vco | 3332 | 2518 | 0.76 |
| model | 2735 | 2137 | 0.78 |
| mmd | 1825 | 1636 | 0.90 |
| pump | 2192 | 1583 | 0.72 |
| fault lf_r1_short (model) | 1547 | 1453 | 0.94 |
| dcc | 1789 | 1373 | 0.77 |
| flow | not built | 1068 | |
| div23_first | 1218 | 913 | 0.75 |
| power | 900 | 828 | 0.92 |
| logic | 322 | 294 | 0.92 |
| fault logic_search_direction (logic) | 292 | 283 | 0.97 |
| bleed | 257 | 217 | 0.84 |
| fault bleed_into_dummy (bleed) | 232 | 215 | 0.93 |
| all bench runs | 27940 | 24589 | 0.88 |

The flow bench took 1068 processor seconds, of which the flow itself 1048, and 594 s of wall time (594 s and 1048 s
are flow_wall_s and flow_cpu_s of its log). Alone on the machine at commit 0c8377c it took 442 s and 784 processor
seconds, with detailed routing 309 s and global routing 54 s of its wall time. The benches whose decks did not
change took 0.72 to 0.94 of their run T time, so the machine ran faster or less loaded during run U, and that moved
the totals by more than the flow added. The two runs therefore show that the flow costs about 18 processor minutes
and 10 minutes of wall time beside the other benches, not that CI became shorter.

## 14 Run V, the pump's dummy-node follower

Run V is `.ci/run` on a fresh clone of commit bd2380c with an empty HOME, on the machine of runs R to U (one boot,
8 cores). The last loop run of `make crossings` (fast, 1.26 V, 125 °C) shared the machine with it for its first 15
minutes. It adds the follower that drives the pump's dummy node (about ten devices in each pump), the pump table
chosen again, the noise by branch and the detector bench's fix. It was green: SIGNOFF OPEN for the synthesizer with
bandwidth_low_cold its only open row, the three planted faults caught, and SIGNOFF PASS for div23_first. It took
4395 s of wall time (73.3 minutes) and 22 072 processor seconds (367.9 minutes), against run U's 4838 s and
24 788 s.

The processor seconds of each bench in both runs, from build/bench_seconds.txt, are listed below.

| Bench | U, 4344d20 | V, bd2380c | V / U |
|-------|------------|------------|-------|
| loop, four runs | 10072 | 8795 | 0.87 |
| vco | 2518 | 2468 | 0.98 |
| model | 2137 | 1930 | 0.90 |
| mmd | 1636 | 1377 | 0.84 |
| pump | 1583 | 1491 | 0.94 |
| fault lf_r1_short (model) | 1453 | 1256 | 0.86 |
| dcc | 1373 | 1241 | 0.90 |
| flow | 1068 | 787 | 0.74 |
| div23_first | 913 | 907 | 0.99 |
| power | 828 | 731 | 0.88 |
| logic | 294 | 263 | 0.89 |
| fault logic_search_direction (logic) | 283 | 248 | 0.88 |
| bleed | 217 | 198 | 0.91 |
| fault bleed_into_dummy (bleed) | 215 | 187 | 0.87 |
| all bench runs | 24589 | 21882 | 0.89 |

The benches whose decks did not change (vco, mmd, dcc, div23_first, logic) took 0.84 to 0.99 of their run U time,
so the machine ran faster during run V, and the pump and bleed benches, whose decks hold the follower, fell with them.
The flow bench fell most, because the table's new reset codes changed the logic it routes. No bench became longer,
so the follower costs no processor time that the runs can resolve.
