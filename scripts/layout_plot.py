# ============================================================================
# layout_plot.py  PNG of the drawn LNA cells
# ============================================================================
"""Draws lna_core, lna_caps and precharge side by side from their GDS files."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ("lna_core", "lna_caps", "precharge")
GAP = 10.0
WIDTH = 1200
LAYER_PROPERTIES = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                    / "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def combined(folder):
    """One layout holding each cell once, placed left to right."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("drawn_core")
    x = 0.0
    for name in CELLS:
        source = db.Layout()
        source.read(str(Path(folder) / f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP
    return layout


def main(folder, output):
    layout = combined(folder)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell_name = "drawn_core"
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    view.save_image(str(output), WIDTH, int(WIDTH * box.height() / box.width()) + 40)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_plot.py GDS_FOLDER OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
