# ------------------------------------------------------------------------------
# plot.py    PNG picture of a drawn block
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH            = 900
MARGIN           = 1.0


def plot(cell, gds=None, png=None):
    gds = gds or f"build/gds/{cell}.gds"
    png = png or f"doc/{cell}_layout.png"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "false")

    # texts of the kit cells would cover the devices, so only the top keeps its own
    layout = db.Layout(True)
    layout.read(gds)
    for child in layout.each_cell():
        if child.name == cell:
            continue
        for index in layout.layer_indexes():
            texts = [shape for shape in child.shapes(index).each() if shape.is_text()]
            for shape in texts:
                child.shapes(index).erase(shape)

    view.show_layout(layout, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.select_cell(layout.cell(cell).cell_index(), 0)
    view.max_hier()

    box = view.active_cellview().cell.dbbox().enlarged(MARGIN, MARGIN)
    view.zoom_box(box)
    height = round(WIDTH * box.height() / box.width())
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    plot(*sys.argv[1:])
