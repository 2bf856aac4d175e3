# ============================================================================
# picture.py  PNG picture of a drawn layout
# ============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000

# Fill, resistor body and implant layers that would hide the wiring
HIDDEN = {(235, 4), (81, 4), (86, 20), (93, 44), (94, 20), (95, 20), (66, 13), (66, 44), (67, 44)}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"{gds}: no such layout")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) not in HIDDEN

    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox()
    height = round(WIDTH * box.height() / box.width())
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main()
