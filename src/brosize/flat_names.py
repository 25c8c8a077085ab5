# ------------------------------------------------------------------------------
# flat_names.py    hierarchical names for the nets of a flat extraction
# ------------------------------------------------------------------------------

from pathlib import Path
import argparse
import sys

import klayout.db as db


class NamingError(ValueError):
    pass


def inner_nets(schematic, cell):
    """{net: instance_net} for the nets inside each subcell instance of cell.

    A net inside instance x1 becomes x1_net, as signoff names the nets of its
    own flat extractions, so that a bench probes v(xdut.x1.net) on both views.
    """
    netlist = db.Netlist()
    try:
        netlist.read(str(schematic), db.NetlistSpiceReader())
    except RuntimeError as error:
        raise NamingError(f"cannot read {schematic}: {error}") from None
    top = netlist.circuit_by_name(cell.upper())
    if top is None:
        raise NamingError(f"{schematic} holds no subcircuit {cell}")

    outer = {net.name.lower() for net in top.each_net()}
    names = {}
    for instance in top.each_subcircuit():
        prefix = "x" + instance.name.lower()
        for net in instance.circuit_ref().each_net():
            if any(True for _ in net.each_pin()):
                continue
            name = net.name.lower()
            if name in outer:
                raise NamingError(f"{name} is a net of {cell} and inside {prefix}")
            if name in names:
                raise NamingError(f"{name} is inside both {names[name].split('_')[0]} and {prefix}")
            names[name] = f"{prefix}_{name}"
    return names


def rename(text, names):
    """The netlist with every node token in names replaced; returns (text, count per new name)."""
    lines, used = [], {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] not in "*.+":
            for index, word in enumerate(words[1:], 1):
                if "=" not in word and word.lower() in names:
                    words[index] = names[word.lower()]
                    used[words[index]] = used.get(words[index], 0) + 1
            if words != line.split():
                line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n", used


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brosize.flat_names",
                                     description="Give the nets of a flat extraction the names of the schematic's "
                                                 "subcell instances (x1_gate for gate inside x1).")
    parser.add_argument("schematic", type=Path, help="hierarchical schematic netlist")
    parser.add_argument("extracted", type=Path, help="flat extracted netlist")
    parser.add_argument("output", type=Path)
    parser.add_argument("--cell", required=True, help="top subcircuit")
    arguments = parser.parse_args(argv)
    try:
        names = inner_nets(arguments.schematic, arguments.cell)
        text, used = rename(arguments.extracted.read_text(), names)
        prefixes = {name.split("_")[0] for name in names.values()}
        missing = sorted(prefix for prefix in prefixes if not any(new.startswith(prefix + "_") for new in used))
        if missing:
            raise NamingError(f"{arguments.extracted} names no net inside {', '.join(missing)}")
    except (NamingError, OSError) as error:
        print(f"flat_names: error: {error}", file=sys.stderr)
        return 2
    arguments.output.write_text(text)
    print(f"flat_names: {len(used)} nets renamed in {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
