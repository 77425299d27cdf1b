# ============================================================================
# test_crossings.py  tables of the crossing runs
# ============================================================================
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import crossings  # noqa: E402

# signoff sim of the lf bench at ss_bcs, 1.26 V, -40 C (crossings/passives.toml)
KNOWN = Path(__file__).resolve().parent / "cases" / "crossings_lf"
WHERE = "ss_bcs temp=-40.0 vdd=1.26"
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def make_run(folder, bench="lf", values=None, table=None):
    """A --out folder: the known lf run, or the given text of values.csv and table.md."""
    spec = folder / "spec"
    (spec / bench / "point").mkdir(parents=True)
    for name, text in (("values.csv", values), ("table.md", table)):
        if text is None:
            shutil.copy(KNOWN / name, spec / name)
        else:
            (spec / name).write_text(text)
    (folder / "commit.txt").write_text("commit abc1234, 2026-12-25\n")
    return folder


def model_run(folder, bw_min, where):
    """A model run whose bandwidth_low is met or missed, and whose jitter was not measured."""
    status = "met" if bw_min >= 0.7 else "missed"
    values = f"row,where,value,unit,netlist\nbandwidth_low,{where},{bw_min},MHz,schematic\n"
    table = HEADER + (f"| Least loop bandwidth | at least 0.7 | {bw_min:.5g} | MHz | {where} | {bw_min:.5g} | "
                      f"{bw_min:.5g} | {status} on the schematic |\n"
                      "| Integrated jitter | at most 1.5 |  | ps |  |  |  | not measured |\n")
    return make_run(folder, "model", values, table)


def rows_of(lines, bench):
    """{row: [cell of each point]} of one bench's table."""
    start = lines.index(f"The {bench} bench gave the figures below, each with signoff's verdict.") + 2
    table = {}
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.split("|")[1:-1]]
        table[cells[0]] = cells[4:]
    return table


def test_the_known_run_is_read(tmp_path):
    found = crossings.run(make_run(tmp_path / "ss_bcs_cold_1v26" / "lf"))
    assert found["point"] == "ss_bcs_cold_1v26" and found["bench"] == "lf" and found["where"] == WHERE
    assert found["commit"] == "commit abc1234, 2026-12-25"
    assert [(row["name"], row["status"], row["limit"]) for row in found["rows"]] == [
        ("lf_preset", "met on the schematic", "at most 25"), ("lf_release", "met on the schematic", "at most 25")]
    assert [row["values"][0][:2] for row in found["rows"]] == [(WHERE, 7.63723), (WHERE, 14.7653)]


def test_figures_and_verdicts_go_in_the_bench_tables(tmp_path):
    folders = [make_run(tmp_path / "ss_bcs_cold_1v26" / "lf"),
               model_run(tmp_path / "ss_bcs_cold_1v14" / "model", 0.512, "ss_bcs temp=-40.0 vdd=1.14"),
               model_run(tmp_path / "ff_wcs_hot_1v26" / "model", 0.93, "ff_wcs temp=125.0 vdd=1.26")]
    lines, failures = crossings.report(folders)
    assert rows_of(lines, "lf") == {"lf_preset": ["7.637 met"], "lf_release": ["14.77 met"]}
    model = rows_of(lines, "model")
    assert model["bandwidth_low"] == ["**0.512 missed**", "0.93 met"]
    assert model["Integrated jitter"] == ["**not measured**", "**not measured**"]
    assert "| ss_bcs_cold_1v14 | ss_bcs temp=-40.0 vdd=1.14 | commit abc1234, 2026-12-25 |" in lines
    assert lines[-3] == "Missed: bandwidth_low at ss_bcs_cold_1v14 (0.512 MHz)."
    assert failures == ["Integrated jitter not measured at ss_bcs_cold_1v14 (the model bench, not measured)",
                        "Integrated jitter not measured at ff_wcs_hot_1v26 (the model bench, not measured)"]


def test_a_row_missing_at_one_point_and_a_row_with_its_own_conditions(tmp_path):
    values = (KNOWN / "values.csv").read_text().replace(WHERE, WHERE.replace(" temp", " out_swing=0.36 temp"), 1)
    table = (KNOWN / "table.md").read_text().replace(f"| {WHERE} |", f"| {WHERE.replace(' temp', ' out_swing=0.36 temp')} |", 1)
    first = make_run(tmp_path / "a" / "lf", values=values, table=table)
    lines = (KNOWN / "table.md").read_text().splitlines()
    second = make_run(tmp_path / "b" / "lf", values="\n".join((KNOWN / "values.csv").read_text().splitlines()[:2]) + "\n",
                      table="\n".join(lines[:3]) + "\n")
    found, _ = crossings.report([first, second])
    assert rows_of(found, "lf") == {"lf_preset": ["7.637 met (out_swing=0.36)", "7.637 met"],
                                   "lf_release": ["14.77 met", "not run"]}


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(crossings.CrossingsError, match="missing"):
        crossings.run(tmp_path / "none" / "lf")
    for name in ("values.csv", "table.md"):
        folder = make_run(tmp_path / name / "lf")
        (folder / "spec" / name).unlink()
        with pytest.raises(crossings.CrossingsError, match=f"{name} is missing"):
            crossings.run(folder)
    garbled = {
        "not a number": ((KNOWN / "values.csv").read_text().replace("7.63723", "nan?"), None),
        "header": ("row,value\n", None),
        "fields": ((KNOWN / "values.csv").read_text() + "lf_extra,tt\n", None),
        "signoff's header": (None, "| Row | Worst |\n"),
        "unknown status": (None, (KNOWN / "table.md").read_text().replace("met on the schematic", "passed", 1)),
        "cells": (None, (KNOWN / "table.md").read_text().replace(" | at most 25 |", " |", 1)),
    }
    for index, (words, (values, table)) in enumerate(garbled.items()):
        folder = make_run(tmp_path / f"garbled{index}" / "lf", values=values, table=table)
        with pytest.raises(crossings.CrossingsError, match=words):
            crossings.run(folder)
    other = make_run(tmp_path / "mixed" / "bleed", "bleed", table=(KNOWN / "table.md").read_text().replace(WHERE, "tt"),
                     values=(KNOWN / "values.csv").read_text().replace(WHERE, "tt"))
    _, failures = crossings.report([other, make_run(tmp_path / "mixed" / "lf")])
    assert failures == ["the runs at mixed name 2 points"]
    (tmp_path / "garbled0" / "lf" / "commit.txt").unlink()
    lines, failures = crossings.report([tmp_path / "garbled0" / "lf", make_run(tmp_path / "good" / "lf")])
    assert len(failures) == 1 and failures[0].startswith("unreadable run:") and lines[-1].startswith("Failed: ")


def test_values_must_fit_their_lines_in_both_orders(tmp_path):
    csv_lines = (KNOWN / "values.csv").read_text().splitlines()
    md_lines = (KNOWN / "table.md").read_text().splitlines()
    swapped = "\n".join([csv_lines[0], csv_lines[2], csv_lines[1]]) + "\n"
    with pytest.raises(crossings.CrossingsError, match="does not fit"):
        crossings.run(make_run(tmp_path / "a" / "lf", values=swapped))
    swapped = "\n".join([*md_lines[:2], md_lines[3], md_lines[2]]) + "\n"
    with pytest.raises(crossings.CrossingsError, match="does not fit"):
        crossings.run(make_run(tmp_path / "b" / "lf", table=swapped))
    doubled = (KNOWN / "values.csv").read_text().replace("7.63723", "14.7653")
    with pytest.raises(crossings.CrossingsError, match="does not fit"):
        crossings.run(make_run(tmp_path / "c" / "lf", values=doubled))


def test_a_row_missing_from_either_file_fails(tmp_path):
    csv_lines = (KNOWN / "values.csv").read_text().splitlines()
    md_lines = (KNOWN / "table.md").read_text().splitlines()
    with pytest.raises(crossings.CrossingsError, match="more measured rows"):
        crossings.run(make_run(tmp_path / "a" / "lf", values="\n".join(csv_lines[:2]) + "\n"))
    with pytest.raises(crossings.CrossingsError, match="rows that table.md does not"):
        crossings.run(make_run(tmp_path / "b" / "lf", table="\n".join(md_lines[:3]) + "\n"))
    with pytest.raises(crossings.CrossingsError, match="judged no row"):
        crossings.run(make_run(tmp_path / "c" / "lf", values=csv_lines[0] + "\n", table="\n".join(md_lines[:2]) + "\n"))
    blank = "\n".join([*md_lines[:2], md_lines[2].replace("met on the schematic", "not measured")]) + "\n"
    with pytest.raises(crossings.CrossingsError, match="does not fit its figure"):
        crossings.run(make_run(tmp_path / "d" / "lf", table=blank))


def test_a_folder_of_two_points_or_two_benches_fails(tmp_path):
    values = (KNOWN / "values.csv").read_text() + "lf_preset,tt,2.9621,mV,schematic\n"
    with pytest.raises(crossings.CrossingsError, match="not together"):
        crossings.run(make_run(tmp_path / "a" / "lf", values=values))
    lines = (KNOWN / "values.csv").read_text().splitlines()
    values = "\n".join([*lines, "lf_release,tt,7.6442,mV,schematic"]) + "\n"
    table = (KNOWN / "table.md").read_text()
    with pytest.raises(crossings.CrossingsError, match="2 values of lf_release"):
        crossings.run(make_run(tmp_path / "b" / "lf", values=values, table=table.replace(
            f"| 14.765 | mV | {WHERE} | 14.765 | 14.765 |", f"| 14.765 | mV | {WHERE} | 7.6442 | 14.765 |")))
    folder = make_run(tmp_path / "c" / "lf")
    (folder / "spec" / "bleed").mkdir()
    with pytest.raises(crossings.CrossingsError, match="2 benches"):
        crossings.run(folder)


def test_the_tables_go_between_the_markers(tmp_path):
    note = tmp_path / "note.md"
    note.write_text(f"# N\n{crossings.BEGIN}\nold\n{crossings.END}\nafter\n")
    sys.argv = ["crossings.py", str(note), str(make_run(tmp_path / "p" / "lf"))]
    crossings.main()
    text = note.read_text()
    assert "old" not in text and "| lf_release | at most 25 | mV | schematic | 14.77 met |" in text
    assert text.endswith(f"Missed: none.\n{crossings.END}\nafter\n")
    sys.argv = ["crossings.py", str(note), str(tmp_path / "none" / "lf")]
    with pytest.raises(SystemExit, match="failures, listed"):
        crossings.main()
    assert "Failed: unreadable run:" in note.read_text()
