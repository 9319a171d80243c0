import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.phases import (DIVIDER_PHASES, buffer_delays, differential_edges, high_times, mean_spacing_errors,
                            rising_edges, spacing_errors, spread,
                            worst_delay_step, worst_spacing_error)
from measure.table import MeasurementError

SPACING = 250e-12
SETTLE = 3e-9
ROOT = Path(__file__).resolve().parents[1]


def ideal_edges(shifts=(0, 0, 0, 0), stop=8e-9, start_error=0.0):
    """Rising edges of four phases at k x 250 ps every 1 ns, phase k moved by shifts[k] after the settling time."""
    edges = []
    for phase, shift in enumerate(shifts):
        times = np.arange(phase * SPACING, stop, 4 * SPACING)
        times = times + np.where(times >= SETTLE, shift, start_error)
        edges.append(times)
    return edges


def square_waves(edges, vdd=1.2, stop=8e-9, step=2e-12, edge=40e-12):
    time = np.arange(0, stop, step)
    waves = []
    for rises in edges:
        value = np.zeros_like(time)
        for rise in rises:
            value = np.maximum(value, np.clip((time - rise) / edge + 0.5, 0, 1) * np.clip((rise + 500e-12 - time) / edge + 0.5, 0, 1))
        waves.append(vdd * value)
    return time, waves


def test_even_phases_give_zero():
    assert worst_spacing_error(ideal_edges(), SETTLE) == pytest.approx(0, abs=1e-15)


def test_one_late_phase_gives_its_delay():
    errors = spacing_errors(ideal_edges((0, 0, 3e-12, 0)), SETTLE)
    assert worst_spacing_error(ideal_edges((0, 0, 3e-12, 0)), SETTLE) == pytest.approx(3e-12, rel=1e-6)
    assert errors.max() == pytest.approx(3e-12, rel=1e-6)
    assert errors.min() == pytest.approx(-3e-12, rel=1e-6)


def test_early_and_late_give_opposite_signs():
    late = spacing_errors(ideal_edges((0, 2e-12, 0, 0)), SETTLE)
    early = spacing_errors(ideal_edges((0, -2e-12, 0, 0)), SETTLE)
    assert np.allclose(np.sort(late), np.sort(-early), atol=1e-18)
    # the first error pairs phase 0 with phase 1, which a late phase 1 widens
    assert late[0] == pytest.approx(2e-12, rel=1e-6)
    assert early[0] == pytest.approx(-2e-12, rel=1e-6)


@pytest.mark.parametrize("shifts, worst", [((0, 2e-12, 0, 4e-12), 4e-12), ((0, 4e-12, 0, 2e-12), 4e-12),
                                           ((1e-12, 0, 0, 0), 1e-12), ((0, 0, 0, -6e-12), 6e-12)])
def test_worst_is_found_in_either_order(shifts, worst):
    assert worst_spacing_error(ideal_edges(shifts), SETTLE) == pytest.approx(worst, rel=1e-6)


def test_worst_in_the_last_cycle_is_found():
    edges = ideal_edges()
    edges[2][-1] += 5e-12
    assert worst_spacing_error(edges, SETTLE) == pytest.approx(5e-12, rel=1e-6)


def test_swapped_phases_fail_by_at_least_a_quarter_period():
    edges = ideal_edges()
    edges[1], edges[2] = edges[2], edges[1]
    assert worst_spacing_error(edges, SETTLE) >= SPACING


def test_start_up_is_skipped():
    edges = ideal_edges(start_error=40e-12)
    assert worst_spacing_error(edges, SETTLE) == pytest.approx(0, abs=1e-15)
    assert worst_spacing_error(edges, 0) > 30e-12


def test_waveforms_give_the_known_delay():
    time, waves = square_waves(ideal_edges((0, 0, 2.5e-12, 0)))
    found = worst_spacing_error(rising_edges(time, waves, 1.2), SETTLE)
    assert found == pytest.approx(2.5e-12, abs=0.05e-12)


def test_stuck_clock_fails():
    time, waves = square_waves(ideal_edges())
    waves[3] = np.full_like(time, 1.2)
    with pytest.raises(MeasurementError):
        worst_spacing_error(rising_edges(time, waves, 1.2), SETTLE)


def test_too_few_edges_fail():
    edges = [phase[phase < SETTLE + 1.2e-9] for phase in ideal_edges()]
    with pytest.raises(MeasurementError):
        worst_spacing_error(edges, SETTLE)


def test_three_phases_fail():
    with pytest.raises(MeasurementError):
        worst_spacing_error(ideal_edges()[:3], SETTLE)


def ramps(time, events, edge):
    return sum(np.clip((time - event) / edge + 0.5, 0, 1) for event in events)


def divider_waves(edges, stop=8e-9, step=2e-12, edge=60e-12, middle=0.9, swing=0.25):
    """i_p, i_n, q_p, q_n whose I rises at the phase-0 edges and falls at the phase-2 edges, Q likewise with 1 and 3."""
    time = np.arange(0, stop, step)
    waves = {}
    for name, rises, falls in (("i", edges[0], edges[2]), ("q", edges[1], edges[3])):
        level = -1 + 2 * (ramps(time, rises, edge) - ramps(time, falls, edge))
        waves[name + "_p"] = middle + swing * level
        waves[name + "_n"] = middle - swing * level
    return time, waves


def divider_edges(time, waves):
    return differential_edges(time, [(waves[p], waves[n]) for p, n in DIVIDER_PHASES])


def test_differential_crossings_are_found_where_the_sides_cross():
    time = np.arange(0, 4e-9, 1e-12)
    side = 0.2 * np.sin(2 * np.pi * 1e9 * (time - 0.3e-9))
    found = differential_edges(time, [(0.9 + side, 0.9 - side)])[0]
    assert found == pytest.approx([0.3e-9, 1.3e-9, 2.3e-9, 3.3e-9], abs=0.01e-12)


def test_divider_phases_in_order_give_zero():
    time, waves = divider_waves(ideal_edges())
    assert worst_spacing_error(divider_edges(time, waves), SETTLE) == pytest.approx(0, abs=0.05e-12)


@pytest.mark.parametrize("phase", [0, 1, 2, 3])
def test_one_late_divider_phase_gives_its_delay(phase):
    shifts = [0, 0, 0, 0]
    shifts[phase] = 2e-12
    time, waves = divider_waves(ideal_edges(shifts))
    errors = spacing_errors(divider_edges(time, waves), SETTLE)
    assert errors.max() == pytest.approx(2e-12, abs=0.05e-12)
    assert errors.min() == pytest.approx(-2e-12, abs=0.05e-12)


def test_swapped_divider_sides_fail_by_a_quarter_period():
    time, waves = divider_waves(ideal_edges())
    waves["q_p"], waves["q_n"] = waves["q_n"], waves["q_p"]
    assert worst_spacing_error(divider_edges(time, waves), SETTLE) >= 200e-12


def test_buffer_delays_are_found_per_phase():
    inputs = ideal_edges()
    outputs = ideal_edges((100e-12, 103e-12, 100e-12, 98e-12), start_error=100e-12)
    delays = buffer_delays(inputs, outputs, SETTLE)
    assert delays == pytest.approx([100e-12, 103e-12, 100e-12, 98e-12], abs=1e-18)
    assert worst_delay_step(delays) == pytest.approx(3e-12, rel=1e-9)


@pytest.mark.parametrize("delays, worst", [((0, 2e-12, 0, -4e-12), 4e-12), ((0, -4e-12, 0, 2e-12), 4e-12),
                                           ((1e-12, 0, 0, 0), 1e-12), ((0, 0, 0, 3e-12), 3e-12)])
def test_worst_delay_step_in_either_order(delays, worst):
    assert worst_delay_step(delays) == pytest.approx(worst, rel=1e-9)


def test_buffer_delay_through_waveforms():
    time, waves = divider_waves(ideal_edges())
    _, clocks = square_waves(ideal_edges((120e-12, 120e-12, 123e-12, 120e-12), start_error=120e-12))
    delays = buffer_delays(divider_edges(time, waves), rising_edges(time, clocks, 1.2), SETTLE)
    assert delays == pytest.approx([120e-12, 120e-12, 123e-12, 120e-12], abs=0.05e-12)


def test_a_dropped_buffer_edge_fails():
    inputs = ideal_edges()
    outputs = ideal_edges((100e-12,) * 4, start_error=100e-12)
    outputs[1] = np.delete(outputs[1], 5)
    with pytest.raises(MeasurementError):
        buffer_delays(inputs, outputs, SETTLE)


def test_an_added_buffer_edge_fails():
    inputs = ideal_edges()
    outputs = ideal_edges((100e-12,) * 4, start_error=100e-12)
    outputs[2] = np.sort(np.append(outputs[2], outputs[2][5] + 400e-12))
    with pytest.raises(MeasurementError):
        buffer_delays(inputs, outputs, SETTLE)


def test_buffer_with_three_inputs_fails():
    with pytest.raises(MeasurementError):
        buffer_delays(ideal_edges()[:3], ideal_edges(), SETTLE)


def table_text(divider_shifts=(0, 0, 0, 0), clock_shifts=(0, 0, 0, 0), delay=150e-12, stop=10e-9):
    time, divider = divider_waves(ideal_edges(divider_shifts, stop=stop), stop=stop)
    clock_edges = ideal_edges([delay + a + b for a, b in zip(divider_shifts, clock_shifts)], stop=stop, start_error=delay)
    _, clocks = square_waves(clock_edges, stop=stop)
    columns = [time, divider["i_p"], divider["i_n"], divider["q_p"], divider["q_n"], *clocks]
    rows = "\n".join(" ".join(f"{value:.6e}" for value in row) for row in zip(*columns))
    return "time i_p i_n q_p q_n ck0 ck1 ck2 ck3\n" + rows + "\n"


def run_post(folder, text, vdd="1.2"):
    (folder / "phases.txt").write_text(text)
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": vdd, "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, "-m", "measure.phases_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(done):
    return {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.strip().splitlines())}


def test_post_splits_the_error_between_divider_and_buffers(tmp_path):
    done = run_post(tmp_path, table_text(divider_shifts=(0, 1.5e-12, 0, 0), clock_shifts=(0, 0, 0, 2.5e-12)))
    assert done.returncode == 0, done.stderr
    found = figures(done)
    assert {"spacing_error_ps", "divider_spacing_error_ps", "buffer_spacing_error_ps", "pulse_spread_ps"} <= set(found)
    assert {f"spacing{index}_error_ps" for index in range(4)} <= set(found)
    assert {f"high_time{index}_ps" for index in range(4)} <= set(found)
    assert found["spacing2_error_ps"] == pytest.approx(2.5, abs=0.05)
    assert found["spacing3_error_ps"] == pytest.approx(-2.5, abs=0.05)
    assert found["divider_spacing_error_ps"] == pytest.approx(1.5, abs=0.05)
    assert found["buffer_spacing_error_ps"] == pytest.approx(2.5, abs=0.05)
    # phase 3 late by 2.5 ps at the clock inputs, phase 1 by 1.5 ps
    assert found["spacing_error_ps"] == pytest.approx(2.5, abs=0.05)


def test_post_reads_the_clock_error_alone(tmp_path):
    done = run_post(tmp_path, table_text(clock_shifts=(0, 0, -3e-12, 0)))
    assert done.returncode == 0, done.stderr
    found = figures(done)
    assert found["spacing_error_ps"] == pytest.approx(3, abs=0.05)
    assert found["divider_spacing_error_ps"] == pytest.approx(0, abs=0.05)
    assert found["buffer_spacing_error_ps"] == pytest.approx(3, abs=0.05)


@pytest.mark.parametrize("text", ["", "time ck0 ck1 ck2 ck3\n0 0 0 0 0\n1e-9 1 1 1 1\n",
                                  "time i_p i_n q_p q_n ck0 ck1 ck2\n0 0 0 0 0 0 0 0\n1e-9 1 1 1 1 1 1 1\n",
                                  "time i_p i_n q_p q_n ck0 ck1 ck2 ck3\n0 0 0 0 0 0 0 0 x\n"])
def test_post_fails_on_a_missing_or_garbled_table(tmp_path, text):
    done = run_post(tmp_path, text)
    assert done.returncode != 0
    assert "spacing_error_ps" not in done.stdout


def test_post_fails_on_a_stuck_divider_output(tmp_path):
    text = table_text()
    lines = text.splitlines()
    stuck = [lines[0]] + [" ".join(row.split()[:3] + ["0.9", "0.9"] + row.split()[5:]) for row in lines[1:]]
    done = run_post(tmp_path, "\n".join(stuck) + "\n")
    assert done.returncode != 0
    assert "divider_spacing_error_ps" not in done.stdout


def pulses(highs, vdd=1.2, stop=8e-9, step=1e-12, edge=30e-12):
    """Four clocks rising at k x 250 ps every 1 ns, clock k staying high for highs[k]."""
    time = np.arange(0, stop, step)
    waves = []
    for phase, high in enumerate(highs):
        value = np.zeros_like(time)
        for rise in np.arange(phase * SPACING, stop, 4 * SPACING):
            value = np.maximum(value, np.clip((time - rise) / edge + 0.5, 0, 1) * np.clip((rise + high - time) / edge + 0.5, 0, 1))
        waves.append(vdd * value)
    return time, waves


def test_high_times_are_measured_per_lane():
    time, waves = pulses((500e-12, 510e-12, 495e-12, 500e-12))
    found = high_times(time, waves, 1.2, SETTLE)
    assert found == pytest.approx([500e-12, 510e-12, 495e-12, 500e-12], abs=0.2e-12)
    assert spread(found) == pytest.approx(15e-12, abs=0.3e-12)


@pytest.mark.parametrize("highs", [(520e-12, 500e-12, 500e-12, 480e-12), (480e-12, 500e-12, 500e-12, 520e-12)])
def test_spread_is_the_same_in_either_order(highs):
    time, waves = pulses(highs)
    assert spread(high_times(time, waves, 1.2, SETTLE)) == pytest.approx(40e-12, abs=0.3e-12)


def test_inverted_clock_gives_its_low_time():
    time, waves = pulses((600e-12, 600e-12, 600e-12, 600e-12))
    inverted = [1.2 - wave for wave in waves]
    assert high_times(time, inverted, 1.2, SETTLE) == pytest.approx([400e-12] * 4, abs=0.3e-12)


def test_clock_stuck_high_fails():
    time, waves = pulses((500e-12,) * 4)
    waves[2] = np.full_like(time, 1.2)
    with pytest.raises(MeasurementError):
        high_times(time, waves, 1.2, SETTLE)


def test_three_clocks_fail_high_times():
    time, waves = pulses((500e-12,) * 4)
    with pytest.raises(MeasurementError):
        high_times(time, waves[:3], 1.2, SETTLE)


def test_mean_spacing_errors_carry_sign_and_phase():
    means = mean_spacing_errors(ideal_edges((0, 2e-12, 0, 0)), SETTLE)
    assert means == pytest.approx([2e-12, -2e-12, 0, 0], abs=1e-16)
    means = mean_spacing_errors(ideal_edges((0, 0, 0, -3e-12)), SETTLE)
    assert means == pytest.approx([0, 0, -3e-12, 3e-12], abs=1e-16)
