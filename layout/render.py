"""Render the drawn jw_core as a small PNG."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

# Layers shown, bottom to top: (layer, datatype, colour, pattern)
SHOWN = [
    (64, 20, 0xd8ecd8, 0),   # nwell
    (65, 20, 0x5cb85c, 0),   # diffusion and taps
    (66, 20, 0xd2232a, 0),   # poly
    (67, 20, 0x8a5fbf, 9),   # local interconnect
    (68, 20, 0x3a6fd8, 5),   # metal1
    (69, 20, 0xe08a1c, 13),  # metal2
    (70, 20, 0x1a9fb0, 9),   # metal3
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"),
                        help="draw only this part, in um")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    box = top.dbbox() if args.window is None else db.DBox(*args.window)
    height = int(args.width * box.height() / box.width()) + 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "0.8")
    index = view.load_layout(args.gds, True)
    view.max_hier()
    view.clear_layers()
    for number, datatype, colour, pattern in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    for number in (68, 69, 70):
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/5@{index + 1}"
        props.frame_color = 0x000000
        view.insert_layer(view.end_layers(), props)

    view.zoom_box(box.enlarged(1.0, 1.0))
    print(f"render: {args.png} ({box.width():.1f} x {box.height():.1f} um)")
    view.save_image(args.png, args.width, height)
    print(f"render: {os.path.getsize(args.png) // 1024} kB")


if __name__ == "__main__":
    main()
