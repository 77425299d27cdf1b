.. ===========================================================================
.. control_logic.rst  control logic of the synthesizer as built
.. ===========================================================================

======================
nermash control logic
======================

1 Design
========

The control logic, pll_ctrl, starts the synthesizer, chooses the oscillator band with the loop closed, takes the pump
code from a register table, watches the lock and hands each new ratio to the modulator. It runs on ref_clk (125 MHz)
and is reached through a small APB port clocked by ref_clk. The top nermash_logic joins pll_ctrl with the modulator
(mash111) and the divider control (divctl), which run on div_clk. Every module is synthesisable SystemVerilog in its
own file under rtl/, and the pump table's reset codes and index constants are in rtl/nermash_pkg.sv.

The modules are listed below.

.. list-table:: Modules
   :header-rows: 1
   :widths: 20 10 70

   * - Module
     - Clock
     - Function
   * - nermash_logic
     - both
     - Top level, joined to spice/nermash_analog.sp
   * - pll_ctrl
     - both
     - Reset synchronizers, dither synchronizer and the blocks below
   * - ctrl_regs
     - ref_clk
     - APB decode, registers and sticky status
   * - ctrl_sequencer
     - ref_clk
     - Start-up sequence, band search, pump code and cal_fail
   * - lock_detect
     - both
     - Divider cycle counter, lock and loss of lock, reference watchdog
   * - ratio_sync
     - both
     - Toggle handshake of the ratio into div_clk, with a holding register
   * - reset_sync
     - either
     - Asynchronous assertion and synchronous release of rst_n
   * - mash111, divctl
     - div_clk
     - MASH 1-1-1 modulator and divider modulus p = n_int + u - 16

Yosys with read_slang (synth -top nermash_logic) maps the logic of commit e92c174 to 2067 generic cells. The
frontend reported no warning, and ABC noted once that a network it was given is combinational. No other synthesis
has been run.

Every flop that drives an output is reset by rst_n. rst_n asserts asynchronously in both domains and is released
through two flops of each domain's clock, so the div_clk side stays in reset until div_clk runs.

2 Pins
======

The pins of nermash_logic are listed below. They connect to the pins of the same names of spice/nermash_analog.sp,
except that pfd_rst_n drives its rst_n and the buses split into b0 to b3, icp0 to icp2 and p0 to p3.

.. list-table:: Pins
   :header-rows: 1
   :widths: 28 8 64

   * - Pin
     - Dir
     - Function
   * - ref_clk
     - in
     - Reference clock, 125 MHz
   * - rst_n
     - in
     - Power-on reset, active low
   * - div_clk
     - in
     - Divider output
   * - psel, penable, pwrite, paddr[7:0], pwdata[31:0]
     - in
     - APB request
   * - prdata[31:0], pready, pslverr
     - out
     - APB response. pready is always high.
   * - hi, lo
     - in
     - vcomp outputs, sampled on ref_clk. hi means vtune above the window, lo below it.
   * - en
     - out
     - Analog enable of bias, oscillator and comparator
   * - pfd_rst_n
     - out
     - Detector release. Low holds the detector in reset and opens the loop.
   * - band[3:0]
     - out
     - Bank code. Band 0 has the highest frequency.
   * - icp[2:0]
     - out
     - Pump code
   * - bleed_en, vtune_force, dcc_en
     - out
     - Bleed current, filter preset to vdd / 2, duty-cycle corrector enable
   * - lock, lol, cal_fail
     - out
     - Status
   * - p[3:0]
     - out
     - Divider modulus code in the div_clk domain, ratio 16 + p

3 Registers
===========

The registers are 32 bits wide at word addresses. An access to any other address, unaligned ones included, returns
PSLVERR and writes nothing. No access waits, so PREADY is always high. The map is given below.

.. list-table:: Register map
   :header-rows: 1
   :widths: 18 12 14 56

   * - Register
     - Address
     - Reset
     - Content
   * - CTRL
     - 0x00
     - 0x0000_0058
     - Enable and modes
   * - NDIV
     - 0x04
     - 0x1800_0000
     - Ratio n_int + frac / 2^24, 24.0 after reset
   * - BAND
     - 0x08
     - 0x0000_0707
     - Manual band and the band in use
   * - ICP_TABLE0
     - 0x0C
     - 0x3333_3333
     - Pump codes of entries 0 to 7
   * - ICP_TABLE1
     - 0x10
     - 0x3333_3333
     - Pump codes of entries 8 to 15
   * - STATUS
     - 0x14
     - 0x0000_0000
     - Lock state, sticky flags and sequencer state

The fields of CTRL are listed below.

.. list-table:: CTRL
   :header-rows: 1
   :widths: 10 18 10 62

   * - Bit
     - Field
     - Reset
     - Function
   * - 0
     - enable
     - 0
     - Starts the sequence. Clearing it turns the analog blocks off and clears cal_fail.
   * - 1
     - restart
     - 0
     - Writing 1 starts a new search in any state after start-up. Reads 0.
   * - 2
     - auto_relock
     - 0
     - A loss of lock starts a new search.
   * - 3
     - dither
     - 1
     - LSB dither of the modulator
   * - 4
     - bleed
     - 1
     - Drives bleed_en
   * - 5
     - manual
     - 0
     - The next search uses BAND.manual_band without trials. A write that changes it starts a new search.
   * - 6
     - dcc
     - 1
     - dcc_en follows it while enable is set.

The fields of NDIV, BAND and STATUS are listed below. NDIV reads back the last accepted ratio. A write whose n_int
lies outside 19 to 27 returns PSLVERR, sets ndiv_err and keeps the old ratio, and the running loop is left alone.

.. list-table:: NDIV, BAND and STATUS
   :header-rows: 1
   :widths: 14 12 18 10 46

   * - Register
     - Bits
     - Field
     - Access
     - Function
   * - NDIV
     - 28:24
     - n_int
     - RW
     - Integer part, 19 to 27
   * - NDIV
     - 23:0
     - frac
     - RW
     - Fraction in units of 2^-24
   * - BAND
     - 3:0
     - manual_band
     - RW
     - Band for manual mode
   * - BAND
     - 11:8
     - band
     - RO
     - Band driven on band[3:0]
   * - STATUS
     - 0
     - lock
     - RO
     - Lock detector output
   * - STATUS
     - 1
     - lol
     - W1C
     - Sticky loss of lock
   * - STATUS
     - 2
     - cal_fail
     - RO
     - The search found no band, div_clk did not come, or the loop did not lock (section 5)
   * - STATUS
     - 3
     - ndiv_err
     - W1C
     - Sticky refusal of an NDIV write
   * - STATUS
     - 4
     - ratio_busy
     - RO
     - A ratio waits in the holding register or has not been acknowledged
   * - STATUS
     - 11:8
     - state
     - RO
     - Sequencer state, see section 4

Entry k of the pump table is held in ICP_TABLE0 (k below 8) or ICP_TABLE1 at bits 4(k mod 8) + 2 to 4(k mod 8).
The other bits read 0.

4 Sequencer
===========

The sequencer steps through the states below. Its analog outputs are registered from the next state, so each pin
changes on a ref_clk edge and never glitches. pfd_rst_n is retimed to the falling edge of ref_clk and follows the
state half a period later. A release on the rising edge would lose the reference edge that comes with it. A locked
loop's divider edge trails that edge by about 1 ns, so the detector would take it first and read a phase error of
nearly a whole period (section 8 of doc/notes/logic.md).

.. list-table:: Sequencer states
   :header-rows: 1
   :widths: 6 14 10 10 60

   * - Code
     - State
     - en
     - pfd_rst_n
     - Exit
   * - 0
     - OFF
     - 0
     - 0
     - enable set
   * - 1
     - BIAS
     - 1
     - 0
     - After 63 cycles (504 ns) for the bias to start
   * - 2
     - OSC
     - 1
     - 0
     - Once div_clk has counted 16 cycles and no ratio is outstanding, or to FAIL after 255 cycles (2.04 us)
   * - 3
     - WAIT_RATIO
     - 1
     - 0
     - Once no ratio is outstanding, or to FAIL after 255 cycles (2.04 us)
   * - 4
     - PRESET
     - 1
     - 0
     - After 7 cycles (56 ns) with vtune_force high
   * - 5
     - ACQUIRE
     - 1
     - 1
     - After 75 cycles (600 ns), vcomp ignored
   * - 6
     - DWELL
     - 1
     - 1
     - When the trial is decided, see section 5
   * - 7
     - TABLE
     - 1
     - 1
     - After one cycle, with icp taken from the table
   * - 8
     - LOCKING
     - 1
     - 1
     - Loss of lock with auto_relock set, or no lock after 2048 cycles (16.4 us), see section 5
   * - 9
     - FAIL
     - 1
     - 0
     - A new ratio, restart, or enable cleared

Every accepted NDIV write and every restart moves the states from PRESET to FAIL to WAIT_RATIO, so a search in
progress is aborted and a new one starts once the last ratio has been acknowledged. A write during BIAS or OSC is
waited for in OSC. Clearing enable returns to OFF from any state.

The oscillator's start is taken from div_clk itself, so the sequencer does not depend on a start-up time. A ratio
written while div_clk is stopped stays outstanding until the oscillator runs, which OSC waits for. OSC and
WAIT_RATIO end within about 20 divider cycles once the oscillator runs, and the oscillator starts within 20 ns of
its bias at every corner (vco bench, osc_start_s), so their limit of 255 cycles runs out only when div_clk never
comes. The sequencer then goes to FAIL and sets cal_fail. A new ratio or a restart in OSC or WAIT_RATIO starts
their limit again.

5 Band search
=============

The search bisects the 16 bands with the loop closed. Each trial sets the band, presets the filter with
vtune_force for 56 ns while the detector is held, releases both, and ignores vcomp for 600 ns while the loop
acquires phase, because the divider and the reference are not aligned at release and a phase error of about 1 ns
already drives vtune out of the window. The trial is then decided from vcomp as follows.

1. vtune inside the window for 63 consecutive cycles (504 ns) ends the search on that band.
2. vtune above the window for 40 consecutive cycles (320 ns) asks for more frequency, which is a lower band code.
   vtune below it for 40 cycles asks for a higher code.
3. A trial still undecided after 250 cycles (2 us) is decided by the side that vtune left last.

A single excursion is not enough to reject a band, because the settling overshoot of a band that holds the target
near a threshold also leaves the window.

The first trial is the band that holds the ratio at the design values, 10 - floor(3 k / 8) for the pump table index k
of section 6, which runs from band 10 at 23.4 to band 5 at 24.6. At the design values most ratios therefore end the
search on the first trial, and the shift of a few bands at a corner is found by the bisection that follows. In manual mode the only
trial is BAND.manual_band, and the sequencer goes on to TABLE after ACQUIRE without a decision.

The search sets cal_fail when band 0 still asks for more frequency or band 15 for less. The loop is then opened
(pfd_rst_n low), en stays high, and the band stays at that end until a new ratio, a restart or a disable. When the
two neighbours of the target have both been rejected, one of the readings was a phase transient longer than the
acquisition wait, so the other neighbour is tried once more. If it is rejected again, the search ends on it and the
loop gets its chance in LOCKING, because the second reading can be a transient too.

LOCKING allows 2048 cycles (16.4 us) for the first lock. This is longer than the whole 10 us lock budget from
enable plus the lock detector's four windows of 64 cycles, so a loop that can lock at the slowest corner does
within it. A loop that has not locked by then is searched once more if auto_relock is set, and a second miss sets
cal_fail. Without auto_relock the first miss sets cal_fail. Once the loop has locked, the limit no longer applies,
and a loss of lock is handled as in section 7. A target between the windows of two adjacent bands, or a comparator
stuck inside the window, therefore ends flagged instead of waiting in LOCKING.

cal_fail thus covers three faults: no band holds the ratio at the range's ends, div_clk did not come within the
limit of OSC or WAIT_RATIO, and the loop did not lock within the limit of LOCKING. The state field of STATUS reads
FAIL in each case. A write of CTRL that changes manual starts a new search, and the manual mode is taken at the
start of each search, so a search in progress never ends on a trial band that the new mode did not choose.

The 10 ppm lock times from enable that the logic bench measured around the design plant are given in section 11.

6 Pump table
============

The pump code is taken from ICP_TABLE at the start of every search and again in TABLE. The entry is chosen by the
ratio, because the oscillator gain follows the output frequency and not the band code. With N = n_int + frac / 2^24,
the index is clamp(floor((N - 23.4) * 16 / 1.2), 0, 15). The logic compares N in units of 2^-24 against
ICP_INDEX_BASE + k ICP_INDEX_STEP for k from 1 to 15, both constants of rtl/nermash_pkg.sv, so the rule is exact
in integers. The reset codes are the line ICP_TABLE_RESET of that package, which the table generator of the model
rewrites.

7 Lock detector
===============

div_clk drives an 8-bit counter whose Gray code crosses into ref_clk through two flops. The detector runs in LOCKING
only and counts divider cycles in windows of 64 reference cycles. Its rules are listed below.

.. list-table:: Lock rules
   :header-rows: 1
   :widths: 30 70

   * - Event
     - Condition
   * - Window accepted
     - 63 to 65 divider cycles, with hi and lo low on every cycle of the window
   * - lock set
     - Four accepted windows in a row whose counts total 255 to 257
   * - lock cleared, lol set
     - A window of 62 or fewer or 66 or more cycles, hi or lo on 64 consecutive cycles, or a stopped reference

vtune must stay outside for a whole window before lock is lost, because a phase step such as the bleed being
switched off lifts vtune out of the window for about 40 cycles while the frequency holds.

A stopped reference also stops the ref_clk domain, so a watchdog in the div_clk domain looks at a square wave that
changes every fourth reference cycle and flags the reference as lost after 16 divider cycles without a change. While
it is flagged the lock pin is low and the lol pin high, and once the reference returns the sticky lol is set. A
toggle at the reference rate cannot be used, since at a ratio of n + 0.5 with the bleed off the divider edges fall
alternately just before and just after the reference edges and the sampled toggle then looks constant.

Without auto_relock the sequencer stays in LOCKING after a loss of lock and the detector may set lock again by
itself, while lol stays set until it is cleared. A search that ends on a band that cannot hold the target leaves the
sequencer in LOCKING with lock low and no loss event, even with auto_relock set, so software must restart it after a
time-out of its own. No case of the logic bench ended that way.

8 Ratio handshake
=================

An accepted NDIV write is stored in a holding register. Whenever nothing is in flight, the holding register is copied
to a send register and a request toggle changes. The div_clk side synchronizes the toggle through two flops, takes
the send register whole on the next div_clk edge and returns the toggle as its acknowledge, which crosses back
through two flops. The send register is held still while the toggle is outstanding, so it needs no synchronizer of
its own. A write made while a ratio is in flight overwrites the holding register and is sent after the
acknowledge, so the last write always arrives. PREADY never waits for div_clk, and the div_clk side resets to the
NDIV reset value of 24.0 (p = 8). The dither bit crosses through two flops of its own.

9 Timing exceptions
===================

The lock and lol pins combine ref_clk flops with the div_clk watchdog flop, which is how the pins react while
ref_clk is stopped. The paths from the send register of ratio_sync into the div_clk domain are multicycle, held by
the handshake. The Gray counter, the acknowledge, the request, the dither bit and the watchdog wave each cross
through two flops. The pfd_rst_n flop is clocked by the falling edge of ref_clk from a rising-edge flop, so that
path has half a period (4 ns).

10 Verification
===============

The logic bench (python3 benches/logic.py, bench logic with no corners) runs nermash_logic in Icarus with cocotb and
closes its loops around nermash.model.Plant with the design's own values from tests/cases/plant_design.json. At
every reference edge it copies en, band, icp, bleed_en and vtune_force into the plant and returns the plant's
vcomp reading on hi and lo. pfd_rst_n is copied at every falling edge of ref_clk. At every divider edge it pulses div_clk and passes 16 + p as the modulus of the
next period. The lock time runs from enable to the point after which the oscillator's frequency, averaged over 64
reference cycles from the plant's own cycle count, stays within 10 ppm of the target. Averaging over whole reference
cycles removes the pump's ripple, and the plant's count is used because the divider's edges carry the modulator's
steps of several oscillator periods.

The cases are listed below. Their results are in section 11.

.. list-table:: Cases of the logic bench
   :header-rows: 1
   :widths: 30 50 20

   * - Case
     - Checks
     - Result
   * - lock_23p4, lock_24p0, lock_24p6
     - lock in STATUS and on the pin, 10 ppm within 10 us, vtune inside the window, no cal_fail or lol
     - section 11
   * - lock_band_edge
     - The same at the fractional ratio that puts vtune 5 mV below the upper threshold of the band nearest 24.0
     - section 11
   * - lock_bleed_off_half, lock_bleed_off_near_one
     - The same with the bleed off at 23.5 and 23.999, and no lol over a further 6 us
     - section 11
   * - pump_code_seven_bleed_toggle
     - Every table entry at code 7 and lock at 23.999, then the bleed switched off and on again while locked. icp
       is 7, bleed_en follows CTRL, and lock holds with no lol.
     - pass
   * - lock_sweep
     - The same at ratios 23.4 to 24.6 in steps of 0.05, about a quarter of a band step, each from cold start
     - pass
   * - cal_fail_19p5, cal_fail_27p5, cal_fail_above_coverage, cal_fail_below_coverage
     - cal_fail in STATUS and on the pin, the loop open, state FAIL, and lock at 24.0 after a new write. The
       coverage targets lie 0.4 % beyond the highest and lowest window edge of the plant's bands.
     - pass
   * - phase_error_late_4ns, phase_error_early_4ns
     - Target at the middle of band 7, the divider edge placed 4 ns after or before the first reference edge
       after the first release. The early edge then falls on the release itself and is moved 0.001 oscillator
       cycles later, where the detector takes it first. The band never leaves 7, and the loop locks.
     - pass
   * - ndiv_during_search_and_locked
     - A write of 24.4 during the search of 23.6, then 23.5 and 23.8 back to back while locked. Lock at 24.4 and
       then at 23.8 on their own bands, and NDIV reads 23.8.
     - pass
   * - restart_and_manual_band
     - CTRL.restart while locked at 24.0 starts a search that ends on the same band, and restart reads 0. Then
       a neighbouring band that holds 24.0 at least 20 mV inside the window is written to BAND with manual and
       restart, and the loop locks on it without other trials.
     - pass
   * - lol_ratio_jump_relock, lol_ratio_jump_no_relock
     - Locked at 23.6, the divider then counts one more on every other cycle (ratio 24.1). lol is set and lock
       cleared. With auto_relock the loop locks at 24.1, and without it the state and band stay.
     - pass
   * - lol_stopped_reference_relock, lol_stopped_reference_no_relock
     - The reference stops for 2 us while locked at 24.0. The lol pin rises and the lock pin falls during the
       stop, and STATUS.lol is set afterwards. With auto_relock a new search locks, and without it none runs.
     - pass
   * - reset_divider_stopped
     - Locked, then disabled so that div_clk stops, reset, and written 23.7 and 24.3. Each write completes in two
       cycles, p is 8 and NDIV 24.0 after reset, and after enable the loop locks at 24.3.
     - pass
   * - search_between_windows
     - vcomp reads above the window on bands 6 and up and below it on 5 and down at 24.0 with auto_relock (CTRL
       0x5d). The search ends beside the gap, the loop fails to lock, is searched again, and cal_fail is set
       within twice the longest search and the LOCKING limit (8052 cycles), the loop open, state FAIL, no lock on
       the way. With the comparator restored, a new write of 24.0 locks.
     - pass
   * - vcomp_stuck_low
     - Neither hi nor lo ever rises, at 26.0, far above the first trial band. One search ends on the first band,
       and cal_fail is set within the longest search and the LOCKING limit (4026 cycles). A new write of 24.0
       with the comparator restored locks.
     - pass
   * - divider_held
     - div_clk never rises. cal_fail is set in OSC within bias and OSC's limit (334 cycles) with ratio_busy
       shown, a new write then waits in WAIT_RATIO and returns to FAIL after its limit, and once div_clk runs a
       write of 24.0 locks.
     - pass
   * - manual_mid_search
     - manual set, with a neighbouring band that holds 24.0, during the first acquisition of the search of 24.0.
       The search restarts, ends on the manual band with no other trial, locks there, and BAND reads it as found.
     - pass
   * - bad_input
     - NDIV with n_int 0, 18, 28 and 31 returns PSLVERR, sets ndiv_err (cleared by writing 1) and restarts no
       search. Reads and writes of 0x03, 0x18, 0x40 and 0xFC return PSLVERR, and no register changes. The loop
       stays locked at 24.2.
     - pass

The reset test (benches/logic/test_reset.py) samples every output of nermash_logic each 0.5 ns from power-up with
rst_n low, through its release with div_clk stopped, with div_clk running, and through a second reset. Any output
bit that is X or Z counts in unknown_outputs. The modulator check runs mash111 and divctl in Icarus
(tests/cases/mash_tb.sv) for 10^6 words at each of six settings and compares u and p with nermash/mash.py, which
gives modulator_mismatches. The settings are fraction 1 at n_int 19, 0.5 at 23 with and without dither, 0.3 at 24
with dither, and 0.999 at 27 with and without dither.

The figures of the bench are listed below.

.. list-table:: Figures of the logic bench
   :header-rows: 1
   :widths: 30 15 55

   * - Figure
     - Limit
     - Meaning
   * - failures
     - 0
     - Cases with a failed check
   * - unknown_outputs
     - 0
     - Outputs unknown after power-up
   * - modulator_mismatches
     - 0
     - Words where u or p differ from the Python copy
   * - lock_time_max_us
     - none
     - Largest 10 ppm lock time of the lock cases

benches/logic_lock.py offers lock_cases(params_path, cases, folder), which runs the same harness from cold start
with a corner's plant parameters for the model bench and returns, for each case, locked, lock_time_us, band,
icp_code, cal_fail and lock_pin_us.

The fault logic_search_direction (tests/faults/logic_search_direction.patch) makes the search step as if band 0 had
the lowest frequency. The bench then reports failures = 9 (python3 benches/logic.py on a copy of commit 5c075a9 with
the patch applied).

11 Results
==========

The results below come from the logic bench of CI run U (`.ci/run` on a fresh clone of commit 4344d20), on the model
plant with the design values. All 26 cases passed, and the figures were failures = 0, unknown_outputs = 0,
modulator_mismatches = 0 and lock_time_max_us = 4.71. The rows logic_bench, logic_reset and modulator_bit_exact were
met.

The lock cases gave the figures below. The pump codes are the reset codes of the table, which the table generator
chose from the model stage at tt.

.. list-table:: Lock cases (model, design values)
   :header-rows: 1
   :widths: 26 12 8 8 22 24

   * - Case
     - Ratio
     - Band
     - icp
     - 10 ppm lock (us)
     - Lock pin (us)
   * - lock_23p4
     - 23.4
     - 10
     - 7
     - 4.06
     - 3.89
   * - lock_24p0
     - 24
     - 7
     - 5
     - 4.41
     - 4.06
   * - lock_24p6
     - 24.6
     - 5
     - 4
     - 4.53
     - 3.89
   * - lock_band_edge
     - 24.0204
     - 7
     - 5
     - 4.61
     - 3.96
   * - lock_bleed_off_half
     - 23.5
     - 10
     - 6
     - 3.58
     - 3.89
   * - lock_bleed_off_near_one
     - 23.999
     - 8
     - 6
     - 4.02
     - 3.94

In the cases of the sequencer's limits, cal_fail was set 43.2 us after enable in search_between_windows, after
two searches, against its bound of 64.4 us, 18.2 us after enable in vcomp_stuck_low against 32.2 us, and 2.60 us
after enable in divider_held against 2.67 us. In manual_mid_search the trial band was 7 and the loop locked on the
manual band 8.

In lock_sweep the 10 ppm lock times of the 25 ratios lay between 1.73 us (23.75) and 4.71 us (24.05), so every
ratio locked within 5.0 us. The corner plants of the model bench are the ones that decide the margin to the 10 us
budget.
