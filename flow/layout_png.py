"""Renders the routed logic's GDS to a small PNG with the kit's layer colours."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 600
HEIGHT = 600

# routing layers only, in colours that tell them apart at this size
SHOWN = {"M1": 0x9a9a9a, "M2": 0x2b6cb0, "M3": 0xc53030, "M4": 0x2f855a, "M5": 0xd69e2e, "M6": 0x6b46c1, "M7": 0x00838f}


def render(gds, png, layers):
    gds = Path(gds)
    if not gds.is_file():
        sys.exit(f"layout_png: no GDS at {gds}")
    if not Path(layers).is_file():
        sys.exit(f"layout_png: no layer properties at {layers}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    shown_layers(view)
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image_with_options(str(png), WIDTH, HEIGHT, 0, 0, 0, view.box(), False)


def shown_layers(view):
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        words = properties.name.split()
        colour = SHOWN.get(words[-2]) if len(words) >= 2 and words[-1] == "drawing" else None
        properties.visible = colour is not None
        if colour is not None:
            properties.fill_color = colour
            properties.frame_color = colour
            properties.dither_pattern = 1
        view.set_layer_properties(layer, properties)
        layer.next()


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: layout_png.py GDS PNG")
    layers = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    render(argv[0], argv[1], layers)


if __name__ == "__main__":
    main(sys.argv[1:])
