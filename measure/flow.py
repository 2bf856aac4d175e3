# ============================================================================
# flow.py  Slack, route and size of the routed calibration logic
# ============================================================================

import json
import math
import os
import re
import subprocess
import sys

from .bench import ROOT
from .waveform import WaveformError, fail

CORNERS      = ["slow", "fast"]
SETTINGS     = ["CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"]
SLACK_SCRIPT = os.path.join(ROOT, "flow", "slack.tcl")
SDC          = os.path.join(ROOT, "flow", "costif_cal.sdc")

# OpenSTA reports 1e30 as the slack of a check that has no path
NO_PATH_NS   = 1e6

FIGURE       = re.compile(r"^(\w+) = (\S+)$")
SETTING      = re.compile(r"^(\w+): (.*)$")
SYNTH_CELLS  = re.compile(r"^\s*(\d+)\s+\S+\s+cells$")


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def read_text(path):
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: missing")
    with open(path) as handle:
        return handle.read()


def settings(text):
    """The flow's corners and folders, as its print targets write them."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = SETTING.match(line)
        if not match or match.group(1) not in SETTINGS:
            raise WaveformError(f"flow settings:{number}: unexpected line {line!r}")
        if match.group(1) in found:
            raise WaveformError(f"flow settings: {match.group(1)} given twice")
        found[match.group(1)] = match.group(2).strip()
    missing = [name for name in SETTINGS if not found.get(name)]
    if missing:
        raise WaveformError(f"flow settings: no {', '.join(missing)}")
    if found["CORNERS"].split() != CORNERS:
        raise WaveformError(f"flow corners are {found['CORNERS']!r}, not {' '.join(CORNERS)}")
    for corner in CORNERS:
        if len(found[f"{corner.upper()}_LIB_FILES"].split()) != 1:
            raise WaveformError(f"{corner} corner: one Liberty file expected")
    return found


def slack(text, source):
    """Setup and hold slack in ns from the timing script's log.

    Each figure must appear once, as a finite number from a timed path.
    """
    values = {}
    for line in text.splitlines():
        if not line.startswith(("setup_slack_ns", "hold_slack_ns")):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise WaveformError(f"{source}: cannot read {line.strip()!r}")
        name, text_value = match.groups()
        if name in values:
            raise WaveformError(f"{source}: {name} printed twice")
        try:
            value = float(text_value)
        except ValueError:
            raise WaveformError(f"{source}: {name} is not a number") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise WaveformError(f"{source}: {name} = {text_value}, no path was timed")
        values[name] = value
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in values:
            raise WaveformError(f"{source}: no {name}")
    return values["setup_slack_ns"], values["hold_slack_ns"]


def worst(by_corner):
    """The lower slack of the corners."""
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise WaveformError(f"corner {', '.join(missing)} was not timed")
    return min(by_corner[corner] for corner in CORNERS)


def metric(path, key):
    """One figure of a metrics file that the flow writes."""
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise WaveformError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or key not in data:
        raise WaveformError(f"{path}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WaveformError(f"{path}: {key} = {value!r} is not a number")
    return value


def route_violations(path):
    """Violations left after the last pass of the detailed router."""
    value = metric(path, "detailedroute__route__drc_errors")
    if value != int(value) or value < 0:
        raise WaveformError(f"{path}: {value} is no count of violations")
    return int(value)


def synth_cells(text, source):
    counts = [int(match.group(1)) for match in map(SYNTH_CELLS.match, text.splitlines()) if match]
    if len(counts) != 1:
        raise WaveformError(f"{source}: {len(counts)} cell totals, one expected")
    return counts[0]


# ----------------------------------------------------------------------------
# Flow and timing runs
# ----------------------------------------------------------------------------

def run(command, log, environment=None):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        tail = read_text(log).splitlines()[-5:]
        raise WaveformError(f"{' '.join(command)}: exit {result.returncode}; " + " | ".join(tail))


def time_corner(found, corner, folder):
    log = os.path.join(folder, f"slack_{corner}.log")
    environment = dict(os.environ,
                       COSTIF_RESULTS=found["RESULTS_DIR"],
                       COSTIF_LIBERTY=found[f"{corner.upper()}_LIB_FILES"],
                       COSTIF_SDC=SDC)
    run(["openroad", "-no_init", "-threads", "1", "-exit", SLACK_SCRIPT], log, environment)
    return slack(read_text(log), log)


def main():
    build = "--built" not in sys.argv[1:]
    unknown = [word for word in sys.argv[1:] if word != "--built"]
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow_timing")
    try:
        if unknown:
            raise WaveformError(f"unknown argument {' '.join(unknown)}")
        os.makedirs(folder, exist_ok=True)
        if build:
            run(["make", "-s", "flow"], os.path.join(folder, "flow.log"))
        settings_log = os.path.join(folder, "flow_settings.txt")
        run(["make", "-s", "flow-settings"], settings_log)
        found = settings(read_text(settings_log))

        setup, hold = {}, {}
        for corner in CORNERS:
            setup[corner], hold[corner] = time_corner(found, corner, folder)

        logs, reports = found["LOG_DIR"], found["REPORTS_DIR"]
        violations = route_violations(os.path.join(logs, "5_2_route.json"))
        final = os.path.join(logs, "6_report.json")
        cells = metric(final, "finish__design__instance__count__stdcell")
        taps = metric(final, "finish__design__instance__count__class:tap_cell")
        area = metric(final, "finish__design__instance__area__stdcell")
        tap_area = metric(final, "finish__design__instance__area__class:tap_cell")
        core = metric(final, "finish__design__core__area")
        stat = os.path.join(reports, "synth_stat.txt")
        synthesised = synth_cells(read_text(stat), stat)
        worst_setup, worst_hold = worst(setup), worst(hold)
    except (WaveformError, OSError) as error:
        fail(error)

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"setup_slack_ns = {worst_setup:.4f}")
    print(f"hold_slack_ns = {worst_hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"synth_cells = {synthesised}")
    print(f"cells = {int(cells - taps)}")
    print(f"tap_cells = {int(taps)}")
    print(f"cell_area_um2 = {area - tap_area:.1f}")
    print(f"core_area_um2 = {core:.1f}")


if __name__ == "__main__":
    main()
