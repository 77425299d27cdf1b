# ============================================================================
# test_raw.py  ngspice binary raw reader
# ============================================================================
import os
import shutil
import subprocess

import numpy as np
import pytest

from nermash import raw


def write_raw(path, names, table, points=None):
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(table, "<f8").tobytes())


def test_reads_columns_by_name(tmp_path):
    table = np.column_stack([np.arange(5.0), np.arange(5.0) * 2, -np.arange(5.0)])
    write_raw(tmp_path / "a.raw", ["time", "v(out)", "V(In)"], table)
    data = raw.read(tmp_path / "a.raw")
    assert np.array_equal(data["v(out)"], [0, 2, 4, 6, 8])
    assert np.array_equal(data["v(in)"], [0, -1, -2, -3, -4])


def test_refuses_a_cut_file(tmp_path):
    table = np.column_stack([np.arange(5.0), np.arange(5.0)])
    write_raw(tmp_path / "a.raw", ["time", "v(out)"], table, points=9)
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "a.raw")


def test_refuses_text_without_data(tmp_path):
    (tmp_path / "a.raw").write_text("Title: nothing\n")
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "a.raw")


def test_reads_what_ngspice_writes(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    (tmp_path / "rc.sp").write_text(
        "* rc\nv1 in 0 dc 1\nr1 in out 1k\nc1 out 0 1n ic=0\n.tran 10n 5u uic\n"
        ".control\nset filetype=binary\nrun\nwrite rc.raw v(out)\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True,
                   env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    data = raw.read(tmp_path / "rc.raw")
    at = np.searchsorted(data["time"], 1e-6)
    assert data["v(out)"][at] == pytest.approx(1 - np.exp(-data["time"][at] / 1e-6), abs=0.01)
