import numpy as np

from .record import SAMPLE_PERIOD
from .slots import code_errors
from .tone import record_slots
from .table import MeasurementError

LEAST_SLOTS = 8


def power_figures(time, value, clock, power, vdd, latency_cycles, settle):
    """Code errors of the whole slots from settle to the end of the run, and the mean power over them."""
    time = np.asarray(time, dtype=float)
    levels, steps, start, _ = record_slots(time, value, clock, vdd, latency_cycles, settle)
    count = len(steps)
    if count < LEAST_SLOTS:
        raise MeasurementError(f"only {count} whole slots from {start * 1e9:g} ns")
    errors, _ = code_errors(levels, steps)
    grid = np.linspace(start, start + count * SAMPLE_PERIOD, 4001)
    return errors, np.interp(grid, time, power).mean()
