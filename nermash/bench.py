# ============================================================================
# bench.py  environment that the sign-off command gives a bench
# ============================================================================
"""Settings a bench reads from its environment."""

import os
import sys
from pathlib import Path


def env(bench, name):
    """The variable's value; a bench without it stops with its name."""
    value = os.environ.get(name)
    if not value:
        sys.exit(f"{bench}: ${name} is not set")
    return value


def has_cell(netlist, name):
    """Whether the netlist defines the subcircuit."""
    return f".subckt {name} " in Path(netlist).read_text().lower()
