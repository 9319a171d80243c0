import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from measure import model
from measure.edges import crossings
from measure.record import LSB_VOLTS, SAMPLE_PERIOD, STEP_VOLTS, overlapped
from measure.table import MeasurementError

CASES = Path(__file__).parent / "cases"
IDEAL = json.loads((CASES / "model_ideal.json").read_text())
# tools/ideal_sndr.py beside the plan: the overlapped record, 0 to 1 GHz
IDEAL_SNDR_DB = 27.14
# 50 ohm termination in parallel with the 50 ohm load
SIDE_OHM = 25.0
CYCLE = 1e-9


def ideal(**changes):
    parameters = copy.deepcopy(IDEAL)
    parameters.update(changes)
    return parameters


def scaled_cells(factors):
    """Cell currents with sub-DAC k's cells scaled by factors[k]."""
    return [current * factors[index // 16] for index, current in enumerate(IDEAL["cell_current_ua"])]


def subdac_full_scale_mv(cells_ua):
    """Code -8 to +7 moves cells 0 to 14 from outp to outn: twice their current through one side."""
    return 2 * sum(cells_ua[:15]) * 1e-6 * SIDE_OHM * 1e3


def test_ideal_set_gives_the_ideal_tone(tmp_path):
    figures = model.run_tone(IDEAL, tmp_path)
    assert figures["model_sndr_db"] == pytest.approx(IDEAL_SNDR_DB, abs=0.5)
    assert figures["model_code_errors"] == 0
    assert figures["model_full_scale_mv"] == pytest.approx(400, rel=0.01)
    assert 0 <= figures["model_output_delay_ps"] < 250


def test_wider_lane_window_costs_sndr(tmp_path):
    base = model.run_tone(IDEAL, tmp_path / "base")["model_sndr_db"]
    wider = model.run_tone(ideal(phase_fall_ps=[500.0, 760.0, 0.0, 250.0]), tmp_path / "wider")
    # the plan's figure for one lane's window 10 ps wider is 0.35 dB
    assert 0.15 < base - wider["model_sndr_db"] < 0.7
    assert wider["model_code_errors"] == 0


def test_ideal_subdacs_have_equal_full_scales(tmp_path):
    figures = model.subdac_full_scale(IDEAL, tmp_path)
    assert figures["model_subdac_full_scale_mv"] == pytest.approx([187.5] * 4, rel=1e-4)
    assert figures["model_dac_full_scale_mv"] == pytest.approx(400, rel=1e-4)
    assert figures["model_fs_mismatch_pct"] < 0.01
    assert figures["model_inl_lsb"] < 0.01 and figures["model_dnl_lsb"] < 0.01


@pytest.mark.parametrize("high", [1, 3])
def test_one_subdac_ten_percent_high(tmp_path, high):
    factors = [1.0] * 4
    factors[high] = 1.1
    figures = model.subdac_full_scale(ideal(cell_current_ua=scaled_cells(factors)), tmp_path)
    expected = [187.5 * factor for factor in factors]
    assert figures["model_subdac_full_scale_mv"] == pytest.approx(expected, rel=1e-4)
    assert figures["model_fs_mismatch_pct"] == pytest.approx(100 * (1.1 / 1.025 - 1), rel=1e-3)


@pytest.mark.parametrize("high, low", [(0, 2), (2, 0)])
def test_worst_full_scale_in_both_orders(tmp_path, high, low):
    factors = [1.0] * 4
    factors[high], factors[low] = 1.1, 0.96
    figures = model.subdac_full_scale(ideal(cell_current_ua=scaled_cells(factors)), tmp_path)
    mean = sum(factors) / 4
    assert figures["model_fs_mismatch_pct"] == pytest.approx(100 * (1.1 / mean - 1), rel=1e-3)


def test_cell_order_within_the_array(tmp_path):
    cells = list(IDEAL["cell_current_ua"])
    # cell 15 of a sub-DAC never switches; cell 0 always does between codes -8 and +7
    cells[15] *= 2
    cells[32] *= 2
    figures = model.subdac_full_scale(ideal(cell_current_ua=cells), tmp_path)
    expected = [subdac_full_scale_mv(cells[16 * subdac:16 * subdac + 16]) for subdac in range(4)]
    assert expected == pytest.approx([187.5, 187.5, 200.0, 187.5])
    assert figures["model_subdac_full_scale_mv"] == pytest.approx(expected, rel=1e-4)


def mean_vdiff(table, start, cycles):
    time, vdiff = table["time"], table["vdiff"]
    grid = np.linspace(start, start + cycles * CYCLE, 20001)
    return np.trapezoid(np.interp(grid, time, vdiff), grid) / (cycles * CYCLE)


@pytest.mark.parametrize("rise_fc, fall_fc", [(10.0, 0.0), (0.0, -6.0)])
def test_feedthrough_charge_reaches_vdiff_whole(tmp_path, rise_fc, fall_fc):
    parameters = ideal(feedthrough_rise_fc=rise_fc, feedthrough_fall_fc=fall_fc)
    codes = np.zeros(4 * 20, dtype=int)
    table = model.run_record(parameters, tmp_path, "zeros", codes, 20e-9)
    start = crossings(table["time"], table["clk_out"], 0.6, rising=True)[0]
    # four sub-DACs, one rising and one falling edge each per cycle
    expected = SIDE_OHM * 4 * (rise_fc + fall_fc) * 1e-15 / CYCLE
    assert mean_vdiff(table, start, 10) == pytest.approx(expected, rel=0.01)


def test_glitch_charge_follows_the_moved_cells(tmp_path):
    # lane 0 at code +4: four cells move to outn on each rise of ck0 and back on each fall
    codes = np.tile([4, 0, 0, 0], 20)
    areas = []
    for glitch_fc in (0.0, 5.0):
        table = model.run_record(ideal(glitch_fc=glitch_fc), tmp_path, f"glitch{glitch_fc:g}", codes, 20e-9)
        time, vdiff = table["time"], table["vdiff"]
        rise = crossings(time, table["clk_out"], 0.6, rising=True)[0] + 10 * CYCLE
        grid = np.linspace(rise, rise + SAMPLE_PERIOD, 2001)
        areas.append(np.trapezoid(np.interp(grid, time, vdiff), grid))
    assert areas[1] - areas[0] == pytest.approx(SIDE_OHM * 4 * 5e-15, rel=0.02)


@pytest.mark.parametrize("lane", [0, 2])
def test_cell_pulse_follows_its_phase_and_delays(tmp_path, lane):
    on_ps, off_ps = 20.0, 60.0
    codes = np.zeros((20, 4), dtype=int)
    codes[:, lane] = 4
    table = model.run_record(ideal(on_delay_ps=on_ps, off_delay_ps=off_ps), tmp_path, "pulse", codes.reshape(-1),
                             20e-9)
    time, vdiff = table["time"], table["vdiff"]
    rise = crossings(time, table["clk_out"], 0.6, rising=True)[0] + 10 * CYCLE + lane * SAMPLE_PERIOD
    # four cells to outn: half of the pulse's 50 mV is 25 mV; the pole delays both crossings alike
    window = (time > rise) & (time < rise + CYCLE)
    start = crossings(time[window], vdiff[window], 0.025, rising=True)
    end = crossings(time[window], vdiff[window], 0.025, rising=False)
    assert start.size == 1 and end.size == 1
    assert end[0] - start[0] == pytest.approx(2 * SAMPLE_PERIOD + (off_ps - on_ps) * 1e-12, abs=1e-12)
    pole_ps = SIDE_OHM * (IDEAL["output_capacitance_ff"] + 300) * 1e-3
    assert on_ps < (start[0] - rise) * 1e12 < on_ps + pole_ps


def test_long_spectrum_of_the_ideal_set(tmp_path):
    (row,) = model.run_long_spectrum(IDEAL, tmp_path, bins=(445,))
    assert row["frequency_mhz"] == pytest.approx(445 * 4e3 / 4096)
    assert row["sndr_db"] == pytest.approx(row["ideal_sndr_db"], abs=0.3)
    assert row["sfdr_db"] > row["sndr_db"]
    assert row["code_errors"] == 0


def test_long_spectrum_takes_only_odd_bins_in_band(tmp_path):
    with pytest.raises(MeasurementError):
        model.run_long_spectrum(IDEAL, tmp_path, bins=(64,))


def test_burst_with_fast_bias_wakes_with_its_first_sample(tmp_path):
    bursts = model.run_burst(IDEAL, tmp_path, bursts=2)
    assert len(bursts) == 2
    for burst in bursts:
        # clock start, two cycles to the first clk_out edge, six of latency and half a slot, then the
        # output delay, which the flat levels of the ideal set leave anywhere within the slot
        assert 1.0 + 8 + 0.125 < burst["first_sample_ns"] < 1.0 + 8 + 0.125 + 0.25
        assert burst["wake_ns"] == burst["first_sample_ns"]
        assert burst["code_errors"] == 0
    assert bursts[1]["release_ns"] > bursts[0]["release_ns"] + model.BURST_SLEEP_NS


def test_burst_wake_follows_the_bias_recovery(tmp_path):
    start, tau_ns = 0.5, 10.0
    bursts = model.run_burst(ideal(bias_start_fraction=start, bias_tau_ns=tau_ns), tmp_path, bursts=2)
    # the last slot whose level is more than half an LSB short while the cells recover
    steps = overlapped(np.concatenate([[0], model.burst_codes()]))[1:]
    for burst in bursts:
        times = burst["first_sample_ns"] + np.arange(steps.size) * SAMPLE_PERIOD * 1e9
        short = (1 - start) * np.exp(-times / tau_ns) * np.abs(steps) * STEP_VOLTS > 0.5 * LSB_VOLTS
        assert burst["wake_ns"] == pytest.approx(times[np.nonzero(short)[0][-1]], abs=0.6)
        assert burst["wake_ns"] > burst["first_sample_ns"] + 5


def test_missing_key_fails(tmp_path):
    parameters = ideal()
    del parameters["edge_ps"]
    with pytest.raises(MeasurementError, match="edge_ps"):
        model.load_parameters(parameters)
    with pytest.raises(MeasurementError):
        model.run_tone(parameters, tmp_path)


@pytest.mark.parametrize("key, value", [
    ("cell_current_ua", [250.0] * 63),
    ("cell_current_ua", [250.0] * 63 + ["250"]),
    ("cell_current_ua", 250.0),
    ("phase_rise_ps", [0.0, 250.0, 500.0]),
    ("phase_fall_ps", [500.0, 750.0, float("nan"), 250.0]),
    ("edge_ps", "10"),
    ("termination_ohm", True),
])
def test_garbled_value_fails(tmp_path, key, value):
    with pytest.raises(MeasurementError, match=key):
        model.load_parameters(ideal(**{key: value}))
    with pytest.raises(MeasurementError):
        model.subdac_full_scale(ideal(**{key: value}), tmp_path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(IDEAL)[:-20])
    with pytest.raises(MeasurementError):
        model.load_parameters(path)
    with pytest.raises(MeasurementError):
        model.load_parameters(tmp_path / "missing.json")


def test_compile_failure_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (; endmodule\n")
    monkeypatch.setattr(model, "SOURCES", model.SOURCES + [broken])
    with pytest.raises(MeasurementError, match="iverilog"):
        model.run_tone(IDEAL, tmp_path)


def test_run_failure_fails(tmp_path):
    program = model.compile_bench("record_model_bench", tmp_path)
    # no +codes: the source stops the run
    with pytest.raises(MeasurementError, match="failed"):
        model.simulate(program, IDEAL, tmp_path, "no_codes", {"step_ps": 4.0, "stop_ns": 5.0}, 5e-9,
                       ["time", "vdiff"])


def test_short_run_fails(tmp_path):
    program = model.compile_bench("tone_model_bench", tmp_path)
    # the tone bench stops at 47 ns
    with pytest.raises(MeasurementError, match="stopped"):
        model.simulate(program, IDEAL, tmp_path, "short", {"step_ps": 4.0}, 60e-9, ["time", "vdiff"])


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.parameters"
    model.write_parameters(model.load_parameters(IDEAL), path)
    lines = path.read_text().splitlines()
    assert len(lines) == 1 + 64 + 2 + 4 + 4 + 9
    assert lines[0] == "vdd 1.2" and lines[1] == "cell_current_ua[0] 250.0"
    assert all(math.isfinite(float(line.split()[1])) for line in lines)
