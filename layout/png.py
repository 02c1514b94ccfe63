"""Render a drawn cell's GDS to a small PNG for the documents."""

import argparse

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, colour
LAYERS = [
    (64, 20, 0x80a0ff),   # nwell
    (65, 20, 0x40c040),   # diffusion
    (66, 20, 0xff4040),   # poly
    (67, 20, 0x909090),   # local interconnect
    (68, 20, 0x3050ff),   # metal1
    (69, 20, 0xd040d0),   # metal2
    (70, 20, 0x20b0b0),   # metal3
    (89, 44, 0xff9020),   # mim
    (71, 20, 0xc0a000),   # metal4
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.max_hier()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
