# ============================================================================
# target_sweep.py  Calibrated cut-off against the target, through the model
# ============================================================================

import os

from . import cal, model
from .waveform import WaveformError, env_float, fail, run_folder

TARGETS = range(60, 101)


def main():
    try:
        folder = run_folder()
        vdd = env_float("SIGNOFF_VDD")
        timer, comparator, bank = model.block_parameters(folder, vdd)
        # The fits take codes 0 and 31 alone
        cal.run_filter(folder, 0)
        fits = model.filter_fits(bank, model.filter_cutoffs(folder, model.FIT_CODES))
        lines = [model.draw_fields(target, timer, comparator, bank, fits)
                 for target in TARGETS]
        results = model.run_model(folder, lines)
    except WaveformError as error:
        fail(error)

    # The 2 MHz mode's cut-off
    with open(os.path.join(folder, "sweep.txt"), "w") as handle:
        handle.write("target code f3db_hz\n")
        for target, result in zip(TARGETS, results):
            handle.write(f"{target} {result['code']} {result['hz']:.1f}\n")
    for target, result in zip(TARGETS, results):
        print(f"code_target{target} = {result['code']}")
        print(f"f3db_target{target}_mhz = {result['hz'] / 1e6:.4f}")


if __name__ == "__main__":
    main()
