# ============================================================================
# bench.py  environment that the sign-off command gives a bench
# ============================================================================
"""Settings a bench reads from its environment, and the runs of its simulators."""

import contextlib
import fcntl
import os
import re
import resource
import subprocess
import sys
import tempfile
import threading
import time
import zlib
from pathlib import Path

import numpy as np


def env(bench, name):
    """The variable's value; a bench without it stops with its name."""
    value = os.environ.get(name)
    if not value:
        sys.exit(f"{bench}: ${name} is not set")
    return value


def has_cell(netlist, name):
    """Whether the netlist defines the subcircuit."""
    return f".subckt {name} " in Path(netlist).read_text().lower()


def read_wave(bench, path, columns):
    """Table that ngspice's wrdata wrote (one header line, time first), with repeated time points dropped."""
    if not Path(path).exists():
        sys.exit(f"{bench}: ngspice wrote no waveform")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != columns:
        sys.exit(f"{bench}: waveform file has the wrong shape")
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    return data[keep]


def transient(bench, folder, tag, text, waves, stop):
    """(time, {wave: column}, processor seconds) of a deck TAG.sp that writes TAG_wave.txt with waves.

    The bench stops when ngspice fails or the run ends before stop.
    """
    folder = Path(folder)
    (folder / f"{tag}.sp").write_text(text)
    code, log, seconds = ngspice(folder, f"{tag}.sp")
    (folder / f"{tag}.log").write_text(log)
    if code != 0:
        sys.exit(f"{bench}: ngspice exited with {code}, see {folder / (tag + '.log')}")
    wave = read_wave(bench, folder / f"{tag}_wave.txt", len(waves) + 1)
    if wave[-1, 0] < 0.999 * stop:
        sys.exit(f"{bench}: transient {tag} stopped at {wave[-1, 0]:.3e} s of {stop:.3e} s")
    return wave[:, 0], {name: wave[:, index + 1] for index, name in enumerate(waves)}, seconds


def processor_seconds():
    """Processor time of this process and of every child that it has waited for, in seconds."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


# ============================================================================
# The machine's cores, shared by the simulators of every bench
# ============================================================================
# The sign-off command gives each bench run one core and runs as many bench runs at once as it is told (-j; the
# Makefile gives it half of the machine in CI). The model, loop and vco benches run up to three ngspice processes
# side by side, so a bench run's first simulator at a time is its own and runs at once on the core that the
# sign-off command gave the run, while each further one is extra and waits for a core that no bench run's own
# simulator and no other extra one uses. The own simulator holds a locked file own-* named after the run's folder;
# an extra one holds one of as many lock files core* as the machine has cores, and takes one only while the own
# simulators and the extra ones that hold cores leave one free. A process that ends, or dies, leaves its files free.
#
# So no bench ever waits for its own work, whatever the others run, and a bench's time-out counts its own work
# alone. Extra simulators wait in the order they came, each behind a locked ticket wait-* in the folder. The loop
# bench's settling run is the longest run of CI and the end of the bench's critical path, so when it is extra it
# goes ahead of the other extra ones, while the settling runs that hold cores hold fewer than half of them.
CORES_DIR = Path(__file__).resolve().parents[1] / "build" / "cores"
CORE_POLL = 0.25             # seconds between looks at the lock files while no core is free


def core_count():
    """Cores that this process may run on."""
    return len(os.sched_getaffinity(0))


def _locked(path, shared=False):
    """An open handle of path, locked without waiting, or None when another handle holds the lock."""
    handle = open(path, "a")
    try:
        fcntl.flock(handle, (fcntl.LOCK_SH if shared else fcntl.LOCK_EX) | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        return None
    return handle


def _take(folder, count):
    """(index, locked handle) of a free core file, or None."""
    for index in range(count):
        handle = _locked(folder / f"core{index}")
        if handle:
            return index, handle
    return None


def held(folder, pattern):
    """How many files of folder matching pattern are locked now (by a live process)."""
    number = 0
    for path in Path(folder).glob(pattern):
        handle = _locked(path, shared=True)
        if handle:
            handle.close()
        else:
            number += 1
    return number


def _live(folder, pattern):
    """Names of the marks that match pattern and whose process holds them; a dead process's mark is removed.

    A mark is locked by its own process, so a shared lock fails on a live one (also from the owner's
    process, as flock locks belong to the open file and not the process).
    """
    names = []
    for path in Path(folder).glob(pattern):
        try:
            handle = open(path)
        except FileNotFoundError:
            continue
        with handle:
            try:
                fcntl.flock(handle, fcntl.LOCK_SH | fcntl.LOCK_NB)
            except BlockingIOError:
                names.append(path.name)
                continue
            path.unlink(missing_ok=True)
    return names


def _mark(folder, name):
    """A locked file of this name in folder; it is locked before it is named, so no one finds it unlocked."""
    handle = tempfile.NamedTemporaryFile("w", dir=folder, prefix="new-", delete=False)
    fcntl.flock(handle, fcntl.LOCK_EX)
    path = Path(folder) / name
    os.rename(handle.name, path)
    return handle, path


def _unmark(mark):
    mark[1].unlink(missing_ok=True)
    mark[0].close()


def queue(folder, count):
    """Live tickets of extra simulators in the order they are served: settling runs while their holders stay
    under half of the cores, then every ticket in the order it was taken.
    """
    ahead = len(_live(folder, "held-*")) < count // 2

    def key(name):
        _, kind, stamp, _ = name.split("-", 3)
        return (0 if kind == "first" and ahead else 1, int(stamp), name)

    return sorted(_live(folder, "wait-*"), key=key)


def free_cores(folder, count):
    """Cores that neither an own simulator nor an extra one uses now."""
    return count - held(folder, "own-*") - held(folder, "core*")


def _own(folder, run=None):
    """The locked mark of this bench run's own simulator, or None when another simulator of the run holds it.

    The run is named by its folder ($SIGNOFF_DIR), or by the process outside the sign-off command. The files
    stay, one a run, since a file removed while another process opens it would give two owners.
    """
    run = run or os.environ.get("SIGNOFF_DIR") or f"process {os.getpid()}"
    return _locked(Path(folder) / f"own-{zlib.crc32(os.path.abspath(run).encode()):08x}")


@contextlib.contextmanager
def core(folder=None, count=None, first=False, run=None):
    """Hold a core for a simulator process: the bench run's own, or a free one; yields the core file's index,
    or None for the own core.

    first: the process is the loop bench's settling run, which goes ahead of the other extra ones (see above).
    run: the bench run's name, for its own core; by default its folder.
    """
    folder = Path(folder or os.environ.get("NERMASH_CORES_DIR") or CORES_DIR)
    count = count or core_count()
    folder.mkdir(parents=True, exist_ok=True)
    own = _own(folder, run)
    if own:
        try:
            yield None
        finally:
            fcntl.flock(own, fcntl.LOCK_UN)
            own.close()
        return
    name = f"wait-{'first' if first else 'extra'}-{time.time_ns():020d}-{os.getpid()}.{threading.get_ident()}"
    ticket = _mark(folder, name)
    settling = None
    try:
        while True:
            free = free_cores(folder, count)
            taken = _take(folder, count) if free > 0 and name in queue(folder, count)[:free] else None
            if taken:
                break
            time.sleep(CORE_POLL)
        settling = _mark(folder, f"held-{os.getpid()}.{threading.get_ident()}") if first else None
    finally:
        _unmark(ticket)
    index, handle = taken
    try:
        yield index
    finally:
        if settling:
            _unmark(settling)
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


NGSPICE = ("ngspice", "-b")


# ============================================================================
# Start ladders
# ============================================================================
# A deck names its kind by holding exactly one line of a ladder, its first rung. When a run fails at its
# operating point or its first time steps, that line moves to the next rung and the deck runs again. Each
# failed attempt keeps its log as DECK.startN.log, and every retry is counted for the bench to print.
START_FAILURE = re.compile(r"initial timepoint|operating point could not be simulated")
NOISE_ANALYSIS = re.compile(r"(?im)^\s*\.?noise\s")
RETRIES = {"lock": threading.Lock(), "count": 0}


class DeckError(RuntimeError):
    """A deck that the runner must not start."""


class Ladder:
    """Deck lines tried in turn on a deck whose run fails at its start."""

    def __init__(self, name, rungs, start_within=None):
        self.name, self.rungs, self.start_within = name, tuple(rungs), start_within

    def position(self, text):
        """Index of the deck's rung, or None when the deck holds none; more than one is an error."""
        found = [line for line in text.split("\n") if line in self.rungs]
        if len(found) > 1:
            raise DeckError(f"the deck holds {len(found)} lines of the {self.name} ladder, expected one")
        return self.rungs.index(found[0]) if found else None

    def following(self, text):
        """The deck on its next rung, or None after the last."""
        rung = self.position(text)
        if rung is None or rung + 1 == len(self.rungs):
            return None
        return self.moved(text, rung + 1)

    def moved(self, text, rung):
        """The deck, which holds a rung of this ladder, on the given rung."""
        held = self.rungs[self.position(text)]
        return "\n".join(self.rungs[rung] if line == held else line for line in text.split("\n"))

    def failed_at_start(self, output):
        """Whether the run stopped at its operating point, or at a time step before start_within."""
        if START_FAILURE.search(output):
            return True
        if self.start_within is None:
            return False
        found = re.search(r"Timestep too small; time = (\S+),", output)
        return bool(found) and float(found[1]) < self.start_within


class TankLadder(Ladder):
    """The tank's start offset held during the operating point, moved through TANK_KICKS.

    With some netlists the HBTs' self-heating takes a NaN during the operating point's Newton steps, and
    the first time step then fails at the oscillator's transistors, whichever solver runs. The offset only
    starts the oscillation.
    """

    OFFSET = re.compile(r"(?m)^\.ic v\(tank_p\)=(\S+) v\(tank_n\)=(\S+)$")

    def __init__(self, kicks, start_within):
        super().__init__("tank", kicks, start_within)

    def position(self, text):
        found = self.OFFSET.findall(text)
        if len(found) > 1:
            raise DeckError(f"the deck holds {len(found)} tank offsets, expected one")
        if not found:
            return None
        positive, negative = (float(value) for value in found[0])
        return min(range(len(self.rungs)), key=lambda k: abs(self.rungs[k] - (positive - negative) / 2))

    def moved(self, text, rung):
        positive, negative = (float(value) for value in self.OFFSET.findall(text)[0])
        middle, kick = (positive + negative) / 2, self.rungs[rung]
        return self.OFFSET.sub(f".ic v(tank_p)={middle + kick:.4f} v(tank_n)={middle - kick:.4f}", text)


# ---- the ladders ----
# Detector, pulsed-pump and pump-sweep decks: their flops defeat gmin stepping at most points, so source
# stepping is tried at once, and ngspice's own dynamic gmin stepping (gminsteps=1) follows when that fails.
# Where both fail (ss, 1.26 V, -40 C), a 1 Tohm shunt from every node to ground starts them; it draws 1.3 pA
# at vdd against the pump's 80 uA and more.
FLOPS = Ladder("flops", (".options gminsteps=0", ".options gminsteps=1", ".options gminsteps=0 rshunt=1e12",
                         ".options gminsteps=1 rshunt=1e12"))

# Noise decks run on Sparse alone, because KLU gives wrong noise densities without an error.
NOISE = Ladder("noise", (".options sparse",))

# A failure in the first few time steps is taken as the start's too: under some mismatch draws and at some
# ends of the range the pump bench's oscillator run stops at 60 fs on three of the first four offsets
# (doc/notes/pump_tt_samples.md). Such a failure costs about a second, so the list is long.
TANK_KICKS = (0.004, 0.005, 0.003, 0.006, 0.002, 0.007, 0.008)
TANK = TankLadder(TANK_KICKS, start_within=20e-12)

# The oscillator decks start from the HBTs' nodeset first and from the kit's own guess next, on every tank
# offset in turn. Which of the two starts a deck depends on its netlist and corner (doc/notes/start_ladder.md).
HBT_KIT_GUESS = "* the HBTs' thermal nodes start from the kit's own guess"


def hbt_nodeset(oscillator):
    """Nodeset of the oscillator's two HBTs' thermal nodes at no temperature rise; oscillator is its instance path.

    From the kit's own first guess the self-heating can take a NaN in the operating point's Newton steps
    (doc/notes/loop_extracted_cell.md). A nodeset only guides the first guess and leaves the solution as it is.
    """
    if not re.fullmatch(r"[a-z_][\w.]*", oscillator) or oscillator.endswith("."):
        raise DeckError(f"{oscillator!r} is not an instance path")
    return f".nodeset v({oscillator}.xq1.t)=0 v({oscillator}.xq2.t)=0"


def hbt_guess(oscillator):
    """Ladder of the oscillator's HBT start: the nodeset at no temperature rise, then the kit's own guess."""
    return Ladder("hbt", (hbt_nodeset(oscillator), HBT_KIT_GUESS))


HBT = hbt_guess("xvco")

LADDERS = (FLOPS, NOISE, HBT, TANK)


def failed_at_start(text, output, ladders=LADDERS):
    """Whether a run of the deck failed at its start, by the general test or that of any ladder it holds."""
    held = [ladder for ladder in ladders if ladder.position(text) is not None]
    return bool(START_FAILURE.search(output)) or any(ladder.failed_at_start(output) for ladder in held)


def next_kick(text):
    """The deck with its tank offset moved to the next of TANK_KICKS, or None after the last or without one."""
    return TANK.following(text)


def check_deck(text, ladders):
    """The ladders that the deck holds; a noise deck must hold the noise ladder and name no KLU."""
    held = [ladder for ladder in ladders if ladder.position(text) is not None]
    if NOISE_ANALYSIS.search(text):
        if NOISE not in held:
            raise DeckError(f"a noise deck must hold {NOISE.rungs[0]!r}")
        if re.search(r"(?i)\bklu\b", text) or any("klu" in line for ladder in held for line in ladder.rungs):
            raise DeckError("a noise deck must not run on KLU")
    return held


def next_combination(text, ladders):
    """The deck on the next combination of its ladders' rungs, or None after the last."""
    for ladder in ladders:
        following = ladder.following(text)
        if following is not None:
            return following
        text = ladder.moved(text, 0)
    return None


def retries():
    """Start retries of this process so far."""
    with RETRIES["lock"]:
        return RETRIES["count"]


def ngspice(folder, deck, launch=subprocess.Popen, env=None, command=None, ladders=LADDERS, first=False):
    """ngspice on a deck in folder, run again on the next rung of its ladders while it fails at its start.

    The deck's ladders turn like an odometer: on a failed start the first ladder moves on, and once it is
    spent it goes back to its first rung while the next ladder moves, so every combination of rungs is
    tried. Returns what run() returns for the last attempt, its processor seconds summed over every attempt.
    """
    path = Path(folder) / str(deck)
    held = check_deck(path.read_text(), ladders)
    seconds, attempt = 0.0, 0
    while True:
        code, output, used = run(folder, deck, launch, env, command, first)
        seconds += used
        following = None
        if failed_at_start(path.read_text(), output, held):
            following = next_combination(path.read_text(), held)
        if following is None:
            return code, output, seconds
        attempt += 1
        with RETRIES["lock"]:
            RETRIES["count"] += 1
        path.with_name(f"{path.stem}.start{attempt}.log").write_text(output)
        path.write_text(following)
        print(f"{path.name}: the run failed at its start, tried again on the next rung "
              f"(attempt {attempt + 1}, failed log in {path.stem}.start{attempt}.log)", file=sys.stderr)


def run(folder, deck, launch=subprocess.Popen, env=None, command=None, first=False):
    """ngspice -b (or command) on a deck in folder, on one of the machine's cores.

    Returns (exit code, output, processor seconds of that process alone). The time is the child's own
    resource usage from wait4, since usage of all children taken around the call would also count every
    run that ended meanwhile in another thread. launch starts the process (subprocess.Popen, or a bench's
    own that also keeps its process id). first: see core().
    """
    with core(first=first), tempfile.TemporaryFile("w+", errors="replace") as out, \
            tempfile.TemporaryFile("w+", errors="replace") as err:
        process = launch([*(command or NGSPICE), str(deck)], cwd=folder, stdout=out, stderr=err, env=env)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        return process.returncode, out.read() + err.read(), usage.ru_utime + usage.ru_stime
