#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# layout_png.py    small PNG of a drawn cell
# -----------------------------------------------------------------------------

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layers shown, with their colours
LAYERS = [
    ("nwell",  64, 20, 0x9fc5e8),
    ("diff",   65, 20, 0x93c47d),
    ("poly",   66, 20, 0xe06666),
    ("li1",    67, 20, 0xb4a7d6),
    ("met1",   68, 20, 0x6fa8dc),
    ("met2",   69, 20, 0xf6b26b),
    ("met3",   70, 20, 0xffd966),
    ("capm",   89, 44, 0x8e7cc3),
    ("met4",   71, 20, 0x76a5af),
    ("met5",   72, 20, 0xc27ba0),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    if top is None:
        sys.exit(f"{args.gds}: no top cell")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height = max(1, int(args.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(args.png, args.width, height)
    print(f"{top.name}: {box.width():.1f} x {box.height():.1f} um, written to {args.png}")


if __name__ == "__main__":
    main()
