"""Writes doc/CELL.png for each drawn block, and doc/core.png for all three (generated pictures)."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WIDTH = 640

# core picture
CORE = ("rc_detector", "trigger_inverter", "clamp_unit")
GAP = 8.0
MARGIN = 3.0
LABEL_DROP = 2.0
LABEL_ROOM = 12.0
LABEL_LAYER = (255, 0)  # unused by the kit, so the labels get their own display


def gds_of(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    if not gds.exists():
        raise FileNotFoundError(f"{gds} is missing; run make layout")
    return gds


def picture(cell, folder):
    view = lay.LayoutView()
    view.load_layout(str(gds_of(cell)), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()

    # the view's own box is square before it has a window, so the block's extent sets the shape
    extent = view.cellview(0).layout().top_cell().dbbox().enlarged(MARGIN, MARGIN)
    view.zoom_box(extent)
    height = max(120, round(WIDTH * extent.height() / extent.width()))
    view.save_image(str(folder / f"{cell}.png"), WIDTH, height)


def core_layout():
    """The drawn blocks in a row, bottoms aligned, each with its name below."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    label_layer = layout.layer(*LABEL_LAYER)

    left = 0.0
    for cell in CORE:
        block = db.Layout()
        block.read(str(gds_of(cell)))
        source = block.top_cell()
        target = layout.create_cell(cell)
        target.copy_tree(source)
        extent = source.dbbox()

        # lower left corner of the block at (left, 0)
        shift = db.DCplxTrans(db.DVector(left - extent.left, -extent.bottom))
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        text = db.DText(cell, db.DTrans(db.DVector(left + extent.width() / 2, -LABEL_DROP)))
        text.halign = db.HAlign.HAlignCenter
        text.valign = db.VAlign.VAlignTop
        top.shapes(label_layer).insert(text)
        left += extent.width() + GAP
    return layout


def core_picture(folder):
    layout = core_layout()
    view = lay.LayoutView()
    index = view.show_layout(layout, True)
    view.load_layer_props(str(PROPERTIES))

    # label display after the kit's properties, which replace the whole list
    node = lay.LayerPropertiesNode()
    node.source = f"{LABEL_LAYER[0]}/{LABEL_LAYER[1]}@{index + 1}"
    node.frame_color = 0xFFFFFF
    node.fill_color = 0xFFFFFF
    node.name = "block names"
    view.insert_layer(view.end_layers(), node)
    view.max_hier()

    # a label is drawn at screen size with no extent in the layout, so room is left below by hand
    extent = layout.top_cell().dbbox()
    extent = (extent + db.DBox(extent.left, -LABEL_ROOM, extent.right, extent.top)).enlarged(MARGIN, MARGIN)
    view.zoom_box(extent)
    height = round(WIDTH * extent.height() / extent.width())
    view.save_image(str(folder / "core.png"), WIDTH, height)


if __name__ == "__main__":
    folder = ROOT / "doc"
    for cell in sys.argv[1:]:
        if cell == "core":
            core_picture(folder)
        else:
            picture(cell, folder)
