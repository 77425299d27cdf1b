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


def test_a_runs_first_simulator_is_its_own_and_the_others_take_free_cores(tmp_path):
    with bench.core(tmp_path, 3) as own, bench.core(tmp_path, 3) as second, bench.core(tmp_path, 3) as third:
        assert own is None
        assert sorted([second, third]) == [0, 1]
        assert bench.free_cores(tmp_path, 3) == 0
    with bench.core(tmp_path, 3) as again:
        assert again is None
    assert bench.free_cores(tmp_path, 3) == 3


def test_an_extra_simulator_waits_while_every_core_is_taken(tmp_path):
    taken = []

    def late():
        with bench.core(tmp_path, 2) as index:
            taken.append((index, time.monotonic()))

    with bench.core(tmp_path, 2):
        with bench.core(tmp_path, 2) as second:
            waiter = threading.Thread(target=late)
            waiter.start()
            time.sleep(3 * bench.CORE_POLL)
            assert taken == []
            freed = time.monotonic()
        waiter.join(timeout=10)
    assert len(taken) == 1 and taken[0][1] >= freed
    assert second == 0 and taken[0][0] == 0


def test_an_own_simulator_never_waits(tmp_path):
    with bench.core(tmp_path, 1, run="a"):
        assert bench.free_cores(tmp_path, 1) == 0
        began = time.monotonic()
        with bench.core(tmp_path, 1, run="b") as own:
            assert own is None
        assert time.monotonic() - began < bench.CORE_POLL


def test_a_process_that_dies_leaves_its_cores_free(tmp_path):
    holder = subprocess.Popen([sys.executable, "-c", f"""
import sys, time
sys.path.insert(0, {str(Path(__file__).resolve().parents[1])!r})
from nermash import bench
with bench.core({str(tmp_path)!r}, 2, run="x"), bench.core({str(tmp_path)!r}, 2, run="x"):
    print("held", flush=True)
    time.sleep(60)
"""], stdout=subprocess.PIPE, text=True)
    assert holder.stdout.readline().strip() == "held"
    assert bench.free_cores(tmp_path, 2) == 0
    holder.kill()
    holder.wait()
    assert bench.free_cores(tmp_path, 2) == 2
    done = threading.Event()

    def take():
        with bench.core(tmp_path, 2, run="y"), bench.core(tmp_path, 2, run="y"):
            done.set()

    threading.Thread(target=take, daemon=True).start()
    assert done.wait(timeout=5)


def test_ngspice_takes_a_core_of_the_shared_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("NERMASH_CORES_DIR", str(tmp_path / "cores"))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(bench, "core_count", lambda: 1)
    script = tmp_path / "fake_ngspice"
    script.write_text("#!/bin/sh\necho ran $1\n")
    script.chmod(0o755)
    (tmp_path / "deck.sp").write_text("* deck\n.end\n")
    found = {}

    def run():
        found["result"] = bench.ngspice(tmp_path, "deck.sp", command=(str(script),))

    # this process's own core is held, so the run is extra and waits for a free one
    with bench.core(tmp_path / "cores", 1):
        runner = threading.Thread(target=run)
        runner.start()
        time.sleep(3 * bench.CORE_POLL)
        assert found == {}
    runner.join(timeout=10)
    code, output, seconds = found["result"]
    assert code == 0 and output.strip() == "ran deck.sp" and seconds >= 0


def waiter(folder, count, order, label, first=False, run="a", release=None):
    """A thread of bench run `run` that waits for a core, notes its label once it has one, and holds the core until
    release is set (if given); it is started after its ticket is in.
    """
    def wait():
        with bench.core(folder, count, first=first, run=run):
            order.append(label)
            if release is not None:
                release.wait(timeout=10)

    thread = threading.Thread(target=wait)
    thread.start()
    time.sleep(2 * bench.CORE_POLL)
    return thread


def test_a_run_has_one_own_core_at_a_time(tmp_path):
    own = bench._own(tmp_path, "a")
    assert own is not None
    assert bench._own(tmp_path, "a") is None
    other = bench._own(tmp_path, "b")
    assert other is not None
    own.close()
    assert bench._own(tmp_path, "a") is not None


def test_extra_simulators_are_served_in_the_order_they_came(tmp_path):
    order = []
    with bench.core(tmp_path, 1, run="a"):
        threads = [waiter(tmp_path, 1, order, label) for label in ("a", "b", "c")]
        assert order == []
        assert len(bench.queue(tmp_path, 1)) == 3
    for thread in threads:
        thread.join(timeout=10)
    assert order == ["a", "b", "c"]
    assert not list(tmp_path.glob("wait-*"))


def test_a_settling_run_goes_ahead_of_an_earlier_extra_one(tmp_path):
    order, release = [], threading.Event()
    with bench.core(tmp_path, 2, run="a"):
        with bench.core(tmp_path, 2, run="a"):
            other = waiter(tmp_path, 2, order, "cycles")
            first = waiter(tmp_path, 2, order, "settling", first=True, release=release)
            assert order == []
        # one core came free: the settling run takes it, and the earlier waiter waits on
        time.sleep(3 * bench.CORE_POLL)
        assert order == ["settling"]
        release.set()
    first.join(timeout=10)
    other.join(timeout=10)
    assert order == ["settling", "cycles"]
    assert not list(tmp_path.glob("held-*"))


def test_settling_runs_go_ahead_only_while_they_hold_under_half_of_the_cores(tmp_path):
    order, release = [], threading.Event()
    with bench.core(tmp_path, 3, run="a"), bench.core(tmp_path, 3, first=True, run="a"):
        assert len(list(tmp_path.glob("held-*"))) == 1
        with bench.core(tmp_path, 3, run="a"):
            other = waiter(tmp_path, 3, order, "cycles", run="a", release=release)
            first = waiter(tmp_path, 3, order, "second settling", first=True, run="a")
        # one core came free while a settling run held one of three: the earlier waiter takes it
        time.sleep(3 * bench.CORE_POLL)
        assert order == ["cycles"]
        release.set()
        other.join(timeout=10)
    first.join(timeout=10)
    assert order == ["cycles", "second settling"]


def test_a_ticket_left_by_a_dead_process_is_removed(tmp_path):
    (tmp_path / "wait-extra-00000000000000000001-999999.1").write_text("")
    (tmp_path / "held-999999.1").write_text("")
    assert bench.queue(tmp_path, 2) == []
    assert not list(tmp_path.glob("wait-*")) and not list(tmp_path.glob("held-*"))
    with bench.core(tmp_path, 1, run="a"), bench.core(tmp_path, 2, run="a") as index:
        assert index == 0
