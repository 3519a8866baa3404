"""PNG of a routed block from its GDS, with its metal layers only."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 drawing layers, bottom first
METALS = [
    ("met1", 68, 20, "#4060ff"),
    ("met2", 69, 20, "#e03030"),
    ("met3", 70, 20, "#20a040"),
    ("met4", 71, 20, "#e0a000"),
    ("met5", 72, 20, "#8040a0"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=600)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, False)
    view.clear_layers()
    for name, layer, datatype, colour in METALS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 0
        properties.transparent = False
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    width = args.pixels
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(args.png, width, height, 0, 1, 0, db.DBox(), False)
    if not os.path.exists(args.png):
        sys.exit(f"no image written to {args.png}")


if __name__ == "__main__":
    main()
