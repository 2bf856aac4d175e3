# ============================================================================
# thd.py  THD of the thd bench's output tone
# ============================================================================

import os

from . import spectrum
from .waveform import WaveformError, env_float, fail, read_table, run_folder

TONE_HZ  = 200e3
PERIODS  = 4
POINTS   = 256


def main():
    try:
        folder = run_folder()
        vdd = env_float("SIGNOFF_VDD")
        table = read_table(os.path.join(folder, "thd_tran.txt"), ["out", "done"], min_rows=100)
        # The figure is the calibrated filter's, so done must hold through the window
        if min(table["done"]) < vdd / 2:
            raise WaveformError("calibration not done through the tone window")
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
