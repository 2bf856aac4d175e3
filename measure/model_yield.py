# ============================================================================
# model_yield.py  Yield bench: model draws of process and mismatch
# ============================================================================

import math
import os
import re

import numpy

from . import bench, cal, model
from .waveform import WaveformError, env_float, fail, run_folder

DRAWS        = 500
DRAW_SEED    = 1
TARGET_HZ    = 2.00e6
WINDOW       = 0.03
SUPPLY_V     = (1.7, 1.9)
TEMP_C       = (-40.0, 105.0)
CORNER_SIGMA = 3.0

KIT      = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A")
LIBRARY  = os.path.join(KIT, "libs.tech", "combined", "continuous")
GLOBAL   = os.path.join(LIBRARY, "models_global.spice")
RESISTOR = os.path.join(LIBRARY, "models_resistors.spice")
RES_NOM  = os.path.join(LIBRARY, "parameters_res_nom.spice")
RES_HIGH = os.path.join(LIBRARY, "parameters_res_high.spice")
CAP_NOM  = os.path.join(LIBRARY, "parameters_cap_nom.spice")
CAP_HIGH = os.path.join(LIBRARY, "parameters_cap_high.spice")

NUMBER = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"


# ----------------------------------------------------------------------------
# Kit statistics
# ----------------------------------------------------------------------------
# The library that the sign-off header loads. A process parameter reads
# {nominal + corner_factor * step} + GAUSS(0, sigma, 1), with sigma relative
# to the nominal as the library's statistics block gives it in percent.

def kit_text(path):
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: missing")
    with open(path) as handle:
        return handle.read()


def kit_number(path, name):
    """The number given to a parameter in a kit file."""
    match = re.search(rf"\b{name}\s*=\s*" + NUMBER, kit_text(path))
    if not match:
        raise WaveformError(f"{path}: no {name}")
    return float(match.group(1))


def kit_process(path, name):
    """Nominal, corner step and relative or absolute sigma of a process parameter."""
    match = re.search(rf"\.param\s+{name}\s*=\s*\{{{NUMBER}\+corner_factor\*{NUMBER}\}}"
                      rf"\s*\+\s*process_mc_factor\*MC_PR_SWITCH\*A?GAUSS\(0,{NUMBER},1\)",
                      kit_text(path))
    if not match:
        raise WaveformError(f"{path}: no process form of {name}")
    return [float(value) for value in match.groups()]


def kit_statistics():
    """Process and mismatch coefficients, each read from the kit."""
    resistor = kit_process(RES_NOM, "sw_sky130_fd_pr__res_high_po_rs")
    head = kit_process(RES_NOM, "sw_poly_head_res")
    capacitor = kit_process(CAP_NOM, "sw_cap_mim_ca")
    edge = kit_process(CAP_NOM, "sw_cap_mim_dw")
    return {
        "resistor_sigma":  resistor[2],
        "head_sigma":      head[2],
        "mim_sigma":       capacitor[2],
        "mim_edge_sigma":  edge[2] * 1e6,
        "mim_edge":        edge[0] * 1e6,
        "resistor_corner": kit_process(RES_HIGH, "sw_sky130_fd_pr__res_high_po_rs")[1] / resistor[0],
        "mim_corner":      kit_process(CAP_HIGH, "sw_cap_mim_ca")[1] / capacitor[0],
        "rsheet":          resistor[0],
        "rhead":           kit_number(RESISTOR, "rhead_ps"),
        "tc1":             kit_number(RESISTOR, "tc1sky130_fd_pr__res_generic_pobody"),
        "tc2":             kit_number(RESISTOR, "tc2sky130_fd_pr__res_generic_pobody"),
        "body_pelgrom":    kit_number(GLOBAL, "sw_mm_sky130_fd_pr__res_high_po"),
        "head_pelgrom":    kit_number(GLOBAL, "sw_mm_sky130_fd_pr__res_generic_po_head"),
        "mim_pelgrom":     kit_number(GLOBAL, "sw_mm_cmim"),
        "vth0_pelgrom":    kit_number(GLOBAL, "sw_mm_vth0_sky130_fd_pr__pfet_01v8"),
    }


# ----------------------------------------------------------------------------
# Mismatch of the circuits' devices
# ----------------------------------------------------------------------------

def devices(path, pattern, model_name):
    """w and l of each named instance of a kit device in a circuit file."""
    found = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and re.fullmatch(pattern, fields[0]) and model_name in fields:
                sizes = dict(re.findall(r"\b(w|l)=([0-9.]+)", line))
                if "w" not in sizes or "l" not in sizes:
                    raise WaveformError(f"{path}: no w or l on {fields[0]}")
                found.append((float(sizes["w"]), float(sizes["l"])))
    if not found:
        raise WaveformError(f"{path}: no {pattern}")
    return found


def mode_segments(circuits):
    """w and l of the filter's resistor segments in the 2 MHz mode.

    Each filter resistor is a mode resistor instance whose l sets its units,
    and the units' width is drawn in the mode resistor's own file.
    """
    filter_path = os.path.join(circuits, "filter.spice")
    found = []
    for name in ("mode_resistor", "mode_resistor2"):
        path = os.path.join(circuits, f"{name}.spice")
        widths = set(re.findall(r"sky130_fd_pr__res_high_po\s+w=([0-9.]+)", kit_text(path)))
        if len(widths) != 1:
            raise WaveformError(f"{path}: no single unit width")
        width = float(widths.pop())
        for line in kit_text(filter_path).splitlines():
            fields = line.split()
            if fields and re.fullmatch(r"x\w+", fields[0]) and name in fields:
                length = re.search(r"\bl=([0-9.]+)", line)
                if not length:
                    raise WaveformError(f"{filter_path}: no l on {fields[0]}")
                found.append((width, float(length.group(1))))
    if not found:
        raise WaveformError(f"{filter_path}: no mode resistor")
    return found


def segment_sigma(kit, width, length):
    """Value and relative sigma of one res_high_po segment, body and head."""
    body_width, body_length = width - 0.001, length + 0.247
    body = kit["rsheet"] * body_length / body_width
    head = kit["rhead"] / (body_width + 0.1558)
    body_sigma = kit["body_pelgrom"] / math.sqrt(body_width * body_length)
    head_sigma = kit["head_pelgrom"] / math.sqrt(width)
    return body + head, math.hypot(body * body_sigma, head * head_sigma) / (body + head)


def string_sigma(kit, segments):
    """Relative sigma of resistor segments in series."""
    parts = [segment_sigma(kit, width, length) for width, length in segments]
    total = sum(value for value, _ in parts)
    return math.sqrt(sum((value * sigma) ** 2 for value, sigma in parts)) / total


def array_sigma(kit, units, side):
    """Relative sigma of an array of equal MIM units in parallel."""
    edge = side + kit["mim_edge"]
    return kit["mim_pelgrom"] / math.sqrt(edge * edge * units)


def pair_sigma(kit, width, length):
    """Input offset sigma of a differential pair from its threshold mismatch."""
    return math.sqrt(2.0) * kit["vth0_pelgrom"] / math.sqrt(width * length)


def mismatch_sigmas(kit):
    circuits = os.path.join(bench.ROOT, "circuits")
    timer_core = os.path.join(circuits, "timer_core.spice")
    filter_segments = mode_segments(circuits)
    timer_units = devices(timer_core, r"xfixedplus\w*", "sky130_fd_pr__cap_mim_m3_1")
    bank_units = devices(os.path.join(circuits, "bank_pair.spice"), r"xfixedplus\w*",
                         "sky130_fd_pr__cap_mim_m3_1")
    comparator = devices(os.path.join(circuits, "comparator.spice"), r"xpairplus",
                         "sky130_fd_pr__pfet_01v8")[0]
    ota = devices(os.path.join(circuits, "ota.spice"), r"xpairp", "sky130_fd_pr__pfet_01v8")[0]
    widest = max(segment_sigma(kit, width, length)[1] for width, length in filter_segments)
    return {
        "timer_plus": string_sigma(kit, devices(timer_core, r"xtimerplus\w*",
                                                "sky130_fd_pr__res_high_po")),
        "timer_minus": string_sigma(kit, devices(timer_core, r"xtimerminus\w*",
                                                 "sky130_fd_pr__res_high_po")),
        # Each integrator's time constant taken as set by one segment, a third
        # of the cut-off each, which is wider than the mean of all segments
        "filter": widest / math.sqrt(3.0),
        # Fixed units only, the bits carry less than half of an array
        "timer_array": array_sigma(kit, len(timer_units), timer_units[0][0]),
        "bank": array_sigma(kit, len(bank_units), bank_units[0][0]) / math.sqrt(6.0),
        "comparator_v": pair_sigma(kit, *comparator),
        "ota_v": pair_sigma(kit, *ota),
    }


# ----------------------------------------------------------------------------
# Draws
# ----------------------------------------------------------------------------

def resistor_temperature(kit, temp):
    """res_high_po body at temp against 27 C, the corner of the block runs."""
    def factor(t):
        return 1.0 + kit["tc1"] * (t - 30.0) + kit["tc2"] * (t - 30.0) ** 2
    return factor(temp) / factor(27.0)


def mim_factor(kit, area, edge, side=9.25):
    """A unit's capacitance against nominal, from its area and edge draws."""
    nominal = side + kit["mim_edge"]
    drawn = nominal + kit["mim_edge_sigma"] * edge
    return (1.0 + area) * (drawn / nominal) ** 2


def draws(kit, sigmas, spread, blocks, vdd_nominal, generator):
    """Draw lines for the model and the draws themselves.

    spread holds the relative process sigmas of res_high_po and of the MIM
    area. The heads' own process term is left out (a few percent of a
    segment), and so are the comparator's delay and the filter OTAs' shift,
    which stay at their typical block figures.
    """
    timer, comparator, bank, fits = blocks
    normal = generator.standard_normal
    lines, drawn = [], []
    for _ in range(DRAWS):
        process_r = 1.0 + spread["resistor"] * normal()
        process_c = mim_factor(kit, spread["mim"] * normal(), normal())
        vdd = generator.uniform(*SUPPLY_V)
        temp = generator.uniform(*TEMP_C)
        global_r = process_r * resistor_temperature(kit, temp)

        drawn_timer = dict(timer)
        for side in ("plus", "minus"):
            resistor = 1 + sigmas[f"timer_{side}"] * normal()
            array = process_c * (1 + sigmas["timer_array"] * normal())
            drawn_timer[f"resistor_{side}_ohm"] = timer[f"resistor_{side}_ohm"] * global_r * resistor
            drawn_timer[f"fixed_{side}_f"] = timer[f"fixed_{side}_f"] * array
            for key in (f"bit_{side}_f", f"coupling_{side}_f"):
                drawn_timer[key] = [value * array for value in timer[key]]
        drawn_timer["reference_v"] = timer["reference_v"] * vdd / vdd_nominal

        # The OTA's held offset moves the crossing against the comparator's
        drawn_comparator = dict(comparator)
        drawn_comparator["offset_v"] = (comparator["offset_v"] + sigmas["comparator_v"] * normal()
                                        - sigmas["ota_v"] * normal())

        bank_c = process_c * (1 + sigmas["bank"] * normal())
        drawn_bank = {"bank_fixed_f": bank["bank_fixed_f"] * bank_c,
                      "bank_bit_f": [value * bank_c for value in bank["bank_bit_f"]],
                      "bank_coupling_f": [value * bank_c for value in bank["bank_coupling_f"]]}
        # Every mode takes one resistor draw, as only the 2 MHz cut-off is judged
        filter_resistor = global_r * (1 + sigmas["filter"] * normal())
        drawn_fits = {name: (slope * filter_resistor, shift)
                      for name, (slope, shift) in fits.items()}

        lines.append(model.draw_fields(model.TARGET, drawn_timer, drawn_comparator, drawn_bank,
                                       drawn_fits))
        drawn.append({"rc": global_r * process_c, "vdd": vdd, "temp": temp})
    return lines, drawn


def within(results):
    inside = sum(1 for result in results if abs(result["hz"] / TARGET_HZ - 1.0) <= WINDOW)
    return 100.0 * inside / len(results)


def summary(values):
    array = numpy.asarray(values)
    return array.mean(), array.std(ddof=1), array.min(), array.max()


def timer_spread(sigmas, reference_v):
    """3 sigma of the timer's crossing over its own R C from mismatch alone."""
    resistor = math.hypot(sigmas["timer_plus"], sigmas["timer_minus"]) / 2.0
    array = sigmas["timer_array"] / math.sqrt(2.0)
    offset = math.hypot(sigmas["comparator_v"], sigmas["ota_v"]) / reference_v
    return 300.0 * math.sqrt(resistor ** 2 + array ** 2 + offset ** 2)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    try:
        folder = run_folder()
        vdd_nominal = env_float("SIGNOFF_VDD")
        kit = kit_statistics()
        sigmas = mismatch_sigmas(kit)
        timer, comparator, bank = model.block_parameters(folder, vdd_nominal)
        # The fits take codes 0 and 31 alone
        cal.run_filter(folder, 0)
        fits = model.filter_fits(bank, model.filter_cutoffs(folder, model.FIT_CODES))

        blocks = (timer, comparator, bank, fits)
        kit_spread = {"resistor": kit["resistor_sigma"], "mim": kit["mim_sigma"]}
        corner_spread = {"resistor": kit["resistor_corner"] / CORNER_SIGMA,
                         "mim": kit["mim_corner"] / CORNER_SIGMA}
        lines, drawn = draws(kit, sigmas, kit_spread, blocks, vdd_nominal,
                             numpy.random.default_rng(DRAW_SEED))
        results = model.run_model(folder, lines)

        wide_lines, _ = draws(kit, sigmas, corner_spread, blocks, vdd_nominal,
                              numpy.random.default_rng(DRAW_SEED))
        wide_folder = os.path.join(folder, "corner_sigma")
        os.makedirs(wide_folder, exist_ok=True)
        wide_results = model.run_model(wide_folder, wide_lines)
    except WaveformError as error:
        fail(error)

    errors = [100.0 * (result["hz"] / TARGET_HZ - 1.0) for result in results]
    reset_errors = [100.0 * (result["reset_hz"] / TARGET_HZ - 1.0) for result in results]
    codes = [result["code"] for result in results]
    mean, sigma, low, high = summary(errors)
    reset_mean, reset_sigma, reset_low, reset_high = summary(reset_errors)
    rc_mean, rc_sigma, rc_low, rc_high = summary([item["rc"] for item in drawn])

    print(f"within_3pct_pct = {within(results):.1f}")
    print(f"within_3pct_corner_sigma_pct = {within(wide_results):.1f}")
    print(f"draws = {len(results)}")
    print(f"error_mean_pct = {mean:.3f}")
    print(f"error_sigma_pct = {sigma:.3f}")
    print(f"error_min_pct = {low:.3f}")
    print(f"error_max_pct = {high:.3f}")
    print(f"reset_error_sigma_pct = {reset_sigma:.3f}")
    print(f"reset_error_min_pct = {reset_low:.3f}")
    print(f"reset_error_max_pct = {reset_high:.3f}")
    print(f"code_min = {min(codes)}")
    print(f"code_max = {max(codes)}")
    print(f"saturated_draws = {sum(1 for code in codes if code in (0, 31))}")
    print(f"rc_min = {rc_low:.4f}")
    print(f"rc_max = {rc_high:.4f}")
    print(f"resistor_process_sigma_pct = {100.0 * kit['resistor_sigma']:.2f}")
    print(f"resistor_corner_pct = {100.0 * kit['resistor_corner']:.2f}")
    print(f"mim_process_sigma_pct = {100.0 * kit['mim_sigma']:.2f}")
    print(f"mim_corner_pct = {100.0 * kit['mim_corner']:.2f}")
    print(f"timer_resistor_sigma_pct = {100.0 * sigmas['timer_plus']:.3f}")
    print(f"filter_resistor_sigma_pct = {100.0 * sigmas['filter']:.3f}")
    print(f"timer_array_sigma_pct = {100.0 * sigmas['timer_array']:.4f}")
    print(f"comparator_offset_sigma_mv = {1e3 * sigmas['comparator_v']:.3f}")
    print(f"ota_offset_sigma_mv = {1e3 * sigmas['ota_v']:.3f}")
    print(f"timer_mismatch_3sigma_pct = {timer_spread(sigmas, timer['reference_v']):.3f}")


if __name__ == "__main__":
    main()
