# ============================================================================
# raw.py  reader for ngspice binary raw files
# ============================================================================
"""Reads the real-valued binary raw files that ngspice's `write` makes."""

import re
from pathlib import Path

import numpy as np


class RawError(ValueError):
    """The file is not a complete real-valued ngspice raw file."""


def read(path):
    """{vector name: array} of the first plot in the file, names in lower case."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no 'Binary:' section")
    header = data[:marker].decode("ascii", errors="replace")
    flags = re.search(r"^Flags:\s*(.*)$", header, re.M)
    count = re.search(r"^No\. Variables:\s*(\d+)", header, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)", header, re.M)
    if not (flags and count and points):
        raise RawError(f"{path}: header lacks flags, variable or point count")
    if "complex" in flags.group(1):
        raise RawError(f"{path}: complex data is not read here")
    variables = int(count.group(1))
    listing = header.split("\nVariables:", 1)[1].strip().split("\n") if "\nVariables:" in header else []
    names = [line.split()[1].lower() for line in listing if len(line.split()) >= 3]
    if len(names) != variables:
        raise RawError(f"{path}: {len(names)} names for {variables} variables")

    body = np.frombuffer(data[marker + 8:], dtype="<f8")
    rows = len(body) // variables
    if rows == 0 or rows < int(points.group(1)) or len(body) % variables:
        raise RawError(f"{path}: {len(body)} values do not fill {points.group(1)} points of {variables} variables")
    table = body[:rows * variables].reshape(rows, variables)
    return {name: table[:, index].copy() for index, name in enumerate(names)}
