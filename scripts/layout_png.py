"""Layout picture for the documentation."""

import argparse
import os
import sys

import klayout.lay as lay

# Drawing layers shown, bottom up, as (layer, datatype, colour)
LAYERS = [
    (1, 0, 0x30a030),    # Activ
    (5, 0, 0xd02020),    # GatPoly
    (128, 0, 0xff8000),  # PolyRes
    (8, 0, 0x2040ff),    # Metal1
    (10, 0, 0x20c0c0),   # Metal2
    (30, 0, 0xc020c0),   # Metal3
    (50, 0, 0xa0a020),   # Metal4
    (67, 0, 0x808080),   # Metal5
    (36, 0, 0xff40a0),   # MIM
    (126, 0, 0xe0c000),  # TopMetal1
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    # Open the layout without a window
    print(f"layout-png: reading {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    view.max_hier()

    # Show the drawing layers only, each with its own colour
    view.clear_layers()
    for layer, datatype, colour in LAYERS:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0 if layer in (1, 5, 128, 36) else 2
        view.insert_layer(view.end_layers(), properties)
    view.zoom_fit()

    # Keep the height in proportion to the cell
    box = view.cellview(index).cell.dbbox()
    height = max(1, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    size = os.path.getsize(args.png)
    print(f"layout-png: wrote {args.png}, {args.width} x {height} pixels, {size // 1024} kB (generated; do not edit)")
    return 0 if size < 200 * 1024 else 1


if __name__ == "__main__":
    sys.exit(main())
