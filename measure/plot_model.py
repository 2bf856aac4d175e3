# ============================================================================
# plot_model.py  Yield histogram and target sweep of the model
# ============================================================================

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import model  # noqa: E402
from .waveform import WaveformError, fail  # noqa: E402

TARGET_HZ = 2.00e6
CORNERS = [("tt", "tt, 1.8 V, 27 C"),
           ("ss_1v70_m40c", "ss, 1.7 V, -40 C, high passives"),
           ("ff_1v90_105c", "ff, 1.9 V, 105 C, low passives")]


def yield_errors(folder):
    """Cut-off errors in % at the reset code and after calibration, per draw."""
    path = os.path.join(folder, "model.log")
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()
    draws = sum(1 for line in text.splitlines() if " reset_code " in line)
    results = model.parse_model(text, draws)
    after = [100.0 * (result["hz"] / TARGET_HZ - 1.0) for result in results]
    before = [100.0 * (result["reset_hz"] / TARGET_HZ - 1.0) for result in results]
    return before, after


def sweep(folder):
    path = os.path.join(folder, "sweep.txt")
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: missing")
    with open(path) as handle:
        rows = [line.split() for line in handle.read().splitlines()[1:] if line.strip()]
    try:
        return [int(row[0]) for row in rows], [float(row[2]) / 1e6 for row in rows]
    except (ValueError, IndexError):
        raise WaveformError(f"{path}: garbled") from None


def main():
    if len(sys.argv) != 5:
        fail(WaveformError("usage: plot_model YIELD_RUN SWEEP_RUN YIELD_PNG SWEEP_PNG"))
    yield_run, sweep_run, yield_png, sweep_png = sys.argv[1:]
    try:
        before, after = yield_errors(yield_run)
        sweeps = [(label, sweep(os.path.join(sweep_run, corner))) for corner, label in CORNERS]
    except WaveformError as error:
        fail(error)

    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100)
    axes[0].hist(before, bins=40, color="tab:gray")
    axes[0].set_title("At the reset code 16", fontsize=9)
    axes[1].hist(after, bins=[x / 4.0 for x in range(-16, 17)], color="tab:blue")
    axes[1].set_title(f"After calibration, {len(after)} draws", fontsize=9)
    for axis in axes:
        axis.axvline(-3.0, color="tab:red", linewidth=0.8)
        axis.axvline(3.0, color="tab:red", linewidth=0.8)
        axis.set_xlabel("Cut-off error against 2.00 MHz (%)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("Draws")
    figure.tight_layout()
    figure.savefig(yield_png)

    figure, axis = plt.subplots(figsize=(8.0, 3.6), dpi=100)
    for label, (targets, cutoffs) in sweeps:
        axis.plot(targets, cutoffs, marker=".", label=label)
    ideal = range(60, 101)
    axis.plot(ideal, [TARGET_HZ / 1e6 * 78.0 / target for target in ideal], "k:",
              label="2.00 MHz x 78 / target")
    axis.set_xlabel("Target (clock periods)")
    axis.set_ylabel("Calibrated cut-off (MHz)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(sweep_png)


if __name__ == "__main__":
    main()
