# $PYTHON_EXE tools/arrays_gds.py KIT_GDS ROWS OUT_GDS TOP
import hashlib
import sys
from decimal import Decimal, InvalidOperation

import klayout.db as db

# We place by areaid.sc, which matches LEF SIZE in all 437 cells; prBoundary (236/0) is missing or
# one row short in 17 of them.
CELL_BOX_LAYER = (81, 4)

# the placement's own record of the GDS it was laid out for
LIBRARY_LINE = "# library sha256 "

ORIENTATIONS = {
    "N": db.Trans.R0,
    "FN": db.Trans.M90,
    "S": db.Trans.R180,
    "FS": db.Trans.M0,
}


class RowsError(Exception):
    pass


def to_dbu(word, dbu, where):
    try:
        microns = Decimal(word)
    except InvalidOperation:
        raise RowsError(f"{where}: '{word}' is not a number of microns")
    if not microns.is_finite():
        raise RowsError(f"{where}: '{word}' is not a number of microns")
    units = microns / Decimal(str(dbu))
    if units != units.to_integral_value():
        raise RowsError(f"{where}: {word} um is off the {dbu} um database grid")
    return int(units)


def read_rows(path, dbu):
    placements = []
    seen = {}
    with open(path) as text:
        for number, raw in enumerate(text, 1):
            words = raw.split("#", 1)[0].split()
            if not words:
                continue
            where = f"{path} line {number}"
            if len(words) != 5:
                raise RowsError(f"{where}: expected INSTANCE CELL X_UM Y_UM ORIENT, found {len(words)} words")
            instance, cell, x, y, orient = words
            if orient not in ORIENTATIONS:
                raise RowsError(f"{where}: orientation {orient} is not one of N, FN, S and FS")
            if instance in seen:
                raise RowsError(f"{where}: instance {instance} is placed again (first on line {seen[instance]})")
            seen[instance] = number
            placements.append((where, cell, to_dbu(x, dbu, where), to_dbu(y, dbu, where), orient))
    if not placements:
        raise RowsError(f"{path}: no placements")
    return placements


def cell_box(layout, cell, where):
    box = cell.bbox_per_layer(layout.layer(*CELL_BOX_LAYER))
    if box.empty():
        raise RowsError(f"{where}: cell {cell.name} has no areaid.sc box ({CELL_BOX_LAYER[0]}/{CELL_BOX_LAYER[1]}) to place it by")
    return box


def check_library(kit_path, rows_path):
    with open(rows_path) as text:
        held = [line[len(LIBRARY_LINE):].strip() for line in text if line.startswith(LIBRARY_LINE)]
    if len(held) != 1:
        raise RowsError(f"{rows_path} gives the sha256 of its library's GDS {len(held)} times, not once")
    with open(kit_path, "rb") as kit:
        found = hashlib.sha256(kit.read()).hexdigest()
    if found != held[0]:
        raise RowsError(f"{rows_path} was laid out for another GDS than {kit_path} (its sha256 differs)")


def main(kit_path, rows_path, out_path, top_name):
    # kit and rows
    check_library(kit_path, rows_path)
    layout = db.Layout()
    layout.read(kit_path)
    if layout.cell(top_name) is not None:
        raise RowsError(f"{kit_path} already holds a cell named {top_name}")
    placements = read_rows(rows_path, layout.dbu)

    # placements
    top = layout.create_cell(top_name)
    boxes = {}
    for where, name, x, y, orient in placements:
        cell = layout.cell(name)
        if cell is None:
            raise RowsError(f"{where}: {kit_path} holds no cell {name}")
        if name not in boxes:
            boxes[name] = cell_box(layout, cell, where)

        # DEF places the lower-left corner of the turned box, wherever the cell's origin lands
        turn = ORIENTATIONS[orient]
        corner = turn * boxes[name]
        place = db.Trans(db.Vector(x - corner.left, y - corner.bottom)) * turn
        top.insert(db.CellInstArray(cell.cell_index(), place))

    # top and the kit cells it uses
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(top.cell_index())
    layout.write(out_path, options)
    print(f"{out_path}: {top_name} with {len(placements)} instances of {len(boxes)} cells")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: arrays_gds.py KIT_GDS ROWS OUT_GDS TOP")
    try:
        main(*sys.argv[1:])
    except (RowsError, OSError, RuntimeError) as error:
        sys.exit(f"arrays_gds.py: {error}")
