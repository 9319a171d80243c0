import numpy as np
import pytest

from measure.record import LSB_VOLTS, SAMPLE_PERIOD
from measure.stopped_clock import (input_stopped, level_at, power_down_entry, stopped_clock_current,
                                   wake_after_last_release)
from measure.table import MeasurementError

VDD = 1.2
STEP = 5e-12
STOP = 51e-9
ENTER, RELEASE = 10.5e-9, 27e-9


def square(time, start, stop):
    return np.where((time >= start) & (time < stop), VDD, 0.0)


def pd_wave(time, pulses):
    return sum(square(time, start, stop) for start, stop in pulses)


def test_entry_is_the_last_rise_after_a_short_pulse():
    time = np.arange(0, STOP, STEP)
    pd = pd_wave(time, [(0, 1e-9), (9e-9, 10e-9), (ENTER, RELEASE)])
    enter, release = power_down_entry(time, pd, VDD)
    assert enter == pytest.approx(ENTER, abs=2 * STEP)
    assert release == pytest.approx(RELEASE, abs=2 * STEP)


def test_entry_without_release_fails():
    time = np.arange(0, STOP, STEP)
    with pytest.raises(MeasurementError):
        power_down_entry(time, pd_wave(time, [(ENTER, STOP + 1e-9)]), VDD)


def test_level_high_low_and_between():
    time = np.array([0.0, 1e-9, 2e-9])
    assert level_at(time, np.array([0.0, VDD, VDD]), 1.5e-9, VDD)
    assert not level_at(time, np.array([VDD, 0.0, 0.0]), 1.5e-9, VDD)
    with pytest.raises(MeasurementError):
        level_at(time, np.array([0.0, VDD / 2, VDD / 2]), 1.5e-9, VDD)


def test_current_window_after_entry():
    time = np.arange(0, STOP, STEP)
    # 30 mA until 5 ns after entry, then 12 uA: the window must see 12 uA, not a mixture
    current = np.where(time < ENTER + 4.9e-9, 30e-3, 12e-6)
    assert stopped_clock_current(time, current, ENTER) == pytest.approx(12e-6, rel=1e-3)
    later = np.where(time < ENTER + 10e-9, 30e-3, 12e-6)
    assert stopped_clock_current(time, later, ENTER) > 10e-3


def test_current_window_past_the_run_fails():
    time = np.arange(0, 20e-9, STEP)
    with pytest.raises(MeasurementError):
        stopped_clock_current(time, np.zeros_like(time), ENTER)


def test_input_stopped_or_running():
    time = np.arange(0, STOP, STEP)
    running = 0.4 * np.sign(np.sin(2 * np.pi * 2e9 * time + 0.1))
    held = np.where((time > 9.1e-9) & (time < 26.25e-9), 0.4, running)
    assert input_stopped(time, held, ENTER)
    assert not input_stopped(time, running, ENTER)


def phase_edges(start, stop):
    return [np.arange(start + slot * SAMPLE_PERIOD, stop, 4 * SAMPLE_PERIOD) for slot in range(4)]


@pytest.mark.parametrize("sign", [1, -1])
def test_known_wake_either_sign(sign):
    time = np.arange(0, STOP, STEP)
    tau, tail, final = 3e-9, 0.1, -0.2
    value = np.where(time > RELEASE, final + sign * tail * np.exp(-(time - RELEASE) / tau), 0.0)
    wake, settled = wake_after_last_release(time, value, RELEASE, phase_edges(RELEASE + 0.5e-9, STOP))
    assert settled == pytest.approx(final, abs=1e-4)
    assert wake == pytest.approx(tau * np.log(tail / (0.5 * LSB_VOLTS)), abs=0.3e-9)


def test_wake_that_never_settles_fails():
    time = np.arange(0, STOP, STEP)
    value = np.where(time > RELEASE, -0.2 + 0.1 * np.sin(2 * np.pi * 1e8 * time), 0.0)
    with pytest.raises(MeasurementError):
        wake_after_last_release(time, value, RELEASE, phase_edges(RELEASE + 0.5e-9, STOP))


def test_missing_table_fails(tmp_path, monkeypatch):
    from measure import stopped_clock_post

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(SystemExit):
        stopped_clock_post.run_post(lambda: stopped_clock_post.main(True), "stopped_clock_high")


def test_garbled_table_fails(tmp_path, monkeypatch):
    from measure import stopped_clock_post

    (tmp_path / "stopped_clock.txt").write_text(
        "time vdiff pd clock_out clock_in ck0 ck1 ck2 ck3 analog_pd isupply\n0 0 0 0 0 0 0 0 0 0 0\n1e-9 0 0 nan 0 0 0 0 0 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(SystemExit):
        stopped_clock_post.run_post(lambda: stopped_clock_post.main(False), "stopped_clock_low")


def write_run(folder, ck0_at_entry):
    """A whole run: phases running except while the input is held, ck0 held at ck0_at_entry until 1.5 ns
    after pd, an output that wakes with a 2 ns tail, and clk_out as ck0."""
    time = np.arange(0, STOP, STEP)
    held = (time > 9.1e-9) & (time < 26.25e-9)
    running = ~held & (time > 2e-9)
    clocks = []
    for slot in range(4):
        phase = ((time - 2e-9 - slot * SAMPLE_PERIOD) % (4 * SAMPLE_PERIOD)) < 2 * SAMPLE_PERIOD
        wave = np.where(running & phase, VDD, 0.0)
        clocks.append(wave)
    clocks[0][held & (time < ENTER + 1.5e-9)] = VDD if ck0_at_entry else 0.0
    clock_in = np.where(held, 0.4, 0.4 * np.sign(np.sin(2 * np.pi * 2e9 * time + 0.1)))
    pd = pd_wave(time, [(0, 1e-9), (ENTER, RELEASE)])
    vdiff = np.where(time > RELEASE, -0.2 + 0.1 * np.exp(-(time - RELEASE) / 2e-9), -0.2)
    isupply = np.where(held & (time > ENTER + 2e-9), 12e-6, 30e-3)
    stop = ENTER + (1.8e-9 if ck0_at_entry else 0.3e-9)
    analog_pd = np.where((time > stop) & (time < RELEASE), VDD, 0.0)
    columns = [time, vdiff, pd, clocks[0], clock_in, *clocks, analog_pd, isupply]
    header = "time vdiff pd clock_out clock_in ck0 ck1 ck2 ck3 analog_pd isupply"
    np.savetxt(folder / "stopped_clock.txt", np.column_stack(columns), header=header, comments="")


@pytest.mark.parametrize("ck0_high", [True, False])
def test_whole_run_and_the_wrong_ck0_level(tmp_path, monkeypatch, capsys, ck0_high):
    from measure import stopped_clock_post

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_run(tmp_path, ck0_high)
    stopped_clock_post.main(ck0_high)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["supply_current_ua"]) == pytest.approx(12, rel=1e-3)
    assert float(printed["wake_ns"]) == pytest.approx(2 * np.log(0.1 / 0.0125), abs=0.3)
    assert float(printed["analog_stop_ns"]) == pytest.approx(1.8 if ck0_high else 0.3, abs=0.01)
    with pytest.raises(MeasurementError):
        stopped_clock_post.main(not ck0_high)


def test_analog_left_on_fails(tmp_path, monkeypatch):
    from measure import stopped_clock_post

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_run(tmp_path, True)
    path = tmp_path / "stopped_clock.txt"
    header, *rows = path.read_text().splitlines()
    column = header.split().index("analog_pd")
    table = np.loadtxt(rows)
    table[:, column] = 0.0
    np.savetxt(path, table, header=header, comments="")
    with pytest.raises(MeasurementError):
        stopped_clock_post.main(True)
