#!/usr/bin/env python3
# =============================================================================
# plot.py  PNG view of the drawn core
# =============================================================================

import argparse
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# PCell annotation texts (TEXT, 63/0) clutter a small picture
HIDDEN = {(63, 0)}


def main():
    parser = argparse.ArgumentParser(description="Write a PNG view of a GDS")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=880)
    parser.add_argument("--height", type=int, default=700)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"plot: no GDS at {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
        layers.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
