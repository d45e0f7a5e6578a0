"""Layer-by-layer XOR of two single-cell GDS files (exit 1 on a difference, 2 on bad input)."""
import sys

import klayout.db as db


def refuse(message):
    print(f"gds_xor: {message}", file=sys.stderr)
    sys.exit(2)


def regions(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        refuse(f"can't read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        refuse(f"{path}: {len(tops)} top cells")
    scale = layout.dbu / 0.001
    out = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(tops[0].begin_shapes_rec(index)).merged()
        if scale != 1:
            region = region.transformed(db.ICplxTrans(scale))
        if not region.is_empty():
            out[(info.layer, info.datatype)] = region
    return out


def main():
    if len(sys.argv) != 3:
        refuse("usage: gds_xor.py A.gds B.gds")
    a = regions(sys.argv[1])
    b = regions(sys.argv[2])
    if not a or not b:
        print("gds_xor: a file holds no shapes")
        return 1
    faults = 0
    for key in sorted(set(a) | set(b)):
        diff = a.get(key, db.Region()) ^ b.get(key, db.Region())
        if not diff.is_empty():
            faults += 1
            box = diff.bbox()
            print(f"{key[0]}/{key[1]}: {diff.count()} pieces differ, within ({box.left}, {box.bottom}) to ({box.right}, {box.top}) nm")
    print(f"gds_xor: {len(set(a) | set(b))} layers, {faults} differ")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
