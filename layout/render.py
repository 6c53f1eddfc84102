import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS TO SHOW
# (layer, datatype, fill colour, dither pattern)
STYLE = [
    (64, 20, 0x9fb8d8, 1),   # nwell
    (65, 20, 0x3fae49, 0),   # diff
    (65, 44, 0x7d5c32, 0),   # tap
    (66, 20, 0xd6332f, 0),   # poly
    (67, 20, 0x9a5fc9, 5),   # li
    (68, 20, 0x2f6fd6, 9),   # met1
    (69, 20, 0xe0a020, 10),  # met2
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, pattern in STYLE:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # input end only: the input dummy and cells 1 to 3 below, the load dummy and cells 16 to 14 above
    view.zoom_box(db.DBox(-1.5, -0.5, 112.5, 42.9))
    view.save_image(png, 1400, 533)


if __name__ == "__main__":
    main()
