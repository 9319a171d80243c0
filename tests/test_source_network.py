import klayout.db as db
import pytest

from measure.source_network import Geometry, lifts, measure, netlist_cells
from measure.table import MeasurementError

# Metal1 0.6 um wide at 135 mohm/sq
RAIL_OHM_PER_UM = 0.135 / 0.6
CELL = 0.25e-3


def rail(cells, pins=((0, 0, 1, 0.6),), pin_layers=("Metal1",), extra=None):
    rects = {"Metal1": [(0, 0, 101, 0.6)]}
    cuts = {}
    if extra:
        rects.update(extra[0])
        cuts.update(extra[1])
    return Geometry(rects, cuts, pins, cells), list(pin_layers)


def test_rail_with_two_sinks(tmp_path):
    # ground up to x = 1, sinks at 50 and 100: the first segment carries both cells, the second one
    near = 2 * CELL * 49 * RAIL_OHM_PER_UM
    far = near + CELL * 50 * RAIL_OHM_PER_UM
    for order in ([[(50, 0.3)], [(100, 0.3)]], [[(100, 0.3)], [(50, 0.3)]]):
        cells, _ = lifts(*rail(order), tmp_path)
        assert sorted(cells) == pytest.approx([near, far], rel=1e-4)
    assert far - near == pytest.approx(2.8125e-3)


def test_pin_through_a_via(tmp_path):
    # one Via1 cut of 20 ohm between the rail's end and a Metal2 pad carries both cells
    pad = ({"Metal2": [(0, 0, 1, 0.6)]}, {"Via1": [(0.5, 0.3)]})
    cells, _ = lifts(*rail([[(50, 0.3)], [(100, 0.3)]], pin_layers=("Metal2",), extra=pad), tmp_path)
    via = 2 * CELL * 20.0
    near = via + 2 * CELL * 49.5 * RAIL_OHM_PER_UM
    assert sorted(cells) == pytest.approx([near, near + CELL * 50 * RAIL_OHM_PER_UM], rel=1e-4)


def test_a_sink_off_the_network_fails(tmp_path):
    with pytest.raises(MeasurementError, match="nothing of vss"):
        lifts(*rail([[(50, 0.3)], [(50, 5.0)]]), tmp_path)


def write_gds(path, layers=("Activ", "GatPoly", "Cont", "Metal1"), pin=True, cells=(50, 100)):
    """A Metal1 rail with a vss pin at its left end and a transistor sourcing into it at each x in `cells`."""
    numbers = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8}
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rail")

    def box(name, *corners, datatype=0):
        if name in layers:
            top.shapes(layout.layer(numbers[name], datatype)).insert(db.DBox(*corners))

    box("Metal1", 0, 0, 101, 0.6)
    for x in cells:
        box("Activ", x - 0.3, 0.1, x + 0.3, 2.0)
        box("GatPoly", x - 0.6, 0.8, x + 2.5, 0.93)
        box("GatPoly", x + 2.0, 0.7, x + 2.5, 1.1)
        box("Cont", x - 0.08, 0.22, x + 0.08, 0.38)
        box("Cont", x - 0.08, 1.42, x + 0.08, 1.58)
        box("Metal1", x - 0.2, 1.3, x + 0.2, 1.7)
        box("Cont", x + 2.17, 0.82, x + 2.33, 0.98)
        box("Metal1", x + 2.0, 0.75, x + 2.5, 1.05)
    if pin and "Metal1" in layers:
        box("Metal1", 0, 0, 1, 0.6, datatype=2)
        top.shapes(layout.layer(8, 25)).insert(db.DText("vss", db.DTrans(db.DVector(0.5, 0.3))))
    layout.write(str(path))
    return path


def test_drawn_rail_gives_the_hand_answer(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    figures = measure(tmp_path, write_gds(tmp_path / "rail.gds"), netlist)
    near = 2 * CELL * 49 * RAIL_OHM_PER_UM
    assert figures["cells"] == 2
    assert figures["source_spread_mv"] == pytest.approx(1e3 * CELL * 50 * RAIL_OHM_PER_UM, rel=1e-4)
    assert figures["source_lift_mv"] == pytest.approx(1e3 * (near + CELL * 50 * RAIL_OHM_PER_UM), rel=1e-4)


def test_missing_layer_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no Metal1"):
        measure(tmp_path, write_gds(tmp_path / "rail.gds", layers=("Activ", "GatPoly", "Cont")))


def test_empty_layout_fails(tmp_path):
    with pytest.raises(MeasurementError):
        measure(tmp_path, write_gds(tmp_path / "empty.gds", layers=()))


def test_missing_pin_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no vss pin"):
        measure(tmp_path, write_gds(tmp_path / "rail.gds", pin=False))


def test_one_cell_fails(tmp_path):
    with pytest.raises(MeasurementError, match="1 current cell"):
        measure(tmp_path, write_gds(tmp_path / "rail.gds", cells=(50,)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        measure(tmp_path, tmp_path / "none.gds")


NETLIST = """* two cells, a reference finger, a switch and a dummy
.subckt array outp vbias vss g0
X0 vss vbias cell0_common vss sg13_lv_nmos w=6u l=0.72u
X1 cell0_common vbias vss vss sg13_lv_nmos w=6u
+ l=0.72u
X2 vss vbias cell1_common vss sg13_lv_nmos w=6u l=0.72u
X3 vbias vbias vss vss sg13_lv_nmos w=6u l=0.72u
X4 outp g0 cell0_common vss sg13_lv_nmos w=4u l=0.13u
X5 vss vss vss vss sg13_lv_nmos w=6u l=0.72u
.ends
"""


def test_netlist_cells_counts_sources_once(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    assert netlist_cells(path) == 2


def test_netlist_that_disagrees_with_the_layout_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("cell1_common", "cell0_common"))
    with pytest.raises(MeasurementError, match="not the one extracted"):
        measure(tmp_path, write_gds(tmp_path / "rail.gds", cells=(50, 100)), path)


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("X2 vss vbias cell1_common vss", "X2 vss vbias"))
    with pytest.raises(MeasurementError, match="unparsed"):
        netlist_cells(path)
    path.write_text("* nothing\n")
    with pytest.raises(MeasurementError, match="no NMOS"):
        netlist_cells(path)
