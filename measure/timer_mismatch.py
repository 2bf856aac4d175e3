# ============================================================================
# timer_mismatch.py  Timer crossing against the OTA's held offset, per sample
# ============================================================================
# Reads a finished `signoff sim ... timer --samples N` run and prints, for each
# mismatch sample, the first crossing in clock periods and the OTA's output
# difference held in unity gain at period 15 (its offset, stored on the
# arrays). It then prints the spread of the crossing and the least-squares
# slope of crossing against held offset. The comparator's own offset and each
# sample's R C are not printed by the timer bench, so they are not here.

import glob
import math
import os
import re
import sys

from .waveform import WaveformError, fail

NAMES = ["cross_periods", "unity_out_mv"]


def read_sample(folder):
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read()
    values = []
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
        values.append(value)
    return values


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

    print("sample  cross_periods  unity_out_mv")
    for folder, (crossing, offset) in zip(folders, samples):
        print(f"{folder.rsplit('_', 1)[1]:>6}  {crossing:13.4f}  {offset:12.4f}")

    count = len(samples)
    crossing = [sample[0] for sample in samples]
    offset = [sample[1] for sample in samples]
    mean_crossing = sum(crossing) / count
    mean_offset = sum(offset) / count
    sigma = math.sqrt(sum((x - mean_crossing) ** 2 for x in crossing) / (count - 1))
    spread = sum((x - mean_offset) ** 2 for x in offset)
    slope = sum((x - mean_offset) * (y - mean_crossing) for x, y in zip(offset, crossing)) / spread

    print(f"samples = {count}")
    print(f"cross_mean_periods = {mean_crossing:.4f}")
    print(f"cross_sigma_periods = {sigma:.4f}")
    print(f"cross_3sigma_pct = {300.0 * sigma / mean_crossing:.3f}")
    print(f"cross_min_periods = {min(crossing):.4f}")
    print(f"cross_max_periods = {max(crossing):.4f}")
    print(f"slope_periods_per_mv = {slope:.4f}")


if __name__ == "__main__":
    main()
