import pytest

from measure.table import MeasurementError
from measure.tone_bench import model_read, run_conditions

ROWS = "tests/cases/tone_rows.toml"
CROSSED = "tests/cases/tone_rows_crossed_model.toml"


def test_model_runs_at_each_named_corner():
    assert model_read(ROWS, "tt", 27, 1.2)
    assert model_read(ROWS, "slow", 0, 1.08)
    assert model_read(ROWS, "fast", 85, 1.32)


def test_crossed_row_reading_code_errors_runs_no_model():
    assert not model_read(ROWS, "slow", 85, 1.08)
    assert not model_read(ROWS, "tt", 27, 1.0)


def test_crossed_row_reading_the_model_runs_it_at_its_own_settings_only():
    assert model_read(CROSSED, "slow", 85, 1.0)
    assert model_read(CROSSED, "slow", 85, 1.08)
    assert not model_read(CROSSED, "slow", 85, 1.2)
    assert not model_read(CROSSED, "slow", 27, 1.08)


def test_unknown_corner_or_missing_configuration_fails():
    with pytest.raises(MeasurementError):
        model_read(ROWS, "hot", 85, 1.08)
    with pytest.raises(MeasurementError):
        model_read("tests/cases/no_such.toml", "tt", 27, 1.2)


def test_missing_or_garbled_corner_settings_fail(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert run_conditions() == ("slow", 85.0, 1.08)
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(MeasurementError):
        run_conditions()
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(MeasurementError):
        run_conditions()
