"""Compare a GDS with the shape list written from the same description (exit 1 on a difference, 2 on bad input)."""
import sys

import klayout.db as db


def refuse(message):
    print(f"gds_compare: {message}", file=sys.stderr)
    sys.exit(2)


def read_shapes(path):
    boxes = {}
    texts = set()
    with open(path) as f:
        for number, line in enumerate(f, 1):
            words = line.split()
            if not words:
                continue
            try:
                if words[0] == "BOX":
                    layer, datatype = int(words[1]), int(words[2])
                    values = [int(v) for v in words[3:]]
                    if len(values) < 8 or len(values) % 2:
                        raise ValueError("odd or short point list")
                    points = [db.Point(values[i], values[i + 1]) for i in range(0, len(values), 2)]
                    boxes.setdefault((layer, datatype), db.Region()).insert(db.Polygon(points))
                elif words[0] == "TEXT" and len(words) == 6:
                    texts.add((int(words[1]), int(words[2]), int(words[3]), int(words[4]), words[5]))
                else:
                    raise ValueError("unknown record")
            except ValueError as error:
                refuse(f"{path}:{number}: {error}: {line.strip()}")
    return boxes, texts


def read_gds(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        refuse(f"can't read {path}: {error}")
    if layout.dbu != 0.001:
        refuse(f"{path}: database unit {layout.dbu}, not 0.001")
    tops = layout.top_cells()
    if len(tops) != 1:
        refuse(f"{path}: {len(tops)} top cells")
    boxes = {}
    texts = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        region = db.Region(tops[0].begin_shapes_rec(index)).merged()
        if not region.is_empty():
            boxes[key] = region
        for shape in tops[0].shapes(index).each(db.Shapes.STexts):
            t = shape.text
            texts.add((key[0], key[1], t.x, t.y, t.string))
    return boxes, texts


def main():
    if len(sys.argv) != 3:
        refuse("usage: gds_compare.py SHAPES GDS")
    want_boxes, want_texts = read_shapes(sys.argv[1])
    have_boxes, have_texts = read_gds(sys.argv[2])
    if not want_boxes:
        refuse("the shape list is empty")
    faults = []
    for key in sorted(set(want_boxes) | set(have_boxes)):
        want = want_boxes.get(key, db.Region()).merged()
        have = have_boxes.get(key, db.Region()).merged()
        diff = want ^ have
        if not diff.is_empty():
            box = diff.bbox()
            faults.append(f"{key[0]}/{key[1]}: {diff.count()} pieces differ, within ({box.left}, {box.bottom}) to ({box.right}, {box.top}) nm")
    for text in sorted(want_texts ^ have_texts):
        where = "only in the description" if text in want_texts else "only in the GDS"
        faults.append(f"label {text[4]} on {text[0]}/{text[1]} at ({text[2]}, {text[3]}) {where}")
    for line in faults:
        print(line)
    print(f"gds_compare: {len(want_boxes)} layers, {len(faults)} differences")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
