.. ===========================================================================
.. control_logic.rst  band search, lock detection and ratio handshake
.. ===========================================================================

=============================
nermash control logic (plan)
=============================

This section describes the control logic in the ref_clk domain as it is to be built. Only the modulator (mash111)
and the divider control (divctl) exist in SystemVerilog so far. The rules below are binding on the logic and on its
self-checking bench, and every case that they answer stands in signoff/pending until the bench runs it.

1 Sequencer
===========

After enable the sequencer steps through bias start (0.5 us), oscillator start, band search, the pump current taken
from the per-band table, and the wait for lock. A write of a new ratio while locked starts a new search, and with
auto_relock set so does a loss of lock.

2 Band search
=============

The search is binary over the 16 bands with the loop closed. Each step presets the filter and then reads the vtune
window comparator (vcomp), whose thresholds are 0.35 and 0.85 V at 1.2 V. The rules are these.

1. The preset asserts vtune_force for 50 ns. The force drives cp_out and the top plate of C1 to vdd / 2 through
   less than 150 ohm, so C1 is preset in a few time constants of 9.5 ns, rather than through R1 (0.79 us).
2. vcomp is ignored until phase acquisition is over. The divider and the detector are not aligned at release, and a
   phase error of 1.1 ns is enough to take the linear loop out of the window, so the reading must show the frequency
   error only. The search time stays within the 10 us lock budget with this wait included.
3. vtune above the window asks for a band of higher frequency, below it for a lower one, and vtune that stays inside
   for 0.5 us ends the search.
4. cal_fail is set only when band 0 still leaves vtune above the window or band 15 below it, and the loop is then
   opened.

3 Lock detector
===============

The detector counts div_clk cycles in windows of 64 reference cycles, with the count crossing in Gray code through
two flops. Because the divider edge and the reference edge coincide in lock (and with the bleed off they wander by
up to two oscillator periods about each other), a window is accepted when it counts 63 to 65, and lock needs four
consecutive accepted windows that total 256 plus or minus 1 while vtune stays inside the window. The sticky lol is
set by a window off by two or more, or by vtune leaving the window.

4 Ratio handshake
=================

A new ratio crosses from the register domain by a toggle handshake and is applied whole at a modulator cycle
boundary. A second write while one is in flight waits in a holding register and is sent after the acknowledge, and
PREADY never waits for div_clk. Every accepted NDIV write, in any enabled state, aborts the search and restarts it
once the last outstanding ratio has been acknowledged, so a ratio written before lock still ends in lock at its own
band.
