"""Draws a PNG of the sense slice from its GDS, with the kit's layer colours."""

import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = "1/0 5/0 6/0 8/0 19/0 10/0 14/0 31/0"


def main():
    gds, png = sys.argv[1], Path(sys.argv[2])

    # the slice is tall and narrow, so it is drawn lying down with the bitlines on the left
    layout = db.Layout()
    layout.read(gds)
    slice_cell = layout.top_cell()
    turned = layout.create_cell("turned")
    turned.insert(db.CellInstArray(slice_cell.cell_index(), db.Trans(db.Trans.R90)))
    with tempfile.TemporaryDirectory() as folder:
        turned_gds = os.path.join(folder, "turned.gds")
        turned.write(turned_gds)
        view = lay.LayoutView()
        view.load_layout(turned_gds, True)
        view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
        draw(view, png)


def draw(view, png):
    view.max_hier()

    # only the drawing layers of the slice, so pins and labels do not cover the devices
    shown = set(LAYERS.split())
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = f"{properties.source_layer}/{properties.source_datatype}" in shown
        layer.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 2400, 200)


if __name__ == "__main__":
    main()
