# ============================================================================
# drift.py  Cut-off drift over temperature at the calibrated code
# ============================================================================

import os
import re

from . import bench, cal, response
from .waveform import WaveformError, env_float, fail, read_table, run_folder

TEMPERATURES = [-40, 27, 105]
DECK = os.path.join(bench.ROOT, "benches", "drift.sp")


def drift_deck(folder, code):
    """The drift deck in the run folder, at this code, with its includes made absolute."""
    with open(DECK) as handle:
        text = handle.read()
    text, count = re.subn(r"^\.param\s+code\s*=\s*\d+\s*$", f".param code = {code}", text,
                          flags=re.MULTILINE)
    if count != 1:
        raise WaveformError(f"{DECK}: no single .param code line")
    text = re.sub(r"^(\.include\s+)(?!/)(\S+)",
                  lambda match: match.group(1) + os.path.normpath(
                      os.path.join(os.path.dirname(DECK), match.group(2))),
                  text, flags=re.MULTILINE | re.IGNORECASE)
    path = os.path.join(folder, "drift_deck.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def main():
    try:
        folder = run_folder()
        vdd = env_float("SIGNOFF_VDD")
        bench.run(os.path.join(bench.ROOT, "benches", "cal_timer.sp"), folder, "cal_timer")
        table = read_table(os.path.join(folder, "cal_tran.txt"), cal.TRAN_COLUMNS, min_rows=100)
        final = cal.calibration(table, vdd)[1]

        bench.run(drift_deck(folder, final), folder, "drift")
        cutoffs = {}
        for temperature in TEMPERATURES:
            ac = read_table(os.path.join(folder, f"ac_temp{temperature}"), ["gain_db"], min_rows=20)
            cutoffs[temperature] = response.cutoff(ac["scale"], ac["gain_db"])
    except WaveformError as error:
        fail(error)

    print(f"final_code = {final}")
    for temperature, name in zip(TEMPERATURES, ["m40c", "27c", "105c"]):
        print(f"f3db_{name}_mhz = {cutoffs[temperature] / 1e6:.4f}")
    for temperature, name in [(-40, "m40c"), (105, "105c")]:
        print(f"drift_{name}_pct = {100.0 * (cutoffs[temperature] / cal.TARGET_HZ - 1.0):.3f}")


if __name__ == "__main__":
    main()
