import numpy as np

from .edges import crossings
from .table import MeasurementError
from .wake import SETTLED_WINDOW, final_level, mean_current, settle_time, slot_points

CURRENT_WINDOW = (5e-9, 15e-9)


def power_down_entry(time, pd, vdd):
    """The last pd rise of the run and the release after it."""
    rises = crossings(time, pd, vdd / 2, rising=True)
    if rises.size == 0:
        raise MeasurementError("pd never rises")
    enter = rises[-1]
    releases = crossings(time, pd, vdd / 2, rising=False)
    releases = releases[releases > enter]
    if releases.size != 1:
        raise MeasurementError(f"expected one release after the last power-down, found {releases.size}")
    return enter, releases[0]


def level_at(time, value, instant, vdd):
    """True when value is high at instant; a level within 10 % of vdd of the middle fails."""
    level = np.interp(instant, time, value)
    if abs(level - vdd / 2) < 0.4 * vdd:
        raise MeasurementError(f"level {level:.3f} V at {instant * 1e9:.3f} ns is neither high nor low")
    return level > vdd / 2


def stopped_clock_current(time, current, enter, window=CURRENT_WINDOW):
    """Mean supply current from window[0] to window[1] after pd rose."""
    start, stop = enter + window[0], enter + window[1]
    if stop > time[-1]:
        raise MeasurementError("the current window ends after the run")
    return mean_current(time, current, stop, window=stop - start)


def input_stopped(time, clock_in, enter):
    """True when the input clock has no crossing from pd's rise to the end of the current window."""
    found = crossings(time, clock_in, 0.0, rising=True).tolist() + crossings(time, clock_in, 0.0, rising=False).tolist()
    found = np.array(found)
    return not np.any((found > enter) & (found < enter + CURRENT_WINDOW[1]))


def wake_after_last_release(time, value, release, phase_edges):
    """Seconds from release until the output stays within half an LSB of the level over the run's last slots."""
    points = slot_points(phase_edges, time[0], time[-1])
    settled = final_level(time, value, points, time[-1])
    return settle_time(time, value, points, release, time[-1] - SETTLED_WINDOW, settled), settled
