#!/usr/bin/env python3
"""Render the drawn input core to a PNG for the datasheet (generates doc/input_core_layout.png).

    $PYTHON_EXE layout/render.py build/gds/input_core.gds doc/input_core_layout.png
"""
import sys

# kit ahead of klayout.lay, so that a missing klayout stops with its sentence
from kit import kit_path
import klayout.lay as lay

WIDTH = 720
HEIGHT = 720


def main(gds, png):
    layers = kit_path("tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds IMAGE.png")
    main(*sys.argv[1:])
