# Deck starts at slow and cold

## 1 What failed

At ss, wcs, 1.14 V and -40 °C the model stage's detector and pulsed-pump decks failed their operating point on
source stepping alone ("Timestep too small; initial timepoint: trouble with node one"), so the model and loop benches
stopped before any row. The run was `signoff sim signoff/nermash.toml model --corner slow --at temp=-40` on commit
0c85452 with the extracted div23_first.

Once those decks started, the loop bench's three transistor decks (the two starts and the fit run) failed at the same
point on all four solver rungs. Each log shows "The temperature limiting function received NaN" during the first
Newton steps, and then the operating point fails at x_vco.xq1 (run of `make crossings` on commit 25a9357).

## 2 Cause

The detector's flops defeat source stepping at this point, and ngspice's own dynamic gmin stepping finds their
operating point. At ss, 1.26 V and -40 °C (a `make range-starts` run of commit dfcd12f) the pulsed-pump deck at code 0
failed on both, and its deck cut to 200 ps started with a 1 Tohm shunt from every node to ground on either kind of
stepping (12 and 15 s), or with the detector held in reset through the operating point.

In the loop's decks the detector's nodes run away to 1e7 V or more in the first Newton steps, and the HBTs'
self-heating then takes a NaN that spreads over the whole deck. The three decks were cut to 100 ps and run by hand
on commit dfcd12f, and each started on another setting, as listed below. No single setting started all three.

| Deck                   | Starts with                                               | Fails with                                 |
|------------------------|-----------------------------------------------------------|--------------------------------------------|
| start at 2.925 GHz     | no nodeset, 1 Tohm shunt, Sparse                          | the same with gminsteps=0                  |
| start at 3.075 GHz     | 1 Tohm shunt, Sparse, gminsteps=0, with or without nodeset | the first three solver lines with the nodeset |
| fit run                | no nodeset, 1 Tohm shunt, Sparse, gminsteps=0             | the same with the nodeset, or without gminsteps=0 |

The nodeset of 0 on the HBTs' thermal nodes is what starts the ten-cycle deck at slow (125 °C)
(doc/notes/loop_extracted_cell.md).

## 3 Fix

Every deck now starts through one runner (nermash/bench.py) with a ladder for each kind of deck. The detector,
pulsed-pump and pump-sweep decks start on source stepping, fall back to ngspice's gmin stepping (gminsteps=1), and
then try each with the 1 Tohm shunt, which draws 1.3 pA at vdd against pump currents of 80 µA and more. The loop's
decks hold two ladders, the five solver lines (the fifth with a 100 Gohm shunt) and the HBT nodeset
or none, and the runner tries every pair in turn, the solver lines first. Each failed attempt keeps its log as
DECK.startN.log, and each bench prints its count as start_retries.

With the ladder the model bench at slow and cold runs to its end with 3 retries (the detector and both pulsed decks
on gmin stepping). The figures of both benches at the crossings, with their retries, are in doc/notes/crossings.md
section 4.

## 4 The ten-cycle deck

The loop bench's ten-cycle deck at ss, wcs, 1.14 V, -40 °C started on no pair of the ladder of section 3 with
`gminsteps=0` as its fifth line. In the `make crossings` run of commit 8e9adf3 it failed with the nodeset on the
first four solver lines and then ran without end on the fifth, until signoff's 45-minute time-out stopped the bench.
Its deck cut to 100 ps was run by hand: without the nodeset it failed on all five lines, and a nodeset of every
node from the same deck's operating point at 125 °C, where it converges in 14 s, did not help (KLU ran out of memory,
Sparse took the same NaN). A stronger shunt from every node to ground started it on Sparse, with or without the
nodeset: 1, 10 and 100 Gohm all did, in 9 to 29 s. With the nodeset and 100 Gohm the two start decks and the fit
run started as well, so the fifth solver line is now `.option rshunt=1e11 method=trap`, which draws 11 pA at vdd
and moves cp_out's charge by under 0.1 fC a reference period.

With that line the loop bench at slow and cold ran to its end (`signoff sim signoff/nermash.toml loop --corner slow
--at temp=-40`, the command of `make crossings-loop`, on commit fe5a405, run alone). Its two starts, fit run and
ten-cycle deck started on the fifth line, after 18 retries in all, and the settling run on the first. It locked with
a lock error of 1.84 ps, no count or sign error, and the model within 8.5 % on settling and 7.8 % on overshoot
(doc/notes/crossings.md section 4). The fast points' loop runs of commit 8e9adf3 reached the third line at most, so
the change of the fifth line does not bear on them.

## 5 The HBT nodeset in the oscillator decks

Every deck that holds the transistor oscillator now starts its operating point with the two HBTs' thermal nodes at no
temperature rise, as the loop bench's decks do. The line comes from one function (nermash/bench.py, hbt_nodeset),
which takes the oscillator's instance path. The vco bench's tuning and start decks and the noise decks of the
oscillator hold it, and so do the pump, power, mmd and blocks decks built on the vco bench's deck. The tank ladder
was then judged again on the runs listed below (schematic).

| Run                                                                                         | Commit  | Oscillator decks                    | Starts on                                |
|---------------------------------------------------------------------------------------------|---------|-------------------------------------|------------------------------------------|
| `signoff sim signoff/nermash.toml pump --corner tt --at vdd=1.26 --at temp=-40 --samples 0` | b8ddb0e | pump_tuning, 4 attempts             | the fourth offset (6 mV)                 |
| `signoff sim signoff/nermash.toml pump --corner fast`                                       | b9c9c2b | pump_tuning, nominal and 10 samples | the first offset, start_retries 0 in all |

With the nodeset the pump's oscillator deck at tt, 1.26 V, -40 °C still fails on the offsets of 4, 5 and 3 mV, each
at 60 fs with "Timestep too small ... trouble with node vt#branch". Every attempt's log still shows "The temperature
limiting function received NaN" before ngspice's gmin stepping finds the operating point. At fast the same message
appears in the oscillator decks of samples 1, 7 and 10, which start on the first offset all the same. The NaN
therefore does not come from the thermal nodes' first guess alone, and the nodeset does not replace the ladder. The
tank ladder stays, because it is still climbed at tt, 1.26 V, -40 °C. An earlier run of that point on commit 2c15a96
climbed the same way. Its samples, which climbed to the second, fourth and sixth offsets in `make range-starts`, were
not run again.

The vco bench was not judged. Its run `signoff sim signoff/nermash.toml vco --corner tt` on commit b9c9c2b waited 20
minutes for a free core while every core ran other simulations, and signoff's time-out stopped it before its first
deck. Its start_retries at tt, slow and fast, and those of the power and noise benches, are still to be read.

The nodeset alone did not start every deck. The mmd bench's oscillator run at slow failed with it on the 4 and 5 mV
offsets and started with the kit's guess at neither, but with the nodeset at 5 mV (doc/notes/wire_loads.md section 6),
and the loop bench already turned the nodeset against the kit's guess. So the nodeset line is the first rung of a
ladder of its own (nermash/bench.py, hbt_guess and HBT for xvco), whose second rung leaves the kit's guess. The runner
turns it before the tank offset, so every offset is tried with both guesses. The loop bench takes the same ladder for
xip.x_vco. The runs above were made before this ladder, with the nodeset on every attempt.
