# ============================================================================
# plot_response.py  Calibrated filter response at each corner, as a PNG
# ============================================================================

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

from .waveform import WaveformError, fail, read_table  # noqa: E402

RESET_CODE = 16
CORNERS = [("tt", "tt, 1.8 V, 27 C"),
           ("ss_1v70_m40c", "ss, 1.7 V, -40 C, high passives"),
           ("ff_1v90_105c", "ff, 1.9 V, 105 C, low passives")]


def final_code(folder):
    with open(os.path.join(folder, "command.log")) as handle:
        match = re.search(r"^final_code = (\d+)$", handle.read(), re.MULTILINE)
    if not match:
        raise WaveformError(f"{folder}: no final_code line")
    return int(match.group(1))


def main():
    if len(sys.argv) != 3:
        fail("usage: python3 -m measure.plot_response RUN_FOLDER OUTPUT.png")
    run, output = sys.argv[1:]
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    try:
        for corner, label in CORNERS:
            folder = os.path.join(run, "spec", "cal", corner)
            code = final_code(folder)
            table = read_table(os.path.join(folder, f"ac_code{code:02d}"), ["gain_db"], min_rows=20)
            freq = [f / 1e6 for f in table["scale"]]
            line, = axes.semilogx(freq, table["gain_db"], label=f"{label}, code {code}")
            reset = read_table(os.path.join(folder, f"ac_code{RESET_CODE:02d}"), ["gain_db"],
                               min_rows=20)
            axes.semilogx(freq, reset["gain_db"], linestyle="--", linewidth=0.8,
                          color=line.get_color())
    except (OSError, WaveformError) as error:
        fail(error)
    axes.axhline(-3.0, color="grey", linewidth=0.6)
    axes.axvline(2.0, color="grey", linewidth=0.6)
    axes.set_xlim(0.1, 10)
    axes.set_ylim(-40, 3)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_title("Costif response, calibrated (solid) and at reset code 16 (dashed)",
                   fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    folder = os.path.dirname(output)
    if folder:
        os.makedirs(folder, exist_ok=True)
    figure.savefig(output, metadata={
        "Software": "measure/plot_response.py (generated, do not edit)"})


if __name__ == "__main__":
    main()
