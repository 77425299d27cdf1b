# ============================================================================
# test_cores.py  the machine's cores shared by the benches' simulators
# ============================================================================
import subprocess
import sys
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nermash import bench  # noqa: E402


def test_each_holder_gets_its_own_core(tmp_path):
    with bench.core(tmp_path, 3) as first, bench.core(tmp_path, 3) as second, bench.core(tmp_path, 3) as third:
        assert sorted([first, second, third]) == [0, 1, 2]
    with bench.core(tmp_path, 3) as again:
        assert again == 0


def test_a_holder_waits_while_every_core_is_taken(tmp_path):
    taken = []

    def late():
        with bench.core(tmp_path, 2) as index:
            taken.append((index, time.monotonic()))

    with bench.core(tmp_path, 2), bench.core(tmp_path, 2) as second:
        waiter = threading.Thread(target=late)
        waiter.start()
        time.sleep(3 * bench.CORE_POLL)
        assert taken == []
        freed = time.monotonic()
    waiter.join(timeout=10)
    assert len(taken) == 1 and taken[0][1] >= freed
    assert second == 1


def test_a_process_that_dies_leaves_its_core_free(tmp_path):
    holder = subprocess.Popen([sys.executable, "-c", f"""
import sys, time
sys.path.insert(0, {str(Path(__file__).resolve().parents[1])!r})
from nermash import bench
with bench.core({str(tmp_path)!r}, 1):
    print("held", flush=True)
    time.sleep(60)
"""], stdout=subprocess.PIPE, text=True)
    assert holder.stdout.readline().strip() == "held"
    holder.kill()
    holder.wait()
    done = threading.Event()

    def take():
        with bench.core(tmp_path, 1):
            done.set()

    threading.Thread(target=take, daemon=True).start()
    assert done.wait(timeout=5)


def test_ngspice_takes_a_core_of_the_shared_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("NERMASH_CORES_DIR", str(tmp_path / "cores"))
    monkeypatch.setattr(bench, "core_count", lambda: 1)
    script = tmp_path / "fake_ngspice"
    script.write_text("#!/bin/sh\necho ran $1\n")
    script.chmod(0o755)
    (tmp_path / "deck.sp").write_text("* deck\n.end\n")
    found = {}

    def run():
        found["result"] = bench.ngspice(tmp_path, "deck.sp", command=(str(script),))

    with bench.core(tmp_path / "cores", 1):
        runner = threading.Thread(target=run)
        runner.start()
        time.sleep(3 * bench.CORE_POLL)
        assert found == {}
    runner.join(timeout=10)
    code, output, seconds = found["result"]
    assert code == 0 and output.strip() == "ran deck.sp" and seconds >= 0


def test_a_first_claim_takes_the_freed_core_before_an_earlier_waiter(tmp_path):
    order = []

    def wait(first):
        with bench.core(tmp_path, 1, first=first):
            order.append("first" if first else "other")

    with bench.core(tmp_path, 1):
        other = threading.Thread(target=wait, args=(False,))
        other.start()
        time.sleep(2 * bench.CORE_POLL)
        claim = threading.Thread(target=wait, args=(True,))
        claim.start()
        time.sleep(2 * bench.CORE_POLL)
        assert bench.first_waiting(tmp_path)
    claim.join(timeout=10)
    other.join(timeout=10)
    assert order == ["first", "other"]
    assert not list(tmp_path.glob("first-*"))


def test_a_mark_left_by_a_dead_process_is_removed(tmp_path):
    (tmp_path / "first-999999-1").write_text("")
    assert not bench.first_waiting(tmp_path)
    assert not (tmp_path / "first-999999-1").exists()
    with bench.core(tmp_path, 1) as index:
        assert index == 0
