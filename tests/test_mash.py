# ============================================================================
# test_mash.py  modulator RTL, Python copy and d_cosim run
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nermash import mash  # noqa: E402

RTL = [ROOT / "rtl" / name for name in ("mash111.sv", "divctl.sv", "mod_cosim.sv")]
TESTBENCH = ROOT / "tests" / "cases" / "mash_tb.sv"
COSIM_DECK = ROOT / "tests" / "cases" / "modulator_cosim.sp"
MODULATOR_NETLIST = ROOT / "spice" / "modulator.sp"

HALF = 1 << 23
POINT_THREE = round(0.3 * mash.MODULUS)
NEAR_ONE = round(0.999 * mash.MODULUS)
RTL_CYCLES = 25_000


def require(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not on PATH")
    return path


# ----------------------------------------------------------------------------
# RTL in Icarus
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    require("iverilog")
    require("vvp")
    image = tmp_path_factory.mktemp("mash_tb") / "mash_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "mash_tb",
                    *map(str, RTL), str(TESTBENCH)], check=True)
    return image


def run_rtl(image, cycles, frac, n_int, dither, frac_b=None, switch_at=0):
    args = ["vvp", "-n", str(image), f"+cycles={cycles}", f"+frac={frac}",
            f"+n_int={n_int}", f"+dither={int(dither)}"]
    if frac_b is not None:
        args += [f"+frac_b={frac_b}", f"+switch_at={switch_at}"]
    result = subprocess.run(args, check=True, capture_output=True, text=True)
    return result.stdout


RTL_CASES = [
    (1, False, 19),
    (17, True, 19),
    (HALF, False, 23),
    (HALF + 1, True, 23),
    (POINT_THREE, False, 24),
    (POINT_THREE, True, 24),
    (NEAR_ONE, False, 27),
    (NEAR_ONE, True, 27),
]


@pytest.mark.parametrize("frac, dither, n_int", RTL_CASES)
def test_rtl_matches_model(testbench, frac, dither, n_int):
    trace = run_rtl(testbench, RTL_CYCLES, frac, n_int, dither)
    u, p = mash.run(frac, RTL_CYCLES, dither=dither, n_int=n_int)
    assert mash.compare_trace(trace, u, p) == []


def test_rtl_matches_model_across_word_change(testbench):
    switch_at = 12_345
    trace = run_rtl(testbench, RTL_CYCLES, POINT_THREE, 24, True,
                    frac_b=NEAR_ONE, switch_at=switch_at)
    words = [POINT_THREE] * (switch_at - 1) + [NEAR_ONE] * (RTL_CYCLES - switch_at + 1)
    u, p = mash.run(words, RTL_CYCLES, dither=True, n_int=24)
    assert mash.compare_trace(trace, u, p) == []

    # the same trace against the unswitched word must differ
    u_flat, p_flat = mash.run(POINT_THREE, RTL_CYCLES, dither=True, n_int=24)
    assert min(mash.compare_trace(trace, u_flat, p_flat)) >= switch_at


# ----------------------------------------------------------------------------
# Python copy, known answers
# ----------------------------------------------------------------------------

def test_half_fraction_sequence():
    u, p = mash.run(HALF, 12, dither=False, n_int=23)
    assert u.tolist() == [0, 0, 0, 0, 0, 2, -1, 1, 0, 2, -1, 1, 0]
    assert p.tolist() == [8, 7, 7, 7, 7, 7, 9, 6, 8, 7, 9, 6, 8]


def test_p_follows_u_one_cycle_later():
    u, p = mash.run(POINT_THREE, 5000, dither=True, n_int=21)
    assert p[0] == mash.P_RESET
    assert np.array_equal(p[1:], 21 + u[:-1] - 16)


def test_model_rejects_bad_inputs():
    model = mash.Mash111()
    with pytest.raises(ValueError):
        model.clock(mash.MODULUS)
    with pytest.raises(ValueError):
        model.clock(-1)
    with pytest.raises(ValueError):
        model.clock(HALF, n_int=32)
    with pytest.raises(ValueError):
        mash.Mash111(seed=0)
    with pytest.raises(ValueError):
        mash.run([HALF] * 3, 4)


# ----------------------------------------------------------------------------
# Mean, range and shaping
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("dither", [False, True])
@pytest.mark.parametrize("frac", [1, HALF, POINT_THREE, NEAR_ONE])
def test_mean_tracks_fraction(frac, dither):
    cycles = 1 << 17
    u, _ = mash.run(frac, cycles, dither=dither, n_int=24)
    assert abs(u[1:].mean() - frac / mash.MODULUS) <= mash.mean_bound(cycles)
    assert u.min() >= mash.U_MIN
    assert u.max() <= mash.U_MAX


def test_mean_bound_is_tight():
    assert mash.mean_bound(1 << 17) < 5e-5
    with pytest.raises(ValueError):
        mash.mean_bound(0)


def test_full_output_range_is_used():
    u, _ = mash.run(POINT_THREE, 1 << 16, dither=True, n_int=24)
    assert sorted(set(u.tolist())) == list(range(mash.U_MIN, mash.U_MAX + 1))


def test_noise_rises_60_db_per_decade():
    u, _ = mash.run(POINT_THREE, 1 << 18, dither=True, n_int=24)
    slope = mash.noise_slope(u[1:], 0.004, 0.04)
    assert 54 < slope < 66


@pytest.mark.parametrize("order", [1, 2, 3])
def test_noise_slope_known_answer(order):
    white = np.random.default_rng(7).standard_normal(1 << 18)
    shaped = white
    for _ in range(order):
        shaped = np.diff(shaped)
    slope = mash.noise_slope(shaped, 0.004, 0.04)
    assert abs(slope - 20 * order) < 3


def test_noise_slope_rejects_bad_input():
    good = np.random.default_rng(3).standard_normal(1 << 14)
    with pytest.raises(ValueError):
        mash.noise_slope(np.append(good, np.nan), 0.004, 0.04)
    with pytest.raises(ValueError):
        mash.noise_slope(good[:1000], 0.004, 0.04)
    with pytest.raises(ValueError):
        mash.noise_slope(good.reshape(2, -1), 0.004, 0.04)
    with pytest.raises(ValueError):
        mash.noise_slope(good, 0.04, 0.004)


# ----------------------------------------------------------------------------
# Trace comparison
# ----------------------------------------------------------------------------

def model_trace(cycles=50):
    u, p = mash.run(POINT_THREE, cycles, dither=True, n_int=24)
    lines = [f"{k} {u[k]} {p[k]}" for k in range(cycles + 1)]
    return lines, u, p


def test_trace_mismatch_is_found_at_its_cycle():
    lines, u, p = model_trace()
    assert mash.compare_trace("\n".join(lines), u, p) == []
    k, value, modulus = lines[17].split()
    lines[17] = f"{k} {int(value) + 1} {modulus}"
    assert mash.compare_trace("\n".join(lines), u, p) == [17]

    first = np.array([1, 2, 3, 4])
    second = np.array([1, 5, 3, 0])
    assert mash.mismatches(first, second) == [1, 3]
    assert mash.mismatches(second, first) == [1, 3]


@pytest.mark.parametrize("damage", ["short", "text", "truncated", "dropped", "empty", "extra"])
def test_garbled_trace_raises(damage):
    lines, u, p = model_trace()
    if damage == "short":
        lines[20] = " ".join(lines[20].split()[:2])
    elif damage == "text":
        lines[20] = "20 x 7"
    elif damage == "truncated":
        lines = lines[:-1]
    elif damage == "dropped":
        del lines[20]
    elif damage == "empty":
        lines = []
    elif damage == "extra":
        lines[20] += " 0"
    with pytest.raises(ValueError):
        mash.compare_trace("\n".join(lines), u, p)


# ----------------------------------------------------------------------------
# Waveform measurements
# ----------------------------------------------------------------------------

def square_wave(period=8e-9, delay=0.0, cycles=4, rise=100e-12, step=10e-12):
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time - delay, period)
    wave = np.clip(phase / rise, 0, 1) - np.clip((phase - period / 2) / rise, 0, 1)
    return time, 1.2 * wave


def test_crossings_known_answer():
    time, wave = square_wave(delay=1e-9)
    rising = mash.crossings(time, wave, 0.6, rising=True)
    falling = mash.crossings(time, wave, 0.6, rising=False)
    assert np.allclose(rising, 1e-9 + 50e-12 + 8e-9 * np.arange(4), atol=1e-13)
    assert np.allclose(falling, 5e-9 + 50e-12 + 8e-9 * np.arange(4), atol=1e-13)


def test_clock_to_output_known_answer():
    time, clock = square_wave()
    _, late = square_wave(delay=150e-12)
    _, later = square_wave(delay=400e-12)
    delays = mash.clock_to_output(time, clock, [late, later], 0.6)
    assert np.allclose(sorted(set(np.round(delays, 13))), [150e-12, 400e-12], atol=1e-13)
    reverse = mash.clock_to_output(time, clock, [later, late], 0.6)
    assert np.isclose(reverse.max(), 400e-12) and np.isclose(reverse.min(), 150e-12)


def test_bus_samples_known_answer():
    time = np.array([0.0, 1.0, 2.0])
    bits = [np.array([0.0, 1.2, 1.2]), np.array([0.0, 0.0, 1.2])]
    assert mash.bus_samples(time, bits, 0.6, [0.2, 0.8, 1.8]).tolist() == [0, 1, 3]


def test_waveform_checks_reject_bad_input():
    time, wave = square_wave()
    with pytest.raises(ValueError):
        mash.crossings(time[:-1], wave, 0.6)
    with pytest.raises(ValueError):
        mash.crossings(time, np.where(time > 1e-8, np.nan, wave), 0.6)
    with pytest.raises(ValueError):
        mash.crossings(time[::-1], wave, 0.6)
    with pytest.raises(ValueError):
        mash.bus_samples(time, [wave], 0.6, [time[-1] + 1e-9])
    with pytest.raises(ValueError):
        mash.bus_samples(time, [], 0.6, [1e-9])
    with pytest.raises(ValueError):
        mash.clock_to_output(time, np.zeros_like(time), [wave], 0.6)


# ----------------------------------------------------------------------------
# d_cosim run in ngspice
# ----------------------------------------------------------------------------

COSIM_SUPPLY = 1.2
COSIM_HALF_PERIOD = 4e-9
COSIM_CYCLES = 200
COSIM_N_INT = 23
COSIM_FRAC = HALF
COSIM_STOP = 1.64e-6


def test_cosim_matches_model(tmp_path):
    require("ngspice")
    require("iverilog")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        pytest.fail(f"{spiceinit} is missing")

    shutil.copy(spiceinit, tmp_path / ".spiceinit")
    shutil.copy(COSIM_DECK, tmp_path / COSIM_DECK.name)
    shutil.copy(MODULATOR_NETLIST, tmp_path / MODULATOR_NETLIST.name)
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "mod_cosim.vvp"),
                    "-s", "mod_cosim", *map(str, RTL)], check=True)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", COSIM_DECK.name], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=1200)
    assert result.returncode == 0, result.stderr[-2000:]

    # ngspice exits 0 after an aborted transient, so the run's end is checked
    assert "aborted" not in result.stdout + result.stderr
    data = np.loadtxt(tmp_path / "modulator_cosim.txt")
    time = data[:, 0]
    assert time[-1] >= COSIM_STOP * (1 - 1e-9)

    # columns come in time and value pairs
    clock, reset = data[:, 1], data[:, 3]
    bits = [data[:, 5 + 2 * bit] for bit in range(4)]
    level = COSIM_SUPPLY / 2

    released = mash.crossings(time, reset, level, rising=True)
    assert len(released) == 1
    edges = mash.crossings(time, clock, level, rising=True)
    edges = edges[edges > released[0]][:COSIM_CYCLES + 1]
    assert len(edges) == COSIM_CYCLES + 1

    _, expected = mash.run(COSIM_FRAC, COSIM_CYCLES, dither=True, n_int=COSIM_N_INT)
    in_reset = mash.bus_samples(time, bits, level, [released[0] - COSIM_HALF_PERIOD])
    sampled = mash.bus_samples(time, bits, level, edges[:-1] + COSIM_HALF_PERIOD)
    assert in_reset.tolist() == [mash.P_RESET]
    assert len(set(sampled.tolist())) >= 3
    assert mash.mismatches(expected[1:], sampled) == []

    delays = mash.clock_to_output(time, clock, bits, level, edges)
    print(f"p clock-to-output {delays.min() * 1e12:.1f} to {delays.max() * 1e12:.1f} ps "
          f"over {len(delays)} bit changes")
    assert len(delays) > COSIM_CYCLES
    assert 0 < delays.min() and delays.max() < COSIM_HALF_PERIOD / 4
