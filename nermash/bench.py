# ============================================================================
# bench.py  environment that the sign-off command gives a bench
# ============================================================================
"""Settings a bench reads from its environment."""

import os
import resource
import sys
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


def processor_seconds():
    """Processor time of this process and of every child that it has waited for, in seconds."""
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)
