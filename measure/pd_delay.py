import numpy as np

from .edges import crossings
from .table import MeasurementError


def pulses(time, value, level):
    """(rise, fall) pairs of every whole high pulse of value across level."""
    rising = crossings(time, value, level, rising=True)
    falling = crossings(time, value, level, rising=False)
    pairs = []
    for rise in rising:
        later = falling[falling > rise]
        if later.size:
            pairs.append((rise, later[0]))
    return pairs


def assert_delay(time, pd, delayed, vdd):
    """Seconds from the first pd rise to the first rise of the delayed output, and from the first pd
    fall to its fall."""
    level = vdd / 2
    found = pulses(time, pd, level)
    if not found:
        raise MeasurementError("pd has no whole pulse")
    rise, fall = found[0]
    out_rise = crossings(time, delayed, level, rising=True)
    out_rise = out_rise[out_rise > rise]
    if out_rise.size == 0 or out_rise[0] > fall:
        raise MeasurementError("the delayed output does not rise during the first pd pulse")
    out_fall = crossings(time, delayed, level, rising=False)
    out_fall = out_fall[out_fall > out_rise[0]]
    if out_fall.size == 0:
        raise MeasurementError("the delayed output does not fall after the first pd pulse")
    return out_rise[0] - rise, out_fall[0] - fall


def longest_ignored(time, pd, delayed, vdd):
    """Width of the longest pd pulse after the first that leaves the delayed output low, when every
    shorter pulse does so too and every longer one passes."""
    level = vdd / 2
    sweep = pulses(time, pd, level)[1:]
    if len(sweep) < 2:
        raise MeasurementError("too few pd pulses after the first")
    starts = np.array([rise for rise, _ in sweep])
    ends = np.append(starts[1:], np.inf)
    out_rise = crossings(time, delayed, level, rising=True)
    widths = np.array([fall - rise for rise, fall in sweep])
    passed = np.array([np.any((out_rise > start) & (out_rise < end)) for start, end in zip(starts, ends)])
    if passed.all():
        raise MeasurementError("every pd pulse passes")
    if not passed.any():
        raise MeasurementError("no pd pulse passes, so the sweep ends short of the delay")
    shortest_passed = widths[passed].min()
    if np.any(widths[~passed] > shortest_passed):
        raise MeasurementError("a pd pulse is ignored although a shorter one passed")
    return widths[~passed].max()
