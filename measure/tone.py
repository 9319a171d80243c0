import math

import numpy as np

from .edges import crossings
from .record import RECORD, SAMPLE_PERIOD, SAMPLES, overlapped, tone_codes
from .slots import best_delay, code_errors, full_scale_volts, mid_slot_levels
from .spectrum import resample, sndr_db
from .table import MeasurementError

# Cycles from the first rising edge of clk_out, on which the bench source launches samples 0 to 3, to
# the slot that holds sample 0. The run starts in power-down with clk_out low.
LATENCY_CYCLES = 6
# The wake from the release at 0.3 ns lasts up to 15.3 ns at the crossed corners (ss at 0 C with the
# passives at bcs, where the divider starts after 8 ns), so the record starts at 18 ns. The run ends at
# 53 ns, which holds the record up to the last delay searched when sample 0 comes as late as 18.5 ns.
SETTLE = 18e-9
# Output delays from the phase edge at the clock buffer: 180 ps at fast, 245 ps at typical, 440 ps at slow.
# The search reaches a whole slot past the slowest. The tone's codes decide the slot: one slot either way
# leaves 98% of their variance in the fit, two slots 9% with the sign reversed. power.py lets
# record_slots size its record from its first slot and the last delay. The search also starts a slot before the edge, because the
# launch clock clk_out leaves the logic's gate netlist about 0.26 ns after ck0 but leaves the
# co-simulated logic at once.
DELAYS = np.arange(-250e-12, 746e-12, 5e-12)
CYCLE = 4 * SAMPLE_PERIOD
# The first two cycles after sample 0 still carry the wake from power-down (the bias kick and the lanes
# leaving reset), which held the slow corner's first slots up to 14 mV off, so the record starts after them.
START_SLOTS = 8


def first_slot(time, clock, vdd, latency_cycles):
    """Start of the slot that holds sample 0: the source launches it on the first rising edge of clock."""
    edges = crossings(time, clock, vdd / 2, rising=True)
    if edges.size == 0:
        raise MeasurementError("the launch clock never rises")
    return edges[0] + latency_cycles * CYCLE


def record_slots(time, value, clock, vdd, latency_cycles, settle, count=None, least_skip=1):
    """Mid-slot levels, expected steps and start time of count slots from the first slot after settle;
    without a count, of every whole slot that the run holds up to the last delay searched."""
    slot0 = first_slot(time, clock, vdd, latency_cycles)
    # The first slot also holds the balanced zero that came before sample 0, so it never counts.
    skip = max(least_skip, math.ceil((settle - slot0) / SAMPLE_PERIOD - 1e-9))
    start = slot0 + skip * SAMPLE_PERIOD
    if count is None:
        count = int((time[-1] - start - DELAYS[-1]) // SAMPLE_PERIOD)
    if count <= 0 or count > SAMPLES:
        raise MeasurementError(f"{count} slots do not fit one record")
    steps = np.roll(overlapped(tone_codes()), -skip)[:count]
    delay = best_delay(time, value, start, steps, DELAYS)
    levels = mid_slot_levels(time, value, start, count, delay)
    return levels, steps, start, delay


def tone_figures(time, value, clock, vdd, latency_cycles=LATENCY_CYCLES, settle=SETTLE):
    """SNDR, code errors and full scale of one 128-sample record taken from settle on."""
    levels, steps, start, delay = record_slots(time, value, clock, vdd, latency_cycles, settle, SAMPLES,
                                               least_skip=START_SLOTS)
    if start + RECORD > time[-1]:
        raise MeasurementError("the run ends before one whole record")
    errors, gain = code_errors(levels, steps)
    sndr = sndr_db(resample(time, value, start))
    return sndr, errors, full_scale_volts(gain), delay
