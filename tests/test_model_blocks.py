import numpy as np
import pytest

from measure import model_blocks
from measure.model_blocks import (bias_recovery, cell_currents, clock_start, deconvolved_current, printed_figures,
                                  pulse_figures, settled_phases, side_capacitance, termination_ohm)
from measure.table import MeasurementError

VDD = 1.2
OHM = 25.0
FARAD = 1.08e-12
CELL = 250e-6


# cell currents

def array_sweep(currents):
    """Array currents at positions 0 to 64, where position k + 1 moves cell k alone off the balanced zero."""
    on_outn = np.array([model_blocks.rest_on_outn(cell) for cell in range(64)])
    array_p, array_n = [], []
    for position in range(65):
        outn = on_outn.copy()
        if position:
            outn[position - 1] = not outn[position - 1]
        array_p.append(currents[~outn].sum())
        array_n.append(currents[outn].sum())
    return np.arange(65.0), np.array(array_p), np.array(array_n)


def test_cell_currents_follow_each_cell():
    currents = CELL + 1e-6 * np.arange(64)
    currents[40] = CELL / 5
    found = cell_currents(*array_sweep(currents))
    assert found == pytest.approx(currents, rel=1e-9)


def test_swapped_outputs_fail():
    position, array_p, array_n = array_sweep(np.full(64, CELL))
    with pytest.raises(MeasurementError):
        cell_currents(position, array_n, array_p)


def test_cells_that_miss_the_array_current_fail():
    position, array_p, array_n = array_sweep(np.full(64, CELL))
    with pytest.raises(MeasurementError):
        cell_currents(position, array_p + 1e-3, array_n + 1e-3)


def test_missing_position_fails():
    position, array_p, array_n = array_sweep(np.full(64, CELL))
    with pytest.raises(MeasurementError):
        cell_currents(position[:-1], array_p[:-1], array_n[:-1])


# termination and capacitance

def test_termination_from_its_drop_and_current():
    assert termination_ohm(0.2, 0.21, -4e-3, -4.2e-3) == pytest.approx(50.0)
    assert termination_ohm(0.2, 0.2, -2e-3, -2e-3) == pytest.approx(100.0)


def test_termination_with_current_into_vdda_fails():
    with pytest.raises(MeasurementError):
        termination_ohm(0.2, 0.2, 4e-3, -4e-3)


def test_capacitance_at_one_gigahertz():
    assert side_capacitance([0.5e9, 1e9, 1.5e9], [0.70e-12, 0.78e-12, 0.80e-12]) == pytest.approx(0.78e-12)


@pytest.mark.parametrize("hertz, farad", [
    ([0.5e9, 1e9, 1.5e9], [0.7e-12, -0.1e-12, 0.8e-12]),
    ([0.5e9, 1e9, 1.5e9], [0.4e-12, 0.8e-12, 1.2e-12]),
    ([1.2e9, 1.5e9], [0.8e-12, 0.8e-12]),
])
def test_capacitance_that_is_not_one_fails(hertz, farad):
    with pytest.raises(MeasurementError):
        side_capacitance(hertz, farad)


# pulse

RISES = 0.77e-9 + 1e-9 * np.arange(6)
HIGH = 530e-12
ON_DELAY, OFF_DELAY, EDGE = 250e-12, 270e-12, 40e-12
REST = 3e-6
STEP = 2 * CELL


def bump(time, centre, charge, sigma=6e-12):
    return charge * np.exp(-0.5 * ((time - centre) / sigma) ** 2) / (sigma * np.sqrt(2 * np.pi))


def ramp(time, middle, edge=EDGE):
    return np.clip((time - middle) / (edge / 0.8) + 0.5, 0, 1)


def clock_wave(time, rises=RISES, high=HIGH, edge=30e-12):
    value = np.zeros_like(time)
    for rise in rises:
        value = np.maximum(value, np.minimum(ramp(time, rise, edge), 1 - ramp(time, rise + high, edge)))
    return VDD * value


def ringing(time, start, period=60e-12, decay=40e-12, depth=0.3):
    after = np.maximum(time - start, 0)
    return np.where(time > start, -depth * np.sin(2 * np.pi * after / period) * np.exp(-after / decay), 0.0)


def pulse_wave(pattern=model_blocks.PULSE_PATTERN, glitch=2e-15, rise_feedthrough=0.5e-15,
               fall_feedthrough=-0.3e-15, ring=False, delays=(ON_DELAY, OFF_DELAY), step=0.5e-12):
    """vdiff of the known differential current through each side's pole, on the pulse bench's clock."""
    time = np.arange(0, 6.3e-9, step)
    current = np.full_like(time, REST)
    for rise, move in zip(RISES, pattern):
        fall = rise + HIGH
        # two lobes of opposite sign, as the gate lines kick the outputs
        current += bump(time, rise + 100e-12, 2 * rise_feedthrough, 10e-12)
        current += bump(time, rise + 160e-12, -rise_feedthrough, 10e-12)
        current += bump(time, fall + 120e-12, fall_feedthrough, 8e-12)
        if move:
            on, off = rise + delays[0], fall + delays[1]
            current += move * STEP * (ramp(time, on) - ramp(time, off))
            current += bump(time, on + 60e-12, move * glitch) - bump(time, off + 60e-12, move * glitch)
            if ring:
                current += move * STEP * (ringing(time, on + 40e-12) - ringing(time, off + 40e-12))
    decay = np.exp(-step / (OHM * FARAD))
    vdiff = np.zeros_like(time)
    vdiff[0] = OHM * REST
    for index in range(1, time.size):
        vdiff[index] = vdiff[index - 1] * decay + OHM * current[index - 1] * (1 - decay)
    # the current is held over each step, so the pole's response trails it by half a step
    return time + step / 2, vdiff, clock_wave(time + step / 2)


def test_deconvolution_returns_the_current():
    time, vdiff, _ = pulse_wave()
    grid, current = deconvolved_current(time, vdiff, OHM, FARAD)
    quiet = (grid > 0.2e-9) & (grid < 0.7e-9)
    assert current[quiet] == pytest.approx(REST, abs=0.2e-6)
    moved = (grid > RISES[2] + 400e-12) & (grid < RISES[2] + 700e-12)
    assert np.median(current[moved]) == pytest.approx(REST + STEP, rel=1e-3)


@pytest.mark.parametrize("delays", [(ON_DELAY, OFF_DELAY), (440e-12, 400e-12)])
def test_pulse_gives_known_delays_edge_glitch_and_feedthrough(delays):
    figures = pulse_figures(*pulse_wave(delays=delays), VDD, OHM, FARAD)
    assert figures["on_delay"] == pytest.approx(delays[0], abs=1e-12)
    assert figures["off_delay"] == pytest.approx(delays[1], abs=1e-12)
    assert figures["edge"] == pytest.approx(EDGE, abs=1.5e-12)
    assert figures["glitch"] == pytest.approx(2e-15, abs=0.1e-15)
    assert figures["feedthrough_rise"] == pytest.approx(0.5e-15, abs=0.05e-15)
    assert figures["feedthrough_fall"] == pytest.approx(-0.3e-15, abs=0.05e-15)
    assert figures["step"] == pytest.approx(STEP, rel=1e-3)


def test_ringing_below_the_90_percent_level_keeps_the_edges():
    figures = pulse_figures(*pulse_wave(ring=True), VDD, OHM, FARAD)
    assert figures["on_delay"] == pytest.approx(ON_DELAY, abs=1e-12)
    assert figures["off_delay"] == pytest.approx(OFF_DELAY, abs=1e-12)
    assert figures["edge"] == pytest.approx(EDGE, abs=1.5e-12)


def test_glitch_against_the_new_state_is_negative():
    figures = pulse_figures(*pulse_wave(glitch=-1e-15), VDD, OHM, FARAD)
    assert figures["glitch"] == pytest.approx(-1e-15, abs=0.1e-15)


def test_feedthrough_signs_follow_vdiff():
    figures = pulse_figures(*pulse_wave(rise_feedthrough=-0.4e-15, fall_feedthrough=0.8e-15), VDD, OHM, FARAD)
    assert figures["feedthrough_rise"] == pytest.approx(-0.4e-15, abs=0.05e-15)
    assert figures["feedthrough_fall"] == pytest.approx(0.8e-15, abs=0.05e-15)


def test_output_against_its_data_fails():
    time, vdiff, clock = pulse_wave()
    with pytest.raises(MeasurementError):
        pulse_figures(time, -vdiff, clock, VDD, OHM, FARAD)


def test_inverted_clock_fails():
    time, vdiff, clock = pulse_wave()
    with pytest.raises(MeasurementError):
        pulse_figures(time, vdiff, VDD - clock, VDD, OHM, FARAD)


def test_garbled_pulse_input_fails():
    time, vdiff, clock = pulse_wave()
    with pytest.raises(MeasurementError):
        pulse_figures(time, vdiff[:-5], clock, VDD, OHM, FARAD)
    with pytest.raises(MeasurementError):
        pulse_figures(time[::-1], vdiff, clock, VDD, OHM, FARAD)
    with pytest.raises(MeasurementError):
        pulse_figures(time, vdiff, np.zeros_like(time), VDD, OHM, FARAD)


# clock

def phase_waves(rise_shifts=(0, 0, 0, 0), highs=(500e-12,) * 4, order=(0, 1, 2, 3), last_shift=0.0, stop=8e-9,
                start=1e-9):
    time = np.arange(0, stop, 1e-12)
    clocks = []
    for phase in range(4):
        slot = order[phase]
        rises = start + slot * 250e-12 + rise_shifts[phase] + np.arange(0, stop, 1e-9)
        rises = np.where(rises > stop - 1.6e-9, rises + last_shift, rises)
        clocks.append(clock_wave(time, rises[rises < stop], highs[phase], 20e-12))
    return time, clocks


@pytest.mark.parametrize("late", [-3e-12, 3e-12])
def test_phase_two_falling_either_side_of_phase_zero(late):
    time, clocks = phase_waves(highs=(500e-12, 500e-12, 500e-12 + late, 500e-12))
    rise, fall = settled_phases(time, clocks, VDD)
    assert rise == pytest.approx([0, 250e-12, 500e-12, 750e-12], abs=0.1e-12)
    assert fall == pytest.approx([500e-12, 750e-12, 1000e-12 + late, 1250e-12], abs=0.1e-12)


def test_unequal_phases_keep_their_own_offsets():
    time, clocks = phase_waves(rise_shifts=(0, 4e-12, -3e-12, 2e-12), highs=(490e-12, 500e-12, 510e-12, 505e-12))
    rise, fall = settled_phases(time, clocks, VDD)
    assert rise == pytest.approx([0, 254e-12, 497e-12, 752e-12], abs=0.1e-12)
    assert fall == pytest.approx([490e-12, 754e-12, 1007e-12, 1257e-12], abs=0.1e-12)


def test_swapped_phases_fail():
    time, clocks = phase_waves(order=(0, 3, 2, 1))
    with pytest.raises(MeasurementError):
        settled_phases(time, clocks, VDD)


def test_unsettled_phases_fail():
    time, clocks = phase_waves(last_shift=10e-12)
    with pytest.raises(MeasurementError):
        settled_phases(time, clocks, VDD)


def test_too_short_a_clock_run_fails():
    time, clocks = phase_waves(stop=2.8e-9)
    with pytest.raises(MeasurementError):
        settled_phases(time, clocks, VDD)


def test_clock_start_after_release():
    time, clocks = phase_waves(start=1.8e-9)
    pd = VDD * (1 - ramp(time, 0.5e-9, 30e-12))
    assert clock_start(time, clocks, pd, VDD) == pytest.approx(1.3e-9, abs=1e-12)
    with pytest.raises(MeasurementError):
        clock_start(time, clocks, VDD - pd, VDD)


# bias

def recovery(amplitude, tau, on=1.4e-9, final=CELL, stop=12e-9, step=5e-12):
    time = np.arange(0, stop, step)
    pd = VDD * (1 - ramp(time, 1e-9, 30e-12))
    current = np.where(time >= on, final * (1 + amplitude * np.exp(-(time - on) / tau)), 0.0)
    return time, current, pd


@pytest.mark.parametrize("amplitude, tau", [(0.6, 0.8e-9), (0.6, 1.6e-9), (-0.3, 0.5e-9)])
def test_known_recovery(amplitude, tau):
    fraction, found = bias_recovery(*recovery(amplitude, tau), VDD)
    assert found == pytest.approx(tau, rel=0.01)
    # the fit starts once the cells' own turn-on has passed
    assert fraction == pytest.approx(1 + amplitude * np.exp(-model_blocks.TURN_ON / tau), abs=2e-3)


def test_recovery_that_has_not_settled_fails():
    with pytest.raises(MeasurementError):
        bias_recovery(*recovery(0.6, 5e-9), VDD)


def test_bias_run_without_release_fails():
    time, current, pd = recovery(0.6, 0.8e-9)
    with pytest.raises(MeasurementError):
        bias_recovery(time, current, np.full_like(time, VDD), VDD)
    with pytest.raises(MeasurementError):
        bias_recovery(time, np.zeros_like(time), pd, VDD)


# printing

def test_printed_figures_sum_the_subdacs_and_index_the_phases():
    currents = list(np.arange(64.0))
    figures = printed_figures({"corner": "tt", "vdd": 1.2, "cell_current_ua": currents,
                               "phase_rise_ps": [0.0, 250.0, 500.0, 750.0], "edge_ps": 40.0})
    assert "corner" not in figures
    assert [figures[f"subdac_current_ua_{index}"] for index in range(4)] == [120, 376, 632, 888]
    assert figures["phase_rise_ps_3"] == 750.0
    assert figures["edge_ps"] == 40.0


def test_missing_corner_exits_non_zero(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert model_blocks.main() != 0
