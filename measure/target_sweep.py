# ============================================================================
# target_sweep.py  Calibrated cut-off against the target, through the model
# ============================================================================

import os

from . import bench, cal, model
from .waveform import WaveformError, env_float, fail, run_folder

TARGETS = range(60, 101)


def main():
    try:
        folder = run_folder()
        vdd = env_float("SIGNOFF_VDD")
        timer, comparator, bank = model.block_parameters(folder, vdd)
        bench.run(os.path.join(bench.ROOT, "benches", "cal_filter.sp"), folder, "cal_filter")
        cutoffs = [cal.filter_figures(folder, code)[0] for code in range(2 ** model.BITS)]
        slope, shift = model.filter_fit(bank, cutoffs)
        lines = [model.draw_fields(target, timer, comparator, bank, slope, shift)
                 for target in TARGETS]
        results = model.run_model(folder, lines)
    except WaveformError as error:
        fail(error)

    with open(os.path.join(folder, "sweep.txt"), "w") as handle:
        handle.write("target code f3db_hz\n")
        for target, result in zip(TARGETS, results):
            handle.write(f"{target} {result['code']} {result['hz']:.1f}\n")
    for target, result in zip(TARGETS, results):
        print(f"code_target{target} = {result['code']}")
        print(f"f3db_target{target}_mhz = {result['hz'] / 1e6:.4f}")


if __name__ == "__main__":
    main()
