# ============================================================================
# thd.py  THD of the thd bench's output tone
# ============================================================================

import os

from . import spectrum
from .waveform import WaveformError, fail, read_table, run_folder

TONE_HZ  = 200e3
PERIODS  = 4
POINTS   = 256


def main():
    try:
        folder = run_folder()
        table = read_table(os.path.join(folder, "thd_tran.txt"), ["out"], min_rows=100)
        start = table["scale"][0]
        samples = spectrum.resample(table["scale"], table["out"], start, PERIODS, TONE_HZ, POINTS)
        thd = spectrum.thd_db(samples, PERIODS)
        swing = 2.0 * spectrum.amplitude(samples, PERIODS)
    except WaveformError as error:
        fail(error)
    print(f"out_vppd = {swing:.4f}")
    print(f"thd_db = {thd:.2f}")


if __name__ == "__main__":
    main()
