# ============================================================================
# edges.py  Threshold crossings and calibration cycle counts
# ============================================================================

from .waveform import WaveformError


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, linearly interpolated."""
    found = []
    for (t0, v0), (t1, v1) in zip(zip(time, value), zip(time[1:], value[1:])):
        if rising and v0 < level <= v1 or not rising and v0 > level >= v1:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def level_at(time, value, when):
    """Value at time when, linearly interpolated."""
    if not time[0] <= when <= time[-1]:
        raise WaveformError(f"time {when:g} lies outside the waveform")
    for (t0, v0), (t1, v1) in zip(zip(time, value), zip(time[1:], value[1:])):
        if t0 <= when <= t1:
            return v1 if t1 == t0 else v0 + (when - t0) * (v1 - v0) / (t1 - t0)
    raise WaveformError("time is not ordered")


def trial_counts(clock_edges, integrate_rises, integrate_falls, cross_rises, blind=7):
    """Count of each calibration trial, as the logic forms it.

    The count is the number of clock edges after the edge that launched integrate,
    up to and including the last edge before cross rose. The logic arms its
    detector late, so a rise within `blind` periods of the launch is ignored.
    None marks a trial in which cross never rose in its window (saturated, slow).
    """
    counts = []
    for start in integrate_rises:
        launch = [edge for edge in clock_edges if edge <= start]
        if not launch:
            raise WaveformError(f"no clock edge before integrate at {start:g}")
        launch_edge = launch[-1]
        end = min([fall for fall in integrate_falls if fall > start], default=None)
        if end is None:
            raise WaveformError(f"integrate rising at {start:g} never falls")
        period = min(later - earlier for earlier, later in zip(clock_edges, clock_edges[1:]))
        rises = [rise for rise in cross_rises
                 if start < rise <= end and rise > launch_edge + blind * period]
        if not rises:
            counts.append(None)
            continue
        counts.append(sum(1 for edge in clock_edges if launch_edge < edge < rises[0]))
    return counts
