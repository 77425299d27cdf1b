# ============================================================================
# test_blocks.py  pump sweeps read back from their files
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import blocks  # noqa: E402

POINTS = blocks.PUMP_POINTS


def write_sweeps(folder, current):
    """One wrdata file a code and state, as the deck writes them; current(code, state, v) in amperes."""
    for code, state in blocks.pump_states():
        rows = [f" {v:.10e}  {current(code, state, v):.10e}" for v in POINTS]
        (folder / f"pump_dc_{state}{code}.txt").write_text(" v-sweep  i(vout)\n" + "\n".join(rows) + "\n")


def known(code, state, vhold):
    """UP sources 100 uA + 10 uA a code, DN draws 5 % more, the bleed draws a tenth of UP."""
    up = (100 + 10 * code) * 1e-6 * (1 - 0.02 * (vhold - 0.6))
    return {"up": up, "dn": -1.05 * up, "bleed": -0.1 * up + 1e-11, "idle": 1e-11}[state]


def test_sweeps_give_each_code_its_own_currents(tmp_path):
    write_sweeps(tmp_path, known)
    up, dn, bleed = blocks.pump_currents(blocks.pump_table(tmp_path))
    middle = POINTS.index(blocks.MID)
    assert up[:, middle] == pytest.approx([(100 + 10 * code) * 1e-6 for code in blocks.CODES], rel=1e-6)
    assert dn[:, middle] == pytest.approx(1.05 * up[:, middle], rel=1e-6)
    assert bleed[:, middle] == pytest.approx(0.1 * up[:, middle], rel=1e-6)
    assert up[3, 0] > up[3, -1]


def test_swapped_up_and_dn_are_refused(tmp_path):
    write_sweeps(tmp_path, lambda code, state, v: known(code, {"up": "dn", "dn": "up"}.get(state, state), v))
    with pytest.raises(blocks.BlockError):
        blocks.pump_currents(blocks.pump_table(tmp_path))


def test_missing_sweep_fails(tmp_path):
    write_sweeps(tmp_path, known)
    (tmp_path / "pump_dc_bleed5.txt").unlink()
    with pytest.raises(blocks.BlockError):
        blocks.pump_table(tmp_path)


def test_garbled_or_shifted_sweep_fails(tmp_path):
    write_sweeps(tmp_path, known)
    (tmp_path / "pump_dc_up2.txt").write_text(" v-sweep  i(vout)\n 0.35  1.2e-4\n 0.6  oops\n 0.85  1.1e-4\n")
    with pytest.raises(blocks.BlockError):
        blocks.pump_table(tmp_path)
    write_sweeps(tmp_path, known)
    shifted = " v-sweep  i(vout)\n" + "\n".join(f" {v + 0.01:.4f}  1e-4" for v in POINTS) + "\n"
    (tmp_path / "pump_dc_dn6.txt").write_text(shifted)
    with pytest.raises(blocks.BlockError):
        blocks.pump_table(tmp_path)


def test_deck_sets_every_state_once(tmp_path):
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2}
    text = blocks.pump_deck(env, tmp_path)
    assert text.count("\ndc vhold ") == len(blocks.CODES) * len(blocks.PUMP_STATES)
    assert "set num_threads=1" in text
    assert np.all([f"pump_dc_{state}{code}.txt" in text for code, state in blocks.pump_states()])


# ---- decks side by side ----

GOOD_DECK = """* resistor divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
print v(b)
quit
.endc
.end
"""

BAD_DECK = """* an instance of a subcircuit that is not defined
v1 a 0 1
r1 a b 1k
x1 b 0 nosuch
.control
op
quit
.endc
.end
"""


def test_side_by_side_gives_each_deck_its_log_and_time(tmp_path):
    runs = blocks.side_by_side(tmp_path, {"one": GOOD_DECK, "two": GOOD_DECK.replace("r2 b 0 1k", "r2 b 0 3k")})
    assert set(runs) == {"one", "two"}
    assert "5.000000e-01" in runs["one"][0]
    assert "7.500000e-01" in runs["two"][0]
    assert all(seconds >= 0 for _, seconds in runs.values())
    assert (tmp_path / "one.log").exists() and (tmp_path / "two.log").exists()


def test_side_by_side_names_a_failed_deck_after_the_others_end(tmp_path):
    with pytest.raises(blocks.BlockError, match="bad"):
        blocks.side_by_side(tmp_path, {"bad": BAD_DECK, "good": GOOD_DECK})
    assert "5.000000e-01" in (tmp_path / "good.log").read_text()


# ---- the block runs split for time ----

def test_tuning_halves_cover_every_band_once():
    bands = [band for half in blocks.TUNING_HALVES.values() for band in half]
    assert sorted(bands) == list(blocks.vco.BANDS)
    assert any(blocks.vco.STEP_BAND in half for half in blocks.TUNING_HALVES.values())


def test_half_schedule_keeps_each_bands_plateaus():
    """A band's plateaus last as long in a half's run as in the run through every band, from its own start."""
    whole, *_ = blocks.vco.schedule()
    for half in blocks.TUNING_HALVES.values():
        part, *_ = blocks.vco.schedule(bands=half)
        assert {p[0] for p in part} == set(half)
        for band in half:
            mine = [(v, e - s) for b, v, s, e in part if b == band]
            theirs = [(v, e - s) for b, v, s, e in whole if b == band]
            assert [v for v, _ in mine] == [v for v, _ in theirs]
            assert [d for _, d in mine] == pytest.approx([d for _, d in theirs])


def test_pulse_decks_split_the_cases_by_code():
    env = {"header": "h.spice", "netlist": "n.spice", "vdd": 1.2}
    tags = {tag for tag, *_ in blocks.pulse_cases()}
    found = set()
    for code in blocks.PULSE_CODES:
        text = blocks.pulse_deck(env, code)
        mine = {tag for tag, c, *_ in blocks.pulse_cases() if c == code}
        assert all(f"xcp_{tag} " in text for tag in mine)
        assert not any(f"xcp_{tag} " in text for tag in tags - mine)
        found |= mine
    assert found == tags


# ---- leak of C1's top plate ----

def test_plate_leak_reads_offset_and_slope():
    # 0.9 uA - 0.7 uS v at 0.45 and 0.75 V
    table = np.array([[0.45, 0.9e-6 - 0.7e-6 * 0.45], [0.75, 0.9e-6 - 0.7e-6 * 0.75]])
    offset, slope = blocks.plate_leak(table)
    assert offset == pytest.approx(0.9e-6, rel=1e-9)
    assert slope == pytest.approx(0.7e-6, rel=1e-9)
    # a current that rises with v is a negative slope, not its mirror
    rising = np.array([[0.45, 0.2e-6], [0.75, 0.5e-6]])
    assert blocks.plate_leak(rising)[1] == pytest.approx(-1e-6, rel=1e-9)


def test_plate_leak_table_of_the_wrong_shape_or_size_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.plate_leak(np.array([[0.45, 1e-7]]))
    with pytest.raises(blocks.BlockError):
        blocks.plate_leak(np.array([[0.3, 1e-7], [0.9, 2e-7]]))
    with pytest.raises(blocks.BlockError):
        blocks.plate_leak(np.array([[0.45, 1e-7], [0.75, 1e-3]]))
    garbled = tmp_path / "filter_leak.txt"
    garbled.write_text(" v-sweep i(vplate_d)\n 4.5e-01 nan?\n")
    with pytest.raises(blocks.BlockError):
        blocks.plate_leak(blocks.read_table(garbled, 2))
    with pytest.raises(blocks.BlockError):
        blocks.read_table(tmp_path / "missing.txt", 2)


# ---- window comparator's load on vtune ----

def comparator_admittance(folder, capacitance, conductance=1e-10):
    """vcomp_input.txt as the filter deck writes it, one point a decade."""
    rows = [f" {f:.8e}  {conductance:.8e}  {2 * np.pi * f * capacitance:.8e}" for f in (1e3, 1e4, 1e5, 1e6, 1e7)]
    path = folder / "vcomp_input.txt"
    path.write_text(" frequency real(ye) imag(ye)\n" + "\n".join(rows) + "\n")
    return path


def test_comparator_input_reads_its_capacitance(tmp_path):
    found = blocks.vcomp_input(blocks.read_table(comparator_admittance(tmp_path, 68e-15), 3))
    assert found == pytest.approx(68e-15, rel=1e-6)
    assert blocks.vcomp_input(blocks.read_table(comparator_admittance(tmp_path, 30e-15), 3)) == pytest.approx(30e-15, rel=1e-6)


def test_comparator_input_that_is_no_capacitance_fails(tmp_path):
    for capacitance, conductance in ((-68e-15, 1e-10), (68e-15, 1e-6), (2e-12, 1e-10)):
        with pytest.raises(blocks.BlockError):
            blocks.vcomp_input(blocks.read_table(comparator_admittance(tmp_path, capacitance, conductance), 3))
    with pytest.raises(blocks.BlockError):
        blocks.vcomp_input(blocks.read_table(comparator_admittance(tmp_path, 68e-15), 3)[:3])
    garbled = tmp_path / "vcomp_input.txt"
    garbled.write_text(" frequency real(ye) imag(ye)\n 1e6 4e-7\n 1e7 x\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_table(garbled, 3)
    with pytest.raises(blocks.BlockError):
        blocks.read_table(tmp_path / "missing.txt", 3)
