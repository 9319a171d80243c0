import numpy as np

from .record import SAMPLE_PERIOD
from .slots import code_errors
from .tone import DELAYS, first_slot, record_slots, skipped_slots
from .table import MeasurementError

LEAST_SLOTS = 8


def power_figures(time, value, clock, power, vdd, latency_cycles, settle):
    """Code errors of the whole slots from settle to the end of the run, and the mean power over them."""
    time = np.asarray(time, dtype=float)
    # Counted from the first slot taken, which follows settle by up to a slot, or more when clk_out
    # starts late.
    slot0 = first_slot(time, clock, vdd, latency_cycles)
    first = slot0 + skipped_slots(slot0, settle) * SAMPLE_PERIOD
    count = int((time[-1] - first - DELAYS[-1]) // SAMPLE_PERIOD)
    if count < LEAST_SLOTS:
        raise MeasurementError(f"only {count} whole slots from {first * 1e9:g} ns")
    levels, steps, start, _ = record_slots(time, value, clock, vdd, latency_cycles, settle, count)
    errors, _ = code_errors(levels, steps)
    grid = np.linspace(start, start + count * SAMPLE_PERIOD, 4001)
    return errors, np.interp(grid, time, power).mean()
