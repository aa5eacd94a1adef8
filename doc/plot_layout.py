"""Picture of the drawn output stage for the README, from the GDS that the layout script writes.

Usage: $PYTHON_EXE doc/plot_layout.py GDS LYP PNG
"""

import sys

import klayout.lay as lay


def main(gds, layer_properties, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, 1200, 800)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
