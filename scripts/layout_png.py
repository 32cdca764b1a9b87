#!/usr/bin/env python3
"""Render a drawn block's GDS to a small PNG with the kit's layer colours."""

import argparse
import os
import sys

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--output", required=True)
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=600)
    args = parser.parse_args(argv)

    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(args.gds):
        print(f"layout_png: {args.gds} is missing; run make layout", file=sys.stderr)
        return 1

    # load the layout with the kit's layer properties
    print(f"layout_png: rendering {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    # write the picture
    view.save_image(args.output, args.width, args.height)
    print(f"layout_png: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
