# ============================================================================
# plot_modes.py  Calibrated response in each bandwidth mode, as a PNG
# ============================================================================

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402

from .plot_response import CORNERS, corner_folder, final_code  # noqa: E402
from .waveform import WaveformError, fail, read_table  # noqa: E402

MODES = [("ac_mode1", 1.0, "1 MHz"), ("ac", 2.0, "2 MHz"), ("ac_mode4", 4.0, "4 MHz")]
STYLES = ["-", "--", ":"]


def main():
    if len(sys.argv) < 3:
        fail("usage: python3 -m measure.plot_modes RUN_FOLDER... OUTPUT.png")
    runs, output = sys.argv[1:-1], sys.argv[-1]
    figure, (whole, passband) = pyplot.subplots(1, 2, figsize=(8.0, 3.6), dpi=100)
    colours = pyplot.rcParams["axes.prop_cycle"].by_key()["color"]
    try:
        for (corner, label), style in zip(CORNERS, STYLES):
            folder = corner_folder(runs, corner)
            code = final_code(folder)
            for (prefix, nominal, name), colour in zip(MODES, colours):
                table = read_table(os.path.join(folder, f"{prefix}_code{code:02d}"), ["gain_db"],
                                   min_rows=20)
                relative = [f / 1e6 / nominal for f in table["scale"]]
                whole.semilogx([f / 1e6 for f in table["scale"]], table["gain_db"],
                               color=colour, linestyle=style,
                               label=f"{name}, {label}, code {code}")
                passband.semilogx(relative, table["gain_db"], color=colour, linestyle=style)
    except (OSError, WaveformError) as error:
        fail(error)

    for axes in (whole, passband):
        axes.axhline(-3.0, color="grey", linewidth=0.6)
        axes.grid(True, which="both", linewidth=0.3)
    whole.set_xlim(0.1, 20)
    whole.set_ylim(-40, 3)
    whole.set_xlabel("Frequency (MHz)")
    whole.set_ylabel("Gain (dB)")
    whole.set_title("Each mode at the code of one calibration", fontsize=9)
    whole.legend(fontsize=5.5, loc="lower left")
    passband.axvline(1.0, color="grey", linewidth=0.6)
    passband.set_xlim(0.2, 1.5)
    passband.set_xticks([0.2, 0.5, 0.75, 1, 1.5], labels=["0.2", "0.5", "0.75", "1", "1.5"])
    passband.minorticks_off()
    passband.set_ylim(-4, 1)
    passband.set_xlabel("Frequency over the mode's nominal cut-off")
    passband.set_title("Passband, normalised", fontsize=9)
    figure.tight_layout()

    folder = os.path.dirname(output)
    if folder:
        os.makedirs(folder, exist_ok=True)
    figure.savefig(output, metadata={
        "Software": "measure/plot_modes.py (generated, do not edit)"})


if __name__ == "__main__":
    main()
