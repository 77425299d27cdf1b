.. ===========================================================================
.. logic_flow.rst  control logic as placed and routed
.. ===========================================================================

================================
nermash control logic, routed
================================

1 Floorplan
===========

nermash_logic (doc/control_logic.rst) is taken from RTL to GDS by the stock OpenROAD-flow-scripts flow for
ihp-sg13g2, with flow/config.mk and flow/constraint.sdc. Yosys reads the SystemVerilog through read_slang, skips
the generic ABC pass of synth (-noabc), and maps to the cells with ABC against div_clk's 6.0 ns. The block is a square with its core at 40 % utilisation, and the platform's power ring and grid surround
it. Every figure in this document comes from the routed layout of one run, ``signoff sim signoff/nermash.toml flow
--out /tmp/flow-try2`` at commit feb3125 (section 8).

The floorplan of that run is summarised below.

.. list-table:: Floorplan
   :header-rows: 1
   :widths: 50 25 25

   * - Item
     - Value
     - Unit
   * - Die
     - 371.0 x 371.0
     - um
   * - Core
     - 335.5 x 332.6
     - um
   * - Rows
     - 88 of 699 sites
     -
   * - Cells after synthesis
     - 2854
     -
   * - Utilisation at floorplan
     - 40.5
     - %
   * - Place density
     - 0.55
     -

Routing runs on Metal2 to Metal5. The routing tracks are made on the cells' own grid (0.48 um in x and 0.42 um in y
on Metal1 to Metal5), because the platform's tracks miss it, and global routing takes 30 % off every layer. Only
sg13g2_fill_1 and sg13g2_fill_2 fill the rows, because the decap cells break rule M1.b.

.. image:: logic_flow.png
   :width: 60 %

The picture shows the routed block of the same run, drawn by ``make flow-png FLOW_RUN=/tmp/flow-try2/spec/flow/tt``.

2 Clocks and trees
==================

The two clocks enter on their own ports. Each gets its own tree, built with clusters of at most 8 sinks and a
buffer every 100 um, because Liberty's fanout limit of 8 binds the clock nets too. Timing is repaired after the tree
is built, with the SDC read again so that the port budgets follow the tree's mean arrival.

The clocks and their trees are listed below, with latency and skew of the routed layout at each corner, from the
same run.

.. list-table:: Clocks
   :header-rows: 1
   :widths: 14 12 12 16 16 15 15

   * - Clock
     - Slow (ns)
     - Fast (ns)
     - Latency slow (ns)
     - Latency fast (ns)
     - Skew slow (ns)
     - Skew fast (ns)
   * - ref_clk
     - 8.0
     - 8.0
     - 0.449 to 0.636
     - 0.200 to 0.285
     - 0.161
     - 0.072
   * - div_clk
     - 6.25
     - 6.0
     - 0.457 to 0.515
     - 0.199 to 0.231
     - 0.034
     - 0.021

3 Constraints
=============

The SDC derates every cell and net by 5 %, early and late. Every input is driven by sg13g2_buf_4 and every output
is loaded with 10 fF. div_clk is timed at 6.25 ns (160 MHz) with the slow Liberty and at 6.0 ns with the fast one, and the
flow repairs against 6.0 ns throughout. Port budgets count from the mean clock arrival at the registers, except p.

The port budgets are listed below.

.. list-table:: Port budgets
   :header-rows: 1
   :widths: 24 10 12 12 42

   * - Ports
     - Clock
     - Max (ns)
     - Min (ns)
     - Reason
   * - psel, penable, pwrite, paddr, pwdata
     - ref_clk
     - 2.4 in
     - 0
     - A host APB bridge drives them from its own registers, 30 % into the period
   * - prdata, pready, pslverr
     - ref_clk
     - 2.4 out
     - 0
     - The bridge samples them into its registers, so they are needed by 70 % of the period
   * - hi, lo
     - ref_clk
     - 2.0 in
     - 0
     - vcomp's own flops on the rising edge of ref_clk, their clock wire and the route
   * - en, pfd_rst_n, band, icp, bleed_en, vtune_force, dcc_en, lock, lol, cal_fail
     - ref_clk
     - 1.0 out
     - 0
     - pfd_rst_n changes on the falling edge and must settle 1 ns ahead of the next rising edge
   * - p[3:0]
     - div_clk
     - 3.938 after the port edge
     - 0
     - Read window of 4.238 ns less 0.3 ns of wire to the divider cells
   * - rst_n
     - ref_clk
     - 0 in
     - 0
     - Asynchronous, bounded into the reset synchronizers below

p is stable at the divider cells within the read window p_to_read_ps = 4238 ps after div_clk rises at the block's
port, the least over ratios 20, 23, 24 and 28 at the slow corner in the mmd bench of CI run T at commit 8861017. The
port edge is the reference, so the tree's latency counts against p. Every read of the previous cycle comes before
div_clk rises (doc/notes/mmd.md section 3), so the hold budget is 0.

hi and lo are not synchronised in the RTL. vcomp samples its comparators on the rising edge of ref_clk in two
sg13g2_dfrbp_1 (doc/notes/vcomp.md), so the two inputs are timed as ref_clk data.

Every path between the clocks is bounded by one period of the capturing clock from launch to the first stage,
ignoring both trees, and has no hold check. Any other path between them stays timed on the clocks' own edges, so a
crossing that is not named shows as a failure. The crossings are listed below.

.. list-table:: Crossings
   :header-rows: 1
   :widths: 22 30 14 34

   * - Synchronizer
     - First stage
     - Bound
     - Note
   * - reset_sync
     - ref_reset and div_reset, from rst_n
     - one period of each clock
     - Asserts asynchronously, releases on its own clock
   * - ratio_sync
     - request_meta on div_clk
     - one div_clk period
     - Request toggle
   * - ratio_sync
     - div_ratio on div_clk, from sending
     - one div_clk period
     - Loaded two div_clk edges after request_meta at the earliest, held still while the toggle is outstanding
   * - ratio_sync
     - ack_meta on ref_clk
     - 8 ns
     - Acknowledge toggle
   * - lock_detect
     - gray_meta on ref_clk
     - one div_clk period
     - Gray count, bounded by the source period so that no two bits are in flight
   * - lock_detect
     - toggle_sync on div_clk
     - one div_clk period
     - Reference watchdog wave
   * - lock_detect
     - lost_sync on ref_clk
     - 8 ns
     - Watchdog flag
   * - pll_ctrl
     - dither_sync on div_clk
     - one div_clk period
     - Dither bit
   * - lock and lol pins
     - from ref_lost on div_clk
     - 8 ns
     - A level that changes once when the reference stops

In the final sessions every path from one clock to the other ended on one of these first stages or pins (section 8,
crossings_slow.rpt and crossings_fast.rpt), and check_setup reported nothing.

4 Worst paths
=============

The worst path of each group at each corner is listed below, from the routed layout of the same run with the flow's
parasitics.

.. list-table:: Worst paths
   :header-rows: 1
   :widths: 8 8 12 31 31 10

   * - Corner
     - Check
     - Group
     - Start
     - End
     - Slack (ns)
   * - slow
     - setup
     - recovery
     - control.ref_reset.rst_sync_n$_DFF_PN0_
     - control.sequencer.pfd_rst_n$_DFF_NN0_
     - 3.303
   * - slow
     - setup
     - crossing
     - rst_n
     - control.div_reset.stage$_DFF_PN0_
     - 5.156
   * - slow
     - setup
     - div_clk
     - modulator.acc2[0]$_DFF_PN0_
     - modulator.acc3[23]$_DFF_PN0_
     - 1.503
   * - slow
     - setup
     - ref_clk
     - paddr[7]
     - prdata[20]
     - 0.337
   * - slow
     - hold
     - removal
     - control.ref_reset.rst_sync_n$_DFF_PN0_
     - control.sequencer.count_start[3]$_DFFE_PN0P_
     - 0.608
   * - slow
     - hold
     - div_clk
     - modulator.lfsr[11]$_DFF_PN1_
     - modulator.lfsr[12]$_DFF_PN1_
     - 0.267
   * - slow
     - hold
     - ref_clk
     - pwdata[30]
     - control.registers.icp_table[47]$_DFFE_PN1P_
     - 0.206
   * - fast
     - setup
     - recovery
     - control.ref_reset.rst_sync_n$_DFF_PN0_
     - control.sequencer.pfd_rst_n$_DFF_NN0_
     - 3.718
   * - fast
     - setup
     - crossing
     - rst_n
     - control.div_reset.stage$_DFF_PN0_
     - 5.532
   * - fast
     - setup
     - div_clk
     - divider_control.p[3]$_DFF_PN1_
     - p[3]
     - 3.506
   * - fast
     - setup
     - ref_clk
     - paddr[7]
     - prdata[20]
     - 2.022
   * - fast
     - hold
     - removal
     - control.ref_reset.rst_sync_n$_DFF_PN0_
     - control.sequencer.count_start[3]$_DFFE_PN0P_
     - 0.246
   * - fast
     - hold
     - div_clk
     - modulator.lfsr[11]$_DFF_PN1_
     - modulator.lfsr[12]$_DFF_PN1_
     - 0.111
   * - fast
     - hold
     - ref_clk
     - pwdata[30]
     - control.registers.icp_table[47]$_DFFE_PN1P_
     - 0.084

The worst setup slack is 0.337 ns and the worst hold slack 0.084 ns, both met. The setup limit is set by the APB
read path from paddr through the register multiplexer to prdata at the slow corner. The p outputs have 2.936 ns of
setup slack at the slow corner and 3.506 ns at the fast one. The flow's own report of the routed layout, with both
Liberty corners in one session, gives a worst setup slack of 0.34 ns (6_finish.rpt).

5 Violations
============

The routed layout of the same run has the violations below.

.. list-table:: Violations
   :header-rows: 1
   :widths: 60 20 20

   * - Check
     - Count
     - Source
   * - Routing DRC
     - 0
     - Detailed router's report
   * - Antenna
     - 0
     - check_antennas
   * - Unrouted nets
     - 0
     - Nets without wire
   * - Max slew
     - 0
     - Both corners
   * - Max capacitance
     - 0
     - Both corners
   * - Max fanout
     - 0
     - Both corners

6 Area
======

In the same run the routed block holds 2958 cells, fill cells aside, with 49640 um\ :sup:`2` of standard-cell area.

7 Power
=======

The power row (flow.power_mw, at the typical Liberty with div_clk at 160 MHz and the activity of a gate-level
simulation of the logic bench's lock case) comes from benches/flow_power.py, which is not yet part of this branch. The
flow bench fails at that step until it is, so no power figure of the routed logic is given here.

8 Runs
======

The figures come from ``signoff sim signoff/nermash.toml flow --out /tmp/flow-try2`` at commit feb3125, which ran
flow/run in its own folder and timed 6_final.odb with 6_final.spef in one openroad session for each corner. The flow
held two cores.

The run's times are listed below.

.. list-table:: Run time
   :header-rows: 1
   :widths: 60 20 20

   * - Item
     - Value
     - Unit
   * - Flow, wall clock
     - 7.5
     - min
   * - Flow, processor
     - 13.0
     - min
   * - Detailed route, wall clock
     - 295
     - s
   * - Global route, wall clock
     - 59
     - s
   * - Whole bench, processor (cpu_s)
     - 787
     - s

No DRC or LVS deck of the kit was run on the GDS, and the flow's own LVS step was not run. The power step of the bench
failed, as section 7 says, so the run exited with 1 after printing every other figure.
