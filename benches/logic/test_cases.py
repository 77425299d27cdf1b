# ============================================================================
# test_cases.py  logic bench cases around the plant
# ============================================================================

import cocotb
from cocotb.triggers import RisingEdge

from harness import (AUTO_RELOCK, BAND, BIAS_CYCLES, BLEED, CAL_FAIL, CTRL, DCC, DITHER, ENABLE, ICP_HIGH, ICP_LOW,
                     LOCK, LOCK_CYCLES, LOL, MANUAL, NDIV, NDIV_ERR, RATIO_BUSY, RESTART, SEARCH_CYCLES,
                     STATE_FAIL, STATE_LOCKING, STATE_WAIT_RATIO, STATUS, WAIT_CYCLES, Apb, Check, Loop, model,
                     ndiv_word, params_path, reset, word_ratio)

RUN_S = 14e-6
LOCK_BUDGET_S = 10e-6
RELOCK_S = 14e-6
HOLD_S = 6e-6
NORMAL = ENABLE | BLEED | DITHER | DCC


# ============================================================================
# Shared steps
# ============================================================================

def design():
    return model.load_params(params_path())


async def start(dut, ratio, control=NORMAL, params=None):
    loop = Loop(dut, params or design()).start()
    await reset(dut)
    apb = Apb(dut)
    await apb.write(NDIV, ndiv_word(ratio))
    await apb.write(CTRL, control)
    return loop, apb


def window_frequencies(params, vtune):
    return [curve(vtune) for curve in model.curves_of(params)]


def inside(loop):
    params = loop.params
    return params["vcomp_low_v"] < loop.plant.vtune < params["vcomp_high_v"]


async def check_lock(check, loop, apb, ratio, label, since=None):
    """Lock within the budget, the status pins and register, and vtune in the window."""
    status, _ = await apb.read(STATUS)
    lock_time = loop.lock_time(ratio, since)
    check(status & LOCK, f"{label}: STATUS {status:#06x} shows no lock")
    check(loop.dut.lock.value == 1, f"{label}: lock pin low")
    check(not status & CAL_FAIL, f"{label}: cal_fail set")
    check(lock_time is not None and lock_time <= LOCK_BUDGET_S,
          f"{label}: 10 ppm lock time {lock_time} s against {LOCK_BUDGET_S} s")
    check(inside(loop), f"{label}: vtune {loop.plant.vtune:.3f} V outside the comparator window")
    return lock_time


def held_band(loop, since):
    return {sample[3] for sample in loop.samples if sample[0] >= since}


# ============================================================================
# Lock
# ============================================================================

async def lock_case(dut, name, ratio, control=NORMAL, hold=0.0):
    check = Check(dut, name)
    loop, apb = await start(dut, ratio, control)
    await loop.wait(RUN_S + hold)
    lock_time = await check_lock(check, loop, apb, ratio, name)
    status, _ = await apb.read(STATUS)
    check(not status & LOL, f"lol set while locked (STATUS {status:#06x})")
    dut._log.info(loop.trace())
    pin = loop.lock_pin_time()
    loop.stop()
    check.finish(ratio=ratio, band=int(dut.band.value), icp=int(dut.icp.value),
                 lock_time_us=None if lock_time is None else lock_time * 1e6,
                 lock_pin_us=None if pin is None else pin * 1e6)


@cocotb.test()
async def lock_23p4(dut):
    await lock_case(dut, "lock_23p4", 23.4)


@cocotb.test()
async def lock_24p0(dut):
    await lock_case(dut, "lock_24p0", 24.0)


@cocotb.test()
async def lock_24p6(dut):
    await lock_case(dut, "lock_24p6", 24.6)


@cocotb.test()
async def lock_band_edge(dut):
    """A fractional ratio 5 mV inside the top of a band's window near the middle of the range."""
    params = design()
    curves = model.curves_of(params)
    edge_v = params["vcomp_high_v"] - 0.005
    candidates = [curve(edge_v) * params["t_ref"] for curve in curves]
    ratio = min(candidates, key=lambda value: abs(value - 24.0))
    word = ndiv_word(ratio)
    await lock_case(dut, "lock_band_edge", word_ratio(word))


@cocotb.test()
async def lock_bleed_off_half(dut):
    await lock_case(dut, "lock_bleed_off_half", 23.5, ENABLE | DITHER | DCC, hold=HOLD_S)


@cocotb.test()
async def lock_bleed_off_near_one(dut):
    await lock_case(dut, "lock_bleed_off_near_one", 23.0 + 0.999, ENABLE | DITHER | DCC, hold=HOLD_S)


@cocotb.test()
async def pump_code_seven_bleed_toggle(dut):
    """Every table entry at code 7, then the bleed turned off and on again while locked, at fraction 0.999."""
    check = Check(dut, "pump_code_seven_bleed_toggle")
    loop = Loop(dut, design()).start()
    await reset(dut)
    apb = Apb(dut)
    await apb.write(ICP_LOW, 0x77777777)
    await apb.write(ICP_HIGH, 0x77777777)
    ratio = 23.0 + 0.999
    await apb.write(NDIV, ndiv_word(ratio))
    await apb.write(CTRL, NORMAL)
    await loop.wait(RUN_S)
    await check_lock(check, loop, apb, ratio, "code 7")
    check(int(dut.icp.value) == 7, f"pump code {int(dut.icp.value)}, not 7 from the table")

    for control in (ENABLE | DITHER | DCC, NORMAL):
        await apb.write(CTRL, control)
        await loop.wait(HOLD_S)
        status, _ = await apb.read(STATUS)
        check(status & LOCK and not status & LOL, f"bleed {int(bool(control & BLEED))}: STATUS {status:#06x}")
        check(dut.bleed_en.value == int(bool(control & BLEED)), "bleed_en does not follow CTRL.bleed")
    loop.stop()
    check.finish(band=int(dut.band.value))


@cocotb.test()
async def lock_sweep(dut):
    """Ratios 23.4 to 24.6 in steps of 0.05, about a quarter of a band step, each from cold start."""
    check = Check(dut, "lock_sweep")
    params = design()
    times = {}
    for step in range(25):
        ratio = round(23.4 + 0.05 * step, 2)
        loop, apb = await start(dut, ratio, params=params)
        await loop.wait(RUN_S)
        times[ratio] = await check_lock(check, loop, apb, ratio, f"ratio {ratio}")
        loop.stop()
    known = [value for value in times.values() if value is not None]
    check.finish(lock_time_us=max(known) * 1e6 if known else None,
                 lock_times_us={str(ratio): None if value is None else value * 1e6 for ratio, value in times.items()})


# ============================================================================
# Calibration that can't succeed
# ============================================================================

async def cal_fail_case(dut, name, ratio):
    check = Check(dut, name)
    loop, apb = await start(dut, ratio)
    opened = await loop.wait_for(lambda: dut.cal_fail.value == 1, RUN_S)
    check(opened, "cal_fail never set")
    await loop.wait(1e-6)
    status, _ = await apb.read(STATUS)
    check(status & CAL_FAIL, f"STATUS {status:#06x} shows no cal_fail")
    check(not status & LOCK, "lock set with cal_fail")
    check(dut.pfd_rst_n.value == 0, "loop still closed after cal_fail")
    check((status >> 8) & 0xF == STATE_FAIL, f"sequencer in state {(status >> 8) & 0xF}, not FAIL")
    band = int(dut.band.value)

    # nothing hangs: a ratio in range still locks afterwards
    await apb.write(NDIV, ndiv_word(24.0))
    since = loop.plant.time
    await loop.wait(RELOCK_S)
    await check_lock(check, loop, apb, 24.0, "after a good ratio", since)
    dut._log.info(loop.trace())
    loop.stop()
    check.finish(ratio=ratio, band_at_fail=band)


@cocotb.test()
async def cal_fail_19p5(dut):
    await cal_fail_case(dut, "cal_fail_19p5", 19.5)


@cocotb.test()
async def cal_fail_27p5(dut):
    await cal_fail_case(dut, "cal_fail_27p5", 27.5)


@cocotb.test()
async def cal_fail_above_coverage(dut):
    params = design()
    top = max(window_frequencies(params, params["vcomp_high_v"]))
    await cal_fail_case(dut, "cal_fail_above_coverage", word_ratio(ndiv_word(top * 1.004 * params["t_ref"])))


@cocotb.test()
async def cal_fail_below_coverage(dut):
    params = design()
    bottom = min(window_frequencies(params, params["vcomp_low_v"]))
    await cal_fail_case(dut, "cal_fail_below_coverage", word_ratio(ndiv_word(bottom * 0.996 * params["t_ref"])))


# ============================================================================
# Limits of the sequencer
# ============================================================================

def searches(loop, since):
    """Searches since a time: runs of force pulses that are LOCK_CYCLES or more apart."""
    forced = [sample[0] for sample in loop.samples if sample[5] and sample[0] >= since]
    gap = (LOCK_CYCLES - 8) * loop.t_ref
    return sum(1 for before, after in zip([None] + forced, forced) if before is None or after - before > gap)


async def flagged_case(check, loop, apb, bound_cycles):
    """Wait for cal_fail up to the bound; return the time it took from now, with the loop found open in FAIL."""
    began = loop.plant.time
    flagged = await loop.wait_for(lambda: loop.dut.cal_fail.value == 1, bound_cycles * loop.t_ref)
    took = loop.plant.time - began
    check(flagged, f"cal_fail not set within {bound_cycles} reference cycles")
    status, _ = await apb.read(STATUS)
    check(status & CAL_FAIL, f"STATUS {status:#06x} shows no cal_fail")
    check(not any(sample[4] for sample in loop.samples if sample[0] >= began), "lock set on the way")
    check(loop.dut.pfd_rst_n.value == 0, "loop still closed after cal_fail")
    check((status >> 8) & 0xF == STATE_FAIL, f"sequencer in state {(status >> 8) & 0xF}, not FAIL")
    return took


async def relock_after(check, loop, apb, label):
    """Nothing hangs: a ratio in range locks once the fault is gone."""
    loop.vcomp = None
    loop.divider_held = False
    since = loop.plant.time
    await apb.write(NDIV, ndiv_word(24.0))
    await loop.wait(RELOCK_S)
    await check_lock(check, loop, apb, 24.0, label, since)


@cocotb.test()
async def search_between_windows(dut):
    """vcomp high on bands 6 and up and low on 5 and down at 24.0 with auto_relock: searched twice, then cal_fail."""
    check = Check(dut, "search_between_windows")
    loop = Loop(dut, design())
    loop.vcomp = lambda plant: (plant.band >= 6, plant.band <= 5)
    loop.start()
    await reset(dut)
    apb = Apb(dut)
    await apb.write(NDIV, ndiv_word(24.0))
    since = loop.plant.time
    await apb.write(CTRL, NORMAL | AUTO_RELOCK)
    took = await flagged_case(check, loop, apb, 2 * (SEARCH_CYCLES + LOCK_CYCLES))
    count = searches(loop, since)
    check(count == 2, f"{count} searches before cal_fail, not 2")
    band = int(dut.band.value)
    check(band in (5, 6), f"search ended on band {band}, not beside the gap")
    dut._log.info(loop.trace())
    await relock_after(check, loop, apb, "after the comparator recovers")
    loop.stop()
    check.finish(flag_us=took * 1e6, bound_us=2 * (SEARCH_CYCLES + LOCK_CYCLES) * loop.t_ref * 1e6,
                 searches=count, band_at_fail=band)


@cocotb.test()
async def vcomp_stuck_low(dut):
    """Neither comparator output ever rises, at 26.0, far above the first band: one search, then cal_fail."""
    check = Check(dut, "vcomp_stuck_low")
    loop = Loop(dut, design())
    loop.vcomp = lambda plant: (False, False)
    loop.start()
    await reset(dut)
    apb = Apb(dut)
    await apb.write(NDIV, ndiv_word(26.0))
    since = loop.plant.time
    await apb.write(CTRL, NORMAL)
    took = await flagged_case(check, loop, apb, SEARCH_CYCLES + LOCK_CYCLES)
    count = searches(loop, since)
    check(count == 1, f"{count} searches before cal_fail, not 1")
    dut._log.info(loop.trace())
    await relock_after(check, loop, apb, "after the comparator recovers")
    loop.stop()
    check.finish(flag_us=took * 1e6, bound_us=(SEARCH_CYCLES + LOCK_CYCLES) * loop.t_ref * 1e6, searches=count)


@cocotb.test()
async def divider_held(dut):
    """div_clk never rises: OSC and then WAIT_RATIO each end in cal_fail within their limit."""
    check = Check(dut, "divider_held")
    loop = Loop(dut, design())
    loop.divider_held = True
    loop.start()
    await reset(dut)
    apb = Apb(dut)
    await apb.write(NDIV, ndiv_word(24.0))
    await apb.write(CTRL, NORMAL)
    bound = BIAS_CYCLES + WAIT_CYCLES + 16
    took = await flagged_case(check, loop, apb, bound)
    status, _ = await apb.read(STATUS)
    check(status & RATIO_BUSY, "no ratio shown in flight with div_clk held")

    # a new ratio waits in WAIT_RATIO, for no longer than its limit
    error = await apb.write(NDIV, ndiv_word(23.8))
    check(not error, "write refused in FAIL")
    status, _ = await apb.read(STATUS)
    check((status >> 8) & 0xF == STATE_WAIT_RATIO, f"state {(status >> 8) & 0xF} after a write, not WAIT_RATIO")
    await loop.wait(WAIT_CYCLES * loop.t_ref)
    status, _ = await apb.read(STATUS)
    check((status >> 8) & 0xF == STATE_FAIL and status & CAL_FAIL,
          f"STATUS {status:#06x} {WAIT_CYCLES} cycles after the write, not FAIL with cal_fail")

    await relock_after(check, loop, apb, "after div_clk runs")
    loop.stop()
    check.finish(flag_us=took * 1e6, bound_us=bound * loop.t_ref * 1e6)


@cocotb.test()
async def manual_mid_search(dut):
    """manual set during the first acquisition restarts the search, which ends on the manual band."""
    check = Check(dut, "manual_mid_search")
    params = design()
    curves = model.curves_of(params)
    target = 24.0 / params["t_ref"]
    low, high = params["vcomp_low_v"] + 0.02, params["vcomp_high_v"] - 0.02
    loop, apb = await start(dut, 24.0)
    await loop.wait_for(lambda: dut.vtune_force.value == 1, 3e-6, poll=8e-9)
    first = int(dut.band.value)
    holding = [other for other in (first - 1, first + 1)
               if 0 <= other < 16 and curves[other](low) < target < curves[other](high)]
    check(holding, f"no neighbour of band {first} holds 24.0 inside the window")
    manual = holding[0] if holding else first
    await loop.wait_for(lambda: dut.vtune_force.value == 0, 1e-6, poll=8e-9)
    await apb.write(BAND, manual)
    since = loop.plant.time
    await apb.write(CTRL, NORMAL | MANUAL)
    await loop.wait(RELOCK_S)
    check(loop.searched_since(since), "setting manual started no search")
    bands = held_band(loop, since)
    check(bands <= {first, manual} and int(dut.band.value) == manual,
          f"manual band {manual} after trial band {first}: bands {sorted(bands)}")
    await check_lock(check, loop, apb, 24.0, "on the manual band", since)
    word, _ = await apb.read(BAND)
    check(word == (manual << 8) | manual, f"BAND reads {word:#x}")
    dut._log.info(loop.trace())
    loop.stop()
    check.finish(trial_band=first, manual_band=manual)


# ============================================================================
# Phase error at release
# ============================================================================

async def phase_case(dut, name, error_s):
    """Target at the middle of band 7, the search's first trial, released with a phase error."""
    check = Check(dut, name)
    params = design()
    first_band = 7
    ratio = word_ratio(ndiv_word(model.curves_of(params)[first_band](0.6) * params["t_ref"]))
    loop = Loop(dut, params).start()
    loop.release_error = error_s
    await reset(dut)
    apb = Apb(dut)
    await apb.write(NDIV, ndiv_word(ratio))
    await apb.write(CTRL, NORMAL)
    await loop.wait(RUN_S)
    check(loop.release_applied, "the phase error was never applied at a release")
    bands = held_band(loop, loop.enabled_at or 0.0)
    check(bands == {first_band}, f"search left band {first_band}: bands {sorted(bands)}")
    await check_lock(check, loop, apb, ratio, name)
    dut._log.info(loop.trace())
    loop.stop()
    check.finish(ratio=ratio, bands=sorted(bands))


@cocotb.test()
async def phase_error_late_4ns(dut):
    await phase_case(dut, "phase_error_late_4ns", 4e-9)


@cocotb.test()
async def phase_error_early_4ns(dut):
    await phase_case(dut, "phase_error_early_4ns", -4e-9)


# ============================================================================
# Ratio writes
# ============================================================================

@cocotb.test()
async def ndiv_during_search_and_locked(dut):
    check = Check(dut, "ndiv_during_search_and_locked")
    loop, apb = await start(dut, 23.6)

    # a write during the search, then two back to back while locked
    await loop.wait_for(lambda: dut.vtune_force.value == 1, 3e-6, poll=8e-9)
    await loop.wait(1.5e-6)
    check(dut.lock.value == 0, "lock set during the search")
    await apb.write(NDIV, ndiv_word(24.4))
    since = loop.enabled_at
    await loop.wait(RUN_S)
    await check_lock(check, loop, apb, 24.4, "write during the search", since)
    first_band = int(dut.band.value)

    check(not await apb.write(NDIV, ndiv_word(23.5)), "first write refused")
    check(not await apb.write(NDIV, ndiv_word(23.8)), "second write refused")
    since = loop.plant.time
    await loop.wait(RELOCK_S)
    await check_lock(check, loop, apb, 23.8, "writes while locked", since)
    word, _ = await apb.read(NDIV)
    check(word == ndiv_word(23.8), f"NDIV reads {word:#x}")
    dut._log.info(loop.trace())
    loop.stop()
    check.finish(band_24p4=first_band, band_23p8=int(dut.band.value))


@cocotb.test()
async def restart_and_manual_band(dut):
    """Restart while locked, then a manual band, each taking effect through CTRL.restart."""
    check = Check(dut, "restart_and_manual_band")
    loop, apb = await start(dut, 24.0)
    await loop.wait(RUN_S)
    await check_lock(check, loop, apb, 24.0, "first lock")
    band = int(dut.band.value)

    since = loop.plant.time
    await apb.write(CTRL, NORMAL | RESTART)
    await loop.wait(RELOCK_S)
    check(loop.searched_since(since), "restart started no search")
    await check_lock(check, loop, apb, 24.0, "after restart", since)
    check(int(dut.band.value) == band, f"restart moved the band from {band} to {int(dut.band.value)}")
    control, _ = await apb.read(CTRL)
    check(not control & RESTART, f"CTRL reads {control:#x}, restart not self-clearing")

    # a neighbouring band that also holds 24.0 inside the window
    params = loop.params
    curves = model.curves_of(params)
    target = 24.0 / loop.t_ref
    low, high = params["vcomp_low_v"] + 0.02, params["vcomp_high_v"] - 0.02
    holding = [other for other in (band - 1, band + 1)
               if 0 <= other < 16 and curves[other](low) < target < curves[other](high)]
    check(holding, f"no neighbour of band {band} holds 24.0 inside the window")
    manual = holding[0] if holding else band
    await apb.write(BAND, manual)
    since = loop.plant.time
    await apb.write(CTRL, NORMAL | MANUAL | RESTART)
    await loop.wait(RELOCK_S)
    bands = held_band(loop, since)
    check(bands <= {band, manual} and int(dut.band.value) == manual, f"manual band {manual}: bands {sorted(bands)}")
    await check_lock(check, loop, apb, 24.0, "on the manual band", since)
    word, _ = await apb.read(BAND)
    check(word == (manual << 8) | manual, f"BAND reads {word:#x}")
    loop.stop()
    check.finish(band=band, manual_band=manual)


# ============================================================================
# Loss of lock
# ============================================================================

async def jump_case(dut, name, relock):
    """Lock at 23.6, then the divider counts one more on every other cycle (24.1)."""
    check = Check(dut, name)
    control = NORMAL | (AUTO_RELOCK if relock else 0)
    loop, apb = await start(dut, 23.6, control)
    await loop.wait(RUN_S)
    await check_lock(check, loop, apb, 23.6, "before the jump")
    band = int(dut.band.value)

    parity = [0]

    def every_other():
        parity[0] ^= 1
        return parity[0]

    loop.modulus_offset = every_other
    since = loop.plant.time
    lost = await loop.wait_for(lambda: dut.lol.value == 1, 4e-6)
    check(lost, "lol pin never set after the jump")
    check(dut.lock.value == 0, "lock pin still high after the jump")
    status, _ = await apb.read(STATUS)
    check(status & LOL, f"STATUS {status:#06x} shows no lol")

    await loop.wait(RELOCK_S)
    if relock:
        await check_lock(check, loop, apb, 24.1, "relock at 24.1", since)
    else:
        status, _ = await apb.read(STATUS)
        check((status >> 8) & 0xF == STATE_LOCKING, f"state {(status >> 8) & 0xF} left LOCKING without auto_relock")
        check(held_band(loop, since) == {band}, "band changed without auto_relock")
        check(status & LOL, "lol cleared by itself")

    # write 1 to clear
    await apb.write(STATUS, LOL)
    status, _ = await apb.read(STATUS)
    check(not status & LOL or not relock, f"lol not cleared (STATUS {status:#06x})")
    dut._log.info(loop.trace())
    loop.stop()
    check.finish(band_before=band, band_after=int(dut.band.value))


@cocotb.test()
async def lol_ratio_jump_relock(dut):
    await jump_case(dut, "lol_ratio_jump_relock", True)


@cocotb.test()
async def lol_ratio_jump_no_relock(dut):
    await jump_case(dut, "lol_ratio_jump_no_relock", False)


async def stopped_reference_case(dut, name, relock):
    check = Check(dut, name)
    control = NORMAL | (AUTO_RELOCK if relock else 0)
    loop, apb = await start(dut, 24.0, control)
    await loop.wait(RUN_S)
    await check_lock(check, loop, apb, 24.0, "before the stop")
    band = int(dut.band.value)

    loop.stop_reference()
    await loop.wait(2e-6)
    check(dut.lol.value == 1, "lol pin low with the reference stopped")
    check(dut.lock.value == 0, "lock pin high with the reference stopped")
    loop.start_reference()
    since = loop.plant.time
    await loop.wait(RELOCK_S)
    status, _ = await apb.read(STATUS)
    check(status & LOL, f"STATUS {status:#06x} shows no lol after the stop")
    if relock:
        await check_lock(check, loop, apb, 24.0, "relock after the stop", since)
        check(loop.searched_since(since), "no new search after the stop")
    else:
        check(not loop.searched_since(since), "a search ran without auto_relock")
        check((status >> 8) & 0xF == STATE_LOCKING, f"state {(status >> 8) & 0xF} left LOCKING")
    dut._log.info(loop.trace())
    loop.stop()
    check.finish(band_before=band, band_after=int(dut.band.value))


@cocotb.test()
async def lol_stopped_reference_relock(dut):
    await stopped_reference_case(dut, "lol_stopped_reference_relock", True)


@cocotb.test()
async def lol_stopped_reference_no_relock(dut):
    await stopped_reference_case(dut, "lol_stopped_reference_no_relock", False)


# ============================================================================
# Reset with the divider stopped
# ============================================================================

@cocotb.test()
async def reset_divider_stopped(dut):
    """Lock, disable, reset with div_clk stopped, write two ratios, enable."""
    check = Check(dut, "reset_divider_stopped")
    loop, apb = await start(dut, 24.0)
    await loop.wait(RUN_S)
    await check_lock(check, loop, apb, 24.0, "first lock")

    await apb.write(CTRL, BLEED | DITHER | DCC)
    await loop.wait(1e-6)
    edges = loop.divider_edges
    await loop.wait(1e-6)
    check(loop.divider_edges == edges, "div_clk still running after disable")

    await reset(dut)
    check(int(dut.p.value) == 8, f"p is {int(dut.p.value)} after reset, not 8")
    word, _ = await apb.read(NDIV)
    check(word == ndiv_word(24.0), f"NDIV reads {word:#x} after reset")
    for ratio in (23.7, 24.3):
        await RisingEdge(dut.ref_clk)
        began = loop.plant.time
        error = await apb.write(NDIV, ndiv_word(ratio))
        check(not error, f"write of {ratio} refused")
        check(loop.plant.time - began < 4 * loop.t_ref, "the write waited on div_clk")
    status, _ = await apb.read(STATUS)
    check(status & RATIO_BUSY, "no ratio shown in flight with div_clk stopped")

    await apb.write(CTRL, NORMAL)
    since = loop.plant.time
    await loop.wait(RUN_S)
    await check_lock(check, loop, apb, 24.3, "lock after reset", since)
    dut._log.info(loop.trace())
    loop.stop()
    check.finish(band=int(dut.band.value))


# ============================================================================
# Bad input
# ============================================================================

@cocotb.test()
async def bad_input(dut):
    check = Check(dut, "bad_input")
    loop, apb = await start(dut, 24.2)
    await loop.wait(RUN_S)
    await check_lock(check, loop, apb, 24.2, "before the bad writes")
    registers = (CTRL, NDIV, BAND, ICP_LOW, ICP_HIGH)
    before = {address: (await apb.read(address))[0] for address in registers}

    since = loop.plant.time
    for n_int in (0, 18, 28, 31):
        error = await apb.write(NDIV, (n_int << 24) | 0x123456)
        check(error, f"NDIV with n_int {n_int} accepted")
        status, _ = await apb.read(STATUS)
        check(status & NDIV_ERR, f"ndiv_err not set by n_int {n_int}")
        await apb.write(STATUS, NDIV_ERR)
        status, _ = await apb.read(STATUS)
        check(not status & NDIV_ERR, "ndiv_err not cleared by writing 1")

    for address in (0x03, 0x18, 0x40, 0xFC):
        error = await apb.write(address, 0xFFFFFFFF)
        check(error, f"write to unmapped {address:#04x} returned no PSLVERR")
        _, error = await apb.read(address)
        check(error, f"read of unmapped {address:#04x} returned no PSLVERR")

    after = {address: (await apb.read(address))[0] for address in registers}
    for address in registers:
        check(before[address] == after[address],
              f"register {address:#04x} changed from {before[address]:#x} to {after[address]:#x}")
    await loop.wait(4e-6)
    check(not loop.searched_since(since), "a refused write restarted the search")
    await check_lock(check, loop, apb, 24.2, "after the bad writes")
    loop.stop()
    check.finish()
