# ============================================================================
# test_range_starts.py  table of deck starts over the range
# ============================================================================
import sys
from pathlib import Path

import pytest

from nermash import bench

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import range_starts  # noqa: E402

FAILED = "Error: The operating point could not be simulated successfully.\n"
EARLY = "doAnalyses: TRAN:  Timestep too small; time = 6e-14, timestep = 1.25e-22: trouble with node q1\n"
LATE = "doAnalyses: TRAN:  Timestep too small; time = 4.2e-08, timestep = 1.25e-22: trouble with node q1\n"


def tank(kick):
    """The tank ladder's line at one offset, about a common mode of 0.6 V."""
    return f".ic v(tank_p)={0.6 + kick:.4f} v(tank_n)={0.6 - kick:.4f}"


def make_run(folder, decks, retries_printed=None, ended=True, vdd=1.14, temp=-40.0, failure=FAILED):
    """A run folder: decks is {name: (rung line or '', failed start logs, final log failed)}.

    failure is the text of every failed log, or {name: text} for each deck."""
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* slow temp={temp}\n.temp {temp}\n.param vdd={vdd}\n")
    retries = 0
    for name, (rung, failed_logs, final_failed) in decks.items():
        (folder / f"{name}.sp").write_text(f"* {name}\n{rung}\n.end\n")
        text = failure[name] if isinstance(failure, dict) else failure
        for attempt in range(1, failed_logs + 1):
            (folder / f"{name}.start{attempt}.log").write_text(text)
        (folder / f"{name}.log").write_text(text if final_failed else "done\n")
        retries += failed_logs
    lines = [f"start_retries = {retries if retries_printed is None else retries_printed}"]
    if ended:
        lines.append("cpu_s = 10.0")
    else:
        lines.append("blocks.BlockError: ngspice failed on detector")
    (folder / "command.log").write_text("\n".join(lines) + "\n")


@pytest.fixture
def out(tmp_path):
    later = bench.FLOPS.rungs[1]
    make_run(tmp_path / "model/spec/model/slow_vdd_1.14_temp_-40.0",
             {"detector": (later, 1, False), "vco_low": ("", 0, False)})
    make_run(tmp_path / "pump/spec/pump/slow_vdd_1.14_temp_-40.0", {"pump_sweep": (bench.FLOPS.rungs[0], 0, False)})
    make_run(tmp_path / "pump/spec/pump/slow_vdd_1.14_temp_-40.0_sample_1", {"pump_sweep": (later, 1, False)})
    make_run(tmp_path / "pump/spec/pump/slow_vdd_1.14_temp_-40.0_sample_2", {"pump_sweep": (later, 1, True)},
             ended=False)
    return tmp_path


def test_the_table_counts_climbs_and_failed_starts(out):
    rows, not_started = range_starts.markdown(range_starts.collect(out))
    assert len(rows) == 3 and not_started == 1
    cells = [cell.strip() for cell in rows[2].split("|")[1:-1]]
    assert cells[:3] == ["slow", "1.14", "-40"]
    assert cells[3] == "ended; 1 retries; later rung: detector (flops 2)"
    assert cells[4] == "ended; 0 retries"
    assert cells[5].startswith("1 of 2 ended; 2 retries; later rung: pump_sweep (flops 2); NOT STARTED: pump_sweep")


def test_a_deck_is_judged_by_the_failure_test_of_its_own_ladders(tmp_path):
    """Every tank offset failed in the first time steps: not started, never climbed to the last offset."""
    last = bench.TANK_KICKS[-1]
    folder = tmp_path / "pump/spec/pump/tt_vdd_1.26_temp_-40.0"
    make_run(folder, {"pump_tuning": (tank(last), len(bench.TANK_KICKS) - 1, True),
                      "pump_lock": (tank(bench.TANK_KICKS[2]), 2, True),
                      "pump_sweep": (bench.FLOPS.rungs[1], 1, True)},
             failure={"pump_tuning": EARLY, "pump_lock": LATE, "pump_sweep": EARLY})
    found = range_starts.run(folder)
    assert found["failed"] == ["pump_tuning"]
    assert found["climbed"] == {"pump_lock": "tank 3", "pump_sweep": "flops 2"}
    assert found["retries"] == len(bench.TANK_KICKS) - 1 + 3

    make_run(tmp_path / "model/spec/model/tt_vdd_1.26_temp_-40.0", {"detector": ("", 0, False)}, vdd=1.26)
    (tmp_path / "commit.txt").write_text("commit abc1234")
    rows, not_started = range_starts.markdown(range_starts.collect(tmp_path))
    assert not_started == 1 and "NOT STARTED: pump_tuning" in rows[2]


def test_a_deck_on_two_rungs_of_a_ladder_fails(tmp_path):
    folder = tmp_path / "run"
    make_run(folder, {"pump_tuning": (tank(0.004) + "\n" + tank(0.005), 0, True)}, failure=EARLY)
    with pytest.raises(range_starts.StartsError, match="tank offsets"):
        range_starts.run(folder)


def test_points_are_read_from_the_header(out):
    folder = out / "pump/spec/pump/slow_vdd_1.14_temp_-40.0_sample_2"
    assert range_starts.point(folder) == ("slow", 1.14, -40.0, 2)
    (folder / "header.spice").write_text("* slow\n.param vdd=1.14\n")
    with pytest.raises(range_starts.StartsError):
        range_starts.point(folder)


def test_a_missing_bench_or_header_or_a_wrong_count_fails(tmp_path, out):
    make_run(tmp_path / "other/model/spec/model/tt", {"a": ("", 0, False)})
    with pytest.raises(range_starts.StartsError, match="pump"):
        range_starts.collect(tmp_path / "other")
    (out / "model/spec/model/slow_vdd_1.14_temp_-40.0/header.spice").unlink()
    with pytest.raises(range_starts.StartsError, match="header"):
        range_starts.collect(out)
    make_run(tmp_path / "counts", {"a": (bench.FLOPS.rungs[1], 1, False)}, retries_printed=0)
    with pytest.raises(range_starts.StartsError, match="retries"):
        range_starts.run(tmp_path / "counts")


def test_a_model_sample_is_refused(out):
    make_run(out / "model/spec/model/slow_vdd_1.14_temp_-40.0_sample_1", {"a": ("", 0, False)})
    with pytest.raises(range_starts.StartsError, match="sample"):
        range_starts.collect(out)


def test_the_table_goes_between_the_markers(tmp_path):
    note = tmp_path / "note.md"
    note.write_text(f"# N\n\ntext\n{range_starts.BEGIN}\nold\n{range_starts.END}\nafter\n")
    text = range_starts.insert(note, ["| a |", "| b |"])
    assert text == f"# N\n\ntext\n{range_starts.BEGIN}\n| a |\n| b |\n{range_starts.END}\nafter\n"
    note.write_text("# N\n")
    with pytest.raises(range_starts.StartsError):
        range_starts.insert(note, [])
