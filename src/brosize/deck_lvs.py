# ------------------------------------------------------------------------------
# deck_lvs.py    verdict of a KLayout LVS database
# ------------------------------------------------------------------------------

from pathlib import Path
import argparse
import sys

# The KLayout LVS decks of the kit exit 0 whether the netlists match or not, and the
# copy that klayout-pex ships prints no verdict, so the cross-reference that the
# deck's compare step stores in the database is read here instead. A pin that only
# the layout has is a label on an inner net, as the deck's own port check allows.


class LvsdbError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def load(path):
    import klayout.db as kdb

    path = Path(path)
    if not path.is_file():
        raise LvsdbError(f"{path}: no LVS database")
    if not path.read_text(errors="replace").startswith("#%lvsdb-klayout"):
        raise LvsdbError(f"{path}: not a KLayout LVS database")

    database = kdb.LayoutVsSchematic()
    try:
        database.read(str(path))
    except RuntimeError as error:
        raise LvsdbError(f"{path}: unreadable ({str(error).splitlines()[0]})") from None
    return kdb, database


def device_count(netlist):
    return sum(len(list(circuit.each_device())) for circuit in netlist.each_circuit())


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

def problems(path, cell=None):
    """Every reason why the database at path is not a clean match; empty for a match."""
    kdb, database = load(path)
    xref = database.xref()
    layout, schematic = database.netlist(), database.reference
    if layout is None or schematic is None:
        raise LvsdbError(f"{path}: holds no layout or no schematic netlist")
    if xref is None or not list(xref.each_circuit_pair()):
        raise LvsdbError(f"{path}: holds no comparison")
    if device_count(schematic) == 0 or device_count(layout) == 0:
        raise LvsdbError(f"{path}: a netlist without devices")

    match = kdb.NetlistCrossReference.Match
    found = []
    tops = [circuit.name for circuit in layout.each_circuit_top_down()][:1]
    if cell is not None and tops != [cell]:
        found.append(f"top circuit {tops[0] if tops else 'missing'}, not {cell}")

    for pair in xref.each_circuit_pair():
        first, second = pair.first(), pair.second()
        names = f"{first.name if first else '(none)'}/{second.name if second else '(none)'}"
        if first is None or second is None:
            found.append(f"circuit {names} is on one side only")
        elif pair.status() != match:
            found.append(f"circuit {names}: {pair.status()}")

        kinds = (("net", xref.each_net_pair), ("device", xref.each_device_pair),
                 ("subcircuit", xref.each_subcircuit_pair), ("pin", xref.each_pin_pair))
        for kind, pairs in kinds:
            for item in pairs(pair):
                a, b = item.first(), item.second()
                a_name, b_name = (None if one is None else one.name() if kind == "pin" else one.expanded_name()
                                  for one in (a, b))
                label = f"{kind} {a_name or '(none)'}/{b_name or '(none)'} in {names}"
                if kind == "pin" and b is None:
                    continue
                if a is None or b is None:
                    found.append(f"{label} is on one side only")
                elif item.status() != match:
                    found.append(f"{label}: {item.status()}")
                elif kind == "pin" and a_name.lower() != b_name.lower():
                    found.append(f"{label} joins pins of different names")
    return found


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brosize.deck_lvs",
                                     description="Fails unless every LVS database is a clean match.")
    parser.add_argument("databases", nargs="+", metavar="CELL.lvsdb")
    parser.add_argument("--cell", action="append", default=[],
                        help="expected top cell, one per database in the same order")
    arguments = parser.parse_args(argv)
    if arguments.cell and len(arguments.cell) != len(arguments.databases):
        parser.error("give one --cell for each database or none")

    cells = arguments.cell or [None] * len(arguments.databases)
    status = 0
    for path, cell in zip(arguments.databases, cells):
        try:
            found = problems(path, cell)
        except LvsdbError as error:
            print(f"deck LVS FAIL {path}: {error}")
            status = 1
            continue
        if found:
            status = 1
            print(f"deck LVS FAIL {path}: {len(found)} differences")
            for line in found:
                print(f"    {line}")
        else:
            print(f"deck LVS match {path}")
    return status


if __name__ == "__main__":
    sys.exit(main())
