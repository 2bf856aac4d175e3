# ============================================================================
# waveform.py  Reading and checking ngspice wrdata tables
# ============================================================================

import math
import os
import sys


class WaveformError(Exception):
    """A table that is missing, short or not what the bench writes."""


def read_table(path, columns, min_rows=2):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to list of floats. Every named column must be
    present, every value finite, and the scale (first column) rising. A
    transient may repeat a time point at a breakpoint, so equal steps pass.
    """
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty")

    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: not finite")
        rows.append(values)
    if len(rows) < min_rows:
        raise WaveformError(f"{path}: {len(rows)} rows, at least {min_rows} needed")

    table = {name: [row[index] for row in rows] for index, name in enumerate(header)}
    scale = table[header[0]]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])) or scale[-1] <= scale[0]:
        raise WaveformError(f"{path}: scale {header[0]} is not rising")
    table["scale"] = scale
    return table


def env_float(name):
    """A number from the environment, which the bench runner must set."""
    text = os.environ.get(name)
    if text is None:
        raise WaveformError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise WaveformError(f"{name}={text!r} is not a number") from None


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise WaveformError("SIGNOFF_DIR is not a folder")
    return folder


def fail(error):
    print(f"error: {error}", file=sys.stderr)
    sys.exit(1)
