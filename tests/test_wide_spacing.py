import json

import klayout.db as db
import pytest

from measure.table import MeasurementError
from measure.wide_spacing import measure, rule_values
from test_source_network import NETLIST, write_gds as write_rail

NUMBERS = {"Metal1": (8, 0), "Metal2": (10, 0), "TopMetal2": (134, 0), "Inductor": (27, 0)}


def write_gds(path, boxes, tops=1):
    """boxes: (layer, x0, y0, x1, y1) in um; a Metal1 square far off keeps every layout valid."""
    layout = db.Layout()
    layout.dbu = 0.001
    for index in range(tops):
        cell = layout.create_cell(f"top{index}")
        for layer, *corners in list(boxes) + [("Metal1", -100, -100, -99, -99)]:
            cell.shapes(layout.layer(*NUMBERS[layer])).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def figures(tmp_path, boxes, rule_file=None):
    return measure(tmp_path, write_gds(tmp_path / "case.gds", boxes), rule_file=rule_file)


def lines(layer, width, gap, length=200, count=2, shift=0):
    """`count` horizontal lines `width` tall, `gap` apart, each shifted `shift` right of the one below."""
    pitch = width + gap
    return [(layer, index * shift, index * pitch, index * shift + length, index * pitch + width)
            for index in range(count)]


def test_two_wide_lines_too_close(tmp_path):
    result = figures(tmp_path, lines("TopMetal2", 9, 4))
    assert result["topmetal2_br"] == 1
    assert result["violations"] == 1
    assert (tmp_path / "wide_spacing.txt").read_text().strip().endswith("at (100.000, 11.000)")


def test_lines_joined_into_one_polygon(tmp_path):
    # three straps joined at both ends by 4 um risers, as one merged polygon
    boxes = lines("TopMetal2", 9, 4, count=3) + [("TopMetal2", 0, 0, 4, 35), ("TopMetal2", 196, 0, 200, 35)]
    assert figures(tmp_path, boxes)["topmetal2_br"] == 2


@pytest.mark.parametrize("gap, found", [(5.0, 0), (4.9, 1), (2.5, 1)])
def test_space(tmp_path, gap, found):
    assert figures(tmp_path, lines("TopMetal2", 9, gap))["topmetal2_br"] == found


@pytest.mark.parametrize("width, found", [(5.0, 0), (5.2, 1), (10.5, 1)])
def test_width(tmp_path, width, found):
    assert figures(tmp_path, lines("TopMetal2", width, 4))["topmetal2_br"] == found


@pytest.mark.parametrize("shift, found", [(150, 0), (148, 1)])
def test_parallel_run(tmp_path, shift, found):
    # 200 um lines overlapping by 200 - shift
    assert figures(tmp_path, lines("TopMetal2", 9, 4, shift=shift))["topmetal2_br"] == found


def test_wide_beside_narrow_in_both_orders(tmp_path):
    wide_below = [("TopMetal2", 0, 0, 200, 9), ("TopMetal2", 0, 13, 200, 16)]
    wide_above = [("TopMetal2", 0, 0, 200, 3), ("TopMetal2", 0, 7, 200, 16)]
    assert figures(tmp_path, wide_below)["topmetal2_br"] == 1
    assert figures(tmp_path, wide_above)["topmetal2_br"] == 1
    assert figures(tmp_path, [("TopMetal2", 0, 0, 200, 3), ("TopMetal2", 0, 7, 200, 10)])["topmetal2_br"] == 0


def test_metal1_wide_line_space(tmp_path):
    assert figures(tmp_path, lines("Metal1", 0.4, 0.2, length=2))["metal1_e"] == 1
    assert figures(tmp_path, lines("Metal1", 0.4, 0.22, length=2))["metal1_e"] == 0
    assert figures(tmp_path, lines("Metal1", 0.3, 0.2, length=2))["metal1_e"] == 0
    result = figures(tmp_path, lines("Metal2", 0.5, 0.2, length=2) + lines("TopMetal2", 9, 4))
    assert (result["metal2_e"], result["topmetal2_br"], result["violations"]) == (1, 1, 2)


def test_kit_values():
    assert rule_values()["TM2_bR"] == (5.0, 5.0, 50.0)
    assert rule_values()["M1_e"] == (0.22, 0.3, 1.0)


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        measure(tmp_path, tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    with pytest.raises(MeasurementError):
        measure(tmp_path, garbled)
    with pytest.raises(MeasurementError, match="2 top cells"):
        measure(tmp_path, write_gds(tmp_path / "two.gds", [], tops=2))
    with pytest.raises(MeasurementError, match="inductor"):
        figures(tmp_path, [("Inductor", 0, 0, 10, 10)])
    short = tmp_path / "rules.json"
    short.write_text(json.dumps({"drc_rules": {"M1_e": 0.22, "M1_e_w": 0.3}}))
    with pytest.raises(MeasurementError, match="M1_e lacks"):
        figures(tmp_path, [], short)
    with pytest.raises(MeasurementError, match="missing"):
        figures(tmp_path, [], tmp_path / "no_rules.json")


def test_no_metal1_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("top").shapes(layout.layer(134, 0)).insert(db.DBox(0, 0, 10, 10))
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(MeasurementError, match="no Metal1"):
        measure(tmp_path, tmp_path / "bare.gds")


def test_netlist_of_another_layout_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    assert measure(tmp_path, write_rail(tmp_path / "two.gds", cells=(50, 100)), netlist)["violations"] == 0
    with pytest.raises(MeasurementError, match="not the one extracted"):
        measure(tmp_path, write_rail(tmp_path / "three.gds", cells=(30, 60, 100)), netlist)
