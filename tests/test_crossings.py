# ============================================================================
# test_crossings.py  table of the loop's figures at the crossings
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import crossings  # noqa: E402

MODEL = {"lock_time_us": 8.7, "bw_min_mhz": 0.536, "bw_max_mhz": 1.01, "pm_min_deg": 62.6, "jitter_ps": 1.24,
         "frac_spur_dbc": -61.8, "start_retries": 3}
LOOP = {"lock_error_ps": 3.4, "count_errors": 0, "wrong_sign": 0, "settle_error_pct": 7.1,
        "overshoot_error_pct": 23.4, "start_failures": 0, "start_retries": 1}


def make_point(folder, model=MODEL, loop=LOOP, loop_ended=True):
    for bench, values, ended in (("model", model, True), ("loop", loop, loop_ended)):
        run = folder / bench / "spec" / bench / "slow_temp_-40.0"
        run.mkdir(parents=True)
        lines = [f"{name} = {value}" for name, value in values.items()] + ["form_whole = 1", "note = text"]
        lines += ["cpu_s = 12.0"] if ended else ["loop: ngspice failed"]
        (run / "command.log").write_text("\n".join(lines) + "\n")
        (folder / bench / "commit.txt").write_text("commit abc1234")
    return folder


def test_misses_are_marked_on_both_sides_of_a_limit(tmp_path):
    points = {"slow-cold": make_point(tmp_path / "a"),
              "fast-hot": make_point(tmp_path / "b", model={**MODEL, "bw_min_mhz": 0.9, "bw_max_mhz": 1.4},
                                     loop={**LOOP, "overshoot_error_pct": 5.0})}
    lines, runs, misses = crossings.table(points, crossings.limits())
    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[3:-1]] for line in lines[2:]}
    assert rows["model.bw_min_mhz (MHz)"] == ["**0.536 miss**", "0.9"]
    assert rows["model.bw_max_mhz (MHz)"] == ["1.01", "**1.4 miss**"]
    assert rows["loop.overshoot_error_pct (%)"] == ["**23.4 miss**", "5"]
    assert rows["model.pm_min_deg (°)"] == ["62.6", "62.6"]
    assert [line.split("|")[2].strip() for line in lines if "lock_error_ps" in line] == ["lock, at most 20"]
    assert [line.split("|")[2].strip() for line in lines if "start_failures" in line] == ["loop_start, at most 0"]
    assert misses == ["bandwidth_low at slow-cold: 0.536 MHz", "bandwidth_high at fast-hot: 1.4 MHz",
                      "model_overshoot at slow-cold: 23.4 %"]
    assert len(runs) == 2 and "spec/loop/slow_temp_-40.0" in runs[0]


def test_a_stopped_bench_is_a_miss_and_a_missing_run_fails(tmp_path):
    points = {"slow-cold": make_point(tmp_path / "a", loop_ended=False)}
    lines, _, misses = crossings.table(points, crossings.limits())
    assert "**stopped**" in lines[-1] and "miss" in lines[3]
    assert misses[1].startswith("the loop bench stopped at slow-cold") and len(misses) == 2
    with pytest.raises(crossings.CrossingsError):
        crossings.table({"empty": tmp_path / "none"}, crossings.limits())
    make_point(tmp_path / "c", model={k: v for k, v in MODEL.items() if k != "jitter_ps"})
    with pytest.raises(crossings.CrossingsError, match="jitter_ps"):
        crossings.table({"c": tmp_path / "c"}, crossings.limits())


def test_the_named_run_is_read_where_a_folder_holds_two(tmp_path):
    folder = make_point(tmp_path / "a")
    other = folder / "loop" / "spec" / "loop" / "fast_temp_125.0"
    other.mkdir(parents=True)
    (other / "command.log").write_text("overshoot_error_pct = 2.5\ncpu_s = 1.0\n")
    with pytest.raises(crossings.CrossingsError, match="2 runs"):
        crossings.figures(folder, "loop")
    values, path = crossings.figures(folder, "loop", "fast_temp_125.0")
    assert values["overshoot_error_pct"] == 2.5 and path == other
    values, _ = crossings.figures(folder, "loop", "slow_temp_-40.0")
    assert values["overshoot_error_pct"] == 23.4
    with pytest.raises(crossings.CrossingsError, match="named fast_temp_125.0_vdd_1.14"):
        crossings.figures(folder, "loop", "fast_temp_125.0_vdd_1.14")
