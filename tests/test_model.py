# ============================================================================
# test_model.py  Tests of the model bench's readers and fits
# ============================================================================

import os
import shutil

import pytest

from measure import bench, model
from measure.waveform import WaveformError

FIRST_ORDER = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases",
                           "ac_first_order_1p234mhz.txt")


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return str(path)


def test_figures_reads_print_and_echo_lines(tmp_path):
    log = write(tmp_path, "Circuit: x\nreference_v = 5.76e-01\narray_plus_f = 5.14E-12\n"
                          "other = 3\n")
    found = bench.figures(log, ["reference_v", "array_plus_f"])
    assert found == {"reference_v": 0.576, "array_plus_f": 5.14e-12}


def test_figures_fails_on_a_missing_name(tmp_path):
    log = write(tmp_path, "reference_v = 0.576\n")
    with pytest.raises(WaveformError):
        bench.figures(log, ["reference_v", "array_plus_f"])


@pytest.mark.parametrize("value", ["nan", "inf", "5.1e-1x"])
def test_figures_fails_on_a_garbled_value(tmp_path, value):
    log = write(tmp_path, f"reference_v = {value}\n")
    with pytest.raises(WaveformError):
        bench.figures(log, ["reference_v"])


def test_figures_fails_on_a_missing_log(tmp_path):
    with pytest.raises(WaveformError):
        bench.figures(str(tmp_path / "none.log"), ["reference_v"])


# ----------------------------------------------------------------------------
# Block parameters
# ----------------------------------------------------------------------------

def timer_log(tmp_path, units_plus, units_minus, coupling=0.0):
    """Arrays of 27.5 fixed units and binary bits, with one coupling of bits 1 and 2."""
    lines = ["reference_v = 0.6", "resistor_plus_ohm = 4e5", "resistor_minus_ohm = 4.1e5"]
    for code in model.TIMER_CODES:
        short = 2 * coupling if code & 6 == 6 else 0.0
        lines.append(f"array_plus_f_code{code} = {(27.5 + code) * units_plus - short}")
        lines.append(f"array_minus_f_code{code} = {(27.5 + code) * units_minus}")
    return write(tmp_path, "\n".join(lines) + "\n")


def test_timer_bits_are_each_bit_less_code_zero(tmp_path):
    timer = model.timer_parameters(timer_log(tmp_path, 190e-15, 200e-15))
    assert timer["fixed_plus_f"] == pytest.approx(27.5 * 190e-15)
    assert timer["bit_plus_f"] == pytest.approx([2 ** bit * 190e-15 for bit in range(5)])
    assert timer["bit_minus_f"] == pytest.approx([2 ** bit * 200e-15 for bit in range(5)])
    assert timer["resistor_minus_ohm"] == 4.1e5
    assert max(abs(value) for value in timer["coupling_plus_f"]) < 1e-20


def test_timer_coupling_comes_back_on_its_pair_alone(tmp_path):
    timer = model.timer_parameters(timer_log(tmp_path, 190e-15, 200e-15, coupling=30e-15))
    couplings = dict(zip(model.PAIRS, timer["coupling_plus_f"]))
    assert couplings[(1, 2)] == pytest.approx(30e-15)
    assert all(abs(value) < 1e-20 for pair, value in couplings.items() if pair != (1, 2))
    assert model.array_f(timer, "plus", 6) == pytest.approx(33.5 * 190e-15 - 60e-15)
    assert model.array_f(timer, "plus", 7) == pytest.approx(34.5 * 190e-15 - 60e-15)
    assert model.array_f(timer, "plus", 5) == pytest.approx(32.5 * 190e-15)


def test_timer_fails_on_a_shrinking_bit(tmp_path):
    with pytest.raises(WaveformError):
        model.timer_parameters(timer_log(tmp_path, 190e-15, -200e-15))


def bank_log(tmp_path, units_plus, units_minus, coupling=0.0):
    """Bank pair sides of 28 fixed units and binary bits, with one coupling of bits 3 and 4."""
    lines = []
    for code in model.TIMER_CODES:
        short = 2 * coupling if code & 24 == 24 else 0.0
        lines.append(f"bank_plus_f_code{code} = {(28 + code) * units_plus - short}")
        lines.append(f"bank_minus_f_code{code} = {(28 + code) * units_minus - short}")
    return write(tmp_path, "\n".join(lines) + "\n")


def test_bank_is_the_mean_of_both_sides(tmp_path):
    bank = model.bank_parameters(bank_log(tmp_path, 170e-15, 180e-15))
    assert bank["bank_fixed_f"] == pytest.approx(28 * 175e-15)
    assert bank["bank_bit_f"] == pytest.approx([2 ** bit * 175e-15 for bit in range(5)])
    assert max(abs(value) for value in bank["bank_coupling_f"]) < 1e-20


def test_bank_coupling_comes_back_on_its_pair_alone(tmp_path):
    bank = model.bank_parameters(bank_log(tmp_path, 170e-15, 180e-15, coupling=25e-15))
    couplings = dict(zip(model.PAIRS, bank["bank_coupling_f"]))
    assert couplings[(3, 4)] == pytest.approx(25e-15)
    assert all(abs(value) < 1e-20 for pair, value in couplings.items() if pair != (3, 4))
    assert model.bank_f(bank, 24) == pytest.approx(52 * 175e-15 - 50e-15)
    assert model.bank_f(bank, 16) == pytest.approx(44 * 175e-15)


def test_bank_fails_on_a_missing_pair(tmp_path):
    log = bank_log(tmp_path, 170e-15, 180e-15)
    text = open(log).read().replace("bank_minus_f_code24", "bank_minus_f_code42")
    with pytest.raises(WaveformError):
        model.bank_parameters(write(tmp_path, text))


def test_bank_fails_on_a_shrinking_bit(tmp_path):
    with pytest.raises(WaveformError):
        model.bank_parameters(bank_log(tmp_path, -170e-15, -180e-15))


@pytest.mark.parametrize("offset_mv, expected_ns", [(3.0, 10.0 - 15.0), (-3.0, 10.0 + 15.0)])
def test_comparator_delay_loses_the_offset_share(tmp_path, offset_mv, expected_ns):
    # At 1.8 V the ramp is 0.6 V in 3 us, so 3 mV takes 15 ns
    log = write(tmp_path, f"offset_mv = {offset_mv}\ndelay_ns = 10.0\n")
    found = model.comparator_parameters(log, 1.8)
    assert found["offset_v"] == pytest.approx(offset_mv * 1e-3)
    assert found["delay_ns"] == pytest.approx(expected_ns)


def test_filter_fit_returns_a_known_line():
    bank = {"bank_fixed_f": 5e-12, "bank_bit_f": [2 ** bit * 0.2e-12 for bit in range(5)],
            "bank_coupling_f": [0.0] * len(model.PAIRS)}
    slope, shift = 6.6e4, 2e-9
    cutoffs = [1.0 / (slope * model.bank_f(bank, code) + shift) for code in range(32)]
    found = model.filter_fit(bank, cutoffs)
    assert found == pytest.approx((slope, shift), rel=1e-9)


def test_filter_fit_takes_the_two_ends_alone():
    bank = {"bank_fixed_f": 5e-12, "bank_bit_f": [2 ** bit * 0.2e-12 for bit in range(5)],
            "bank_coupling_f": [0.0] * len(model.PAIRS)}
    cutoffs = [1.0 / (6.6e4 * model.bank_f(bank, code) + 2e-9) for code in range(32)]
    ends = [cutoffs[code] for code in model.FIT_CODES]
    assert model.filter_fit(bank, ends) == pytest.approx(model.filter_fit(bank, cutoffs))


def test_filter_cutoffs_read_each_mode(tmp_path):
    for prefix in ("ac", "ac_mode1", "ac_mode4"):
        for code in model.FIT_CODES:
            shutil.copy(FIRST_ORDER, tmp_path / f"{prefix}_code{code:02d}")
    found = model.filter_cutoffs(str(tmp_path), model.FIT_CODES)
    assert sorted(found) == ["mode1", "mode2", "mode4"]
    assert all(value == pytest.approx(1.234e6, rel=0.01) for name in found for value in found[name])


def test_filter_cutoffs_fail_on_a_missing_mode(tmp_path):
    for prefix in ("ac", "ac_mode1"):
        for code in model.FIT_CODES:
            shutil.copy(FIRST_ORDER, tmp_path / f"{prefix}_code{code:02d}")
    with pytest.raises(WaveformError):
        model.filter_cutoffs(str(tmp_path), model.FIT_CODES)


def test_filter_fit_fails_when_the_cutoff_rises_with_the_bank():
    bank = {"bank_fixed_f": 5e-12, "bank_bit_f": [2 ** bit * 0.2e-12 for bit in range(5)],
            "bank_coupling_f": [0.0] * len(model.PAIRS)}
    with pytest.raises(WaveformError):
        model.filter_fit(bank, [2.0e6] + [0.0] * 30 + [2.5e6])


# ----------------------------------------------------------------------------
# Model log
# ----------------------------------------------------------------------------

GOOD = """draw 0 reset_code 16 reset_f3db_hz 1821600.0
trial 0 code 16 crossing_periods 85.296
trial 1 code 8 crossing_periods 69.619
trial 2 code 12 crossing_periods 78.045
trial 3 code 10 crossing_periods 73.747
trial 4 code 11 crossing_periods 75.676
draw 0 code 11 f3db_hz 2046300.0
draw 0 mode1_f3db_hz 1023800.0
draw 0 mode4_f3db_hz 4081200.0
draws = 1
"""


def test_model_log_gives_codes_and_trials():
    result = model.parse_model(GOOD, 1)[0]
    assert result["code"] == 11
    assert result["reset_code"] == 16
    assert result["hz"] == pytest.approx(2.0463e6)
    assert result["trials"][2] == (12, pytest.approx(78.045))


def test_model_log_gives_each_mode():
    result = model.parse_model(GOOD, 1)[0]
    assert result["mode1_hz"] == pytest.approx(1.0238e6)
    assert result["mode4_hz"] == pytest.approx(4.0812e6)


@pytest.mark.parametrize("text", [
    GOOD.replace("draws = 1", "draws = 2"),
    GOOD.replace("trial 4 code 11 crossing_periods 75.676\n", ""),
    GOOD.replace("draw 0 code 11 f3db_hz 2046300.0\n", ""),
    GOOD.replace("draw 0 mode1_f3db_hz 1023800.0\n", ""),
    GOOD.replace("draw 0 mode4_f3db_hz 4081200.0\n", ""),
    GOOD.replace("draw 0 mode4", "draw 1 mode4"),
    GOOD.replace("mode4_f3db_hz", "mode3_f3db_hz"),
    GOOD.replace("1023800.0", "1023x00.0"),
    GOOD.replace("draw 0 code 11 f3db_hz 2046300.0\ndraw 0 mode1_f3db_hz 1023800.0\n",
                 "draw 0 mode1_f3db_hz 1023800.0\ndraw 0 code 11 f3db_hz 2046300.0\n"),
    GOOD.replace("85.296", "8x.296"),
    GOOD + "error: draw 1 has 3 of 26 fields\n",
    "",
])
def test_model_log_fails_when_incomplete_or_garbled(text):
    with pytest.raises(WaveformError):
        model.parse_model(text, 1)


# ----------------------------------------------------------------------------
# Draw file
# ----------------------------------------------------------------------------

def test_draw_fields_put_each_mode_in_its_place():
    timer = {"resistor_plus_ohm": 1.0, "resistor_minus_ohm": 2.0, "reference_v": 3.0,
             "fixed_plus_f": 4.0, "fixed_minus_f": 5.0, "bit_plus_f": [6.0] * 5,
             "bit_minus_f": [7.0] * 5, "coupling_plus_f": [8.0] * 10,
             "coupling_minus_f": [9.0] * 10}
    comparator = {"delay_ns": 10.0, "offset_v": 11.0}
    bank = {"bank_fixed_f": 12.0, "bank_bit_f": [13.0] * 5, "bank_coupling_f": [14.0] * 10}
    fits = {"mode2": (21.0, 22.0), "mode1": (31.0, 32.0), "mode4": (41.0, 42.0)}
    fields = model.draw_fields(78, timer, comparator, bank, fits)
    assert len(fields) == 60
    assert fields[24:26] == [21.0, 22.0]
    assert fields[26] == 8.0 and fields[55] == 14.0
    assert fields[56:] == [31.0, 32.0, 41.0, 42.0]


# ----------------------------------------------------------------------------
# Model's equations in Icarus
# ----------------------------------------------------------------------------

def test_model_image_follows_its_equations(tmp_path):
    # One draw with unequal sides, an offset and a coupling of bits 1 and 2
    unit = 190e-15
    timer = {"resistor_plus_ohm": 4.0e5, "resistor_minus_ohm": 4.2e5, "reference_v": 0.6,
             "fixed_plus_f": 27.5 * unit, "fixed_minus_f": 27.0 * unit,
             "bit_plus_f": [2 ** bit * unit for bit in range(5)],
             "bit_minus_f": [2 ** bit * 1.02 * unit for bit in range(5)],
             "coupling_plus_f": [30e-15 if pair == (1, 2) else 0.0 for pair in model.PAIRS],
             "coupling_minus_f": [10e-15 if pair == (0, 3) else 0.0 for pair in model.PAIRS]}
    comparator = {"delay_ns": 10.0, "offset_v": 2e-3}
    bank = {"bank_fixed_f": 28 * unit, "bank_bit_f": [2 ** bit * unit for bit in range(5)],
            "bank_coupling_f": [20e-15 * (index + 1) for index in range(len(model.PAIRS))]}
    slope, shift = 6.6e4, 1e-9
    fits = {"mode2": (slope, shift), "mode1": (1.98 * slope, 3e-9),
            "mode4": (0.51 * slope, 0.5e-9)}
    fields = model.draw_fields(100, timer, comparator, bank, fits)
    result = model.run_model(str(tmp_path), [fields])[0]

    for code, periods in result["trials"]:
        rate = sum(0.5 / (timer[f"resistor_{side}_ohm"] * model.array_f(timer, side, code))
                   for side in ("plus", "minus"))
        expected = ((1 + 2e-3 / 0.6) / rate + 10e-9) * 26e6
        assert periods == pytest.approx(expected, abs=2e-3)
    assert result["hz"] == pytest.approx(1 / (slope * model.bank_f(bank, result["code"]) + shift),
                                         rel=1e-6)
    for name in ("mode1", "mode4"):
        mode_slope, mode_shift = fits[name]
        expected = 1 / (mode_slope * model.bank_f(bank, result["code"]) + mode_shift)
        assert result[f"{name}_hz"] == pytest.approx(expected, rel=1e-6)
    assert result["reset_code"] == 16
    assert result["reset_hz"] == pytest.approx(1 / (slope * model.bank_f(bank, 16) + shift), rel=1e-6)
    assert bin(result["code"]).count("1") >= 2
    assert {code for code, _ in result["trials"]} & {6, 7, 14, 15, 22, 23, 30, 31}


def test_model_image_refuses_a_short_draw(tmp_path):
    fields = [1.0] * 59
    with pytest.raises(WaveformError):
        model.run_model(str(tmp_path), [fields])
    assert "has 59 of 60 fields" in (tmp_path / "model.log").read_text()
