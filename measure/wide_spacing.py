"""Counts the places in a GDS where a metal line wider than a rule's width faces other metal of the same
layer closer than the rule's space over more than the rule's parallel run.

The kit's KLayout deck checks these rules as the separation between a layer and its own wide part,
which passes two wide lines that face each other, whether apart or joined into one polygon. Here the
layer's edges are checked against the wide part's edges, so a gap between two wide lines, or a notch
within one, counts as well. Rule values come from the kit's own rule file."""

import json
import os
import sys
from pathlib import Path

import klayout.db as db

from .source_network import GDS_LAYERS, check_extracted, read_gds as read_network, read_top
from .table import MeasurementError, run_command

RULE_FILE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
# the rule file's key for each rule, which also names its width (_w) and parallel run (_cr)
RULES = {
    "Metal1": ["M1_e", "M1_f"],
    "Metal2": ["Mn_e", "Mn_f"],
    "Metal3": ["Mn_e", "Mn_f"],
    "Metal4": ["Mn_e", "Mn_f"],
    "Metal5": ["Mn_e", "Mn_f"],
    "TopMetal2": ["TM2_bR"],
}
# TM2.bR leaves out inductors; a layout that has one is refused rather than judged
INDUCTOR = (27, 0)


def rule_values(path=None):
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise MeasurementError("PDK_ROOT is not set")
        path = Path(root) / RULE_FILE
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError) as error:
        raise MeasurementError(f"{path}: no drc_rules ({error})") from None
    values = {}
    for key in sorted({key for keys in RULES.values() for key in keys}):
        try:
            values[key] = tuple(float(rules[name]) for name in (key, f"{key}_w", f"{key}_cr"))
        except (KeyError, TypeError, ValueError):
            raise MeasurementError(f"{path}: {key} lacks its space, width or run") from None
    return values


def read_layers(path):
    layout, top, found = read_top(path)

    def region(pair):
        index = found.get(pair)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    if not region(INDUCTOR).is_empty():
        raise MeasurementError(f"{path} holds an inductor, which TM2.bR leaves out and this check does not")
    layers = {name: region(GDS_LAYERS[name]) for name in RULES}
    if layers["Metal1"].is_empty():
        raise MeasurementError(f"{path} has no Metal1")
    return layers, layout.dbu


def violations(metal, space, width, run, dbu):
    """Merged marker regions where metal faces a part wider than `width` closer than `space` over more
    than `run`, all in um."""
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    pairs = metal.edges().separation_check(wide.edges(), round(space / dbu), False, db.Metrics.Euclidian,
                                           None, round((run + 0.001) / dbu), None)
    return pairs.polygons().merged()


def measure(folder, gds="build/layout/cell_array.gds", netlist=None, rule_file=None):
    values = rule_values(rule_file)
    layers, dbu = read_layers(gds)
    if netlist is not None:
        check_extracted(gds, len(read_network(gds)[0].cells), netlist)
    figures = {}
    lines = []
    for layer, keys in RULES.items():
        for key in keys:
            space, width, run = values[key]
            markers = violations(layers[layer], space, width, run, dbu)
            figures[f"{layer.lower()}_{key.split('_', 1)[1].lower()}"] = markers.count()
            for marker in markers.each():
                centre = marker.bbox().center()
                lines.append(f"{layer} {key}: space under {space} um beside a line wider than {width} um "
                             f"at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f})")
    figures["violations"] = sum(figures.values())
    (Path(folder) / "wide_spacing.txt").write_text("".join(line + "\n" for line in lines))
    return figures


def main(arguments):
    if len(arguments) > 2:
        print("usage: python3 -m measure.wide_spacing [GDS [EXTRACTED_NETLIST]]", file=sys.stderr)
        return 2
    return run_command(lambda folder: measure(folder, *arguments), "wide_spacing")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
