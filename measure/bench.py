# ============================================================================
# bench.py  Runs a project deck at the corner of a command bench
# ============================================================================

import os
import re
import subprocess

from .waveform import WaveformError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The logic's co-simulation image, built by make logic
IMAGE = "costif_cal_cosim.vvp"

# Simulator settings of every run: one thread, HSPICE-compatible scale for the kit
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# ngspice reports many failures only in its log, with a zero exit status
FAILURE = re.compile(r"error|warning|failed|singular|timestep too small|aborted", re.IGNORECASE)


def cells(netlist):
    """Names of the subcircuits that the corner's netlist defines."""
    with open(netlist) as handle:
        return {match.group(1).lower() for match in
                re.finditer(r"^\s*\.subckt\s+(\S+)", handle.read(), re.IGNORECASE | re.MULTILINE)}


def compose(deck, header, netlist):
    """The deck with the corner's header and cells, and its paths made absolute.

    A block deck's own include of a cell that the netlist holds is dropped, so
    that the corner's cell (the extraction, for a drawn one) is the one run,
    and so is its own supply parameter, which would override the corner's.
    """
    folder = os.path.dirname(os.path.abspath(deck))
    with open(deck) as handle:
        lines = handle.read().splitlines()
    given = cells(netlist)
    body = []
    for line in lines[1:]:
        if re.match(r"\s*\.param\s+vdd\s*=", line, re.IGNORECASE):
            continue
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            path = os.path.normpath(os.path.join(folder, match.group(1)))
            name = os.path.splitext(os.path.basename(path))[0].lower()
            if os.path.basename(os.path.dirname(path)) == "circuits" and name in given:
                continue
            line = f".include {path}"
        body.append(line.replace("$ROOT", ROOT))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def run(deck, folder, name):
    """Run one deck in folder; a failed or noisy run raises WaveformError."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise WaveformError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    # A co-simulated deck copies the logic's image into its run folder. ngspice
    # does not stop when the image is missing, so it is checked here.
    with open(deck) as handle:
        if IMAGE in handle.read() and not os.path.isfile(os.path.join(ROOT, "build", IMAGE)):
            raise WaveformError(f"build/{IMAGE} is missing; run make logic")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(compose(deck, header, netlist))
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        failures = [line.strip() for line in handle if FAILURE.search(line)]
    if result.returncode != 0 or failures:
        raise WaveformError(f"{name}: ngspice exit {result.returncode}; "
                            + "; ".join(failures[:3]))


# Printed figures, as ngspice's print and echo write them
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(path, names):
    """The named "name = number" lines of a log; a missing or garbled one raises."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: missing")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match and match.group(1) in names:
                try:
                    value = float(match.group(2))
                except ValueError:
                    raise WaveformError(f"{path}: {match.group(1)} = {match.group(2)!r} "
                                        "is not a number") from None
                if value != value or value in (float("inf"), float("-inf")):
                    raise WaveformError(f"{path}: {match.group(1)} is not finite")
                found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise WaveformError(f"{path}: no {', '.join(missing)}")
    return found
