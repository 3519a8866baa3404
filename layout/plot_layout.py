"""Render a layout GDS to a PNG with KLayout's layer colours for sky130A."""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    gds, png = sys.argv[1:]
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = 1100
    width = int(height * box.width() / box.height())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
