# ============================================================================
# plot_response.py  Calibrated filter response at each corner, as a PNG
# ============================================================================

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402

from . import chebyshev  # noqa: E402
from .waveform import WaveformError, fail, read_table  # noqa: E402

RESET_CODE = 16
CORNERS = [("tt", "tt, 1.8 V, 27 C"),
           ("ss_1v70_m40c", "ss, 1.7 V, -40 C, high passives"),
           ("ff_1v90_105c", "ff, 1.9 V, 105 C, low passives")]


def corner_folder(runs, corner):
    """The cal bench's folder of one corner, found in exactly one of the runs."""
    found = [os.path.join(run, "spec", "cal", corner) for run in runs
             if os.path.isdir(os.path.join(run, "spec", "cal", corner))]
    if len(found) != 1:
        raise WaveformError(f"cal at {corner}: {len(found)} folders in {', '.join(runs)}, "
                            "exactly one needed")
    return found[0]


def figures(folder, names):
    """Named integer figures of the cal bench's log."""
    with open(os.path.join(folder, "command.log")) as handle:
        text = handle.read()
    values = {}
    for name in names:
        match = re.search(rf"^{name} = (-?\d+)$", text, re.MULTILINE)
        if not match:
            raise WaveformError(f"{folder}: no {name} line")
        values[name] = int(match.group(1))
    return values


def final_code(folder):
    return figures(folder, ["final_code"])["final_code"]


def main():
    if len(sys.argv) < 3:
        fail("usage: python3 -m measure.plot_response RUN_FOLDER... OUTPUT.png")
    runs, output = sys.argv[1:-1], sys.argv[-1]
    figure, (whole, passband) = pyplot.subplots(1, 2, figsize=(8.0, 3.6), dpi=100)
    ideal_freq = 10 ** numpy.linspace(5, 7, 801)
    ideal = chebyshev.gain_db(ideal_freq)
    try:
        for corner, label in CORNERS:
            folder = corner_folder(runs, corner)
            code = final_code(folder)
            table = read_table(os.path.join(folder, f"ac_code{code:02d}"), ["gain_db"], min_rows=20)
            freq = [f / 1e6 for f in table["scale"]]
            reset = read_table(os.path.join(folder, f"ac_code{RESET_CODE:02d}"), ["gain_db"],
                               min_rows=20)
            for axes in (whole, passband):
                line, = axes.semilogx(freq, table["gain_db"], label=f"{label}, code {code}")
                axes.semilogx(freq, reset["gain_db"], linestyle="--", linewidth=0.8,
                              color=line.get_color())
    except (OSError, WaveformError) as error:
        fail(error)

    for axes in (whole, passband):
        axes.semilogx(ideal_freq / 1e6, ideal, color="black", linestyle=":", linewidth=1.2,
                      label="ideal 3rd-order 0.5 dB Chebyshev")
        axes.axhline(-3.0, color="grey", linewidth=0.6)
        axes.axvline(2.0, color="grey", linewidth=0.6)
        axes.set_xlabel("Frequency (MHz)")
        axes.grid(True, which="both", linewidth=0.3)
    whole.set_xlim(0.1, 10)
    whole.set_ylim(-40, 3)
    whole.set_ylabel("Gain (dB)")
    whole.set_title("Calibrated (solid), reset code 16 (dashed)", fontsize=9)
    whole.legend(fontsize=7, loc="lower left")
    passband.set_xlim(0.3, 3)
    passband.set_xticks([0.3, 0.5, 1, 2, 3], labels=["0.3", "0.5", "1", "2", "3"])
    passband.minorticks_off()
    passband.set_ylim(-4, 1)
    passband.set_title("Passband", fontsize=9)
    figure.tight_layout()

    folder = os.path.dirname(output)
    if folder:
        os.makedirs(folder, exist_ok=True)
    figure.savefig(output, metadata={
        "Software": "measure/plot_response.py (generated, do not edit)"})


if __name__ == "__main__":
    main()
