import numpy as np
import pytest

from measure.record import RECORD, SAMPLE_PERIOD, SAMPLES, STEP_VOLTS, overlapped, tone_codes
from measure.slots import best_delay, code_errors, full_scale_volts, mid_slot_levels
from measure.spectrum import resample, sndr_db
from measure.table import MeasurementError
from measure.tone import DELAYS
from signals import held_output

CODES = tone_codes()
STEPS = overlapped(CODES)


def test_record_is_the_specified_tone():
    assert CODES.min() == -8 and CODES.max() == 7
    assert CODES[:4].tolist() == [0, 7, 2, -7]


def test_ideal_overlapped_output_gives_the_known_sndr():
    time, value = held_output(CODES, 0.0, 0.0)
    record = resample(time, value, 0.0)
    assert sndr_db(record) == pytest.approx(27.14, abs=0.05)


def test_known_spur_gives_its_ratio():
    time = np.arange(8192) * RECORD / 8192
    tone = np.sin(2 * np.pi * 29 * time / RECORD) + 0.1 * np.sin(2 * np.pi * 5 * time / RECORD)
    assert sndr_db(tone) == pytest.approx(20.0, abs=0.01)
    louder = np.sin(2 * np.pi * 29 * time / RECORD) + 0.2 * np.sin(2 * np.pi * 5 * time / RECORD)
    assert sndr_db(louder) == pytest.approx(13.98, abs=0.01)


def test_spur_outside_the_band_is_ignored():
    time = np.arange(8192) * RECORD / 8192
    tone = np.sin(2 * np.pi * 29 * time / RECORD) + 0.1 * np.sin(2 * np.pi * 40 * time / RECORD)
    tone += 0.01 * np.sin(2 * np.pi * 3 * time / RECORD)
    assert sndr_db(tone) == pytest.approx(40.0, abs=0.01)


def test_record_outside_the_run_fails():
    time, value = held_output(CODES, 0.0, 0.0, repeats=1)
    with pytest.raises(MeasurementError):
        resample(time, value, 1e-9)


def levels_of(time, value, delay):
    return mid_slot_levels(time, value, 2e-9, SAMPLES, delay)


def test_ideal_output_has_no_code_error_and_its_full_scale():
    time, value = held_output(CODES, 2e-9, 40e-12)
    delay = best_delay(time, value, 2e-9, STEPS, np.arange(0, 100e-12, 10e-12))
    errors, gain = code_errors(levels_of(time, value, delay), STEPS)
    assert errors == 0
    assert gain == pytest.approx(STEP_VOLTS, rel=1e-6)
    assert full_scale_volts(gain) == pytest.approx(0.4, rel=1e-6)


def test_swapped_sign_fails_every_slot():
    time, value = held_output(CODES, 2e-9, 0.0)
    errors, gain = code_errors(levels_of(time, -value, 0.0), STEPS)
    assert errors == SAMPLES and gain < 0


def test_halved_and_doubled_gain_fail_every_slot():
    time, value = held_output(CODES, 2e-9, 0.0)
    assert code_errors(levels_of(time, value / 2, 0.0), STEPS)[0] == SAMPLES
    assert code_errors(levels_of(time, value * 2, 0.0), STEPS)[0] == SAMPLES


@pytest.mark.parametrize("slot", [0, SAMPLES - 1])
def test_one_wrong_slot_is_counted_wherever_it_is(slot):
    time, value = held_output(CODES, 2e-9, 0.0)
    levels = levels_of(time, value, 0.0)
    levels[slot] += 0.6 * 2 * STEP_VOLTS
    assert code_errors(levels, STEPS)[0] == 1


def test_a_one_slot_lag_is_caught():
    time, value = held_output(CODES, 2e-9, 0.0)
    levels = levels_of(time, value, 0.0)
    assert code_errors(np.roll(levels, 1), STEPS)[0] > 10


def peaked_output(codes, first_slot, delay, repeats=3, step=STEP_VOLTS):
    """Overlapped output that reaches slot n's level only at its middle, so one delay alone fits exactly."""
    slots = np.arange(-SAMPLES, repeats * SAMPLES)
    levels = (overlapped(codes) * step)[slots % SAMPLES]
    return first_slot + delay + (slots + 0.5) * SAMPLE_PERIOD, levels


def settling_output(codes, first_slot, delay, tau=40e-12, repeats=3, step=STEP_VOLTS, grid=1e-12):
    """Overlapped output that settles exponentially towards each slot's level from the previous one."""
    levels = np.tile(overlapped(codes) * step, repeats)
    time = np.arange(first_slot - SAMPLE_PERIOD, first_slot + delay + levels.size * SAMPLE_PERIOD, grid)
    slot = np.floor((time - first_slot - delay) / SAMPLE_PERIOD).astype(int)
    inside = (slot >= 0) & (slot < levels.size)
    value = np.zeros_like(time)
    since = time[inside] - first_slot - delay - slot[inside] * SAMPLE_PERIOD
    previous = np.where(slot[inside] > 0, levels[slot[inside] - 1], 0.0)
    value[inside] = levels[slot[inside]] + (previous - levels[slot[inside]]) * np.exp(-since / tau)
    return time, value


def test_the_search_covers_a_slot_beyond_the_slowest_corner():
    assert DELAYS[0] == pytest.approx(-SAMPLE_PERIOD)
    assert DELAYS[-1] >= 440e-12 + SAMPLE_PERIOD


def test_neighbouring_slots_do_not_fit_the_codes():
    variance = np.var(STEPS)
    for lag in (-2, -1, 1, 2):
        shifted = np.roll(STEPS, lag)
        gain, offset = np.polyfit(STEPS, shifted, 1)
        left = np.mean((shifted - gain * STEPS - offset) ** 2)
        assert left > 0.05 * variance
        # what fits best two slots away fits with the sign reversed, which fails every slot
        if abs(lag) == 2:
            assert gain < 0


@pytest.mark.parametrize("delay", [0.0, 180e-12, 245e-12, 440e-12, 600e-12, 745e-12])
def test_search_finds_the_exact_delay_across_its_range(delay):
    time, value = peaked_output(CODES, 2e-9, delay)
    assert best_delay(time, value, 2e-9, STEPS, DELAYS) == pytest.approx(delay, abs=1e-15)


@pytest.mark.parametrize("delay", [180e-12, 440e-12, 600e-12, 700e-12])
def test_settling_output_is_read_inside_its_own_slot(delay):
    time, value = settling_output(CODES, 2e-9, delay)
    found = best_delay(time, value, 2e-9, STEPS, DELAYS)
    # the best-settled reading is at the end of the slot
    assert delay - SAMPLE_PERIOD / 2 < found <= delay + SAMPLE_PERIOD / 2
    errors, gain = code_errors(levels_of(time, value, found), STEPS)
    assert errors == 0
    assert gain == pytest.approx(STEP_VOLTS, rel=0.05)


def test_levels_of_the_wrong_length_fail():
    with pytest.raises(MeasurementError):
        code_errors(np.zeros(SAMPLES - 1), STEPS)


def phase_zero(time, first_edge):
    clock = np.where(((time - first_edge) % 1e-9) < 0.5e-9, 1.2, 0.0)
    clock[time < first_edge - 0.5e-9] = 0.0
    return clock


def test_tone_figures_find_the_record_after_the_pipeline():
    from measure.tone import tone_figures
    latency = 4
    first_edge = 1.3e-9
    held_time, held_value = held_output(CODES, first_edge + latency * 1e-9, 30e-12, repeats=3)
    time = np.arange(0, held_time[-1], 5e-12)
    value = np.interp(time, held_time, held_value, left=0.0)
    clock = phase_zero(time, first_edge)
    sndr, errors, full_scale, delay = tone_figures(time, value, clock, 1.2, latency)
    assert errors == 0
    assert sndr == pytest.approx(27.14, abs=0.1)
    assert full_scale == pytest.approx(0.4, rel=1e-3)
    assert tone_figures(time, value, clock, 1.2, latency - 1)[1] > 10
    assert tone_figures(time, value, clock, 1.2, latency + 1)[1] > 10


def pipeline_output(delay, latency=4, first_edge=1.3e-9, sign=1):
    held_time, held_value = peaked_output(CODES, first_edge + latency * 1e-9, delay)
    time = np.arange(0, held_time[-1], 5e-12)
    value = sign * np.interp(time, held_time, held_value, left=0.0)
    # ramped edges, so that phase 0 crosses its middle exactly on time
    rises = np.arange(first_edge, time[-1], 1e-9)
    points = np.sort(np.concatenate([rises - 10e-12, rises + 10e-12, rises + 490e-12, rises + 510e-12]))
    clock = np.interp(time, points, np.tile([0.0, 1.2, 1.2, 0.0], rises.size))
    return time, value, clock


@pytest.mark.parametrize("delay", [600e-12, 700e-12])
def test_tone_figures_find_a_delay_beyond_half_a_nanosecond(delay):
    from measure.tone import tone_figures
    time, value, clock = pipeline_output(delay)
    sndr, errors, full_scale, found = tone_figures(time, value, clock, 1.2, 4)
    assert errors == 0
    assert found == pytest.approx(delay, abs=1e-15)
    assert full_scale == pytest.approx(0.4, rel=1e-3)


def test_a_delay_beyond_the_search_fails_the_record():
    from measure.tone import tone_figures
    time, value, clock = pipeline_output(DELAYS[-1] + 100e-12)
    assert tone_figures(time, value, clock, 1.2, 4)[1] == SAMPLES


def test_swapped_sign_fails_every_slot_through_the_whole_search():
    from measure.tone import tone_figures
    time, value, clock = pipeline_output(245e-12, sign=-1)
    sndr, errors, full_scale, found = tone_figures(time, value, clock, 1.2, 4)
    assert errors == SAMPLES
    assert found == pytest.approx(245e-12, abs=1e-15)


def test_tone_figures_need_a_whole_record_and_a_clock():
    from measure.tone import tone_figures
    time, value = held_output(CODES, 2e-9, 0.0, repeats=1)
    with pytest.raises(MeasurementError):
        tone_figures(time, value, phase_zero(time, 1e-9), 1.2, 1)
    with pytest.raises(MeasurementError):
        tone_figures(time, value, np.zeros_like(time), 1.2, 1)


def power_case():
    """The tone codes from a clock whose first edge is at 0.3 ns, and a supply that drops at 5 ns."""
    first_edge = 0.3e-9
    held_time, held_value = held_output(CODES, first_edge + 4e-9, 0.0, repeats=1)
    time = np.arange(0, 9e-9, 5e-12)
    value = np.interp(time, held_time, held_value, left=0.0)
    return time, value, phase_zero(time, first_edge), np.where(time > 5e-9, 0.05, 0.2)


def test_power_needs_a_clean_record_and_averages_the_supply():
    from measure.power import power_figures
    time, value, clock, power = power_case()
    errors, mean = power_figures(time, value, clock, power, 1.2, 4, 5.5e-9)
    assert errors == 0 and mean == pytest.approx(0.05)
    errors, _ = power_figures(time, -value, clock, power, 1.2, 4, 5.5e-9)
    assert errors > 0
    with pytest.raises(MeasurementError):
        power_figures(time, value, clock, power, 1.2, 4, 8.5e-9)


def test_power_counts_its_slots_from_a_clock_that_starts_after_settle():
    from measure.power import power_figures
    time, value, clock, power = power_case()
    # The sampled clock crosses mid-level at 0.2975 ns, so sample 0's slot starts at 4.2975 ns and the
    # first counted one at 4.5475 ns; 14 whole slots follow, 0.4525 ns of them at the higher power.
    errors, mean = power_figures(time, value, clock, power, 1.2, 4, 3.5e-9)
    assert errors == 0
    assert mean == pytest.approx((0.4525 * 0.2 + 3.0475 * 0.05) / 3.5, rel=2e-3)


def test_the_wake_transient_of_the_first_two_cycles_is_left_out():
    from measure.tone import START_SLOTS, tone_figures
    latency = 4
    first_edge = 1.3e-9
    start = first_edge + latency * 1e-9
    held_time, held_value = held_output(CODES, start, 30e-12, repeats=3)
    time = np.arange(0, held_time[-1], 5e-12)
    value = np.interp(time, held_time, held_value, left=0.0)
    # 15 mV off in the slots of the first two cycles, as the slow corner's wake left them
    value[(time > start) & (time < start + START_SLOTS * SAMPLE_PERIOD)] += 15e-3
    clock = phase_zero(time, first_edge)
    assert START_SLOTS == 8
    sndr, errors, _, _ = tone_figures(time, value, clock, 1.2, latency, settle=0.0)
    assert errors == 0
    assert sndr == pytest.approx(27.14, abs=0.1)
