"""Picture of a drawn cell, rendered by KLayout with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

from layers import LABEL_DATATYPE

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")

# text, pin and label layers only clutter a picture this small
HIDDEN = {(63, 0)}
HIDDEN_DATATYPES = {2, LABEL_DATATYPE}


def render(gds, png, width=900, height=700):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "sg13g2.lyp"))
    view.set_config("text-visible", "false")
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        source = (node.source_layer, node.source_datatype)
        if source in HIDDEN or node.source_datatype in HIDDEN_DATATYPES:
            node.visible = False
        layers.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2], *map(int, sys.argv[3:]))
