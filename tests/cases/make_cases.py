# ============================================================================
# make_cases.py  Writes the synthetic waveform and flow cases of the tests
# ============================================================================

import json
import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))


def write(name, header, rows):
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(f"{row[0]:.9e} " + " ".join(f"{value:g}" for value in row[1:]) + "\n")


def first_order(corner_hz):
    freq = [10e3 * 10 ** (k / 50) for k in range(0, 176)]
    return [(f, -10 * math.log10(1 + (f / corner_hz) ** 2)) for f in freq]


def calibration_run():
    """Clock, phases, cross and code of two trials, as the cal bench writes them.

    Only the points around each change are kept, so edges last one step.
    Trial one crosses 77.4 periods after its launching edge and is kept (count 77),
    trial two crosses 78.6 periods after it and is cleared (count 78).
    """
    period = 1 / 26e6
    vdd = 1.8
    step = period / 32
    cycle = 128 * period
    start_time = 2 * period + period / 4
    first_edge = 3 * period
    crossings = [77.4, 78.6]
    rows = []
    t = 0.0
    end = first_edge + 2 * cycle + 10 * period
    while t <= end:
        phase = (t % period) / period
        clock = vdd if 0.02 <= phase < 0.52 else 0.0
        start = vdd if start_time <= t < start_time + period else 0.0
        integrate = cross = 0.0
        code = 16
        for trial, periods in enumerate(crossings):
            launch = first_edge + trial * cycle + 16 * period + period * 0.02
            if launch + 0.1e-9 <= t < launch + 110 * period:
                integrate = vdd
                if t >= launch + periods * period:
                    cross = vdd
            if t >= first_edge + (trial + 1) * cycle + 0.02 * period:
                code = 24 if trial == 0 else 20
        done = vdd if t >= first_edge + 2 * cycle + 0.02 * period else 0.0
        bits = [vdd if code >> b & 1 else 0.0 for b in range(5)]
        row = [t, clock, start, integrate, cross, done] + bits
        if not rows or row[1:] != rows[-1][1:]:
            if rows and rows[-1][0] < t - 1.5 * step:
                rows.append([t - step] + rows[-1][1:])
            rows.append(row)
        t += step
    header = ["time", "clk", "start", "integrate", "cross", "done",
              "code0", "code1", "code2", "code3", "code4"]
    rows.append([t] + rows[-1][1:])
    return header, rows


def slack_log(setup_ns, hold_ns):
    """The timing script's log at one corner, its path reports left out."""
    return "\n".join([
        "OpenROAD 26Q2",
        "[INFO ORD-0030] Using 1 thread(s).",
        "Warning: There is 1 input port missing set_input_delay.",
        "  timer_cross",
        "Found 3 unannotated drivers.",
        f"            {setup_ns:.4f}   slack (MET)",
        f"setup_slack_ns = {setup_ns:.4f}",
        f"hold_slack_ns = {hold_ns:.4f}",
    ]) + "\n"


def route_metrics():
    """Detailed-route metrics whose early passes still had violations."""
    return {
        "detailedroute__route__drc_errors__iter:0": 83,
        "detailedroute__route__drc_errors__iter:1": 10,
        "detailedroute__route__drc_errors__iter:2": 21,
        "detailedroute__route__drc_errors__iter:3": 0,
        "detailedroute__route__drc_errors": 0,
    }


def write_text(name, text):
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    write("ac_first_order_1p234mhz.txt", ["frequency", "gain_db"], first_order(1.234e6))
    header, rows = calibration_run()
    write("cal_two_trials.txt", header, rows)
    write_text("flow_slack_slow.log", slack_log(9.0081, 0.3962))
    write_text("flow_route.json", json.dumps(route_metrics(), indent=2) + "\n")
