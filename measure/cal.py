# ============================================================================
# cal.py  Calibration and filter figures of the cal bench
# ============================================================================

import os

from . import bench, edges, response
from .waveform import WaveformError, env_float, fail, read_table, run_folder

CLOCK_HZ    = 26e6
CYCLE       = 128 / CLOCK_HZ
TARGET_HZ   = 2.00e6
CODES       = 32
RESET_CODE  = 16
CODE_BITS   = ["code0", "code1", "code2", "code3", "code4"]
TRAN_COLUMNS = ["clk", "start", "integrate", "cross", "done"] + CODE_BITS


def code_at(table, when, threshold):
    bits = [edges.level_at(table["scale"], table[name], when) > threshold for name in CODE_BITS]
    return sum(bit << index for index, bit in enumerate(bits))


def calibration(table, vdd):
    """Cycles, final code and each trial's count and decision from the transient.

    The cycles are those whose integrate phase ran between start and done.
    """
    half = vdd / 2.0
    time = table["scale"]
    clock = edges.crossings(time, table["clk"], half)
    starts = edges.crossings(time, table["start"], half)
    done = edges.crossings(time, table["done"], half)
    integrate_rises = edges.crossings(time, table["integrate"], half)
    integrate_falls = edges.crossings(time, table["integrate"], half, rising=False)
    cross_rises = edges.crossings(time, table["cross"], half)
    if not starts:
        raise WaveformError("start never rises")
    if not done:
        raise WaveformError("done never rises")
    if not integrate_rises:
        raise WaveformError("integrate never rises")

    cycles = sum(1 for rise in integrate_rises if starts[0] < rise < done[0])
    counts = edges.trial_counts(clock, integrate_rises, integrate_falls, cross_rises)
    codes = [code_at(table, rise + CYCLE - 12 / CLOCK_HZ, half) for rise in integrate_rises]
    final = code_at(table, time[-1], half)
    return cycles, final, counts, codes


# Other modes' nominal cut-off, file prefix and figure prefix. The passband
# runs to 0.75 of the nominal cut-off and the stopband lies at three times it.
MODES = [(1.00e6, "ac_mode1", "mode1"), (4.00e6, "ac_mode4", "mode4")]


def filter_figures(folder, code, prefix="ac", nominal=TARGET_HZ):
    table = read_table(os.path.join(folder, f"{prefix}_code{code:02d}"), ["gain_db"], min_rows=20)
    freq, gain = table["scale"], table["gain_db"]
    high, low = response.passband(freq, gain, high=0.75 * nominal)
    ripple = response.ripple(freq, gain, high=0.75 * nominal)
    atten = response.attenuation(freq, gain, at=3.0 * nominal)
    return response.cutoff(freq, gain), high, low, ripple, atten


def run_filter(folder, mode_code):
    """Every code in the 2 MHz mode, and codes 0, 31 and mode_code in the others.

    A mode_code of -1 sweeps every code in every mode.
    """
    os.environ["costif_mode_code"] = str(mode_code)
    bench.run(os.path.join(bench.ROOT, "benches", "cal_filter.sp"), folder, "cal_filter")


def main():
    try:
        folder = run_folder()
        vdd = env_float("SIGNOFF_VDD")
        bench.run(os.path.join(bench.ROOT, "benches", "cal_timer.sp"), folder, "cal_timer")
        table = read_table(os.path.join(folder, "cal_tran.txt"), TRAN_COLUMNS, min_rows=100)
        cycles, final, counts, codes = calibration(table, vdd)
        run_filter(folder, final)

        cutoffs = [filter_figures(folder, code)[0] for code in range(CODES)]
        ideal = min(range(CODES), key=lambda code: abs(cutoffs[code] - TARGET_HZ))
        f3db, high, low, ripple, atten = filter_figures(folder, final)
        modes = [(nominal, name, filter_figures(folder, final, prefix, nominal))
                 for nominal, prefix, name in MODES]
    except WaveformError as error:
        fail(error)

    for number, (count, code) in enumerate(zip(counts, codes), start=1):
        print(f"count_cycle{number} = {255 if count is None else count}")
        print(f"kept_cycle{number} = {code >> max(5 - number, 0) & 1}")
        print(f"code_cycle{number} = {code}")
    print(f"cycles = {cycles}")
    print(f"final_code = {final}")
    print(f"ideal_code = {ideal}")
    print(f"code_error_lsb = {final - ideal}")
    print(f"f3db_mhz = {f3db / 1e6:.4f}")
    print(f"cutoff_error_pct = {100.0 * (f3db / TARGET_HZ - 1.0):.3f}")
    print(f"passband_max_db = {high:.4f}")
    print(f"passband_min_db = {low:.4f}")
    print(f"ripple_db = {ripple:.4f}")
    print(f"atten_6mhz_db = {atten:.3f}")
    print(f"f3db_reset_mhz = {cutoffs[RESET_CODE] / 1e6:.4f}")
    print(f"f3db_code0_mhz = {cutoffs[0] / 1e6:.4f}")
    print(f"f3db_code31_mhz = {cutoffs[-1] / 1e6:.4f}")

    # Each mode at the code of the 2 MHz calibration, and its ratio to it
    for nominal, name, (mode_f3db, mode_high, mode_low, mode_ripple, mode_atten) in modes:
        ratio = mode_f3db / f3db * TARGET_HZ / nominal
        print(f"{name}_f3db_mhz = {mode_f3db / 1e6:.4f}")
        print(f"{name}_ratio_error_pct = {100.0 * (ratio - 1.0):.3f}")
        print(f"{name}_passband_max_db = {mode_high:.4f}")
        print(f"{name}_passband_min_db = {mode_low:.4f}")
        print(f"{name}_ripple_db = {mode_ripple:.4f}")
        print(f"{name}_atten_3fc_db = {mode_atten:.3f}")


if __name__ == "__main__":
    main()
