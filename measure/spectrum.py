# ============================================================================
# spectrum.py  Harmonic distortion from a coherent FFT
# ============================================================================

import numpy

from .waveform import WaveformError


def resample(time, value, start, periods, tone_hz, points_per_period):
    """Uniform samples over a whole number of tone periods from start."""
    count = periods * points_per_period
    step = 1.0 / (tone_hz * points_per_period)
    grid = start + step * numpy.arange(count)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise WaveformError("the record is shorter than the window")
    return numpy.interp(grid, time, value)


def thd_db(samples, periods, harmonics=9):
    """THD of a record holding exactly `periods` tone periods, in dB.

    The record is coherent, so the tone sits in bin `periods` and its
    harmonics in whole multiples of it, with no window.
    """
    samples = numpy.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 4 * periods * (harmonics + 1):
        raise WaveformError("too few samples for the harmonics asked")
    if not numpy.all(numpy.isfinite(samples)):
        raise WaveformError("samples are not finite")
    spectrum = numpy.abs(numpy.fft.rfft(samples - samples.mean()))
    fundamental = spectrum[periods]
    if fundamental <= 0.0:
        raise WaveformError("no tone in the record")
    distortion = numpy.sqrt(sum(spectrum[k * periods] ** 2 for k in range(2, harmonics + 1)))
    return 20.0 * numpy.log10(max(distortion, 1e-30) / fundamental)


def amplitude(samples, periods):
    """Peak amplitude of the tone in a coherent record."""
    samples = numpy.asarray(samples, dtype=float)
    spectrum = numpy.fft.rfft(samples - samples.mean())
    return 2.0 * abs(spectrum[periods]) / samples.size
