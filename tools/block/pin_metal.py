#!/usr/bin/env python3
"""Draw the metal of the block's own pins in its routed GDS."""

import argparse
import sys

import klayout.db as db

# the flow streams a DEF pin only as met1 to met5 pin shapes, while the mask and every extraction take
# the drawing layer, so a port label can sit on no metal where the router's wire stops short of it
PIN_TO_DRAWING = {(68, 16): (68, 20), (69, 16): (69, 20), (70, 16): (70, 20), (71, 16): (71, 20), (72, 16): (72, 20)}


class PinError(ValueError):
    pass


def draw_pins(path, out):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise PinError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PinError(f"{path}: {len(tops)} top cells")
    top = tops[0]

    drawn = 0
    for (layer, datatype), target in PIN_TO_DRAWING.items():
        source = layout.find_layer(layer, datatype)
        if source is None:
            continue
        region = db.Region(top.shapes(source))
        if region.is_empty():
            continue
        top.shapes(layout.layer(*target)).insert(region.merged())
        drawn += region.count()
    if drawn == 0:
        raise PinError(f"{path}: the top cell {top.name} has no pin shape on met1 to met5")
    layout.write(out)
    return drawn


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--out", help="written in place when left out")
    args = parser.parse_args()
    try:
        drawn = draw_pins(args.gds, args.out or args.gds)
    except PinError as error:
        print(f"pin_metal: {error}", file=sys.stderr)
        return 1
    print(f"pin_metal: drew the metal of {drawn} pin shapes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
