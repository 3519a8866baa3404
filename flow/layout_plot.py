"""PNG of a routed block from its GDS, drawn with the platform's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=640)
    args = parser.parse_args()

    layers = os.path.join(os.environ["FLOW_HOME"], "platforms/sky130hd/sky130hd.lyp")
    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(layers)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    width = args.pixels
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(args.png, width, height, 0, 0, 0, db.DBox(), True)
    if not os.path.exists(args.png):
        sys.exit(f"no image written to {args.png}")


if __name__ == "__main__":
    main()
