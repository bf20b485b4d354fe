# $PYTHON_EXE tools/drc_klayout.py GDS TOP ROWS_SHA256 REPORT
import os
import subprocess
import sys

import klayout.db as db
import klayout.rdb as rdb

DECK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "drc", "sky130A_mr.drc")
SWITCHES = {"feol": "1", "beol": "1", "offgrid": "1", "seal": "0", "floating_met": "0", "thr": "1"}

# rule groups the deck logs
SECTIONS = ["FEOL section", "BEOL section", "OFFGRID-ANGLES section"]


class DrcError(Exception):
    pass


def flatten(gds, top, flat_path):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(top)
    if cell is None:
        raise DrcError(f"{gds} holds no cell {top}")
    cell.flatten(True)
    options = db.SaveLayoutOptions()
    options.format = "OASIS"
    options.select_cell(cell.cell_index())
    layout.write(flat_path, options)


def run_deck(flat_path, top, database, log_path):
    command = ["klayout", "-b", "-r", DECK, "-rd", f"input={flat_path}", "-rd", f"report={database}", "-rd", f"top_cell={top}"]
    for name, value in SWITCHES.items():
        command += ["-rd", f"{name}={value}"]
    with open(log_path, "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise DrcError(f"klayout exited with {status}, see {log_path}")
    if not os.path.exists(database):
        raise DrcError(f"klayout wrote no report database {database}, see {log_path}")
    with open(log_path) as log:
        text = log.read()
    missing = [section for section in SECTIONS if section not in text]
    if missing:
        raise DrcError(f"the deck did not enter {', '.join(missing)}, see {log_path}")


def value_box(value):
    for test, shape in (("is_box", "box"), ("is_polygon", "polygon"), ("is_edge_pair", "edge_pair"), ("is_edge", "edge"), ("is_path", "path")):
        if getattr(value, test)():
            return getattr(value, shape)().bbox()
    return None


def error_lines(database, top):
    report = rdb.ReportDatabase("")
    report.load(database)
    if report.top_cell_name != top:
        raise DrcError(f"{database} is for top cell {report.top_cell_name}, not {top}")

    # The deck gives some markers twice, so we list each box once
    lines = set()
    for item in report.each_item():
        rule = report.category_by_id(item.category_id()).name().replace(" ", "_")
        cell = report.cell_by_id(item.cell_id()).name()
        if cell != top:
            raise DrcError(f"{database}: a {rule} marker lies in {cell}, not in the flat {top}")
        boxes = [value_box(value) for value in item.each_value()]
        if not boxes or any(box is None for box in boxes):
            raise DrcError(f"{database}: a {rule} marker in {cell} has a value that is not a shape")
        for box in boxes:
            lines.add(f"{rule} {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
    return sorted(lines, key=lambda line: (line.split()[0], [float(word) for word in line.split()[1:]]))


def main(gds, top, sha, report_path):
    gds = os.path.abspath(gds)
    report_path = os.path.abspath(report_path)
    stem = os.path.splitext(report_path)[0]
    database = stem + ".lyrdb"
    if os.path.exists(database):
        os.remove(database)

    with open(report_path, "w") as report:
        # report header
        report.write(f"# drc klayout of {gds}, top {top}, deck {DECK}\n")
        report.write(f"# rows sha256 {sha}\n")
        report.flush()

        # We check a flat copy: in deep mode the deck keeps a marker inside a subcell and names one
        # instance of that cell, not all of them.
        flat_path = stem + ".flat.oas"
        flatten(gds, top, flat_path)
        run_deck(flat_path, top, database, stem + ".log")

        # error boxes
        lines = error_lines(database, top)
        for line in lines:
            report.write(line + "\n")
        report.write(f"# end: {len(lines)} errors\n")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: drc_klayout.py GDS TOP ROWS_SHA256 REPORT")
    try:
        main(*sys.argv[1:])
    except (DrcError, OSError, RuntimeError) as error:
        sys.exit(f"drc_klayout.py: {error}")
