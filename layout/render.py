"""Render the drawn core to a small PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

# drawing layers shown, as layer/datatype: wells, active, poly, resistor
# body, metals 1 to 5, TopMetal1 and the MIM
SHOWN = {"31/0", "1/0", "5/0", "128/0", "8/0", "10/0", "30/0", "50/0", "67/0", "126/0", "36/0"}


def render(gds, png, width=900, height=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"), True)
    shown = 0
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        source = node.source.split("@")[0]
        node.visible = source in SHOWN
        shown += node.visible
        view.set_layer_properties(layers, node)
        layers.next()
    if not shown:
        sys.exit(f"{gds}: none of the shown layers is in the layer properties")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py GDS PNG")
    render(sys.argv[1], sys.argv[2])
