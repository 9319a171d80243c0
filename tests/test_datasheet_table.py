import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import datasheet_table  # noqa: E402

ROW = {"name": "phase_mismatch", "figure": "phases.spacing_error_ps", "max": 5, "samples": 20, "unit": "ps"}


def write_values(folder, lines):
    (folder / "spec").mkdir()
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return folder


def test_limits_read_as_written():
    assert datasheet_table.limit_text({"min": 360, "max": 440, "unit": "mV"}) == "360 to 440 mV"
    assert datasheet_table.limit_text({"max": 5, "unit": "ps"}) == "at most 5 ps"
    assert datasheet_table.limit_text({"min": 22, "unit": "dB"}) == "at least 22 dB"


@pytest.mark.parametrize("order", [(1.0, 4.0), (4.0, 1.0)])
def test_mismatch_cell_gives_least_mean_greatest_in_either_order(order):
    found = [(f"tt sample {index + 1}", value) for index, value in enumerate(order)]
    cells = datasheet_table.corner_cells(ROW, found)
    assert cells == ["1 / 2.5 / 4 (2 samples)", "", ""]


def test_corner_values_land_in_their_own_columns():
    row = {"name": "sndr", "figure": "tone.sndr_db", "min": 22}
    cells = datasheet_table.corner_cells(row, [("fast", 27.2), ("tt", 27.0), ("slow", 26.5)])
    assert cells == ["27", "26.5", "27.2"]


def test_a_value_past_either_limit_is_unmet():
    row = {"name": "full_scale", "figure": "static.dac_full_scale_mv", "min": 360, "max": 440}
    assert datasheet_table.met(row, [("tt", 400.0), ("slow", 441.0)]) == "unmet"
    assert datasheet_table.met(row, [("tt", 359.0), ("slow", 400.0)]) == "unmet"
    assert datasheet_table.met(row, [("tt", 360.0), ("slow", 440.0)]) == "met"
    assert datasheet_table.met(row, []) == "not measured"


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(SystemExit):
        datasheet_table.read_values(tmp_path)
    folder = write_values(tmp_path, ["sndr,tt,nan,dB,configured"])
    with pytest.raises(SystemExit):
        datasheet_table.read_values(folder)


def test_garbled_number_fails(tmp_path):
    folder = write_values(tmp_path, ["sndr,tt,27.x,dB,configured"])
    with pytest.raises(ValueError):
        datasheet_table.read_values(folder)


def test_table_goes_between_the_markers(tmp_path):
    folder = write_values(tmp_path, ["sndr,tt,27.04,dB,configured", "sndr,slow,26.5,dB,configured"])
    sheet = tmp_path / "sheet.md"
    sheet.write_text("head\n<!-- table start -->\nstale table\n<!-- table end -->\ntail\n")
    datasheet_table.main([str(folder), "run X", str(sheet)])
    text = sheet.read_text()
    assert text.startswith("head\n<!-- table start -->\nFigures from run X.")
    assert "stale table" not in text and text.endswith("<!-- table end -->\ntail\n")
    line = next(line for line in text.splitlines() if line.startswith("| SNDR in 0 to 1 GHz"))
    assert "| 27.04 | 26.5 |  | met |" in line


def test_sheet_without_markers_fails(tmp_path):
    folder = write_values(tmp_path, ["sndr,tt,27.04,dB,configured"])
    sheet = tmp_path / "sheet.md"
    sheet.write_text("no markers\n")
    with pytest.raises(SystemExit):
        datasheet_table.main([str(folder), "run X", str(sheet)])


def test_clock_out_pulse_names_the_co_simulated_logic(tmp_path):
    folder = write_values(tmp_path, ["clock_out_pulse,tt,481.1,ps,configured", "wake_glitch,tt,4.741,mV,configured"])
    text = datasheet_table.table(folder, "run X")
    pulse = next(line for line in text.splitlines() if line.startswith("| shortest high or low pulse of clk_out across"))
    glitch = next(line for line in text.splitlines() if line.startswith("| largest excursion of the output"))
    assert pulse.endswith("| met | logic co-simulated in Icarus (ideal output edges), clk_out unloaded |")
    assert glitch.endswith("| met | schematic, extracted array |")
