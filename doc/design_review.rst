.. ===========================================================================
.. design_review.rst  faults found in the plan, and what covers them
.. ===========================================================================

=====================
nermash design review
=====================

1 Plan review
=============

The plan was reviewed before design work by engineers who had only the requirements and the plan. They worked
concrete cases through it at the worst corner and reported only faults they could show. The table below keeps each
fault, its severity, the fix taken into the plan, and the test or run that covers it. A fault stands as not yet
covered until its test runs in CI.

.. list-table:: Faults found in the plan
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Ratio 23.5 at 3.075 GHz with p alternating 0111 and 1000. The last 2/3 cell reads p about 2.6 ns after the
       divider edge, and the new p arrives 3.4 to 3.7 ns after it, so the count is off by 8.
     - high
     - Each cell reads p on the edge that ends its own modout pulse. The retime flop samples cell 1 on the same
       oscillator edge, so div_clk rises after every cell has read p, and a p made at div_clk edge n sets the period
       that starts at edge n + 1. The window is then more than 19 oscillator periods at ratio 20.
     - The mmd bench at slow and fast, 3.075 GHz, p alternating 0111 and 1000 (row mmd_count), and loop_count in
       the loop bench.
   * - DR-2
     - A sign-only search at vdd / 2 ends up to one step below the target, so the loop rails.
     - high
     - The search closes the loop on each trial band and reads the vtune window comparator (vcomp).
     - Not yet covered. The model and the logic bench will sweep targets across every band boundary.
   * - DR-3
     - cal_fail cannot tell an edge output from an impossible ratio.
     - high
     - cal_fail is set only when band 0 leaves vtune above the window or band 15 below it, and the loop is opened.
     - Not yet covered. The logic bench around the model will run 2.925 GHz at fast, 3.075 GHz at slow, and NDIV
       19.5 and 27.5.
   * - DR-4
     - The first filter crosses at 0.90 MHz, and the bandwidth allocation does not close.
     - high
     - Kvco 64 MHz/V, R1 12.5 k, C1 63 pF, C2 2.6 pF, R3 20 k, C3 0.5 pF in total, and a pump table of 152 to
       264 uA in 16 uA steps.
     - Not yet covered. A model unit test of both filters, and the model's bandwidth rows over bands and corners.
   * - DR-5
     - The MIM step grows 10 % at the slow corner while the varactor's span does not, so the overlap falls to 18 %.
     - high
     - The band spans at least 1.5 steps at typical, with a coverage of 13.8 %.
     - The vco bench's overlap_pct over all 15 adjacent pairs at every corner (row band_overlap).
   * - DR-6
     - Phase margin leaves out the sampling delay and the varactors' load on vtune.
     - high
     - C3 is the total on vtune, so the drawn C3 is 0.5 pF less the varactors' share. The model includes the delay.
     - The vco bench prints cvtune_ff at every corner. The model's pm_min is not yet built.
   * - DR-7
     - A lock detector with a phase window ignores the bleed offset, so lock never asserts.
     - high
     - The bleed is Icp / 8 from the same code, and the detector uses div_clk counts and the vtune window.
     - Not yet covered. The logic bench will run the bleed on and off, both table ends and fractions 0.5 and 0.999.
   * - DR-8
     - A new ratio is lost while div_clk is stopped, and a write while locked rails the loop.
     - medium
     - A holding register, PREADY that never waits for div_clk, and a new search on a write while locked.
     - Not yet covered. Logic bench sequences of two writes with div_clk stopped and writes while locked.
   * - DR-9
     - The whole transistor loop takes 14 to 30 minutes a corner, and choosing its form by seconds at run time would
       make CI depend on the machine.
     - medium
     - The phase step and run length are fixed from the model, and the form at each corner is fixed in the bench
       from a recorded timing run.
     - make loop-timing records processor seconds per simulated nanosecond; the loop bench prints cpu_s beside its
       figures.
   * - DR-10
     - div_clk can reach 165 MHz on the first search step.
     - medium
     - The flow also times div_clk at 6.0 ns on the fast Liberty.
     - Not yet covered. The flow bench's slack.

2 Second review
===============

A second reading of the plan found the cases below. Each was worked by arithmetic or by the shortest simulation that
shows it. The cases about logic that is not yet built are rules in doc/control_logic.rst and open items in
signoff/pending.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 6 30 30 34

   * - Id
     - Case
     - Fix
     - Status
   * - R2-1
     - vtune_force acts through the pump alone. C1 sits behind R1 (0.79 us), so a 50 ns force lifts it by tens of
       millivolts from cold, and the released filter falls back below the window.
     - The lf cell has its own force switch on C1's top plate and on cp_out, below 150 ohm in total with its vdd / 2
       divider, which only conducts while force is high.
     - Fixed in lf. The lf bench presets C1 from 0 V in 50 ns at every corner (row lf_preset).
   * - R2-2
     - A phase error of a few ns after release drives vtune out of the window within a few reference cycles, so the
       search takes phase acquisition for a wrong band.
     - The search ignores vcomp until phase acquisition is over, and the search time is budgeted within 10 us.
     - Not built yet (logic). Listed in signoff/pending.
   * - R2-3
     - The routed logic's clock tree and output delay could push p past the read window of the last cell at slow.
     - The read window is a whole divider cycle (section DR-1), so the delay of the routed logic only has to stay
       below about 19 oscillator periods. The flow will constrain div_clk to p[3:0] with the tree included.
     - Handled in the divider. The flow constraint is not built yet and is listed in signoff/pending.
   * - R2-4
     - With the bleed off, divider edges wander by two oscillator periods around the sampling edge, so exact window
       counts of 64 seldom come four times in a row.
     - Each window accepts 63 to 65, and four consecutive windows must total 256 plus or minus 1.
     - Not built yet (logic). Listed in signoff/pending.
   * - R2-5
     - A second ratio written before lock keeps the band of the first, so the loop rails with no flag.
     - Every accepted NDIV write, in any enabled state, restarts the search once the last ratio is acknowledged.
     - Not built yet (logic). Listed in signoff/pending.
