# ============================================================================
# model.py  Model bench: block figures, model and transistor calibration
# ============================================================================

import os
import re
import subprocess

from . import bench, cal, edges
from .waveform import WaveformError, env_float, fail, read_table, run_folder

BITS     = 5
TARGET   = 78
IMAGE    = os.path.join(bench.ROOT, "build", "costif_model.vvp")

# Timer ramp of the comparator bench, differential V/s over vdd
RAMP_PER_VOLT = 1.0 / 3.0 / 3e-6

PAIRS = [(bit, other) for bit in range(BITS) for other in range(bit + 1, BITS)]
TIMER_CODES = [0] + [1 << bit for bit in range(BITS)] + [(1 << a) | (1 << b) for a, b in PAIRS]
TIMER_NAMES = (["reference_v", "resistor_plus_ohm", "resistor_minus_ohm"]
               + [f"array_{side}_f_code{code}" for side in ("plus", "minus") for code in TIMER_CODES])
BANK_NAMES  = [f"bank_{side}_f_code{code}" for side in ("plus", "minus") for code in TIMER_CODES]

# Bandwidth modes in the order of the draw file: name, the cal_filter file
# prefix and the nominal cut-off. The 2 MHz mode's figures keep no prefix.
MODES = [("mode2", "ac",       2.00e6),
         ("mode1", "ac_mode1", 1.00e6),
         ("mode4", "ac_mode4", 4.00e6)]
OTHER_MODES = [name for name, _, _ in MODES[1:]]
FIT_CODES   = [0, 2 ** BITS - 1]


# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------

def array_parameters(found, prefix, side):
    """Fixed part, bits and pair couplings of one side of an array.

    Each bit is its own code less code 0, and each pair's coupling is half
    of what the two bits together fall short of their sum.
    """
    array = {code: found[f"{prefix}_{side}_f_code{code}"] for code in TIMER_CODES}
    bits = [array[1 << bit] - array[0] for bit in range(BITS)]
    couplings = [(array[0] + bits[a] + bits[b] - array[(1 << a) | (1 << b)]) / 2.0
                 for a, b in PAIRS]
    return array[0], bits, couplings


def timer_parameters(log):
    """Resistors, reference and both arrays."""
    found = bench.figures(log, TIMER_NAMES)
    timer = {
        "resistor_plus_ohm":  found["resistor_plus_ohm"],
        "resistor_minus_ohm": found["resistor_minus_ohm"],
        "reference_v":        found["reference_v"],
    }
    for side in ("plus", "minus"):
        fixed, bits, couplings = array_parameters(found, "array", side)
        timer[f"fixed_{side}_f"] = fixed
        timer[f"bit_{side}_f"] = bits
        timer[f"coupling_{side}_f"] = couplings
    values = [timer["resistor_plus_ohm"], timer["resistor_minus_ohm"], timer["reference_v"],
              timer["fixed_plus_f"], timer["fixed_minus_f"]]
    if min(values + timer["bit_plus_f"] + timer["bit_minus_f"]) <= 0:
        raise WaveformError(f"{log}: a timer resistor, reference or array is not positive")
    return timer


def array_f(timer, side, code):
    """One side's array at a code, as the model forms it."""
    total = timer[f"fixed_{side}_f"]
    for bit in range(BITS):
        if code >> bit & 1:
            total += timer[f"bit_{side}_f"][bit]
    for (a, b), coupling in zip(PAIRS, timer[f"coupling_{side}_f"]):
        if code >> a & 1 and code >> b & 1:
            total -= 2.0 * coupling
    return total


def comparator_parameters(log, vdd):
    """Offset and the delay that remains once the offset's share is taken out.

    The comparator bench's ramp has the timer's slope, so its delay holds the
    time that the ramp takes to cover the offset. The model adds that share
    through Vos / Vr, so it is subtracted here.
    """
    found = bench.figures(log, ["offset_mv", "delay_ns"])
    offset = found["offset_mv"] * 1e-3
    delay = found["delay_ns"] - 1e9 * offset / (vdd * RAMP_PER_VOLT)
    return {"offset_v": offset, "delay_ns": delay}


def bank_parameters(log):
    """The bank pair's fixed part, bits and pair couplings, mean of both sides."""
    found = bench.figures(log, BANK_NAMES)
    plus = array_parameters(found, "bank", "plus")
    minus = array_parameters(found, "bank", "minus")
    fixed = (plus[0] + minus[0]) / 2.0
    bits = [(a + b) / 2.0 for a, b in zip(plus[1], minus[1])]
    couplings = [(a + b) / 2.0 for a, b in zip(plus[2], minus[2])]
    if fixed <= 0 or min(bits) <= 0:
        raise WaveformError(f"{log}: a bank capacitance is not positive")
    return {"bank_fixed_f": fixed, "bank_bit_f": bits, "bank_coupling_f": couplings}


def bank_f(bank, code):
    """The bank at a code, as the model forms it."""
    total = bank["bank_fixed_f"] + sum(bank["bank_bit_f"][bit]
                                       for bit in range(BITS) if code >> bit & 1)
    for (a, b), coupling in zip(PAIRS, bank["bank_coupling_f"]):
        if code >> a & 1 and code >> b & 1:
            total -= 2.0 * coupling
    return total


def filter_fit(bank, cutoffs):
    """Slope and shift of 1 / f3db against the bank, from codes 0 and 31.

    cutoffs runs from code 0 to code 31, every code or these two alone.
    """
    low, high = bank_f(bank, 0), bank_f(bank, 2 ** BITS - 1)
    slope = (1.0 / cutoffs[-1] - 1.0 / cutoffs[0]) / (high - low)
    shift = 1.0 / cutoffs[0] - slope * low
    if slope <= 0:
        raise WaveformError("the filter's cut-off does not fall with the bank")
    return slope, shift


def filter_error(bank, cutoffs, slope, shift):
    """Largest error of the model's cut-off against the transistors', in %."""
    return max(abs(100.0 * (1.0 / (slope * bank_f(bank, code) + shift) / cutoff - 1.0))
               for code, cutoff in enumerate(cutoffs))


def filter_cutoffs(folder, codes=range(2 ** BITS)):
    """Each mode's cut-off at each of codes, from a cal_filter run."""
    return {name: [cal.filter_figures(folder, code, prefix, nominal)[0] for code in codes]
            for name, prefix, nominal in MODES}


def filter_fits(bank, cutoffs):
    """Each mode's slope and shift."""
    return {name: filter_fit(bank, cutoffs[name]) for name, _, _ in MODES}


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def draw_fields(target, timer, comparator, bank, fits):
    """One line of the model's draw file, in the order that it reads.

    fits holds each mode's slope and shift, by the names of MODES.
    """
    return ([target, timer["resistor_plus_ohm"], timer["resistor_minus_ohm"],
             timer["fixed_plus_f"], timer["fixed_minus_f"]]
            + timer["bit_plus_f"] + timer["bit_minus_f"]
            + [comparator["delay_ns"], comparator["offset_v"], timer["reference_v"],
               bank["bank_fixed_f"]] + bank["bank_bit_f"] + list(fits["mode2"])
            + timer["coupling_plus_f"] + timer["coupling_minus_f"] + bank["bank_coupling_f"]
            + [value for name in OTHER_MODES for value in fits[name]])


TRIAL = re.compile(r"^trial (\d+) code (\d+) crossing_periods (\S+)$")
RESET = re.compile(r"^draw (\d+) reset_code (\d+) reset_f3db_hz (\S+)$")
FINAL = re.compile(r"^draw (\d+) code (\d+) f3db_hz (\S+)$")
MODE  = re.compile(rf"^draw (\d+) ({'|'.join(OTHER_MODES)})_f3db_hz (\S+)$")
COUNT = re.compile(r"^draws = (\d+)$")


def parse_model(text, draws):
    """Each draw's trials, reset and final code and cut-offs from the model's log.

    The other modes' cut-offs at the final code go in mode1_hz and mode4_hz.
    """
    results = [{"trials": []} for _ in range(draws)]
    number = 0
    count = None
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("VCD") or "$finish" in line:
            continue
        if line.startswith("error"):
            raise WaveformError(f"model: {line}")
        try:
            if match := TRIAL.match(line):
                results[number]["trials"].append((int(match.group(2)), float(match.group(3))))
            elif match := RESET.match(line):
                number = int(match.group(1))
                results[number]["reset_code"] = int(match.group(2))
                results[number]["reset_hz"] = float(match.group(3))
            elif match := FINAL.match(line):
                if int(match.group(1)) != number:
                    raise WaveformError(f"model: draw {match.group(1)} out of order")
                results[number]["code"] = int(match.group(2))
                results[number]["hz"] = float(match.group(3))
            elif match := MODE.match(line):
                if int(match.group(1)) != number or "code" not in results[number]:
                    raise WaveformError(f"model: draw {match.group(1)} out of order")
                results[number][f"{match.group(2)}_hz"] = float(match.group(3))
            elif match := COUNT.match(line):
                count = int(match.group(1))
            else:
                raise WaveformError(f"model: unread line {line!r}")
        except (ValueError, IndexError):
            raise WaveformError(f"model: bad line {line!r}") from None
    if count != draws:
        raise WaveformError(f"model: {count} draws reported, {draws} written")
    for number, result in enumerate(results):
        keys = ["code", "reset_code"] + [f"{name}_hz" for name in OTHER_MODES]
        if any(key not in result for key in keys) or len(result["trials"]) != BITS:
            raise WaveformError(f"model: draw {number} is incomplete")
    return results


def run_model(folder, lines):
    """Run the model's image on a draw file, one calibration per line."""
    if not os.path.isfile(IMAGE):
        raise WaveformError("build/costif_model.vvp is missing; run make logic")
    path = os.path.join(folder, "draws.txt")
    with open(path, "w") as handle:
        for fields in lines:
            handle.write(" ".join(f"{value:.9g}" for value in fields) + "\n")
    result = subprocess.run(["vvp", "-n", IMAGE, f"+draws={path}"], cwd=folder,
                            capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise WaveformError(f"model: vvp exit {result.returncode}")
    return parse_model(result.stdout, len(lines))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def crossings(table, vdd):
    """Each trial's crossing in clock periods from the start of integrate."""
    half = vdd / 2.0
    time = table["scale"]
    rises = edges.crossings(time, table["integrate"], half)
    crosses = edges.crossings(time, table["cross"], half)
    found = []
    for rise in rises:
        later = [when for when in crosses if when > rise]
        found.append((later[0] - rise) * cal.CLOCK_HZ if later else None)
    return found


def block_parameters(folder, vdd):
    """Every parameter of the model at this corner, from the block benches."""
    benches = os.path.join(bench.ROOT, "benches")
    for name in ("model_timer", "comparator", "model_bank"):
        bench.run(os.path.join(benches, f"{name}.sp"), folder, name)
    timer = timer_parameters(os.path.join(folder, "model_timer.log"))
    comparator = comparator_parameters(os.path.join(folder, "comparator.log"), vdd)
    bank = bank_parameters(os.path.join(folder, "model_bank.log"))
    return timer, comparator, bank


def main():
    try:
        folder = run_folder()
        vdd = env_float("SIGNOFF_VDD")
        timer, comparator, bank = block_parameters(folder, vdd)

        cal.run_filter(folder, -1)
        mode_cutoffs = filter_cutoffs(folder)
        fits = filter_fits(bank, mode_cutoffs)
        cutoffs = mode_cutoffs["mode2"]
        slope, shift = fits["mode2"]

        model = run_model(folder, [draw_fields(TARGET, timer, comparator, bank, fits)])[0]

        bench.run(os.path.join(bench.ROOT, "benches", "cal_timer.sp"), folder, "cal_timer")
        table = read_table(os.path.join(folder, "cal_tran.txt"), cal.TRAN_COLUMNS, min_rows=100)
        _, final, counts, codes = cal.calibration(table, vdd)
        transistor_crossings = crossings(table, vdd)
    except WaveformError as error:
        fail(error)

    print(f"code_difference_lsb = {model['code'] - final}")
    print(f"model_code = {model['code']}")
    print(f"transistor_code = {final}")
    print(f"model_f3db_mhz = {model['hz'] / 1e6:.4f}")
    print(f"transistor_f3db_mhz = {cutoffs[final] / 1e6:.4f}")
    print(f"model_error_pct = {100.0 * (model['hz'] / cutoffs[final] - 1.0):.3f}")
    print(f"model_reset_f3db_mhz = {model['reset_hz'] / 1e6:.4f}")
    print(f"transistor_reset_f3db_mhz = {cutoffs[cal.RESET_CODE] / 1e6:.4f}")
    trial_codes = [cal.RESET_CODE] + codes
    for number, ((code, periods), count) in enumerate(zip(model["trials"], counts), start=1):
        crossing = transistor_crossings[number - 1]
        print(f"model_code_cycle{number} = {code}")
        print(f"model_crossing_cycle{number} = {periods:.3f}")
        print(f"transistor_code_cycle{number} = {trial_codes[number - 1]}")
        print(f"transistor_crossing_cycle{number} = {-1 if crossing is None else crossing:.3f}")
        print(f"transistor_count_cycle{number} = {255 if count is None else count}")
    print(f"reference_v = {timer['reference_v']:.5f}")
    print(f"resistor_plus_kohm = {timer['resistor_plus_ohm'] / 1e3:.3f}")
    print(f"resistor_minus_kohm = {timer['resistor_minus_ohm'] / 1e3:.3f}")
    print(f"array_plus_code0_pf = {timer['fixed_plus_f'] * 1e12:.4f}")
    print(f"array_minus_code0_pf = {timer['fixed_minus_f'] * 1e12:.4f}")
    print(f"array_plus_lsb_ff = {timer['bit_plus_f'][0] * 1e15:.3f}")
    print(f"array_coupling_max_ff = "
          f"{max(timer['coupling_plus_f'] + timer['coupling_minus_f']) * 1e15:.3f}")
    print(f"comparator_offset_mv = {comparator['offset_v'] * 1e3:.3f}")
    print(f"comparator_delay_ns = {comparator['delay_ns']:.3f}")
    print(f"bank_code0_pf = {bank['bank_fixed_f'] * 1e12:.4f}")
    print(f"bank_lsb_ff = {bank['bank_bit_f'][0] * 1e15:.3f}")
    print(f"bank_coupling_max_ff = {max(bank['bank_coupling_f']) * 1e15:.3f}")
    print(f"filter_slope_s_per_f = {slope:.6g}")
    print(f"filter_shift_ns = {shift * 1e9:.3f}")
    print(f"filter_model_worst_pct = {filter_error(bank, cutoffs, slope, shift):.3f}")

    # Other modes, the model at its final code and the transistors at theirs
    for name in OTHER_MODES:
        model_hz, transistor_hz = model[f"{name}_hz"], mode_cutoffs[name][final]
        mode_slope, mode_shift = fits[name]
        worst = filter_error(bank, mode_cutoffs[name], mode_slope, mode_shift)
        print(f"model_{name}_f3db_mhz = {model_hz / 1e6:.4f}")
        print(f"transistor_{name}_f3db_mhz = {transistor_hz / 1e6:.4f}")
        print(f"model_{name}_error_pct = {100.0 * (model_hz / transistor_hz - 1.0):.3f}")
        print(f"filter_{name}_slope_s_per_f = {mode_slope:.6g}")
        print(f"filter_{name}_shift_ns = {mode_shift * 1e9:.3f}")
        print(f"filter_model_{name}_worst_pct = {worst:.3f}")


if __name__ == "__main__":
    main()
