.. ===========================================================================
.. design_review.rst  faults found in the plan, and what covers them
.. ===========================================================================

=====================
nermash design review
=====================

1 Plan review
=============

The faults below come from readings of the requirements and the plan before design work, which worked concrete
cases through the plan at the worst corner and kept only faults that a case could show. The table below keeps each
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
     - The logic bench's lock_sweep (23.4 to 24.6 in steps of 0.05 on the design plant) and the model bench's lock
       cases through the RTL at every corner, which include both range ends and a ratio at a band's window edge.
       The sweep across every band boundary at every corner is not run.
   * - DR-3
     - cal_fail cannot tell an edge output from an impossible ratio.
     - high
     - cal_fail is set only when band 0 leaves vtune above the window or band 15 below it, and the loop is opened.
     - The logic bench's cases cal_fail_19p5, cal_fail_27p5, cal_fail_above_coverage and cal_fail_below_coverage,
       and the model bench's lock cases at 23.4 and 24.6 at every corner (row lock_time).
   * - DR-4
     - The first filter crosses at 0.90 MHz, and the bandwidth allocation does not close.
     - high
     - Kvco 64 MHz/V, R1 12.5 k, C1 63 pF, C2 2.6 pF, R3 20 k, C3 0.5 pF in total, and a pump table of 152 to
       264 uA in 16 uA steps. After the first loop measured 64 to 112 MHz/V, the codes became a geometric ladder of
       113 to 206 uA at tt in steps of 8.4 to 9.5 %, and the table is indexed by the output frequency (R3-2).
     - tests/test_model.py (1.00 MHz with 62.0 deg for the planned filter, 0.903 MHz with 62.4 deg for the first), and
       the model bench's rows bandwidth_low and bandwidth_high over every band at its window ends and centre and
       ratios 23.4 to 24.6, with the table's codes, at every corner.
   * - DR-5
     - The MIM step grows 10 % at the slow corner while the varactor's span does not, so the overlap falls to 18 %.
     - high
     - The band spans at least 1.5 steps at typical, with a coverage of 13.8 %.
     - The vco bench's overlap_pct over all 15 adjacent pairs at every corner (row band_overlap).
   * - DR-6
     - Phase margin leaves out the sampling delay and the varactors' load on vtune.
     - high
     - C3 is the total on vtune, so the drawn C3 is 0.5 pF less the varactors' share. The model includes the delay.
     - The model bench measures the drawn C3 and the varactors' capacitance at each corner and includes the
       measured sampling delay in pm_min_deg (row phase_margin). The row model_overshoot holds the model to the
       transistors.
   * - DR-7
     - A lock detector with a phase window ignores the bleed offset, so lock never asserts.
     - high
     - The bleed is Icp / 8 from the same code, and the detector uses div_clk counts and the vtune window.
     - The logic bench's cases lock_bleed_off_half, lock_bleed_off_near_one and pump_code_seven_bleed_toggle (code 7,
       bleed switched off and on while locked, no lol).
   * - DR-8
     - A new ratio is lost while div_clk is stopped, and a write while locked rails the loop.
     - medium
     - A holding register, PREADY that never waits for div_clk, and a new search on a write while locked.
     - The logic bench's cases reset_divider_stopped, ndiv_during_search_and_locked and restart_and_manual_band.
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
     - The flow bench times the routed logic with div_clk at 6.25 ns on the slow Liberty and 6.0 ns on the fast one
       (rows logic_setup and logic_hold in CI, doc/logic_flow.rst).

2 Second review
===============

A second reading of the plan found the cases below. Each was worked by arithmetic or by the shortest simulation that
shows it. The rules for the logic are in doc/control_logic.rst.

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
     - The search ignores vcomp for 600 ns after each release and rejects a band only after 40 cycles outside.
     - Built. The logic bench's cases phase_error_late_4ns and phase_error_early_4ns keep band 7.
   * - R2-3
     - The routed logic's clock tree and output delay could push p past the read window of the last cell at slow.
     - The read window is a whole divider cycle (section DR-1), so the delay of the routed logic only has to stay
       below about 19 oscillator periods. The flow will constrain div_clk to p[3:0] with the tree included.
     - Handled in the divider. flow/constraint.sdc holds p within the least read window less 0.3 ns of wire, counted
       from div_clk's port with the tree's latency, and the flow bench times it at both corners (doc/logic_flow.rst
       section 4).
   * - R2-4
     - With the bleed off, divider edges wander by two oscillator periods around the sampling edge, so exact window
       counts of 64 seldom come four times in a row.
     - Each window accepts 63 to 65, and four consecutive windows must total 256 plus or minus 1.
     - Built. The logic bench's bleed-off cases lock.
   * - R2-5
     - A second ratio written before lock keeps the band of the first, so the loop rails with no flag.
     - Every accepted NDIV write, in any enabled state, restarts the search once the last ratio is acknowledged.
     - Built. The logic bench's case ndiv_during_search_and_locked.

3 Review of the first loop
==========================

The netlists, benches and waveforms of the first loop were read again, and each fault below was run at one corner
before it was mended at its cause. Every figure comes from the schematic with estimated wire loads, and the runs that
cover each case are named in the last column.

.. list-table:: Review of the first loop
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - At ss, 1.14 V, -40 C the tank swing fell to 0.42 to 0.59 V, the divider clock to 0.24 to 0.30 V, band 0's gain
       collapsed from 108 to 14 MHz/V between 0.6 and 0.9 V, and outbuf did not toggle with the corrector off. At ff,
       1.14 V, 125 C the collectors saturated. The tail and the CML stages followed the beta multiplier.
     - high
     - The tank and the CML stages (vbuf, the divider cells, retime) take vdd / 4 over rppd, the same resistor type as
       their loads, so each CML swing is a fixed share of vdd. The divider cells are sized for that form and counted at
       the design minimum clock of 0.35 V. outbuf's starved stage runs at eight units.
     - vco bench row vbuf_clock_swing and mmd_count at every corner, dcc row duty_cycle_cold_drive, and the five
       points of doc/notes/crossings.md. The tank swing still moves by more than 25 % at slow, fast and the cold
       crossing, which is listed there and stands in signoff/pending as tank_swing_aim.
   * - R3-2
     - With the measured Kvco of 64 to 112 MHz/V the loop crossed at 1.24 to 1.31 MHz, and a table indexed by the bank
       code alone cannot follow a gain that goes with the output frequency.
     - high
     - The pump codes are a geometric ladder of 113 to 206 uA at tt, and the table is indexed by the output frequency,
       which the logic knows from NDIV. The codes come from the model bench at tt through benches/icp_table.py.
     - Model bench rows bandwidth_low, bandwidth_high and phase_margin at every corner. The crossover spans 0.744 to
       1.276 MHz, inside the rows' 0.7 to 1.3 MHz but outside the 0.8 to 1.2 MHz aimed at, which stands in
       signoff/pending as bandwidth_aim (doc/notes/model.md section 9).
   * - R3-3
     - vcomp's thresholds follow vdd, so adjacent bands overlapped by about 1.06 steps inside the window at slow, and
       a target in the gap has no band that holds vtune inside it.
     - high
     - The bank's steps were evened and the comparator's pairs enlarged. The vco bench measures the overlap between
       vcomp's own thresholds, less the largest offset of five fixed-seed samples, and prints the thresholds, which the
       model's search uses.
     - vco bench row vcomp_window_overlap (at least 10 %) at every corner.
   * - R3-4
     - The reference spur was measured with cp_out at vdd / 2 only, where the UP and DN mismatch and the dummy
       branch's charge sharing are least.
     - medium
     - The pump bench measures the currents, the offset and the spur at vtune 0.35, 0.6 and 0.85 V with the gain at the
       same vtune, and keeps the worst.
     - Rows ref_spur, ref_spur_mismatch and pump_offset.
   * - R3-5
     - pump.py held Kvco and the varactors' capacitance per corner, and loop.py the preset bands, vtune and the
       varactors' share, all typed from earlier runs.
     - medium
     - The pump bench runs its own oscillator (bands 0 and 15) at the three vtune points. The loop bench takes its
       presets from the model stage's measurements of the same run.
     - pump bench at every corner (kvco and cvtune figures), loop bench figures preset_band and preset_error_mhz.
   * - R3-6
     - The highest frequency at slow was 0.7 % above 3.075 GHz and the lowest at fast 0.8 % below 2.925 GHz, too thin
       for a drawn tank.
     - medium
     - The bank was re-centred, and the fixed tank capacitor was then enlarged by 0.3 % in area, which gives 1.58 % at
       slow and 1.60 % at fast. doc/notes/vco_corner_coverage.md gives the margins at each corner and names the limit
       that binds.
     - vco bench rows tuning_low, tuning_high and band_overlap at every corner.
   * - R3-7
     - At slow, four mismatch samples of the corrector still drifted by -0.35 to -0.65 % in the last 50 ns.
     - medium
     - The duty cycle is read after 1500 periods, about twice the slowest sample's settling, and the drift over the 150
       periods before it is printed and held.
     - Rows duty_cycle, duty_cycle_mismatch, duty_drift and duty_drift_mismatch.
   * - R3-8
     - vbuf's swing was an interface that nothing held, and every divider bench drove its cells at a typed swing.
     - medium
     - The design minimum clock of 0.35 V each side is stated once in doc/notes/mmd.md. The vco bench holds vbuf to it,
       and the mmd bench drives the cells at it and fails when the swing that it reads at the cells is off by 5 %.
       vbuf's replica loop sets each side's swing to 0.42 vdd, which gives 0.356 V at slow on band 15
       (doc/notes/vco_vbuf_swing.md).
     - vco bench row vbuf_clock_swing, mmd bench figure clock_pp_mv and row mmd_count.
   * - R3-9
     - make run failed after 9 minutes, because signoff sim exits 1 while rows of the bench are open, and the plot was
       never drawn.
     - medium
     - The target draws the plot whenever the settling waveform exists and fails when the bench did not reach its last
       figure.
     - make run in a fresh clone (doc/notes/loop.md, section 13).
   * - R3-10
     - At fast, band 15 and vtune 0.603 V, the .ic on the tank stopped the open-loop run at its first time point.
     - medium
     - The .ic is gone, and a 1 mA, 50 ps current kick from the bench starts the tank from its own operating point. The
       loop stage starts the whole deck at 2.925 and 3.075 GHz at every corner. The first time step of the whole IP
       still fails at some start voltages under each solver, so a deck that fails at its start climbs a ladder of KLU,
       Sparse and the two with a 1 Tohm shunt on every node, each retry counted as solver_retries (doc/notes/loop.md,
       section 16).
     - Row loop_start.
   * - R3-11
     - The fitted divider delay was read modulo one oscillator period and clamped at 1 ps at slow.
     - low
     - The delay is measured from the oscillator edge that ends the counted period, and the bench fails rather than
       clamp.
     - Loop bench figure div_delay_ps at every corner.
   * - R3-12
     - The slow loop run printed 192 time reversals of the Icarus shim.
     - low
     - The count is printed per run beside the count and sign figures of the same run.
     - Loop bench figures settle_time_reversals and cosim_time_reversals, beside count_errors and wrong_sign.
   * - R3-13
     - Found by the loop bench's comparison, not by the reading. The model's overshoot was 2 to 4 points above the
       transistors' at every corner (29.3 % apart at fast), because the pump's steered nodes carry a charge that
       follows v(cp_out) into the filter each period, a leak that damps the loop, and the pulsed current is about
       10 % below the DC current. The DC pump sweep saw neither.
     - medium
     - The model stage measures the pump in pulsed operation (charge per pulse, leak and offset by code), and the
       Plant, the bandwidth and margin rows, the table generator and the noise shaping use them.
     - Rows model_settling and model_overshoot at every corner (doc/notes/model.md, section 8).
   * - R3-14
     - Found by the logic bench's case restart_and_manual_band once the pump table's codes rose. pfd_rst_n was released
       on the reference edge itself, so the detector could miss that edge and see almost a whole period of error,
       and a restart's search rejected band 7, which holds 24.0 at 0.40 V, and ended on band 8 at 0.83 V.
     - medium
     - pfd_rst_n changes on the falling edge of ref_clk, half a period away from every reference edge.
     - The logic bench (row logic_bench), case restart_and_manual_band (doc/notes/logic.md, section 8).

4 Review of the work after the first loop
=========================================

A reading of the plan for the logic, the model and the corners found the cases below before that work was built.

.. list-table:: Review of the work after the first loop
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-11
     - The logic bench asked for cal_fail at 2.925 GHz at fast and 3.075 GHz at slow, which are in range and covered.
     - high
     - Both must lock at every corner. cal_fail is tested with ratios 19.5 and 27.5 and targets just outside the
       plant's coverage.
     - The model bench's lock cases at every corner (row lock_time) and the logic bench's cal_fail cases.
   * - DR-12
     - A pump table indexed by the bank code alone cannot hold the bandwidth over corners.
     - high
     - The table is indexed by the output frequency (R3-2).
     - Model bench rows bandwidth_low, bandwidth_high and phase_margin over every band at every corner.
   * - DR-13
     - Adjacent bands barely overlap inside vcomp's window at slow.
     - high
     - As R3-3.
     - vco bench row vcomp_window_overlap at every corner.
   * - DR-14
     - The 1.2 us settling run ended before the slow closed-loop pole had died out, and a tolerance near the undershoot
       made the settling time jump.
     - high
     - The settling run lasts 1.5 times the model's settling time at the corner, and both settling times are read where
       the error stays within 3 % of the run's first error, on the smooth tail.
     - Rows model_settling and model_overshoot.
   * - DR-15
     - Corner figures would have been typed into the logic bench's plant, and vbuf's swing into the layout bench.
     - medium
     - The corner lock cases run the RTL around the model inside the model bench. The logic bench's plant is the design's
       own values (tests/cases/plant_design.json). vbuf's least swing is a row of the vco bench, and divider benches
       drive at the design minimum.
     - Row lock_time, the logic bench, row vbuf_clock_swing and the mmd bench's clock_pp_mv.

5 Review of the CI time
=======================

A reading of the plan to bring CI's processor time down found the cases below before that work was built.

.. list-table:: Review of the CI time
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-17
     - The loop bench split into parallel ngspice processes. Its decks, raw files and logs had fixed names in one run
       folder, so the settling run and the ten transistor cycles would pick up each other's top deck and waveforms,
       and loop_count and loop_sign could be judged on the wrong run. Processor time taken from all children around
       one call would count the other runs too.
     - high
     - Each concurrent run has a folder of its own, and its processor time is read from its own child process.
     - The loop bench's runs (start_low, start_high, fit, open_model, settling, cycles), each in a folder of its own
       with its processor time printed as cpu_<run>_s, the loop rows at every corner, and tests/test_loop_runs.py.
       Every ngspice process of the benches now starts through one runner, nermash/bench.py ngspice, which reads
       the time from wait4 on that process and holds one of the machine's cores while it runs
       (tests/test_cores.py).
   * - DR-20
     - The faults kept a floor that the other levers could not lower. bleed_into_dummy reran the whole pump bench at
       every corner (about 8 minutes at each), lf_r1_short the model bench (about 12 at fast), and the drawn cell's
       configuration ran before the synthesizer's.
     - medium
     - lf_r1_short stays on the model bench, which is shortened, because one circuit fault must move a row of the
       model. bleed_into_dummy moves to a short bench of the pump's offset with a row of its own. The drawn cell's
       configuration runs beside the synthesizer's in `make test`.
     - The fault bleed_into_dummy on row bleed_offset of the bench bleed, lf_r1_short on row bandwidth_low of the
       model bench, and the wall and processor time that .ci/run prints (doc/notes/ci_time.md).

6 Review of the drawn cell's repairs
====================================

The extracted div23_first missed its count at slow, so its repair was read against the plan and the project, and
runs of the cell's own slow deck (extracted, 3.075 GHz, commit a58ef71's layout) located the miss. The cases of those
runs come first, then the faults that the reading found between the parts.

.. list-table:: Cases of the drawn cell's repair
   :header-rows: 1
   :widths: 6 30 30 34

   * - Id
     - Case
     - Fix
     - Covered by
   * - R6-1
     - The cell's deck at slow at 50 time steps a cycle in place of 20 gives the same 7 count errors, so the miss is
       the circuit's and not the solver's.
     - None needed in the bench.
     - Row div_count of signoff/div23_first.toml at tt, slow and fast.
   * - R6-2
     - With 0.43 V of clock at the cell in place of 0.35 V the cell counts at slow. vbuf held 0.356 V at slow against
       the 0.35 V minimum, so neither side of the interface had margin.
     - vbuf's swing reference at 0.5 vdd, and the cell made to need less swing (R6-3), so the design minimum stays at
       0.35 V with margin on both sides. One definition in nermash/clock.py, the budget in
       doc/notes/layout_div23_first.md section 6.
     - Rows vbuf_clock_swing and div_count at every corner, tests/test_clock.py (the row equals the definition).
   * - R6-3
     - Even at 0.52 V of clock the extracted cell miscounted at 3.2 GHz at slow, under 4 % of frequency margin, and in
       the chain retime missed cell 1's modout pulse at the oscillator's top.
     - Every stage of cell 1 and of div23 at 1.19 times its current at the same swings, cell 1's M master on 6 µm
       tails, and a floorplan with the clock buffer at the end of the latches and the two sides of each master
       latch kept apart (doc/notes/layout_div23_first.md sections 1 and 5).
     - Row div_count and the stretch row div_fmax (3.4 GHz at slow), rows mmd_count and mmd_p_setup at slow and
       fast.
   * - R6-4
     - The design review said the plan was reviewed by people.
     - Section 1 says that the faults come from readings of the requirements and the plan.
     - This document.
   * - R6-5
     - A new user had to run a pip step before `make run`.
     - `make` installs requirements.txt once behind build/requirements.stamp.
     - `.ci/run`, which runs no pip step of its own.
   * - R6-6
     - The mmd bench timed p at ratios 23 and 24 only, while the modulator reaches 20 and 28.
     - The mmd bench also counts ratios 20 and 28 at the oscillator's top frequency (band 0 at 0.9 V, measured in
       the same run) and prints the least read window over all four.
     - Rows mmd_count and mmd_p_setup at slow and fast, figure p_to_read_ps.

.. list-table:: Faults of the drawn cell's repair
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-16
     - With the cell's layout key set, the mmd bench would drive the chain from its own fixed source at 0.35 V and
       stop when the cells saw another swing. The extracted chain at slow then counted no period, so mmd_count and
       mmd_p_setup would fail with no figure.
     - high
     - One definition of the design minimum and of vbuf's source impedance (nermash/clock.py) for both divider
       benches, each trimming its source to it in a short run of its own.
     - Rows mmd_count and mmd_p_setup at slow and fast on the extracted cell, which signoff/nermash.toml simulates
       through its layout key.
   * - DR-18
     - An output delay for p built from the read window at ratios 23 and 24 (5.34 ns at slow) would let the routed p
       path run about 1.5 ns past the window at ratio 20.
     - medium
     - The mmd bench prints the least window over ratios 20, 23, 24 and 28 as p_to_read_ps, the figure that the
       flow's constraint on p is to take.
     - Row mmd_p_setup over the four ratios. flow/constraint.sdc takes p_to_read_ps of 4238 ps at slow (CI run T of
       commit 8861017), and the flow bench times p against it (rows logic_setup and logic_hold).
   * - DR-19
     - A redraw that gathers the latches about the clock tracks would move the ck_p jog that the planted layout
       fault patches, and the fault could no longer apply.
     - medium
     - The floorplan was redrawn, with one ck_p jog at the clock buffer in place of two. The patch now leaves out the
       Via2 of that jog, so the clocked pairs of all four latches lose ck_p, and it was seen caught by lvs.
     - The fault of signoff/div23_first.toml, which lvs must catch in CI.

7 Review of the range's ends
============================

The model, loop and pump benches were run at the crossings of the specified ranges on commit 9220d3b (schematic with
estimated wire loads), some of them with the kit's gmin stepping in place of the fixed source stepping. The cases of
those runs come first, then the faults that a reading of the parts found. The figures of the present code at the
crossings are in doc/notes/crossings.md sections 3 and 4, written by `make range-starts` and `make crossings`.

.. list-table:: Cases at the range's ends
   :header-rows: 1
   :widths: 6 34 30 30

   * - Id
     - Case
     - Fix
     - Covered by
   * - R7-1
     - At ss, wcs, 1.14 V, -40 °C the detector and pulsed-pump decks failed their operating point ("trouble with
       node one"), so the model and loop benches stopped.
     - One runner with a ladder for each kind of deck (nermash/bench.py). The detector, pulsed-pump and pump-sweep
       decks try source stepping first and ngspice's own gmin stepping next, and each retry keeps its log and is
       printed as start_retries.
     - tests/test_ladder.py; `make range-starts` (doc/notes/crossings.md section 3), where every deck of the model
       and pump benches starts; `make crossings` at slow and cold, where every deck of the loop bench starts, the last
       ones on a fifth solver line with a 100 Gohm shunt (doc/notes/start_ladder.md section 4).
   * - R7-2
     - With gmin stepping the model at slow and cold gave a least crossover of 0.538 MHz (band 15, vtune 0.807 V,
       pump code 7) against at least 0.7.
     - Not mended (DR-22).
     - `make crossings`, listed in signoff/pending with its figure.
   * - R7-3
     - At ff, bcs, 1.14 V, 125 °C (with gmin stepping) the loop bench's overshoot differed by 23.4 % between the
       model (11.8 %) and the transistors (9.6 %) against at most 20 %, from an initial error of 416 ps.
     - Mended (DR-23).
     - Rows model_overshoot_hot and model_settling_hot in CI.
   * - R7-4
     - At ff, bcs, 1.26 V, 125 °C (as committed) the same difference was 34.7 % (model 10.9 %, transistors 8.1 %,
       333 ps initial error).
     - Mended (DR-23).
     - `make crossings`.
   * - R7-5
     - At ss, wcs, 1.14 V, -40 °C 8 of the pump bench's 10 mismatch samples stopped in the offset sweep's operating
       point ("trouble with node en").
     - The pump-sweep deck holds the same ladder as the detector's.
     - `make range-starts`, every sample at every corner's process and every end of the range.
   * - R7-6
     - Under `signoff sim ... pump --corner tt` two of the ten mismatch samples stopped at 60 fs in the pump
       bench's oscillator run (doc/notes/pump_tt_samples.md).
     - The oscillator's ladder takes a failure inside the first 20 ps as a failed start and moves to the next tank
       offset.
     - tests/test_ladder.py; `make range-starts`.

.. list-table:: Faults of the range's ends
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-21
     - The loop's benches could not start at slow and cold, and a ladder shared naively would put KLU on the
       `.noise` decks, which gives wrong densities without an error.
     - high
     - One runner with a ladder for each kind of deck: source stepping then gmin stepping for the detector and pump
       decks, Sparse alone for noise decks, the solver list for whole-loop decks, the tank offsets for the
       oscillator. The runner refuses a noise deck that does not hold Sparse or that names KLU.
     - tests/test_ladder.py (a deck that starts on a later rung, a deck that fails every rung and so fails its
       bench, no noise deck on KLU); `make range-starts`; `make crossings` at slow and cold.
   * - DR-22
     - The least crossover at ss, wcs, 1.14 V, -40 °C was 0.538 MHz (band 15 at the window's top, 9 MHz/V) against
       at least 0.7.
     - high
     - Not mended. Three attempts on the oscillator's tail are recorded in doc/notes/vco_amplitude.md: a longer tail
       mirror, an amplitude loop on the tank, and a tail raised by half. The last brought the cold swing to tt's and
       the least crossover only to 0.552 MHz, because the swing is the minor cause. The inversion NMOS varactor's C-V
       step lies 124 mV lower in vtune at cold than at tt (vdd, temperature and the ss models), so at the window's
       top it sits at its floor. A bias of the varactors' gates that follows that step is the remedy, not built.
     - Rows bandwidth_low_cold, bandwidth_high_cold and phase_margin_cold (model bench at ss, wcs, 1.14 V, -40 °C in
       CI), the first listed in signoff/pending with its figure; `make crossings`.
   * - DR-23
     - The model's overshoot lay 2.2 to 3.2 points above the transistors' at ff, bcs and 125 °C (23.4 and 34.7 %
       apart against at most 20).
     - high
     - The cause was the bench's start, not the pump. The lf cell's force path leaks about 0.4 µA into C1's top
       plate at 125 °C, so in lock the plate sits 4.7 mV above vtune, while the settling deck started it at vtune
       and so stepped the plate as well as the phase. The model stage measures the plate's leak at each corner, the
       model carries it, and the loop bench starts the plate where the leak holds it (doc/notes/model.md section
       8.1). The agreement is 0.01 % at 1.14 V and 2.8 % at 1.26 V.
     - Rows model_overshoot_hot and model_settling_hot (loop bench at ff, bcs, 1.14 V, 125 °C in CI);
       `make crossings` at ff, bcs, 1.26 V, 125 °C; tests/test_model.py and tests/test_blocks.py (the plate's leak).
   * - DR-24
     - The model drew the pulsed gain linearly between codes 0 and 7, while the bank steps geometrically, so codes 1
       to 6 read 1.9 to 4.1 % high against about 6 % of margin on bandwidth_low at slow. A changed code width would
       also have broken the Python table reader.
     - medium
     - The pulsed gain, leak and offset are taken per ampere of the DC current at codes 0 and 7 and scaled by the
       DC current of every code. The code width, entry count and index rule are defined once in
       rtl/nermash_pkg.sv (function icp_index) and read from there by the model and the table's generator, which
       now chooses each entry's code over tt, slow and fast.
     - tests/test_pump_table.py (Icarus against the model at every entry boundary and lock ratio, and a 4-bit copy
       of the package); tests/test_model.py; the model bench's rows at tt, slow and fast in CI.
   * - DR-25
     - A later change to the oscillator or the pump would leave the crossing figures stale, since the loop's runs
       at the crossings stay outside CI.
     - medium
     - `make crossings` reruns the model and loop benches at the three crossings and writes their table with the
       commit and run folders.
     - doc/notes/crossings.md section 4 and signoff/pending; the datasheet takes its crossing figures from that
       table.

8 Review of the drawn cell in the loop and the loop over the range
==================================================================

The landings that put the extracted div23_first in the loop and started every deck over the range were read again,
and CI was run on a fresh clone of commit 69f7976. The model bench was also run at points that the project had not
run. The table below keeps each fault of that reading, its fix and what covers it now. A row that names CI holds at
the corners of CI when its bench ends, and run Q, the first fresh-clone run with these fixes, was stopped before
every bench had ended (doc/notes/ci_time.md section 11).

.. list-table:: Faults of the drawn cell in the loop
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-26
     - When div23_first was drawn, its schematic lost the 15 fF wire to the next cells on out_p, out_n and modout,
       and the extraction holds only the wiring inside the cell. Cell 1's out saw 5 fF in spice/mmd.sp, and mod_p
       and mod_n saw none on their way to retime.
     - high
     - The wires from the drawn cell to its neighbours are Metal3 kit cparasitics at the level above (spice/mmd.sp),
       each from a floorplan length and the kit's 0.183 fF/µm, never below the former estimate: 20 fF on cell 1's
       out, 15 fF on modout, 5.7 fF on each clock input. The div23_first and vco benches load the cell with the
       same wires (doc/notes/wire_loads.md).
     - tests/test_mmd.py (the benches' wires equal mmd.sp's); rows mmd_count and mmd_p_setup at slow and fast and
       div_count in CI; mmd at slow and at slow and cold and div23_first at slow and cold in
       doc/notes/wire_loads.md section 7.
   * - DR-27
     - The settling run left the window comparator out, although only the oscillator and the dividers may be
       behavioural there, and the pump's spur deck had no comparator on vtune.
     - high
     - vcomp is on transistors in the settling run and on vtune in the pump's lock run. The agreement rows moved,
       so the block stage measures vcomp's capacitance on vtune at each corner (68 fF at tt against C3's 536 fF)
       and the model carries it in C3 (doc/notes/loop.md section 18). In run Q the agreement was 0.9 % on settling
       and 4.4 and 4.1 % on overshoot at tt and fast. The settling run takes 1.3 to 1.4 times its former processor
       time, which was not yet found inside the loop bench (doc/notes/ci_time_loop.md section 6), and the loop
       bench at slow passed its time-out in run Q.
     - Rows model_settling and model_overshoot at tt, slow and fast and model_settling_hot and
       model_overshoot_hot in CI; tests/test_blocks.py (the capacitance measurement).
   * - DR-28
     - The cold bandwidth miss is the inversion NMOS varactor's step against vcomp's window, not the tank's swing:
       the gain at the window's top at slow and cold is 36 to 44 MHz/V.
     - high
     - Not mended. The pending reason of bandwidth_low_cold says what the attempts showed. The remedy is a design
       change that holds the loop's gain over the window and the range.
     - Rows bandwidth_low_cold, bandwidth_high_cold and phase_margin_cold in CI; `make crossings`; signoff/pending.
   * - DR-29
     - The force switch MF0 of lf leaked about 0.5 µA from vdd into C1's top plate at ff and 125 °C.
     - medium
     - Each force switch is a stacked pair whose middle node is held to its off rail while force is low, and the
       drivers are sg13g2_inv_16. The leak at vdd / 2 fell from 474.6 to 12.5 nA at ff, 1.14 V, 125 °C and from
       493.5 to 13.8 nA at 1.26 V (doc/notes/lf.md). The model keeps the measured leak.
     - The lf bench prints the plate's leak at every corner; rows lf_preset and lf_release in CI; the planted fault
       lf_r1_short still applies and is caught.
   * - DR-30
     - benches/crossings.py judged the crossing rows itself, and a NaN figure passed.
     - high
     - The table prints each figure from the run's spec/values.csv and takes its verdict from its spec/table.md, both
       left by `signoff sim`.
     - tests/test_crossings.py (a missing or garbled file, a row missing from either file, values in both orders);
       `make crossings`.
   * - DR-31
     - range_starts.py counted a deck whose every tank offset failed before 20 ps as climbed to a later rung.
     - medium
     - One test of a failed start (nermash/bench.py, failed_at_start) takes the general failure and that of every
       ladder the deck holds, for the runner and for the table alike. The target empties its folder first and
       writes its own block in doc/notes/crossings.md section 3.
     - tests/test_range_starts.py (a tank-ladder case). `make range-starts` at commit 3080962 wrote its own
       block in doc/notes/crossings.md section 3.
   * - DR-32
     - The mmd bench merged its ratio runs in main() with no test, so a swapped min and max would pass.
     - medium
     - The merge is a function (benches/mmd.py, merge): counts summed, read windows by the least, delays by the
       greatest.
     - tests/test_mmd.py (unequal values in both orders, a run missing a figure).
   * - DR-33
     - The crossings of passives against transistors were never run, and the loop bench keyed its form by the
       corner's name, so it stopped at any other corner.
     - high
     - crossings/passives.toml adds ss_bcs and ff_wcs outside signoff/, and `make crossings` runs every block's
       shortest bench and the model there at -40 and 125 °C, and the loop at three points (doc/notes/crossings_passives.md). The loop takes the
       two-run form at every corner, and the dcc bench keys its time step on the process.
     - doc/notes/crossings.md section 4, each miss in signoff/pending.
   * - DR-34
     - `make run` ran the loop twice, because the fast-hot rows ran again at tt.
     - low
     - The fast-hot rows read a second bench entry, loop_hot, with the same command, so the loop bench holds the
       corners' rows alone.
     - CI runs loop at tt, slow and fast and loop_hot at ff, bcs, 1.14 V, 125 °C.
   * - DR-35
     - The pump's dummy node was held near vdd / 2 by an rppd divider, so the steered nodes shared charge with the
       filter at every event. The model read a conductance of 17 to 24 µS at cp_out, and the static offset moved
       from 936 to 1338 ps between vtune 0.35 and 0.85 V at tt.
     - high
     - A unity-gain follower of cp_out drives the dummy node, two complementary transconductors on the node's 2 pF
       biased from the pump's gate lines (doc/notes/cp.md section 6). The offset's spread over vtune fell from 361 to
       479 ps to 15 to 105 ps and the leak at tt from 17 to 20 µS to 1.1 to 2.6 µS (doc/notes/pump_dummy.md). The
       loop's gain rose, so the pump table was chosen again with the rows' limits first; the model gives 0.712 to
       1.222 MHz and at least 58.7° over every band at tt, slow and fast with the filter unchanged (doc/notes/model.md
       section 3).
     - The pump bench prints offset_spread_ps and the model bench pump_leak_c0_us and pump_leak_c7_us at every
       corner; rows ref_spur, pump_offset, bleed_offset, bandwidth_low, bandwidth_high and phase_margin in CI;
       the model bench's band table and `make crossings` of commit 33a782e; the planted fault bleed_into_dummy, regenerated for
       the new cell, is still caught.
   * - DR-36
     - The pump's noise added its states as independent powers, so the mirror chain that sets UP, DN and the bleed
       together counted as baseband noise although its slow part leaves no net charge at lock, and the clipped
       difference of the reset state dropped DN's own noise.
     - medium
     - Every device of cp and pump_ref is classed from the .noise device totals as shared, DN and bleed, UP, DN,
       bleed, buffer or hold, and each class is seen through its own window; the shared chain through the net
       window without its band at zero offset. A device with no class stops the run. The pump's term at tt fell from
       1.01 to about 0.6 ps (doc/notes/jitter.md section 1.2).
     - tests/test_noise.py (a source on all three branches in the lock ratio gives nothing at low offset, one on UP
       alone its windowed density, an unclassed device fails); the model bench prints jitter_pump_shared_ps to
       jitter_pump_hold_ps at every corner; row jitter in CI.
   * - DR-37
     - A band search whose retried neighbour was rejected again entered LOCKING, which it left only on a loss of a
       lock that was never set. With vcomp high on bands 6 and up and low on 5 and down at 24.0 (CTRL 0x5d) the
       sequencer waited from 5.61 µs on with lock, lol and cal_fail low, and a comparator stuck low did the same
       on the first band.
     - medium
     - LOCKING allows 2048 reference cycles (16.4 µs) for the first lock, longer than the 10 µs lock budget plus the
       detector's four windows. Under auto_relock a miss starts one more search and a second miss sets cal_fail,
       without it the first does. The retried band is kept for the loop to try under that limit, because its second
       reading can be a transient too (doc/control_logic.rst section 5).
     - Logic bench cases search_between_windows (cal_fail after two searches, 43.2 µs against the bound of 64.4) and
       vcomp_stuck_low (one search, 18.2 µs against 32.2), each failing on the former RTL.
   * - DR-38
     - OSC and WAIT_RATIO waited for div_clk with no limit, so with div_clk held the sequencer stayed in OSC with en
       high and no flag, and an NDIV write stayed busy for good.
     - medium
     - OSC and WAIT_RATIO each end in FAIL with cal_fail after 255 reference cycles (2.04 µs), ten times what they
       take once the oscillator runs.
     - Logic bench case divider_held (cal_fail in OSC within 334 cycles, then WAIT_RATIO back to FAIL within its
       limit, then lock once div_clk runs), failing on the former RTL.
   * - DR-39
     - ACQUIRE read the live manual bit while the band took manual_band only at the search's start, so setting
       manual during the first acquisition ended the search on the untried trial band.
     - low
     - A CTRL write that changes manual restarts the search, and the mode is latched at each search's start.
     - Logic bench case manual_mid_search (the search restarts and locks on the manual band), failing on the former
       RTL.
   * - DR-40
     - dcc's tail MT1 had 57 to 146 mV across it against a saturation voltage of 176 to 310 mV, so it sat in triode
       at every corner.
     - medium
     - avg and ref are sensed at vdd / 3 through matched 60 k rppd dividers, the pair is 8 µm by 2 µm, and the
       integrator is 2.5 pF, which keeps 0.9 of the former loop gain. The tail keeps at least 121 mV above its
       saturation voltage in every run of doc/notes/dcc.md section 4. The sense ladder's pole as built is 22.7 MHz.
     - The dcc bench prints the tail's headroom at every corner and crossing; rows duty_cycle, duty_drift,
       duty_cycle_mismatch and duty_cycle_cold_drive in CI; `make crossings`.
