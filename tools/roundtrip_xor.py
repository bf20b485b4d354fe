# XOR of the GDS that Magic wrote from a .mag against the core's own GDS of the same cell.
# Prints one line per layer with shapes in either file, then "compared N layers".
import sys

import klayout.db as db


def region(cell, layer_index):
    shapes = db.Region(cell.begin_shapes_rec(layer_index))
    shapes.merge()
    return shapes


def main(cell_name, ours_path, magic_path):
    found = {}
    for label, path in (("ours", ours_path), ("magic", magic_path)):
        layout = db.Layout()
        layout.read(path)
        cell = layout.cell(cell_name)
        if cell is None:
            print(f"error: {path} holds no cell {cell_name}")
            return 1
        if layout.dbu != 0.001:
            print(f"error: {path} has a database unit of {layout.dbu} um, not 0.001")
            return 1
        for layer_index in layout.layer_indexes():
            info = layout.get_info(layer_index)
            shapes = region(cell, layer_index)
            if shapes.is_empty():
                continue
            found.setdefault((info.layer, info.datatype), {})[label] = shapes

    for (number, datatype), sides in sorted(found.items()):
        ours = sides.get("ours", db.Region())
        magic = sides.get("magic", db.Region())
        difference = ours ^ magic
        if difference.is_empty():
            print(f"layer {number}/{datatype} same area {ours.area()}")
            continue

        # First differing box, lowest then leftmost
        boxes = sorted((box.bottom, box.left, box.top, box.right) for box in (polygon.bbox() for polygon in difference.each()))
        bottom, left, top, right = boxes[0]
        only_ours = (difference & ours).area()
        only_magic = (difference & magic).area()
        print(f"layer {number}/{datatype} differs area {difference.area()} ours_only {only_ours} magic_only {only_magic} "
              f"first {left} {bottom} {right} {top}")
    print(f"compared {len(found)} layers")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: roundtrip_xor.py CELL OURS.gds MAGIC.gds")
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
