# Control logic

## 1 Design

pll_ctrl searches the band with the loop closed, counts divider cycles for lock, and hands ratios to the div_clk
domain by a toggle handshake. doc/control_logic.rst describes it as built. The figures below come from the model, from
nermash.model.Plant with the design values of tests/cases/plant_design.json (as merged at commit 05d985f), run around
the RTL in Icarus with cocotb. The sweeps in sections 2 and 4 used a scratch test module of the same harness that
stepped the ratio from 23.4 to 24.6, and were not kept in the project.

## 2 Search misled by overshoot and phase transients

### Failure

The first search decided a trial on the first vcomp sample outside the window after an acquisition wait of 100 cycles
(RTL of commit 8134518). In the design plant 24.0 lies at 0.40 V on band 7 and at 0.80 V on band 8, so both bands hold
it inside 0.348 to 0.852 V. Both were rejected. The loop's settling undershoot took band 7 below the window and the
overshoot took band 8 above it. The search then found no band, repeated itself and ended late.

With a decision on 40 consecutive samples outside the window, an acquisition wait of 50 cycles, and a search that
ended on its last band when two neighbours had both been rejected (RTL of commit fff5404), 24.5 ended on band 6. Band
5 had been rejected because the phase transient after release held vtune near 0 V for longer than the wait plus the 40
samples, and band 6 settled at 0.977 V, outside the window, so lock never asserted.

### Cause

The divider and the reference are not aligned when the detector is released, and the error can reach a whole reference
period. The loop then slews vtune to a rail for several hundred nanoseconds before it comes back. A band whose target
lies near a threshold also leaves the window by its own settling overshoot.

### Fix

A trial is decided only by vtune staying outside on one side for 40 cycles, and it ends the search after 63 cycles
inside. The acquisition wait is 75 cycles (600 ns). When two neighbours have both been rejected, the other neighbour
is tried once more, because one of the two readings must have been a transient. Over ratios 23.4 to 24.6 in steps of
0.05 every case then locked (case lock_sweep of python3 benches/logic.py at commit 626cca1), and the slowest 10 ppm
lock took 9.37 us, at 23.8. There band 9 holds the target at 0.81 V, next to the upper threshold, where the varactor's
gain is low and the loop settles slowly.

Since commit a595b84 the first trial is the band that holds the ratio at the design values rather than band 7, and the
slowest case of lock_sweep is 8.57 us, at 23.6 (python3 benches/logic.py at commit a595b84).

## 3 Reference watchdog aliased at ratio n + 0.5

### Failure

With the bleed off at 23.5 the detector set lock and then cleared it in the middle of a window with vtune at 0.62 V.
STATUS read 0x0803 (lock and lol both set, state LOCKING) at the end of the case lock_bleed_off_half (RTL of commit
8134518).

### Cause

The watchdog that flags a stopped reference sampled a toggle at the reference rate with div_clk. At a fraction of 0.5
the modulator alternates, so the divider edges fall alternately just before and just after the reference edges. Each
sample then sees the same toggle value, and after 16 such samples the reference was taken for stopped.

### Fix

The watchdog samples a square wave that changes every fourth reference cycle, which a wander of two oscillator periods
cannot alias. Both bleed-off cases pass since commit 1a0c077.

## 4 Lock time read too late

### Failure

At 24.55 the lock pin rose at 6.4 us, but the 10 ppm lock time read 12.56 us, beyond the budget.

### Cause

The frequency was averaged over 32 reference cycles (256 ns). After settling, the mean still wandered by up to 8 ppm,
and a single excursion past 10 ppm late in the run moved the lock time there. The run used an acquisition wait of 63
cycles.

### Fix

The mean is taken over 64 reference cycles (512 ns), where the wander after settling is within 3 ppm and the same run
gives 6.48 us. The time is stamped at the end of the averaging window, so the figure errs late rather than early.

## 5 False loss of lock when the bleed is switched off

### Failure

With every table entry at code 7 and the loop locked at 23.999 with vtune near 0.80 V, switching the bleed off set lol
while the frequency held (case pump_code_seven_bleed_toggle, RTL of commit 564fc7b, STATUS 0x0803).

### Cause

The bleed sets the lock point's phase offset, so switching it off is a phase step of about 1 ns. The loop's response
lifted vtune above the window for about 37 reference cycles, and the detector took any sample outside the window for a
loss of lock.

### Fix

vtune must stay outside for 64 consecutive cycles, a whole window, before lock is lost. A real loss, such as the ratio
jump of lol_ratio_jump_relock, keeps vtune at a rail and is still caught.

## 6 Lock time at the corners' plants

The model bench's first runs (doc/notes/model.md) used the logic merged at commit e18bbcc and found worst 10 ppm lock
times of 9.72 us at tt, 9.55 us at slow and 15.98 us at fast. The parameter files that those runs wrote at each corner
were then run through benches/logic_lock.lock_cases with the logic of commit e5bae7e, at ratios 23.4 to 24.6 in steps
of 0.1 (model, scratch runs outside the project). The worst cases are listed below.

| Corner | Worst 10 ppm lock (us) | At ratio | Bands used |
|--------|------------------------|----------|------------|
| tt     | 8.95                   | 23.9     | 9 to 4     |
| slow   | 9.15                   | 23.7     | 5 to 0     |
| fast   | 8.16                   | 24.4     | 15 to 9    |

Every case locked without cal_fail. At slow, 24.6 ends on band 0, so the coverage there has no band to spare.

## 7 Tool limits met

Icarus 13 supports neither packed nor unpacked array parameters, so ICP_TABLE_RESET is a flat 48-bit vector with entry
15 leftmost. It also reserves inside as a keyword in port lists, even though it does not support inside expressions.

## 8 Restart moved the band

### Failure

After the pump table's reset codes became 4 to 7, the case restart_and_manual_band failed with "restart moved the band
from 7 to 8" (signoff sim signoff/nermash.toml logic --corner tt at commit 5db8fbf, model, design values). The first
search at 24.0 ended on band 7, its first trial, with vtune at 0.40 V. A CTRL.restart while locked searched again.
Band 7 was rejected with vtune below the window, then bands 11 and 9 above it, and the search ended on band 8 at
0.83 V.

Both bands hold 24.0 inside the window (0.348 to 0.852 V), so band 8 is not a wrong answer in itself. Band 7 was
rejected falsely, however. The table below gives the detector's first edges at each release in the same case, read
by a scratch cocotb probe around the RTL of commit 5db8fbf. The divider edge of the locked loop trailed the reference
edge by 0.67 to 1.33 ns just before the restart.

| Release                | First divider edge after release (ns) | Phase error seen (ns) | vtune after release            |
|------------------------|---------------------------------------|-----------------------|--------------------------------|
| First search, band 7   | 4.28                                  | -3.7                  | back from 0 V after 0.42 us    |
| Restart, band 7        | 0.84                                  | -7.2                  | held at 0 V beyond 0.73 us     |

On the restart vtune stayed at 0 V through the 600 ns acquisition wait and the 40 samples that followed, so the trial
was decided as too high a frequency for band 7.

### Cause

pfd_rst_n was registered on the rising edge of ref_clk, which is the reference edge itself. The detector lost that
reference edge and took the divider edge that followed it about 1 ns later as the first event, which it read as the
divider leading by nearly a whole period. With vtune at 0 V the loop slews that error for longer than the
acquisition wait. The cold start released at an arbitrary phase, 4.28 ns before a divider edge, and escaped it, so
the outcome depended on the phase at release.

### Fix

pfd_rst_n is retimed to the falling edge of ref_clk, half a period from every reference edge, so the first edges the
detector takes after a release are the pair that belongs together. The bench copies pfd_rst_n into the plant at the
falling edge. In phase_error_early_4ns the divider edge placed 4 ns before the reference edge then falls on the
release itself, so the bench moves it 0.001 oscillator cycles later. With this change every case passed, and the
restart stayed on band 7 (signoff sim signoff/nermash.toml logic --corner tt at commit e92c174, model, design values,
failures = 0, lock_time_max_us = 4.71).

## 9 Sequencer states with no limit

A search whose retried neighbour was rejected again entered LOCKING, which it left only on a loss of a lock that was
never set. OSC and WAIT_RATIO waited for div_clk with no limit, and ACQUIRE read the live manual bit, so a search
could end on a trial band that manual mode never chose. In each case the sequencer waited for good with lock, lol and
cal_fail low, or ended on the wrong band. The four cases of the logic bench that show it (search_between_windows,
vcomp_stuck_low, divider_held, manual_mid_search) each failed on the RTL of commit ead2219, with 13 failed checks in
all (the cases run alone on that RTL through benches/logic_lock.py, model plant, design values).

### Fix

LOCKING allows 2048 reference cycles for the first lock, with one more search under auto_relock, and OSC and
WAIT_RATIO allow 255 cycles each. Each limit ends in FAIL with cal_fail. A CTRL write that changes manual restarts
the search, and the mode is latched at the search's start. All 26 cases passed, and cal_fail came 43.2 µs after
enable in search_between_windows, 18.2 µs in vcomp_stuck_low and 2.60 µs in divider_held (signoff sim
signoff/nermash.toml logic on the RTL and cases of commit ab017d6; model, design values; failures = 0,
lock_time_max_us = 4.71).
