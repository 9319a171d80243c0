"""Reads the drawn array's vss net from its GDS as a resistor network and solves it in ngspice for each
cell's source lift above the vss pins."""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

from .table import MeasurementError, run_command

# Sheet resistances in ohm/sq and via resistances in ohm a cut, from the kit's Magic extraction deck
# (libs.tech/magic/ihp-sg13g2-extract.tech, the resist and contact lines of the variants hrhc and hrlc).
# These are the deck's high-resistance set; its default set (110, 88, 18 and 11 mohm/sq, 9 ohm a
# via) is lower by about a fifth, so the set used here also covers the metals' rise with temperature.
SHEET = {
    "Metal1": 0.135,
    "Metal2": 0.103,
    "Metal3": 0.103,
    "Metal4": 0.103,
    "Metal5": 0.103,
    "TopMetal1": 0.021,
    "TopMetal2": 0.015,
}
VIAS = {
    "Via1": ("Metal1", "Metal2", 20.0),
    "Via2": ("Metal2", "Metal3", 20.0),
    "Via3": ("Metal3", "Metal4", 20.0),
    "Via4": ("Metal4", "Metal5", 20.0),
    "TopVia1": ("Metal5", "TopMetal1", 4.0),
    "TopVia2": ("TopMetal1", "TopMetal2", 2.2),
}
GDS_LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Via3": (49, 0),
    "Via4": (66, 0),
    "TopVia1": (125, 0),
    "TopVia2": (133, 0),
}
# layers without which no source reaches a pin
REQUIRED = ("Activ", "GatPoly", "Cont", "Metal1")
PIN_PURPOSES = (2, 25)
GROUND = "vss"
CELL_CURRENT = 0.25e-3
REFERENCE_CURRENT = 100e-6
TIMEOUT_SECONDS = 120


class Geometry:
    """The vss net in microns: rectangles per metal, via cuts, pin boxes, and the source contacts of
    each cell and of the reference diode."""

    def __init__(self, rects, cuts, pins, cells, reference=()):
        self.rects = {layer: np.asarray(boxes, dtype=float).reshape(-1, 4) for layer, boxes in rects.items()}
        self.cuts = {layer: np.asarray(points, dtype=float).reshape(-1, 2) for layer, points in cuts.items()}
        self.pins = list(pins)
        self.cells = [np.asarray(points, dtype=float).reshape(-1, 2) for points in cells]
        self.reference = np.asarray(reference, dtype=float).reshape(-1, 2)


def read_top(path):
    """The layout, its one top cell and its layer indexes by (layer, datatype)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise MeasurementError(f"{path} has {len(tops)} top cells")
    found = {(info.layer, info.datatype): index for index, info in
             ((index, layout.get_info(index)) for index in layout.layer_indexes())}
    return layout, tops[0], found


def read_gds(path):
    layout, top, found = read_top(path)
    top.flatten(True)
    for name in REQUIRED:
        index = found.get(GDS_LAYERS[name])
        if index is None or top.shapes(index).is_empty():
            raise MeasurementError(f"{path} has no {name}")
    to_um = layout.dbu

    netlister = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {name: netlister.make_polygon_layer(layout.layer(*pair), name) for name, pair in GDS_LAYERS.items()}
    gate = regions["Activ"] & regions["GatPoly"]
    diffusion = regions["Activ"] - regions["GatPoly"]
    netlister.register(gate, "gate")
    netlister.register(diffusion, "diffusion")
    netlister.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"),
                              {"SD": diffusion, "G": gate, "P": regions["GatPoly"]})
    stack = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
             "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
    for region in [diffusion, regions["GatPoly"], regions["Cont"]] + [regions[name] for name in stack]:
        netlister.connect(region)
    netlister.connect(diffusion, regions["Cont"])
    netlister.connect(regions["GatPoly"], regions["Cont"])
    netlister.connect(regions["Cont"], regions["Metal1"])
    for lower, upper in zip(stack, stack[1:]):
        netlister.connect(regions[lower], regions[upper])
    netlister.extract_netlist()

    pins = pin_boxes(layout, top, found)
    if not pins:
        raise MeasurementError(f"{path} has no {GROUND} pin on metal")
    ground = None
    for layer, box in pins:
        centre = db.Point(round((box[0] + box[2]) / 2 / to_um), round((box[1] + box[3]) / 2 / to_um))
        net = netlister.probe_net(regions[layer], centre)
        if net is None:
            raise MeasurementError(f"the {GROUND} pin at {box} lies on no {layer}")
        if ground is not None and net.cluster_id != ground.cluster_id:
            raise MeasurementError(f"the {GROUND} pins lie on separate nets")
        ground = net

    def boxes(region):
        pieces = list(region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each())
        for polygon in pieces:
            if not polygon.is_box():
                raise MeasurementError(f"the {GROUND} net has a shape that is not a rectangle near {polygon.bbox()}")
        return [(box.left * to_um, box.bottom * to_um, box.right * to_um, box.top * to_um)
                for box in (polygon.bbox() for polygon in pieces)]

    def centres(region):
        return [((box.left + box.right) / 2 * to_um, (box.bottom + box.top) / 2 * to_um)
                for box in (polygon.bbox() for polygon in region.each())]

    rects = {name: boxes(netlister.shapes_of_net(ground, regions[name], True)) for name in SHEET}
    cuts = {name: centres(netlister.shapes_of_net(ground, regions[name], True)) for name in VIAS}
    contacts = netlister.shapes_of_net(ground, regions["Cont"], True)

    # a cell's source device has a gate off vss and its other side on a net of its own
    circuit = netlister.netlist().circuit_by_name(top.name)
    cells = {}
    reference = []
    for device in circuit.each_device():
        nets = {name: device.net_for_terminal(name) for name in ("S", "G", "D")}
        sides = [nets["S"], nets["D"]]
        on_ground = [net is not None and net.cluster_id == ground.cluster_id for net in sides]
        if on_ground.count(True) != 1 or nets["G"] is None or nets["G"].cluster_id == ground.cluster_id:
            continue
        source = sides[on_ground.index(True)]
        other = sides[on_ground.index(False)]
        if other is None:
            continue
        terminal = next(ref for ref in source.each_terminal()
                        if ref.device().id() == device.id() and ref.terminal_def().name == ("S", "D")[on_ground.index(True)])
        shapes = db.Region()
        for region in netlister.shapes_of_terminal(terminal).values():
            shapes += region
        points = centres(contacts.interacting(shapes))
        if not points:
            raise MeasurementError(f"a source device at {device.trans} has no contact on {GROUND}")
        if other.cluster_id == nets["G"].cluster_id:
            reference += points
        else:
            cells.setdefault(other.cluster_id, set()).update(points)
    if not cells:
        raise MeasurementError(f"{path} has no current cell with its source on {GROUND}")
    return Geometry(rects, cuts, [box for _, box in pins], [sorted(points) for points in cells.values()],
                    sorted(set(reference))), [layer for layer, _ in pins]


def pin_boxes(layout, top, found):
    """(metal, box) of every pin shape that carries a vss label."""
    to_um = layout.dbu
    pins = []
    for metal in SHEET:
        number = GDS_LAYERS[metal][0]
        labels = []
        shapes = []
        for purpose in PIN_PURPOSES:
            index = found.get((number, purpose))
            if index is None:
                continue
            for shape in top.shapes(index).each():
                if shape.is_text() and shape.text_string.lower() == GROUND:
                    labels.append(db.Point(shape.text_pos.x, shape.text_pos.y))
                elif shape.is_box() or shape.is_polygon():
                    shapes.append(shape.bbox())
        for box in shapes:
            if any(box.contains(point) for point in labels):
                pins.append((metal, (box.left * to_um, box.bottom * to_um, box.right * to_um, box.top * to_um)))
    return pins


class Network:
    """Each rectangle is a line along its longer side, with a node wherever something joins it."""

    def __init__(self, geometry, pin_layers):
        self.geometry = geometry
        self.positions = {}
        self.parent = {}
        self.resistors = []
        self.layers = [layer for layer in SHEET if len(geometry.rects.get(layer, ()))]
        self.horizontal = {layer: (geometry.rects[layer][:, 2] - geometry.rects[layer][:, 0])
                           >= (geometry.rects[layer][:, 3] - geometry.rects[layer][:, 1]) for layer in self.layers}
        if len(pin_layers) != len(geometry.pins):
            raise MeasurementError("each pin needs its metal")
        self.pin_layers = pin_layers

    def at(self, layer, point, required=True):
        """The node of the rectangle of `layer` under `point`."""
        boxes = self.geometry.rects.get(layer, np.empty((0, 4)))
        x, y = point
        inside = np.nonzero((boxes[:, 0] <= x) & (x <= boxes[:, 2]) & (boxes[:, 1] <= y) & (y <= boxes[:, 3]))[0]
        if not len(inside):
            if required:
                raise MeasurementError(f"nothing of {GROUND} on {layer} at ({x:.3f}, {y:.3f})")
            return None
        return self.node(layer, int(inside[0]), point)

    def node(self, layer, index, point):
        box = self.geometry.rects[layer][index]
        along = point[0] if self.horizontal[layer][index] else point[1]
        low, high = (box[0], box[2]) if self.horizontal[layer][index] else (box[1], box[3])
        along = round(min(max(along, low), high), 4)
        self.positions.setdefault((layer, index), set()).add(along)
        key = (layer, index, along)
        self.parent.setdefault(key, key)
        return key

    def find(self, key):
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[second] = first

    def build(self):
        geometry = self.geometry
        # abutting rectangles of one metal share a node at the middle of their common edge
        for layer in self.layers:
            boxes = geometry.rects[layer]
            for i in range(len(boxes)):
                x0 = np.maximum(boxes[i, 0], boxes[i + 1:, 0])
                x1 = np.minimum(boxes[i, 2], boxes[i + 1:, 2])
                y0 = np.maximum(boxes[i, 1], boxes[i + 1:, 1])
                y1 = np.minimum(boxes[i, 3], boxes[i + 1:, 3])
                touching = (x0 <= x1) & (y0 <= y1) & ((x1 - x0) + (y1 - y0) > 0)
                for j in np.nonzero(touching)[0]:
                    middle = ((x0[j] + x1[j]) / 2, (y0[j] + y1[j]) / 2)
                    self.join(self.node(layer, i, middle), self.node(layer, i + 1 + j, middle))
        # via cuts in parallel between the same two nodes make one resistor
        vias = {}
        for via, (lower, upper, ohms) in VIAS.items():
            for point in geometry.cuts.get(via, ()):
                pair = (self.at(lower, point), self.at(upper, point))
                vias.setdefault(pair, [0, ohms])[0] += 1
        # ground every node within a pin's box
        grounds = []
        for layer, box in zip(self.pin_layers, geometry.pins):
            boxes = geometry.rects.get(layer, np.empty((0, 4)))
            over = np.nonzero((boxes[:, 0] < box[2]) & (box[0] < boxes[:, 2])
                              & (boxes[:, 1] < box[3]) & (box[1] < boxes[:, 3]))[0]
            for index in over:
                low = (max(box[0], boxes[index, 0]), max(box[1], boxes[index, 1]))
                high = (min(box[2], boxes[index, 2]), min(box[3], boxes[index, 3]))
                grounds.append((layer, index, self.node(layer, int(index), low)[2], self.node(layer, int(index), high)[2]))
        sinks = [[self.at("Metal1", point) for point in cell] for cell in geometry.cells]
        reference = [self.at("Metal1", point) for point in geometry.reference]

        for (layer, index), places in self.positions.items():
            box = geometry.rects[layer][index]
            across = (box[3] - box[1]) if self.horizontal[layer][index] else (box[2] - box[0])
            places = sorted(places)
            for low, high in zip(places, places[1:]):
                self.resistors.append(((layer, index, low), (layer, index, high), SHEET[layer] * (high - low) / across))
        for (lower, upper), (count, ohms) in vias.items():
            self.resistors.append((lower, upper, ohms / count))
        self.parent.setdefault(("ground",), ("ground",))
        for layer, index, low, high in grounds:
            for place in self.positions[(layer, index)]:
                if low <= place <= high:
                    self.join(("ground",), (layer, index, place))
        if not grounds:
            raise MeasurementError(f"no {GROUND} pin lies on the network")
        return sinks, reference

    def deck(self, sinks, reference):
        names = {}

        def name(key):
            root = self.find(key)
            if root == self.find(("ground",)):
                return "0"
            return names.setdefault(root, f"n{len(names) + 1}")

        lines = [f"* {GROUND} network of the drawn array, written by measure/source_network.py"]
        for number, (first, second, ohms) in enumerate(self.resistors, 1):
            a, b = name(first), name(second)
            if a != b:
                lines.append(f"R{number} {a} {b} {ohms:.6g}")
        loads = [(cell, CELL_CURRENT) for cell in sinks]
        if reference:
            loads.append((reference, REFERENCE_CURRENT))
        for group, (nodes, current) in enumerate(loads, 1):
            for number, node in enumerate(nodes, 1):
                lines.append(f"I{group}_{number} 0 {name(node)} {current / len(nodes):.6g}")
        probes = sorted({name(node) for nodes, _ in loads for node in nodes} - {"0"})
        lines += [".control", "set num_threads=1", "op"]
        lines += [f"print {' '.join(f'v({probe})' for probe in probes[start:start + 50])}"
                  for start in range(0, len(probes), 50)]
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n", name


def solve(text, folder):
    """Node voltages of an ngspice operating point."""
    deck = folder / "source_network.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasurementError(f"ngspice did not finish: {error}") from None
    log = result.stdout + result.stderr
    (folder / "source_network.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error|singular|no convergence", log, re.I | re.M):
        raise MeasurementError(f"ngspice failed on {deck}:\n{log[-2000:]}")
    voltages = {}
    for match in re.finditer(r"^v\((\w+)\)\s*=\s*(\S+)\s*$", log, re.M):
        if match[1] in voltages:
            raise MeasurementError(f"v({match[1]}) is printed twice")
        voltages[match[1]] = float(match[2])
    return voltages


def lifts(geometry, pin_layers, folder):
    """Each cell's mean source voltage above the pins, and the reference's, in volts."""
    network = Network(geometry, pin_layers)
    sinks, reference = network.build()
    text, name = network.deck(sinks, reference)
    voltages = solve(text, folder)

    def mean(nodes):
        values = []
        for node in nodes:
            label = name(node)
            if label != "0" and label not in voltages:
                raise MeasurementError(f"ngspice printed no v({label})")
            values.append(0.0 if label == "0" else voltages[label])
        return float(np.mean(values))

    return np.array([mean(nodes) for nodes in sinks]), (mean(reference) if reference else None)


def netlist_cells(path):
    """The number of current cells in an extracted netlist: nets that a device joins to vss under a gate
    off vss and off that net."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = []
    for line in path.read_text().lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells = set()
    devices = 0
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0][0] not in "xm" or not words[-1].endswith("nmos"):
            continue
        if len(words) != 6:
            raise MeasurementError(f"{path}: unparsed device line '{line.strip()}'")
        devices += 1
        drain, gate, source = words[1:4]
        if gate != GROUND and (drain == GROUND) != (source == GROUND):
            other = source if drain == GROUND else drain
            if other != gate:
                cells.add(other)
    if not devices:
        raise MeasurementError(f"{path} has no NMOS")
    return len(cells)


def check_extracted(gds, cells, netlist):
    extracted = netlist_cells(netlist)
    if extracted != cells:
        raise MeasurementError(f"{gds} holds {cells} current cells and {netlist} {extracted}: "
                               "the layout read is not the one extracted")


def measure(folder, gds="build/layout/cell_array.gds", netlist=None):
    geometry, pin_layers = read_gds(gds)
    if netlist is not None:
        check_extracted(gds, len(geometry.cells), netlist)
    cells, reference = lifts(geometry, pin_layers, folder)
    if len(cells) < 2:
        raise MeasurementError(f"{gds} has {len(cells)} current cell")
    figures = {
        "cells": len(cells),
        "source_spread_mv": 1e3 * (cells.max() - cells.min()),
        "source_lift_mv": 1e3 * cells.max(),
        "source_lift_min_mv": 1e3 * cells.min(),
    }
    if reference is not None:
        figures["reference_lift_mv"] = 1e3 * reference
    return figures


def main(arguments):
    if len(arguments) > 2:
        print("usage: python3 -m measure.source_network [GDS [EXTRACTED_NETLIST]]", file=sys.stderr)
        return 2
    return run_command(lambda folder: measure(folder, *arguments), "source_network")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
