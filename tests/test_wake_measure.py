import numpy as np
import pytest

from measure.record import SAMPLE_PERIOD
from measure.table import MeasurementError
from measure.wake import (mean_current, phase_start, release_excursion, settle_within, shortest_pulse,
                          wake_after_power_down,
                          wake_after_sleep)

VDD = 1.2
ENTER, RELEASE, STOP = 8e-9, 208e-9, 240e-9
SETTLED = -0.2


def regular_edges(start, stop, order=(0, 1, 2, 3)):
    return [np.arange(start + slot * SAMPLE_PERIOD, stop, 4 * SAMPLE_PERIOD) for slot in order]


def clocks_and_output(tail_volts, tau, restart=0.5e-9):
    time = np.arange(0, STOP, 5e-12)
    running = (time < ENTER) | (time > RELEASE + restart)
    first = regular_edges(0, ENTER)
    later = regular_edges(RELEASE + restart, STOP)
    edges = [np.concatenate([a, b]) for a, b in zip(first, later)]
    value = np.where(running, SETTLED, 0.0)
    after = time > RELEASE + restart
    value[after] += tail_volts * np.exp(-(time[after] - RELEASE) / tau)
    pd = np.where((time > ENTER) & (time < RELEASE), VDD, 0.0)
    pd = np.convolve(pd, np.ones(5) / 5, mode="same")
    return time, value, pd, edges


@pytest.mark.parametrize("sign", [1, -1])
def test_known_exponential_tail(sign):
    tau, tail = 5e-9, 0.1
    time, value, pd, edges = clocks_and_output(sign * tail, tau)
    found, settled, release = wake_after_power_down(time, value, pd, edges, VDD)
    assert settled == pytest.approx(SETTLED, abs=1e-6)
    assert release == pytest.approx(RELEASE, abs=20e-12)
    assert found == pytest.approx(tau * np.log(tail / 0.0125), abs=0.3e-9)


def test_slow_and_fast_tails_are_not_confused():
    fast = wake_after_power_down(*clocks_and_output(0.1, 2e-9), VDD)[0]
    slow = wake_after_power_down(*clocks_and_output(0.1, 8e-9), VDD)[0]
    assert slow > 3 * fast


def test_no_tail_gives_the_first_slot():
    found = wake_after_power_down(*clocks_and_output(0.0, 1e-9, restart=2e-9), VDD)[0]
    assert 2e-9 < found < 2.5e-9


def test_unsettled_end_fails():
    with pytest.raises(MeasurementError):
        wake_after_power_down(*clocks_and_output(0.3, 100e-9), VDD)


def test_missing_release_fails():
    time, value, pd, edges = clocks_and_output(0.1, 5e-9)
    with pytest.raises(MeasurementError):
        wake_after_power_down(time, value, np.where(time > ENTER, VDD, 0.0), edges, VDD)


def test_stopped_clock_fails():
    time, value, pd, edges = clocks_and_output(0.1, 5e-9)
    early = [phase[phase < ENTER] for phase in edges]
    with pytest.raises(MeasurementError):
        wake_after_power_down(time, value, pd, early, VDD)


def test_a_start_in_power_down_is_allowed_before_the_active_level():
    cold_release, enter, warm_release, stop = 1e-9, 13e-9, 213e-9, 247e-9
    time = np.arange(0, stop, 5e-12)
    first = regular_edges(cold_release + 0.5e-9, enter)
    later = regular_edges(warm_release + 0.5e-9, stop)
    edges = [np.concatenate([a, b]) for a, b in zip(first, later)]
    active = (time > cold_release) & (time < enter) | (time > warm_release)
    value = np.where(active, SETTLED, 0.0)
    warm_tail = time > warm_release
    value[warm_tail] -= 0.1 * np.exp(-(time[warm_tail] - warm_release) / 1e-9)
    pd = np.where((time < cold_release) | ((time > enter) & (time < warm_release)), VDD, 0.0)
    warm, settled, release = wake_after_power_down(time, value, pd, edges, VDD)
    assert settled == pytest.approx(SETTLED, abs=0.2e-3)
    assert release == pytest.approx(warm_release, abs=10e-12)
    assert warm == pytest.approx(1e-9 * np.log(0.1 / 0.0125), abs=0.3e-9)


def sleep_run(tail_volts, tau, release=1e-9, stop=45e-9):
    time = np.arange(0, stop, 5e-12)
    edges = regular_edges(release + 0.6e-9, stop)
    value = np.where(time > release, SETTLED, 0.0)
    after = time > release
    value[after] += tail_volts * np.exp(-(time[after] - release) / tau)
    pd = np.where(time < release, VDD, 0.0)
    return time, value, pd, edges


@pytest.mark.parametrize("sign", [1, -1])
def test_wake_after_sleep_of_a_known_tail(sign):
    tau, tail = 3e-9, 0.15
    found, settled, release = wake_after_sleep(*sleep_run(sign * tail, tau), VDD)
    assert release == pytest.approx(1e-9, abs=10e-12)
    assert settled == pytest.approx(SETTLED, abs=0.5e-3)
    assert found == pytest.approx(tau * np.log(tail / 0.0125), abs=0.3e-9)


def test_wake_after_sleep_still_moving_at_the_end_fails():
    with pytest.raises(MeasurementError):
        wake_after_sleep(*sleep_run(0.4, 20e-9), VDD)


def test_wake_after_sleep_needs_a_start_in_power_down():
    time, value, pd, edges = sleep_run(0.1, 2e-9)
    with pytest.raises(MeasurementError):
        wake_after_sleep(time, value, VDD - pd, edges, VDD)


def test_phase_start_after_an_irregular_start():
    release = 1e-9
    regular = regular_edges(release + 0.7e-9, 20e-9)
    stray = [np.array([release + 0.2e-9]), np.array([]), np.array([release + 0.45e-9]), np.array([])]
    edges = [np.sort(np.concatenate([a, b])) for a, b in zip(stray, regular)]
    assert phase_start(edges, release, 20e-9) == pytest.approx(0.7e-9, abs=1e-15)


def test_phase_start_of_a_regular_run_is_its_first_edge():
    edges = regular_edges(1.3e-9, 20e-9)
    assert phase_start(edges, 1e-9, 20e-9) == pytest.approx(0.3e-9, abs=1e-15)


def test_phases_in_reverse_order_fail():
    with pytest.raises(MeasurementError):
        phase_start(regular_edges(1.3e-9, 20e-9, order=(0, 3, 2, 1)), 1e-9, 20e-9)


def test_phases_at_half_rate_fail():
    edges = [np.arange(1.3e-9 + phase * 0.5e-9, 20e-9, 2e-9) for phase in range(4)]
    with pytest.raises(MeasurementError):
        phase_start(edges, 1e-9, 20e-9)


def test_stopped_phases_fail():
    with pytest.raises(MeasurementError):
        phase_start([np.array([1.2e-9])] * 4, 1e-9, 20e-9)


def test_mean_current_of_a_known_step():
    time = np.linspace(0, 300e-9, 3001)
    current = np.where(time < 150e-9, 1e-3, 10e-6)
    assert mean_current(time, current, 300e-9) == pytest.approx(10e-6, rel=1e-3)
    with pytest.raises(MeasurementError):
        mean_current(time, current, 50e-9)


def edge_spikes(offset, quiet_step, base=1e-6, peak=200e-6, width=30e-12, period=250e-12, count=40):
    """A base current with a triangular spike at every edge, resolved by fine steps at the spikes and
    coarse ones between them, as a simulator's steps fall; the mean is known exactly."""
    time = []
    for index in range(count):
        edge = offset + index * period
        time += list(edge + np.linspace(0, width, 7))
        time += list(np.arange(edge + width + quiet_step, edge + period - 1e-15, quiet_step))
    time = np.array(time)
    phase = (time - offset) % period
    phase[np.isclose(phase, period, atol=1e-16)] = 0
    current = base + peak * np.clip(1 - np.abs(phase - width / 2) / (width / 2), 0, None)
    return time, current, base + peak * width / 2 / period


@pytest.mark.parametrize("offset, quiet_step", [(0, 37e-12), (3e-12, 61e-12), (11e-12, 100e-12)])
def test_mean_current_of_spikes_on_unequal_steps(offset, quiet_step):
    time, current, expected = edge_spikes(offset, quiet_step)
    stop = offset + 38 * 250e-12
    assert mean_current(time, current, stop, window=36 * 250e-12) == pytest.approx(expected, rel=1e-9)


def test_mean_current_weights_each_point_by_its_step():
    # ten points on the first half and a thousand on the second: a mean of the points gives nearly
    # 3 uA, a trapezoid without its half 4 uA
    time = np.concatenate([np.linspace(0, 49.9e-9, 10), np.linspace(50e-9, 100e-9, 1000)])
    current = np.where(time < 50e-9, 1e-6, 3e-6)
    assert mean_current(time, current, 100e-9, window=100e-9) == pytest.approx(2e-6, rel=2e-3)


def test_mean_current_window_between_time_points():
    time = np.array([0, 1.3e-9, 2e-9, 7.7e-9, 10e-9])
    assert mean_current(time, time * 1e3, 7.1e-9, window=5e-9) == pytest.approx(4.6e-6, rel=1e-9)


TIME = np.linspace(0, 10e-9, 101)
CURRENT = np.full(TIME.size, 1e-6)
GARBLED = {
    "window before the run": (TIME, CURRENT, 5e-9, 10e-9),
    "window after the run": (TIME, CURRENT, 12e-9, 5e-9),
    "empty window": (TIME, CURRENT, 5e-9, 0.0),
    "lengths differ": (TIME, CURRENT[:-1], 8e-9, 5e-9),
    "not finite": (TIME, np.where(TIME > 6e-9, np.nan, CURRENT), 8e-9, 5e-9),
    "time falls back": (TIME[::-1], CURRENT, 8e-9, 5e-9),
    "time repeats": (np.repeat(TIME[:50], 2), CURRENT[:100], 4e-9, 2e-9),
    "one point": (TIME[:1], CURRENT[:1], 0.0, 1e-12),
    "no points": (TIME[:0], CURRENT[:0], 8e-9, 5e-9),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_mean_current_of_missing_or_garbled_input_fails(case):
    with pytest.raises(MeasurementError):
        mean_current(*GARBLED[case])


def clock_with_pulses(widths, period=1e-9, step=1e-12):
    """A 0 to VDD clock whose high pulses have the given widths, one a period, with 20 ps edges."""
    time = np.arange(0, period * (len(widths) + 1), step)
    value = np.zeros_like(time)
    for index, width in enumerate(widths):
        start = (index + 0.25) * period
        value = np.maximum(value, np.clip(np.minimum(time - start, start + width - time) / 20e-12 + 0.5, 0, 1))
    return time, value * VDD


def test_shortest_pulse_of_a_regular_clock():
    assert shortest_pulse(*clock_with_pulses([500e-12] * 6), VDD) == pytest.approx(500e-12, abs=2e-12)


@pytest.mark.parametrize("widths", [[500e-12, 500e-12, 180e-12, 500e-12], [180e-12, 500e-12, 500e-12, 500e-12, 500e-12]])
def test_shortest_pulse_finds_a_runt_anywhere(widths):
    assert shortest_pulse(*clock_with_pulses(widths), VDD) == pytest.approx(180e-12, abs=2e-12)


def test_shortest_pulse_finds_a_short_low_phase():
    time, value = clock_with_pulses([500e-12] * 4)
    low = (time > 1.7e-9) & (time < 1.95e-9)
    value[low] = VDD
    assert shortest_pulse(time, value, VDD) == pytest.approx(300e-12, abs=25e-12)


def test_shortest_pulse_needs_whole_pulses():
    time = np.linspace(0, 5e-9, 501)
    with pytest.raises(MeasurementError):
        shortest_pulse(time, np.where(time > 1e-9, VDD, 0.0), VDD)


def glitch_trace(depth, at, release=10e-9, data_at=17e-9, data=-0.1, stop=30e-9):
    """Balanced zero after release, a triangular glitch of depth at release + at, then data from data_at."""
    time = np.arange(0, stop, 5e-12)
    value = np.where(time >= data_at, data, 0.0)
    value = value + depth * np.clip(1 - np.abs(time - release - at) / 100e-12, 0, None)
    return time, value, release


def test_release_glitch_is_found():
    time, value, release = glitch_trace(-0.11, 0.34e-9)
    assert release_excursion(time, value, release) == pytest.approx(0.11, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.004, -0.009), (-0.009, 0.004)])
def test_release_glitch_takes_the_larger_either_way(first, second):
    time, value, release = glitch_trace(first, 0.5e-9)
    value = value + second * np.clip(1 - np.abs(time - release - 2e-9) / 100e-12, 0, None)
    assert release_excursion(time, value, release) == pytest.approx(0.009, rel=1e-3)


def test_data_after_the_window_is_not_a_glitch():
    time, value, release = glitch_trace(0.0, 1e-9, data_at=15.5e-9)
    assert release_excursion(time, value, release) == pytest.approx(0.0, abs=1e-12)


def test_glitch_before_release_is_not_counted():
    time, value, release = glitch_trace(0.05, -1e-9)
    assert release_excursion(time, value, release) == pytest.approx(0.0, abs=1e-12)


def test_run_ending_inside_the_window_fails():
    time, value, release = glitch_trace(0.01, 1e-9, stop=13e-9)
    with pytest.raises(MeasurementError):
        release_excursion(time, value, release)


def exponential(tau, step, start=1e-9, stop=37e-9, final=0.48):
    time = np.arange(0, stop, 10e-12)
    value = final + np.where(time >= start, step * np.exp(-(time - start) / tau), 0.0)
    return time, value


def test_settling_of_a_known_exponential():
    # 20 mV decaying with 2 ns is within 5 mV after 2 ns x ln 4
    time, value = exponential(2e-9, 0.02)
    assert settle_within(time, value, 1e-9, 0.005) == pytest.approx(2e-9 * np.log(4), abs=20e-12)


@pytest.mark.parametrize("step", [0.02, -0.02])
def test_settling_is_the_same_for_either_sign(step):
    time, value = exponential(3e-9, step)
    assert settle_within(time, value, 1e-9, 0.005) == pytest.approx(3e-9 * np.log(4), abs=20e-12)


def test_settling_that_never_ends_fails():
    time, value = exponential(30e-9, 0.05)
    with pytest.raises(MeasurementError):
        settle_within(time, value, 1e-9, 0.005)
