# ------------------------------------------------------------------------------
# flatten.py    copy of a layout with some subcells flattened
# ------------------------------------------------------------------------------

import sys

import klayout.db as db


def flatten(source, target, top, cells):
    layout = db.Layout()
    layout.read(source)
    cell = layout.cell(top)
    if cell is None:
        raise SystemExit(f"flatten: {source} has no cell {top}")
    found = set()
    for instance in list(cell.each_inst()):
        name = instance.cell.name
        if name in cells:
            found.add(name)
            instance.flatten()
    missing = set(cells) - found
    if missing:
        raise SystemExit(f"flatten: {top} in {source} has no instance of {', '.join(sorted(missing))}")
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) < 5:
        raise SystemExit("usage: flatten.py SOURCE TARGET TOP CELL...")
    flatten(sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:])
