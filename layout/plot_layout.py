"""Renders a GDS to PNG with the kit's layer colours: $PYTHON_EXE layout/plot_layout.py GDS PNG [WIDTH] [x0 y0 x1 y1]."""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
# Text and pin layers hide the devices at this scale.
HIDDEN_DATATYPES = {2, 25}


def plot(gds, png, width=1200, window=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        if info is None or info.datatype in HIDDEN_DATATYPES:
            node.visible = False
    view.max_hier()
    top = layout.top_cell()
    box = db.DBox(*window) if window else top.dbbox()
    height = round(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4, 8):
        sys.exit(__doc__)
    size = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
    area = [float(word) for word in sys.argv[4:8]] or None
    plot(sys.argv[1], sys.argv[2], size, area)
