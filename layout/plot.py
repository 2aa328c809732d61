"""Pictures of the drawn array and of one mirrored pair of cells."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/array.gds"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
# shown layers: Activ, GatPoly, Cont, Metal1, Via1, Metal2, Via2, Metal3, NWell, pSD
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (14, 0)}


def picture(view, box, path, width, height):
    view.save_image_with_options(path, width, height, 0, 0, 0, box, False)
    print(f"plot: {path}, {os.path.getsize(path) // 1024} kB")


def main():
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # whole array
    top = view.active_cellview().cell
    bbox = top.dbbox()
    picture(view, bbox, "doc/array.png", 600, int(600 * bbox.height() / bbox.width()))

    # the first two rows of the first column, mirrored about their shared rail
    cell = view.active_cellview().layout().cell("bitcell").dbbox()
    pair = db.DBox(0.0, -0.5, 2.0 + cell.width() + 0.5, 2 * cell.height() + 0.5)
    picture(view, pair, "doc/cell.png", 500, int(500 * pair.height() / pair.width()))


if __name__ == "__main__":
    sys.exit(main())
