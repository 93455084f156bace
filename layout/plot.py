"""Draws a PNG of a drawn block from its GDS, with the kit's layer colours."""

import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = "1/0 5/0 6/0 8/0 19/0 10/0 14/0 31/0"
WIDTH = 1600


def main():
    arguments = sys.argv[1:]
    under = None
    if "--under" in arguments:
        at = arguments.index("--under")
        under = arguments[at + 1]
        del arguments[at:at + 2]
    gds, png = arguments[0], Path(arguments[1])
    window = [float(value) for value in arguments[2].split(",")] if len(arguments) > 2 else None

    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if under:
        # a block that abuts from below, its top edge on this block's y = 0 and its left edge on x = 0
        below = db.Layout()
        below.read(under)
        placed = layout.create_cell(below.top_cell().name)
        placed.copy_tree(below.top_cell())
        joined = layout.create_cell("joined")
        joined.insert(db.CellInstArray(top.cell_index(), db.Trans()))
        joined.insert(db.CellInstArray(placed.cell_index(), db.DTrans(0, -placed.dbbox().top)))
        top = joined

    # a tall drawing is laid down with its top on the left
    bounds = db.DBox(*window) if window else top.dbbox()
    turned = layout.create_cell("turned")
    if bounds.height() > bounds.width():
        turned.insert(db.CellInstArray(top.cell_index(), db.Trans(db.Trans.R90)))
        size = (WIDTH, round(WIDTH * bounds.width() / bounds.height()))
        if window:
            window = [-window[3], window[0], -window[1], window[2]]
    else:
        turned.insert(db.CellInstArray(top.cell_index(), db.Trans()))
        size = (WIDTH, round(WIDTH * bounds.height() / bounds.width()))
    with tempfile.TemporaryDirectory() as folder:
        turned_gds = os.path.join(folder, "turned.gds")
        turned.write(turned_gds)
        view = lay.LayoutView()
        view.load_layout(turned_gds, True)
        view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
        draw(view, png, size, window)


def draw(view, png, size, window):
    view.max_hier()

    # only the drawing layers up to metal2, so pins, labels and straps do not cover the devices
    shown = set(LAYERS.split())
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = f"{properties.source_layer}/{properties.source_datatype}" in shown
        layer.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    if window:
        view.zoom_box(db.DBox(*window))
    else:
        view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), *size)


if __name__ == "__main__":
    main()
