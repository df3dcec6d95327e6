import sys

import klayout.lay as lay

# LAYERS
# (layer, datatype, colour, pattern index, name)
SHOWN = [
    (31, 0, 0x8FBC8F, 5, "NWell"),
    (32, 0, 0x6B8E23, 9, "nBuLay"),
    (1, 0, 0x2E8B57, 1, "Activ"),
    (5, 0, 0xCD5C5C, 1, "GatPoly"),
    (128, 0, 0xDAA520, 1, "PolyRes"),
    (8, 0, 0x4169E1, 3, "Metal1"),
    (10, 0, 0x9370DB, 3, "Metal2"),
    (30, 0, 0x20B2AA, 3, "Metal3"),
    (50, 0, 0xFF8C00, 3, "Metal4"),
    (67, 0, 0x708090, 5, "Metal5"),
    (36, 0, 0xB22222, 2, "MIM"),
    (126, 0, 0xC0C0C0, 8, "TopMetal1"),
    (134, 0, 0xFFD700, 8, "TopMetal2"),
]
PIXELS = 900


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for number, datatype, colour, pattern, name in SHOWN:
        layer = lay.LayerProperties()
        layer.source = f"{number}/{datatype}@1"
        layer.name = name
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = pattern
        view.insert_layer(view.end_layers(), layer)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, PIXELS, PIXELS, 0, 0, 0, view.box(), False)


if __name__ == "__main__":
    main(*sys.argv[1:3])
