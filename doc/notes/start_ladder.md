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
stepping (12 and 15 s), or with the detector held in reset through the operating point. The HBTs' self-heating takes a NaN from the nodeset of 0 on their thermal nodes at -40 °C. The same
nodeset is what starts the ten-cycle deck at slow (125 °C) (doc/notes/loop_extracted_cell.md). The start deck at 2.925
GHz, cut to 100 ps, was run by hand with one change at a time. It failed with the nodeset on every setting tried
(gmin stepping skipped, gmin of 1e-10, noopiter, the tank nodes set to vdd as well). Without the nodeset it started,
on Sparse with the 1 Tohm shunt.

## 3 Fix

Every deck now starts through one runner (nermash/bench.py) with a ladder for each kind of deck. The detector,
pulsed-pump and pump-sweep decks start on source stepping, fall back to ngspice's gmin stepping (gminsteps=1), and
then try each with the 1 Tohm shunt, which draws 1.3 pA at vdd against pump currents of 80 µA and more. The
loop decks climb the four solver lines first, and after the last one the HBT nodeset is dropped (benches/loop.py,
HBT_GUESS). Each failed attempt keeps its log as DECK.startN.log, and each bench prints its count as start_retries.

With the ladder the model bench at slow and cold ran to its end with 3 retries (the detector and both pulsed decks
on gmin stepping), and gave the figures of doc/notes/crossings.md section 4. The loop's figures there come from the
same ladder.
