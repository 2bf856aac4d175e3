# ============================================================================
# plot_calibration.py  Calibration code and count per cycle, as a PNG
# ============================================================================

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

from .plot_response import CORNERS, RESET_CODE, corner_folder, figures  # noqa: E402
from .waveform import WaveformError, fail  # noqa: E402

CYCLES     = 5
TARGET     = 78
SLOW       = 255
COUNT_TOP  = 130


def main():
    if len(sys.argv) < 3:
        fail("usage: python3 -m measure.plot_calibration RUN_FOLDER... OUTPUT.png")
    runs, output = sys.argv[1:-1], sys.argv[-1]
    names = ([f"code_cycle{n}" for n in range(1, CYCLES + 1)]
             + [f"count_cycle{n}" for n in range(1, CYCLES + 1)]
             + ["final_code", "ideal_code", "cycles"])
    figure, (code_axes, count_axes) = pyplot.subplots(1, 2, figsize=(8.0, 3.4), dpi=100)
    cycles = list(range(CYCLES + 1))
    try:
        for corner, label in CORNERS:
            values = figures(corner_folder(runs, corner), names)
            codes = [RESET_CODE] + [values[f"code_cycle{n}"] for n in range(1, CYCLES + 1)]
            if codes[-1] != values["final_code"]:
                raise WaveformError(f"{corner}: code after cycle {CYCLES} is {codes[-1]}, "
                                    f"final code {values['final_code']}")
            line, = code_axes.step(cycles, codes, where="post", marker="o", markersize=4,
                                   label=f"{label}, ideal {values['ideal_code']}")
            code_axes.axhline(values["ideal_code"], color=line.get_color(), linestyle=":",
                              linewidth=1.0)

            counts = [values[f"count_cycle{n}"] for n in range(1, CYCLES + 1)]
            shown = [COUNT_TOP - 2 if count == SLOW else count for count in counts]
            count_axes.plot(cycles[1:], shown, marker="o", markersize=4, color=line.get_color())
            for cycle, count in zip(cycles[1:], counts):
                if count == SLOW:
                    count_axes.annotate("no crossing", (cycle, COUNT_TOP - 2), fontsize=7,
                                        color=line.get_color())
    except (OSError, WaveformError) as error:
        fail(error)

    code_axes.set_xlabel("Cycle (0 is reset)")
    code_axes.set_ylabel("Code")
    code_axes.set_xticks(cycles)
    code_axes.set_ylim(-1, 32)
    code_axes.set_title("Code after each cycle, ideal code dotted", fontsize=9)
    code_axes.grid(True, linewidth=0.3)
    code_axes.legend(fontsize=7, loc="upper right")

    count_axes.axhline(TARGET, color="grey", linewidth=0.8)
    count_axes.annotate(f"target {TARGET}", (1.0, TARGET + 1), fontsize=7, color="grey")
    count_axes.set_xlabel("Cycle")
    count_axes.set_ylabel("Count (clock periods)")
    count_axes.set_xticks(cycles[1:])
    count_axes.set_ylim(40, COUNT_TOP)
    count_axes.set_title("Count of each cycle, bit kept below the target", fontsize=9)
    count_axes.grid(True, linewidth=0.3)
    figure.tight_layout()

    folder = os.path.dirname(output)
    if folder:
        os.makedirs(folder, exist_ok=True)
    figure.savefig(output, metadata={
        "Software": "measure/plot_calibration.py (generated, do not edit)"})


if __name__ == "__main__":
    main()
