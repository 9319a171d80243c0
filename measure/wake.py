import numpy as np

from .edges import crossings, one_crossing
from .record import LSB_VOLTS, SAMPLE_PERIOD
from .table import MeasurementError

SETTLED_WINDOW = 4e-9
TOLERANCE_LSB = 0.5
DRIFT_LSB = 0.2
LEAKAGE_WINDOW = 100e-9
SETTLED_TAIL_SLOTS = 8
PHASE_TOLERANCE = 25e-12
REGULAR_EDGES = 8
# The pipeline takes 5 ns from the input register to a lane's window, and the input register first
# captures on a phase-0 edge after release, so no data reaches the output within 5 ns of release.
DATA_FREE_WINDOW = 5e-9


def slot_points(phase_edges, start, stop, period=SAMPLE_PERIOD):
    """Middle of every output slot: half a sample period after any phase's rising edge."""
    points = np.sort(np.concatenate([np.asarray(edges) for edges in phase_edges])) + period / 2
    return points[(points > start) & (points < stop)]


def final_level(time, value, points, stop):
    """Mean level of the slots in the last SETTLED_WINDOW before stop.

    The slots must agree within half an LSB, and their trend across the window must stay under
    DRIFT_LSB, so that a slow tail cannot pass for the final level.
    """
    window = points[(points > stop - SETTLED_WINDOW) & (points < stop)]
    if window.size < SETTLED_WINDOW / SAMPLE_PERIOD - 2:
        raise MeasurementError("no settled level: too few slots in the window")
    levels = np.interp(window, time, value)
    if np.ptp(levels) > TOLERANCE_LSB * LSB_VOLTS:
        raise MeasurementError("the output is not settled in the window of its final level")
    drift = np.polyfit(window, levels, 1)[0] * SETTLED_WINDOW
    if abs(drift) > DRIFT_LSB * LSB_VOLTS:
        raise MeasurementError(f"the output still drifts {drift * 1e3:.1f} mV in the window of its final level")
    return levels.mean()


def settle_time(time, value, points, release, stop, settled):
    """Seconds from release to the last slot before stop more than half an LSB from settled."""
    after = points[(points > release) & (points < stop)]
    if after.size < SETTLED_TAIL_SLOTS:
        raise MeasurementError("too few slots after release")
    off = np.abs(np.interp(after, time, value) - settled) > TOLERANCE_LSB * LSB_VOLTS
    if np.any(off[-SETTLED_TAIL_SLOTS:]):
        raise MeasurementError("the output has not settled before the end of the window")
    last = after[np.nonzero(off)[0][-1]] if np.any(off) else after[0]
    return last - release


def wake_after_power_down(time, value, pd, phase_edges, vdd):
    """Wake from the one power-down entered during the run, timed against the level held before it.

    Returns the wake time, the settled level and the release time.
    """
    time = np.asarray(time, dtype=float)
    enter = one_crossing(time, pd, vdd / 2, rising=True)
    releases = crossings(time, pd, vdd / 2, rising=False)
    later = releases[releases > enter]
    if later.size != 1:
        raise MeasurementError(f"expected one release after power-down, found {later.size}")
    points = slot_points(phase_edges, time[0], time[-1])
    settled = final_level(time, value, points, enter)
    wake = settle_time(time, value, points, later[0], time[-1], settled)
    return wake, settled, later[0]


def wake_after_sleep(time, value, pd, phase_edges, vdd):
    """Wake of a run that starts in power-down, timed against the level held over the run's last slots.

    Returns the wake time, the settled level and the release time.
    """
    time = np.asarray(time, dtype=float)
    pd = np.asarray(pd, dtype=float)
    if pd[0] < vdd / 2:
        raise MeasurementError("the run does not start in power-down")
    if crossings(time, pd, vdd / 2, rising=True).size:
        raise MeasurementError("power-down is entered again after the release")
    release = one_crossing(time, pd, vdd / 2, rising=False)
    points = slot_points(phase_edges, time[0], time[-1])
    settled = final_level(time, value, points, time[-1])
    wake = settle_time(time, value, points, release, time[-1] - SETTLED_WINDOW, settled)
    return wake, settled, release


def phase_start(phase_edges, release, stop, period=SAMPLE_PERIOD, tolerance=PHASE_TOLERANCE):
    """Seconds from release to the first rising phase edge after which the four phases rise in turn, a slot apart."""
    times, phases = [], []
    for phase, edges in enumerate(phase_edges):
        edges = np.asarray(edges, dtype=float)
        edges = edges[(edges > release) & (edges < stop)]
        times.append(edges)
        phases.append(np.full(edges.size, phase))
    times, phases = np.concatenate(times), np.concatenate(phases)
    order = np.argsort(times)
    times, phases = times[order], phases[order]
    if times.size < REGULAR_EDGES:
        raise MeasurementError("the phases do not run after release")
    regular = (phases[1:] == (phases[:-1] + 1) % len(phase_edges)) & (np.abs(np.diff(times) - period) <= tolerance)
    irregular = np.nonzero(~regular)[0]
    first = irregular[-1] + 1 if irregular.size else 0
    if times.size - first < REGULAR_EDGES:
        raise MeasurementError("the phases never run regularly after release")
    return times[first] - release


def shortest_pulse(time, value, vdd):
    """Width of the shortest whole high or low pulse between crossings of vdd/2."""
    rising = crossings(time, value, vdd / 2, rising=True)
    falling = crossings(time, value, vdd / 2, rising=False)
    edges = np.sort(np.concatenate([rising, falling]))
    if edges.size < 3:
        raise MeasurementError("fewer than two whole pulses")
    return np.diff(edges).min()


def mean_current(time, current, stop, window=LEAKAGE_WINDOW):
    """Time-weighted mean over the window that ends at stop: the trapezoidal integral over the run's own
    time points, divided by the window.

    A mean of samples on a fixed grid aliases with the clock's edge currents, which the simulator's
    steps resolve at points of their own.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape:
        raise MeasurementError("time and current differ in shape")
    if time.size < 2:
        raise MeasurementError("fewer than two time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasurementError("a time or current value is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the time points do not rise")
    if not window > 0:
        raise MeasurementError("the window is empty")
    start = stop - window
    if start < time[0]:
        raise MeasurementError("the leakage window starts before the run")
    if stop > time[-1]:
        raise MeasurementError("the leakage window ends after the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2) / window)


def phase_rising_edges(time, clocks, vdd):
    return [crossings(time, clock, vdd / 2, rising=True) for clock in clocks]


def release_excursion(time, value, release, window=DATA_FREE_WINDOW):
    """Largest distance of the output from the balanced zero between release and the first possible data slot."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if release < time[0] or release + window > time[-1]:
        raise MeasurementError("the run does not cover the window after release")
    inside = (time >= release) & (time <= release + window)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("too few points after release")
    return float(np.max(np.abs(value[inside])))


def settle_within(time, value, start, tolerance, window=SETTLED_WINDOW):
    """Seconds from start until value stays within tolerance of its mean over the run's last window.

    That mean counts as the final value only if the value drifts less than a fifth of the tolerance across the window.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if start < time[0] or start > time[-1] - window:
        raise MeasurementError("the run does not reach a window after the start")
    last = time >= time[-1] - window
    final = value[last].mean()
    drift = np.polyfit(time[last], value[last], 1)[0] * window
    if abs(drift) > tolerance / 5:
        raise MeasurementError(f"the value still drifts {drift * 1e3:.2f} mV in its last window")
    off = (np.abs(value - final) > tolerance) & (time >= start)
    if np.any(off[last]):
        raise MeasurementError("the value is not settled in its last window")
    if not np.any(off):
        return 0.0
    return float(time[np.nonzero(off)[0][-1] + 1] - start)
