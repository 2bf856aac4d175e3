# ============================================================================
# chebyshev.py  Ideal Chebyshev low-pass response
# ============================================================================

import numpy

ORDER      = 3
RIPPLE_DB  = 0.5
CUTOFF_HZ  = 2.00e6
DROP_DB    = 3.0
BISECTIONS = 200


def poles(order=ORDER, ripple_db=RIPPLE_DB):
    """Left-half-plane poles for a ripple edge of 1 rad/s."""
    epsilon = numpy.sqrt(10 ** (ripple_db / 10) - 1)
    a = numpy.arcsinh(1 / epsilon) / order
    theta = (2 * numpy.arange(1, order + 1) - 1) * numpy.pi / (2 * order)
    return -numpy.sinh(a) * numpy.sin(theta) + 1j * numpy.cosh(a) * numpy.cos(theta)


def normalised_gain_db(omega, order=ORDER, ripple_db=RIPPLE_DB):
    """Gain at omega (rad/s, ripple edge 1), 0 dB at DC."""
    roots = poles(order, ripple_db)
    s = 1j * numpy.asarray(omega, dtype=float)[..., None]
    response = numpy.prod(-roots) / numpy.prod(s - roots, axis=-1)
    return 20 * numpy.log10(numpy.abs(response))


def normalised_cutoff(order=ORDER, ripple_db=RIPPLE_DB, drop_db=DROP_DB):
    """Frequency (rad/s, ripple edge 1) where the gain first falls drop_db."""
    low, high = 1.0, 10.0
    if normalised_gain_db(high, order, ripple_db) > -drop_db:
        raise ValueError(f"gain does not fall {drop_db} dB by ten times the ripple edge")
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if normalised_gain_db(middle, order, ripple_db) > -drop_db:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def gain_db(freq, cutoff_hz=CUTOFF_HZ, order=ORDER, ripple_db=RIPPLE_DB, drop_db=DROP_DB):
    """Gain at freq (Hz), scaled so that it falls drop_db at cutoff_hz."""
    omega = numpy.asarray(freq, dtype=float) / cutoff_hz * normalised_cutoff(order, ripple_db,
                                                                              drop_db)
    return normalised_gain_db(omega, order, ripple_db)
