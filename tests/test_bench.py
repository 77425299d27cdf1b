# ============================================================================
# test_bench.py  wrdata reader and processor time of the benches
# ============================================================================
import subprocess
import sys

import numpy as np
import pytest

from nermash import bench


def write(path, rows):
    path.write_text(" time v(a) v(b)\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_reads_the_table_and_drops_repeated_times(tmp_path):
    write(tmp_path / "w.txt", [(0, 1, 2), (1e-9, 3, 4), (1e-9, 5, 6), (2e-9, 7, 8)])
    table = bench.read_wave("test", tmp_path / "w.txt", 3)
    assert np.array_equal(table[:, 0], [0, 1e-9, 2e-9])
    assert np.array_equal(table[:, 2], [2, 4, 8])


def test_refuses_the_wrong_number_of_columns(tmp_path):
    write(tmp_path / "w.txt", [(0, 1, 2), (1e-9, 3, 4)])
    with pytest.raises(SystemExit):
        bench.read_wave("test", tmp_path / "w.txt", 4)


def test_refuses_a_missing_file(tmp_path):
    with pytest.raises(SystemExit):
        bench.read_wave("test", tmp_path / "none.txt", 3)


def test_processor_time_counts_a_waited_child():
    before = bench.processor_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(20_000_000))"], check=True)
    spent = bench.processor_seconds() - before
    assert 0.1 < spent < 60


def test_processor_time_leaves_out_sleep():
    before = bench.processor_seconds()
    subprocess.run([sys.executable, "-c", "import time; time.sleep(1.0)"], check=True)
    assert bench.processor_seconds() - before < 0.5
