# ============================================================================
# test_chebyshev.py  Tests of the ideal Chebyshev response
# ============================================================================

import math

import numpy
import pytest

from measure import chebyshev, response

FREQ = 1e4 * 10 ** (numpy.arange(0, 3.5 * 2000) / 2000)


def ripple_db(freq, gain):
    """Highest gain less the lowest local minimum below the cut-off."""
    passband = gain[freq < response.cutoff(list(freq), list(gain))]
    minima = [passband[k] for k in range(1, len(passband) - 1)
              if passband[k] < passband[k - 1] and passband[k] <= passband[k + 1]]
    return passband.max() - min(minima)


def third_order_db(freq):
    """-10 log10(1 + e^2 T3(x)^2), typed in from the textbook form."""
    epsilon = math.sqrt(10 ** 0.05 - 1)
    edge = 2.00e6 / math.cosh(math.acosh(math.sqrt(10 ** 0.3 - 1) / epsilon) / 3)
    x = freq / edge
    return -10 * numpy.log10(1 + epsilon ** 2 * (4 * x ** 3 - 3 * x) ** 2)


def test_cutoff_is_2mhz():
    gain = chebyshev.gain_db(FREQ)
    assert response.cutoff(list(FREQ), list(gain)) == pytest.approx(2.00e6, rel=1e-3)


def test_ripple_is_half_a_decibel():
    gain = chebyshev.gain_db(FREQ)
    assert chebyshev.gain_db(0.0) == pytest.approx(0.0, abs=1e-9)
    assert ripple_db(FREQ, gain) == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("freq", [0.5e6, 0.856e6, 1.5e6, 1.714e6, 2.0e6, 3.0e6, 6.0e6, 20e6])
def test_matches_the_third_order_form(freq):
    assert chebyshev.gain_db(freq) == pytest.approx(third_order_db(freq), abs=0.01)


@pytest.mark.parametrize("order, ripple", [(2, 0.5), (4, 0.5), (3, 1.0), (3, 0.25)])
def test_wrong_order_or_ripple_differs(order, ripple):
    wrong = chebyshev.gain_db(FREQ, order=order, ripple_db=ripple)
    assert numpy.max(numpy.abs(wrong - third_order_db(FREQ))) > 0.1
