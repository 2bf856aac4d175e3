# ============================================================================
# timer_mismatch.py  Timer crossing over its own R C, per mismatch sample
# ============================================================================
# Reads a finished `signoff sim ... timer --samples N` run.

import glob
import math
import os
import re
import sys

from .waveform import WaveformError, fail

NAMES = ["cross_periods", "r_kohm", "c_pf", "cross_over_rc", "unity_out_mv", "cmp_input_mv"]

# Random terms of the cut-off budget that the timer alone carries, 3 sigma:
# comparator offset 0.5 % and the OTA's residue after storage 0.3 %
BUDGET_3SIGMA_PCT = math.sqrt(0.5 ** 2 + 0.3 ** 2)


def read_sample(folder):
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()
    values = {}
    for name in NAMES:
        match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if not match:
            raise WaveformError(f"{path}: no {name} line")
        try:
            value = float(match.group(1))
        except ValueError:
            raise WaveformError(f"{path}: {name} is not a number") from None
        if not math.isfinite(value):
            raise WaveformError(f"{path}: {name} is not finite")
        values[name] = value
    return values


def mean(values):
    return sum(values) / len(values)


def sigma(values):
    centre = mean(values)
    return math.sqrt(sum((x - centre) ** 2 for x in values) / (len(values) - 1))


def slope(x, y):
    """Least-squares slope of y against x; zero when x does not vary."""
    centre_x, centre_y = mean(x), mean(y)
    spread = sum((a - centre_x) ** 2 for a in x)
    if spread == 0.0:
        return 0.0
    return sum((a - centre_x) * (b - centre_y) for a, b in zip(x, y)) / spread


def main():
    if len(sys.argv) != 2:
        fail("usage: python3 -m measure.timer_mismatch RUN_FOLDER")
    pattern = os.path.join(sys.argv[1], "spec", "timer", "tt_sample_*")
    folders = sorted(glob.glob(pattern), key=lambda name: int(name.rsplit("_", 1)[1]))
    if len(folders) < 3:
        fail(f"{pattern}: {len(folders)} samples, at least 3 needed")
    try:
        samples = [read_sample(folder) for folder in folders]
    except WaveformError as error:
        fail(error)

    print("sample  cross_periods  r_kohm    c_pf    cross_over_rc  ota_held_mv  cmp_input_mv")
    for folder, sample in zip(folders, samples):
        print(f"{folder.rsplit('_', 1)[1]:>6}  {sample['cross_periods']:13.4f}  {sample['r_kohm']:7.2f}"
              f"  {sample['c_pf']:6.4f}  {sample['cross_over_rc']:13.5f}  {sample['unity_out_mv']:11.4f}"
              f"  {sample['cmp_input_mv']:12.4f}")

    column = {name: [sample[name] for sample in samples] for name in NAMES}
    ratio = column["cross_over_rc"]
    print(f"samples = {len(samples)}")
    print(f"cross_mean_periods = {mean(column['cross_periods']):.4f}")
    print(f"cross_sigma_periods = {sigma(column['cross_periods']):.4f}")
    print(f"ratio_mean = {mean(ratio):.5f}")
    print(f"ratio_sigma = {sigma(ratio):.5f}")
    print(f"ratio_3sigma_pct = {300.0 * sigma(ratio) / mean(ratio):.3f}")
    print(f"ratio_min = {min(ratio):.5f}")
    print(f"ratio_max = {max(ratio):.5f}")
    print(f"budget_3sigma_pct = {BUDGET_3SIGMA_PCT:.3f}")
    print(f"ratio_per_ota_mv = {slope(column['unity_out_mv'], ratio):.5f}")
    print(f"ratio_per_cmp_mv = {slope(column['cmp_input_mv'], ratio):.5f}")
    print(f"ota_held_sigma_mv = {sigma(column['unity_out_mv']):.4f}")
    print(f"cmp_input_sigma_mv = {sigma(column['cmp_input_mv']):.4f}")


if __name__ == "__main__":
    main()
