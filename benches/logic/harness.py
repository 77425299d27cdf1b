# ============================================================================
# harness.py  closed loop of nermash_logic around the plant
# ============================================================================

import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.append(str(ROOT))

from nermash import model  # noqa: E402

# ---- register map ----
CTRL = 0x00
NDIV = 0x04
BAND = 0x08
ICP_LOW = 0x0C
ICP_HIGH = 0x10
STATUS = 0x14

ENABLE = 1 << 0
RESTART = 1 << 1
AUTO_RELOCK = 1 << 2
DITHER = 1 << 3
BLEED = 1 << 4
MANUAL = 1 << 5
DCC = 1 << 6

LOCK = 1 << 0
LOL = 1 << 1
CAL_FAIL = 1 << 2
NDIV_ERR = 1 << 3
RATIO_BUSY = 1 << 4

FRAC_BITS = 24
DIV_PULSE_S = 2e-9
EDGE_CYCLES = 1e-3
TOLERANCE_PPM = 10.0

# The divider's edges carry the modulator's phase steps of several oscillator
# periods, so the frequency is taken from the plant's own cycle count and
# averaged over whole reference cycles, which removes the pump's ripple.
AVERAGE_CYCLES = 64

# sequencer states and limits, as in ctrl_sequencer
STATE_WAIT_RATIO = 3
STATE_LOCKING = 8
STATE_FAIL = 9

BIAS_CYCLES = 63
WAIT_CYCLES = 255
LOCK_CYCLES = 2048

# The longest search: bias and oscillator waits, then at most four bisection
# trials and one retry, each of preset, acquisition and the longest dwell.
TRIAL_CYCLES = 7 + 75 + 250
SEARCH_CYCLES = BIAS_CYCLES + WAIT_CYCLES + 5 * TRIAL_CYCLES


def ndiv_word(ratio):
    """NDIV field for a ratio, rounded to the fraction's LSB."""
    n_int = math.floor(ratio)
    frac = round((ratio - n_int) * (1 << FRAC_BITS))
    if frac == 1 << FRAC_BITS:
        n_int, frac = n_int + 1, 0
    return (n_int << FRAC_BITS) | frac


def word_ratio(word):
    return (word >> FRAC_BITS) + (word & ((1 << FRAC_BITS) - 1)) / (1 << FRAC_BITS)


def params_path():
    path = os.environ.get("LOGIC_PARAMS")
    if not path:
        raise RuntimeError("LOGIC_PARAMS names no plant parameter file")
    return Path(path)


def write_result(name, result):
    folder = os.environ.get("LOGIC_RESULTS")
    if not folder:
        raise RuntimeError("LOGIC_RESULTS names no result folder")
    Path(folder, f"{name}.json").write_text(json.dumps(result, indent=1))


class Check:
    """Collects the failed checks of one case, so that every one is reported."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.failed = []

    def __call__(self, condition, text):
        if not condition:
            self.failed.append(text)
            self.dut._log.error(f"{self.name}: {text}")
        return bool(condition)

    def finish(self, **figures):
        write_result(self.name, {"failed": self.failed, **figures})
        assert not self.failed, "; ".join(self.failed)


# ============================================================================
# Lock time
# ============================================================================

def mean_frequencies(samples, average=AVERAGE_CYCLES):
    """(times, mean oscillator frequency over the `average` samples before each).

    samples are (time, oscillator cycles, ...) at the reference edges. Samples
    whose cycle count is not a number (oscillator not yet running) are left out.
    """
    if average < 1:
        raise ValueError("the average needs at least one reference cycle")
    times, frequency = [], []
    for index in range(average, len(samples)):
        now, before = samples[index], samples[index - average]
        if math.isnan(now[1]) or math.isnan(before[1]):
            continue
        if not now[0] > before[0]:
            raise ValueError(f"sample times do not increase at {now[0]!r} s")
        times.append(now[0])
        frequency.append((now[1] - before[1]) / (now[0] - before[0]))
    return times, frequency


def settling_time(times, frequency, target, start, tolerance_ppm=TOLERANCE_PPM):
    """Seconds from start until frequency stays within tolerance of target, or None."""
    kept = [index for index, time in enumerate(times) if time >= start]
    if len(kept) < 2:
        return None
    try:
        settled = model.lock_time([times[index] for index in kept], [frequency[index] for index in kept],
                                  target, tolerance_ppm * 1e-6)
    except model.ModelError:
        return None
    return settled - start


# ============================================================================
# Loop of logic and plant
# ============================================================================

class Loop:
    """Drives ref_clk and div_clk from the plant and closes the loop through the RTL."""

    def __init__(self, dut, params, seed=1):
        self.dut = dut
        self.params = params
        self.plant = model.Plant(params, seed=seed)
        self.t_ref = params["t_ref"]
        self.next_rise = 0
        self.next_fall = None
        self.div_fall = None
        self.p_latest = 8
        self.origin_ps = get_sim_time("ps")
        self.modulus = 24
        self.divider_edges = 0
        self.release_error = None
        self.release_applied = False
        self.task = None
        self.modulus_offset = lambda: 0
        self.ref_running = True
        self.vcomp = None
        self.divider_held = False
        self.enabled_at = None
        self.lock_at = None
        self.samples = []
        for name, value in (("ref_clk", 0), ("div_clk", 0), ("hi", 0), ("lo", 0), ("rst_n", 0)):
            getattr(dut, name).value = value

    # ---- time ----
    async def _at(self, t):
        delay = round(t * 1e12) + self.origin_ps - get_sim_time("ps")
        await Timer(max(delay, 1), unit="ps")

    def start(self):
        self.task = cocotb.start_soon(self.run(math.inf))
        return self

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None

    async def wait(self, seconds):
        await Timer(round(seconds * 1e12), unit="ps")

    async def wait_for(self, condition, timeout, poll=50e-9):
        """Wait until condition() holds, polling; return whether it did."""
        waited = 0.0
        while waited < timeout:
            if condition():
                return True
            await self.wait(poll)
            waited += poll
        return condition()

    # ---- reference control ----
    def stop_reference(self):
        self.ref_running = False
        self.plant.ref_running = False

    def start_reference(self):
        self.ref_running = True
        self.plant.ref_running = True
        self.next_rise = math.floor(self.plant.time / self.t_ref + 1e-9) + 1

    # ---- events ----
    async def _reference_edge(self):
        dut = self.dut
        dut.ref_clk.value = 1
        await Timer(1, unit="ps")
        plant = self.plant
        plant.en = bool(dut.en.value)
        plant.band = int(dut.band.value)
        plant.icp_code = int(dut.icp.value)
        plant.bleed = bool(dut.bleed_en.value)
        plant.force = bool(dut.vtune_force.value)
        hi, lo = (plant.hi, plant.lo) if self.vcomp is None else self.vcomp(plant)
        dut.hi.value = int(hi)
        dut.lo.value = int(lo)
        lock = bool(dut.lock.value)
        if plant.en and self.enabled_at is None:
            self.enabled_at = plant.time
        if lock and self.lock_at is None:
            self.lock_at = plant.time
        elif not lock:
            self.lock_at = None
        cycles = plant.cycles if plant.last_edge is not None else math.nan
        self.samples.append((plant.time, cycles, plant.vtune, plant.band, lock, plant.force))

    async def _reference_fall(self):
        """pfd_rst_n changes on the falling edge, so the detector is opened and closed here."""
        await Timer(1, unit="ps")
        released = bool(self.dut.pfd_rst_n.value)
        closing = released and not self.plant.closed
        self.plant.closed = released
        if closing and self.release_error is not None and not self.release_applied:
            self._shift_divider(self.release_error)

    def _shift_divider(self, error):
        """Place the divider's next edge error seconds after the next reference edge."""
        plant = self.plant
        remaining = plant.frequency * (self.next_rise * self.t_ref - plant.time + error)

        # An early error of half a period puts the edge on the release itself,
        # so it is moved a thousandth of a cycle later, where the detector
        # takes it first.
        if -EDGE_CYCLES < remaining <= EDGE_CYCLES:
            remaining = EDGE_CYCLES
        if remaining <= 0 or plant.last_edge is None:
            return
        plant.divider_phase = self.modulus - remaining
        self.release_applied = True

    async def _divider_edge(self, t):
        dut = self.dut
        await self._at(t)
        modulus = 16 + self.p_latest + self.modulus_offset()
        if self.divider_held:
            return modulus
        dut.div_clk.value = 1
        await Timer(1, unit="ps")
        self.p_latest = int(dut.p.value)
        self.div_fall = t + DIV_PULSE_S
        return modulus

    async def run(self, duration):
        """Run the loop for duration seconds of plant time."""
        t_stop = self.plant.time + duration
        modulus = self.modulus = 16 + self.p_latest
        while True:
            candidates = [t_stop]
            if self.ref_running:
                candidates.append(self.next_rise * self.t_ref)
            if self.next_fall is not None:
                candidates.append(self.next_fall)
            if self.div_fall is not None:
                candidates.append(self.div_fall)
            t_next = min(candidates)

            edge = self.plant.advance(t_next, modulus)
            if edge is not None:
                self.divider_edges += 1
                modulus = await self._divider_edge(edge)
                self.modulus = modulus
                continue

            await self._at(t_next)
            if self.div_fall is not None and t_next >= self.div_fall - 1e-15:
                self.dut.div_clk.value = 0
                self.div_fall = None
            if self.next_fall is not None and t_next >= self.next_fall - 1e-15:
                self.dut.ref_clk.value = 0
                self.next_fall = None
                await self._reference_fall()
            if self.ref_running and t_next >= self.next_rise * self.t_ref - 1e-15:
                await self._reference_edge()
                self.next_fall = t_next + self.t_ref / 2
                self.next_rise += 1
            if t_next >= t_stop - 1e-15:
                return

    # ---- measured figures ----
    def lock_time(self, target_ratio, since=None):
        """Seconds from enable (or since) until the loop stays within 10 ppm, or None."""
        start = self.enabled_at if since is None else since
        if start is None:
            return None
        times, frequency = mean_frequencies(self.samples)
        return settling_time(times, frequency, target_ratio / self.t_ref, start)

    def trace(self):
        """Band changes and force pulses as text, for the log of a failed case."""
        lines = []
        last = None
        for time, _, vtune, band, lock, _ in self.samples:
            if band != last:
                lines.append(f"{time * 1e6:8.3f} us  band {band:2d}  vtune {vtune:.3f} V  lock {int(lock)}")
                last = band
        return "\n".join(lines)

    def searched_since(self, since):
        return any(sample[5] for sample in self.samples if sample[0] >= since)

    def lock_pin_time(self):
        return None if self.lock_at is None or self.enabled_at is None else self.lock_at - self.enabled_at


# ============================================================================
# APB master
# ============================================================================

class Apb:
    """Two-phase APB transfers, driven 1 ns after a reference edge."""

    def __init__(self, dut):
        self.dut = dut
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, name).value = 0

    async def _transfer(self, address, data, write):
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        await Timer(1, unit="ns")
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data if write else 0
        await RisingEdge(dut.ref_clk)
        await Timer(1, unit="ns")
        dut.penable.value = 1
        await Timer(1, unit="ns")
        ready = int(dut.pready.value)
        error = int(dut.pslverr.value)
        read = int(dut.prdata.value)
        await RisingEdge(dut.ref_clk)
        await Timer(1, unit="ns")
        dut.psel.value = 0
        dut.penable.value = 0
        if not ready:
            raise AssertionError(f"PREADY low on the access to {address:#04x}")
        return read, bool(error)

    async def write(self, address, data):
        _, error = await self._transfer(address, data, True)
        return error

    async def read(self, address):
        return await self._transfer(address, 0, False)


async def reset(dut, cycles=4):
    """Hold rst_n low for a few reference cycles, driven from the loop's clock."""
    dut.rst_n.value = 0
    for _ in range(cycles):
        await RisingEdge(dut.ref_clk)
    await Timer(1, unit="ns")
    dut.rst_n.value = 1
