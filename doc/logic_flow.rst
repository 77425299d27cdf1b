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
--out /tmp/flow-main2`` at commit 0c8377c (section 8).

The floorplan of that run is summarised below.

.. list-table:: Floorplan
   :header-rows: 1
   :widths: 50 25 25

   * - Item
     - Value
     - Unit
   * - Die
     - 375.8 x 375.8
     - um
   * - Core
     - 340.3 x 336.4
     - um
   * - Rows
     - 89 of 709 sites
     -
   * - Cells after synthesis
     - 2962
     -
   * - Utilisation at floorplan
     - 40.6
     - %
   * - Place density
     - 0.55
     -

Routing runs on Metal2 to Metal5. The routing tracks are made on the cells' own grid (0.48 um in x and 0.42 um in y
on Metal1 to Metal5), because the platform's tracks miss it, and global routing takes 30 % off every layer. Only
sg13g2_fill_1 and sg13g2_fill_2 fill the rows, because the decap cells break rule M1.b.

.. image:: logic_flow.png
   :width: 60 %

The picture shows the routed block of the same run, drawn by ``make flow-png FLOW_RUN=/tmp/flow-main2/spec/flow/tt``.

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
     - 0.544 to 0.629
     - 0.240 to 0.285
     - 0.085
     - 0.045
   * - div_clk
     - 6.25
     - 6.0
     - 0.456 to 0.528
     - 0.199 to 0.246
     - 0.072
     - 0.046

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
     - 3.337
   * - slow
     - setup
     - crossing
     - rst_n
     - control.div_reset.stage$_DFF_PN0_
     - 5.152
   * - slow
     - setup
     - div_clk
     - modulator.acc2[0]$_DFF_PN0_
     - modulator.carry2$_DFF_PN0_
     - 1.882
   * - slow
     - setup
     - ref_clk
     - paddr[7]
     - prdata[21]
     - 0.438
   * - slow
     - hold
     - removal
     - control.div_reset.rst_sync_n$_DFF_PN0_
     - modulator.lfsr[14]$_DFF_PN1_
     - 0.553
   * - slow
     - hold
     - div_clk
     - modulator.lfsr[15]$_DFF_PN1_
     - modulator.lfsr[16]$_DFF_PN1_
     - 0.255
   * - slow
     - hold
     - ref_clk
     - pwdata[29]
     - control.registers.icp_table[22]$_DFFE_PN1P_
     - 0.202
   * - fast
     - setup
     - recovery
     - control.ref_reset.rst_sync_n$_DFF_PN0_
     - control.sequencer.pfd_rst_n$_DFF_NN0_
     - 3.724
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
     - 3.488
   * - fast
     - setup
     - ref_clk
     - paddr[7]
     - prdata[21]
     - 2.068
   * - fast
     - hold
     - removal
     - control.div_reset.rst_sync_n$_DFF_PN0_
     - modulator.lfsr[14]$_DFF_PN1_
     - 0.224
   * - fast
     - hold
     - div_clk
     - modulator.lfsr[15]$_DFF_PN1_
     - modulator.lfsr[16]$_DFF_PN1_
     - 0.097
   * - fast
     - hold
     - ref_clk
     - pwdata[29]
     - control.registers.icp_table[22]$_DFFE_PN1P_
     - 0.084

The worst setup slack is 0.438 ns and the worst hold slack 0.084 ns, both met. The setup limit is set by the APB
read path from paddr through the register multiplexer to prdata at the slow corner. The p outputs have 2.887 ns of
setup slack at the slow corner and 3.488 ns at the fast one. The flow's own report of the routed layout, with both
Liberty corners in one session, gives a worst setup slack of 0.44 ns (6_finish.rpt).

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

In the same run the routed block holds 2993 cells, fill cells aside, with 49421 um\ :sup:`2` of standard-cell area.
Synthesis gave 46457 um\ :sup:`2`, of which 44.9 % are flip-flops.

7 Power
=======

The power of the routed logic is taken at the typical Liberty (1.2 V, 25 °C) by benches/flow_power.py. The routed
netlist 6_final.v runs the logic bench's lock case lock_24p0 in Icarus with the kit's cell models and zero delay,
from cold start through lock, and its VCD gives every pin's activity to OpenSTA with the flow's SPEF. The case
reached 10 ppm at 4.41 us and the lock pin at 4.06 us, on band 7 with pump code 5, in 16.07 us of simulated time,
and the VCD annotated every pin of the netlist.

The SDC's clocks set the clock nets, so div_clk runs at 160 MHz there. The lock case runs div_clk at 120.5 MHz on
average over its whole length, so the toggle rate of each data pin launched by div_clk alone is scaled by 160 over
120.5, which keeps its toggles per div_clk cycle. Pins of ref_clk and pins that see both clocks keep their recorded
rates. Glitches are not counted, because the simulation has no cell delays.

The power of the same run is listed below.

.. list-table:: Power at the typical corner
   :header-rows: 1
   :widths: 60 20 20

   * - Item
     - Value
     - Unit
   * - Total, div_clk at 160 MHz (flow.power_mw)
     - 6.417
     - mW
   * - Internal
     - 5.365
     - mW
   * - Switching
     - 1.051
     - mW
   * - Leakage
     - 0.0006
     - mW
   * - Clock network
     - 2.558
     - mW
   * - Total with data at the simulated 120.5 MHz
     - 6.316
     - mW

8 Runs
======

The figures come from ``signoff sim signoff/nermash.toml flow --out /tmp/flow-main2`` at commit 0c8377c, which ran
flow/run in its own folder, timed 6_final.odb with 6_final.spef in one openroad session for each corner and took the
power of section 7. The flow held two cores.

The run's times are listed below.

.. list-table:: Run time
   :header-rows: 1
   :widths: 60 20 20

   * - Item
     - Value
     - Unit
   * - Flow, wall clock
     - 7.4
     - min
   * - Flow, processor
     - 13.1
     - min
   * - Detailed route, wall clock
     - 309
     - s
   * - Global route, wall clock
     - 54
     - s
   * - Whole bench, processor (cpu_s)
     - 801
     - s

The flow bench of CI run U (`.ci/run` on a fresh clone of commit 4344d20, doc/notes/ci_time.md section 13) printed
the same slack, violations, cells, area and power. Beside the other benches there, the flow took 594 s of wall time
and 1048 processor seconds, and the whole bench 1068 processor seconds.

The flow bench of CI run V (``.ci/run`` on a fresh clone of commit bd2380c, doc/notes/ci_time.md section 14) routed
the logic with the pump table's new reset codes (rtl/nermash_pkg.sv) and printed a worst setup slack of 0.207 ns at
the slow corner and 1.993 ns at the fast one, a worst hold slack of 0.207 and 0.083 ns, no violation, 2990 cells in
49 575 um\ :sup:`2` and 6.522 mW. Its worst paths were not read, so the sections above keep the paths of commit
0c8377c, and the setup slack at the slow corner, half of theirs, is not analysed here.

No DRC or LVS deck of the kit was run on the GDS, and the flow's own LVS step was not run.
