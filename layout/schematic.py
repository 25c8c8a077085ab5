# ------------------------------------------------------------------------------
# schematic.py    devices of the schematic netlists and parameter file
# ------------------------------------------------------------------------------

import json
import math
import re

SCALE = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
SIZES = ("w", "l", "ng")


def micron(text):
    """A SPICE length such as 0.7u, in um."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the length '{text}'")
    return float(match[1]) * SCALE.get(match[2], 1e6)


class Device:
    def __init__(self, name, nets, model, values):
        self.name   = name
        self.nets   = nets
        self.model  = model
        self.values = values

    def size(self, key):
        """A width or length in um."""
        return micron(self.values[key])

    @property
    def fingers(self):
        return int(self.values.get("ng", 1))

    def param(self, key):
        """The PCell's form of a size, such as '0.7u'."""
        return f"{self.size(key):g}u"


def logical_lines(path):
    """The lines of a SPICE file with each continuation joined to its line."""
    joined = []
    for line in open(path).read().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def read_subckt(path, cell):
    """{instance name without its X: Device} of one .subckt in a SPICE file."""
    devices, inside = {}, False
    for line in logical_lines(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == cell.lower()
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "Xx":
            nodes  = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            name   = words[0][1:]
            devices[name] = Device(name, nodes[:-1], nodes[-1], values)
    if not devices:
        raise ValueError(f"{path} holds no device of {cell}")
    return devices


def subckt_names(path):
    """Names of the subcircuits defined in a SPICE file, in lower case."""
    return {line.split()[1].lower() for line in open(path)
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def subckt_ports(path, cell):
    """The ports of one .subckt in a SPICE file, in order."""
    for line in logical_lines(path):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = []
            for word in words[2:]:
                if word.lower() == "params:" or "=" in word:
                    break
                ports.append(word)
            return ports
    raise ValueError(f"{path} holds no subcircuit {cell}")


def read_parameters(path, cell):
    """{device: {key: SPICE string}} of one cell of the parameter file written by brosize emit."""
    try:
        with open(path) as file:
            cells = json.load(file)["cells"]
    except OSError as error:
        raise ValueError(f"cannot read the parameter file {path}: {error}") from None
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"{path} is not a parameter file: {error!r}") from None
    if not isinstance(cells, dict) or not isinstance(cells.get(cell), dict):
        raise ValueError(f"{path} holds no cell {cell}")
    return cells[cell]


def size_value(key, text):
    """A size as a number: um for a length, a count for ng."""
    if key == "ng":
        return int(text)
    return micron(text)


def read_cell(netlist, parameters, cell):
    """The devices of read_subckt with their sizes from the parameter file.

    Instances of subcircuits defined in the same netlist are cells of their own
    and are left out.
    A device in only one of the two files, or a size that differs between them,
    is an error: the netlist is older than the parameter file.
    """
    devices = read_subckt(netlist, cell)
    subcells = subckt_names(netlist)
    devices = {name: device for name, device in devices.items() if device.model.lower() not in subcells}
    sizes = read_parameters(parameters, cell)
    for name in sorted(set(devices) ^ set(sizes)):
        where, other = (netlist, parameters) if name in devices else (parameters, netlist)
        raise ValueError(f"{cell} {name} is in {where} but not in {other}")

    for name, device in devices.items():
        given = sizes[name]
        if not isinstance(given, dict):
            raise ValueError(f"{parameters}: {cell} {name} has no sizes")
        for key in sorted(set(given) | (set(SIZES) & set(device.values))):
            value, drawn = given.get(key), device.values.get(key)
            if value is None:
                raise ValueError(f"{parameters}: {cell} {name} has no {key}, but {netlist} has {key}={drawn}")
            try:
                wanted = size_value(key, str(value))
            except ValueError:
                raise ValueError(f"{parameters}: {cell} {name} {key}={value!r} is not a size") from None
            try:
                same = drawn is not None and math.isclose(size_value(key, drawn), wanted, rel_tol=1e-9)
            except ValueError:
                same = False
            if not same:
                raise ValueError(f"{cell} {name} has {key}={drawn} in {netlist} but {key}={value} in "
                                 f"{parameters}: netlist the schematic again")
            device.values[key] = str(value)
    return devices
