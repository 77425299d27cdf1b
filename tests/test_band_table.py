# ============================================================================
# test_band_table.py  loop table by band from model logs
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import band_table  # noqa: E402


def write_runs(folder, skip=None):
    for number, corner in enumerate(band_table.CORNERS):
        lines = ["noise: a line that is not a figure"]
        for band in range(band_table.BANDS):
            if (corner, band) == skip:
                continue
            lines += [f"bw_band{band}_min_mhz = {0.7 + 0.01 * band + 0.1 * number}",
                      f"bw_band{band}_max_mhz = {1.0 + 0.01 * band}",
                      f"pm_band{band}_min_deg = {60 - 0.1 * band}"]
        (folder / corner).mkdir(parents=True)
        (folder / corner / "command.log").write_text("\n".join(lines) + "\n")


def test_rows_and_extremes(tmp_path):
    write_runs(tmp_path)
    text = band_table.table(tmp_path)
    rows = text.splitlines()
    assert rows[2].startswith("| 0 | 0.700 to 1.000 | 60.0 | 0.800 to 1.000 | 60.0 | 0.900 to 1.000 | 60.0 |")
    assert rows[-1] == "| All | 0.700 to 1.150 | 58.5 | 0.800 to 1.150 | 58.5 | 0.900 to 1.150 | 58.5 |"


def test_a_missing_band_fails(tmp_path):
    write_runs(tmp_path, skip=("slow", 7))
    with pytest.raises(band_table.TableError, match="slow printed no bw_band7_min_mhz"):
        band_table.table(tmp_path)


def test_a_missing_run_and_a_garbled_figure_fail(tmp_path):
    with pytest.raises(band_table.TableError, match="missing"):
        band_table.table(tmp_path)
    write_runs(tmp_path)
    log = tmp_path / "fast" / "command.log"
    log.write_text(log.read_text().replace("pm_band3_min_deg = 59.7", "pm_band3_min_deg = nan?"))
    with pytest.raises(band_table.TableError, match="not a number"):
        band_table.table(tmp_path)


def test_the_note_takes_the_table_between_its_markers(tmp_path, monkeypatch):
    write_runs(tmp_path / "runs")
    note = tmp_path / "note.md"
    note.write_text(f"# Note\n\n{band_table.BEGIN}\nold\n{band_table.END}\n\nafter\n")
    monkeypatch.setattr(sys, "argv", ["band_table.py", str(tmp_path / "runs"), str(note)])
    band_table.main()
    text = note.read_text()
    assert "old" not in text and "| All | 0.700 to 1.150 |" in text and text.endswith("after\n")

    note.write_text("# Note without markers\n")
    with pytest.raises(SystemExit, match="markers"):
        band_table.main()
