# ------------------------------------------------------------------------------
# schematic.py    device sizes from the schematic netlists
# ------------------------------------------------------------------------------

import re

SCALE = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}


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


def read_subckt(path, cell):
    """{instance name without its X: Device} of one .subckt in a SPICE file."""
    joined = []
    for line in open(path).read().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    devices, inside = {}, False
    for line in joined:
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
