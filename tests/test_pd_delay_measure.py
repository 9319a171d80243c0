import numpy as np
import pytest

from measure.pd_delay import assert_delay, longest_ignored
from measure.table import MeasurementError

VDD = 1.2
STEP = 5e-12


def ideal_delay(pd_pulses, delay, release, stop):
    """pd and an ideal assert-only delay: the output rises delay after pd if pd is still high then,
    and falls release after pd falls."""
    time = np.arange(0, stop, STEP)
    pd = np.zeros_like(time)
    out = np.zeros_like(time)
    for start, width in pd_pulses:
        pd[(time >= start) & (time < start + width)] = VDD
        if width > delay:
            out[(time >= start + delay) & (time < start + width + release)] = VDD
    return time, pd, out


def sweep(widths, delay=1.7e-9, release=0.3e-9):
    pulses = [(2e-9, 10e-9)] + [(20e-9 + k * 4.5e-9, width) for k, width in enumerate(widths)]
    return ideal_delay(pulses, delay, release, 20e-9 + len(widths) * 4.5e-9)


def test_known_delay_and_release():
    delay, release = assert_delay(*sweep([0.5e-9, 3e-9]), VDD)
    assert delay == pytest.approx(1.7e-9, abs=2 * STEP)
    assert release == pytest.approx(0.3e-9, abs=2 * STEP)


def test_delay_is_not_confused_with_release():
    delay, release = assert_delay(*sweep([0.5e-9, 3e-9], delay=0.6e-9, release=2e-9), VDD)
    assert delay < release


def test_longest_ignored_pulse_either_order_of_sizes():
    widths = 0.5e-9 + 0.05e-9 * np.arange(61)
    assert longest_ignored(*sweep(widths), VDD) == pytest.approx(1.7e-9, abs=2 * STEP)
    assert longest_ignored(*sweep(widths, delay=1.2e-9), VDD) == pytest.approx(1.2e-9, abs=2 * STEP)


def test_ignored_pulse_longer_than_a_passing_one_fails():
    time, pd, out = sweep([0.5e-9, 3e-9, 1e-9, 2.5e-9])
    out[(time > 24.5e-9) & (time < 29e-9)] = 0.0
    with pytest.raises(MeasurementError):
        longest_ignored(time, pd, out, VDD)


def test_sweep_short_of_the_delay_fails():
    with pytest.raises(MeasurementError):
        longest_ignored(*sweep([0.5e-9, 1e-9, 1.5e-9]), VDD)


def test_no_output_fails():
    time, pd, out = sweep([0.5e-9, 3e-9])
    with pytest.raises(MeasurementError):
        assert_delay(time, pd, np.zeros_like(out), VDD)


def test_missing_table_fails(tmp_path, monkeypatch):
    from measure import pd_delay_post

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(SystemExit):
        pd_delay_post.run_post(pd_delay_post.main, "pd_delay")


def test_garbled_table_fails(tmp_path, monkeypatch):
    from measure import pd_delay_post

    (tmp_path / "pd_delay.txt").write_text("time v(pd) v(delayed)\n0 0 0\n1e-9 garbled 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(SystemExit):
        pd_delay_post.run_post(pd_delay_post.main, "pd_delay")
