# ------------------------------------------------------------------------------------------------------------
# picture.py  Routed layout of the control logic as a PNG
# ------------------------------------------------------------------------------------------------------------
import sys

import klayout.lay as lay

SIZE = 512

# GDS layer, name and fill colour of each routing layer, bottom first
METALS = [
    (19, "M1", 0x4060ff),
    (20, "M2", 0xff4040),
    (30, "M3", 0x40c040),
    (40, "M4", 0xffb000),
    (50, "M5", 0xc040ff),
    (60, "M6", 0x00c0c0),
    (70, "M7", 0xff60b0),
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()

    for number, name, colour in METALS:
        layer = lay.LayerPropertiesNode()
        layer.source = f"{number}/0@1"
        layer.name = name
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = 0
        layer.transparent = True
        view.insert_layer(view.end_layers(), layer)

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, SIZE, SIZE)


if __name__ == "__main__":
    main(*sys.argv[1:])
