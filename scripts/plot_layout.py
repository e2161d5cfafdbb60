#!/usr/bin/env python3
# ------------------------------------------------------------------------
# plot_layout.py   picture of the drawn peak detector
# ------------------------------------------------------------------------
# $PYTHON_EXE scripts/plot_layout.py [build/layout/peakdet.gds] [doc/figures/peakdet_layout.png]

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
TITLE = "peakdet: build/layout/peakdet.gds from layout/peakdet.tcl, drawn by scripts/plot_layout.py"
WIDTH = 1000
HEIGHT = 640


def main(gds, png):
    if not gds.is_file():
        sys.exit(f"plot_layout.py: {gds} is missing, run make layout")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("peakdet")
    if cell is None:
        sys.exit(f"plot_layout.py: {gds} has no cell peakdet")
    extent = cell.dbbox()

    # Title above the cell, in a top cell of its own.
    plot = layout.create_cell("peakdet_plot")
    plot.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    title_layer = layout.layer(255, 0)
    margin = 0.06 * extent.height()
    plot.shapes(title_layer).insert(
        db.DText(TITLE, db.DTrans(db.DVector(extent.left, extent.top + margin))))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("grid-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = plot
    view.load_layer_props(str(LAYER_PROPERTIES))
    title = lay.LayerProperties()
    title.source = "255/0@1"
    title.frame_color = 0x000000
    view.insert_layer(view.end_layers(), title)
    view.max_hier()

    frame = db.DBox(extent.left - margin, extent.bottom - margin,
                    extent.right + margin, extent.top + 3 * margin)
    view.save_image_with_options(str(png), WIDTH, HEIGHT, 0, 0, 0, frame, False)
    print(f"wrote {png} ({png.stat().st_size} bytes), cell {extent.width():.1f} x {extent.height():.1f} um")


if __name__ == "__main__":
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / "peakdet.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "figures" / "peakdet_layout.png"
    main(gds, png)
