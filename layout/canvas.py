# ------------------------------------------------------------------------------
# canvas.py    shared drawing helpers of the brosize layouts
# ------------------------------------------------------------------------------

import pya

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "activ":       (1, 0),
    "gatpoly":     (5, 0),
    "cont":        (6, 0),
    "metal1":      (8, 0),
    "metal2":      (10, 0),
    "psd":         (14, 0),
    "via1":        (19, 0),
    "via2":        (29, 0),
    "metal3":      (30, 0),
    "nwell":       (31, 0),
    "mim":         (36, 0),
    "thickgateox": (44, 0),
    "via3":        (49, 0),
    "metal4":      (50, 0),
    "via4":        (66, 0),
    "metal5":      (67, 0),
    "topvia1":     (125, 0),
    "topmetal1":   (126, 0),
}

PIN_DATATYPE   = 2
LABEL_DATATYPE = 25

GRID        = 0.005
CONT        = 0.16
CONT_GAP    = 0.18
VIA         = 0.19
VIA_GAP     = 0.22
VIA_PAD     = 0.1
TOPVIA      = 0.42
TOPVIA_GAP  = 0.42
TRACK       = 0.3
STUB        = 0.16
M1_SPACE    = 0.18
NOTCH       = 0.3

METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS   = ["via1", "via2", "via3", "via4"]

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Box:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.x2 = sorted((snap(x1), snap(x2)))
        self.y1, self.y2 = sorted((snap(y1), snap(y2)))

    @property
    def cx(self):
        return snap((self.x1 + self.x2) / 2)

    @property
    def cy(self):
        return snap((self.y1 + self.y2) / 2)

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def joined(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    def __repr__(self):
        return f"Box({self.x1:g}, {self.y1:g}, {self.x2:g}, {self.y2:g})"


def around(x, y, width, height):
    return Box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def spread(start, stop, size, gap):
    """Lower edges of as many cuts of size as fit between start and stop, centred."""
    count = max(1, int((stop - start + gap) / (size + gap) + 1e-6))
    first = (start + stop - count * size - (count - 1) * gap) / 2
    return [snap(first + index * (size + gap)) for index in range(count)]

# ------------------------------------------------------------------------------
# Placed PCells
# ------------------------------------------------------------------------------


class Placed:
    """A PCell instance with its shapes in the top cell's um."""

    def __init__(self, canvas, instance):
        self.instance = instance
        self.shapes   = {}
        layout        = canvas.layout
        cell          = layout.cell(instance.cell_index)
        for index in layout.layer_indexes():
            info  = layout.get_info(index)
            boxes = []
            for shape in cell.shapes(index).each(pya.Shapes.SBoxes | pya.Shapes.SPolygons):
                box = shape.dbbox().transformed(instance.dcplx_trans)
                boxes.append(Box(box.left, box.bottom, box.right, box.top))
            if boxes:
                self.shapes.setdefault((info.layer, info.datatype), []).extend(boxes)

    def boxes(self, name, datatype=0):
        return self.shapes.get((LAYERS[name][0], datatype), [])


class Mos(Placed):
    """An nmosHV or pmosHV, its source and drain strips numbered from the left."""

    @property
    def strips(self):
        return sorted(self.boxes("metal1"), key=lambda box: box.x1)

    @property
    def gates(self):
        return sorted(self.boxes("gatpoly"), key=lambda box: box.x1)

    @property
    def channel(self):
        return max(self.boxes("activ"), key=lambda box: box.width * box.height)

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------


class Wire:
    """A straight wire of one net that grows to cover every point tapped on it."""

    def __init__(self, net, layer, at, horizontal, width=TRACK):
        self.net        = net
        self.layer      = layer
        self.at         = snap(at)
        self.horizontal = horizontal
        self.width      = width
        self.low        = None
        self.high       = None
        self.pads       = []

    def reach(self, position):
        position  = snap(position)
        self.low  = position if self.low is None else min(self.low, position)
        self.high = position if self.high is None else max(self.high, position)
        return self

    def box(self):
        half = self.width / 2
        if self.horizontal:
            return Box(self.low - half, self.at - half, self.high + half, self.at + half)
        return Box(self.at - half, self.low - half, self.at + half, self.high + half)

# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------


class Canvas:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top     = self.layout.create_cell(name)
        self.wires   = []
        if pya.Library.library_by_name("SG13_dev") is None:
            raise RuntimeError("the SG13_dev library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

    def layer(self, name, datatype=None):
        number, drawn = LAYERS[name]
        return self.layout.layer(number, drawn if datatype is None else datatype)

    def rect(self, name, box, datatype=None):
        self.top.shapes(self.layer(name, datatype)).insert(pya.DBox(box.x1, box.y1, box.x2, box.y2))
        return box

    def variant(self, pcell, params):
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"SG13_dev has no PCell {pcell}")
        return cell

    def place(self, pcell, params, x, y, rotation=0, mirror=False, kind=Placed):
        cell     = self.variant(pcell, params)
        trans    = pya.DCplxTrans(1.0, rotation, mirror, x, y)
        instance = self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return kind(self, instance)

    def transistor(self, device):
        pcell  = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[device.model]
        params = {"w": device.param("w"), "l": device.param("l"), "ng": str(device.fingers)}
        return pcell, params

    def span(self, device):
        """The width and height of a transistor's channel area."""
        box = self.variant(*self.transistor(device)).dbbox_per_layer(self.layer("activ"))
        return snap(box.width()), snap(box.height())

    def mos(self, device, x, y, flip=False):
        """A transistor whose channel starts at (x, y); flip swaps its left and right."""
        pcell, params = self.transistor(device)
        if flip:
            return self.place(pcell, params, x + self.span(device)[0], y, 180, True, Mos)
        return self.place(pcell, params, x, y, kind=Mos)

    def label(self, net, name, box, pin=True):
        """A net's name on one metal of the top cell, with a pin shape where it is a port."""
        if pin:
            self.rect(name, box, PIN_DATATYPE)
        text = pya.DText(net, pya.DTrans(box.cx, box.cy))
        self.top.shapes(self.layer(name, LABEL_DATATYPE)).insert(text)

    # ------------------------------------------------------------------------------
    # Cuts and stacks
    # ------------------------------------------------------------------------------

    def cuts(self, name, box, size, gap):
        for x in spread(box.x1, box.x2, size, gap):
            for y in spread(box.y1, box.y2, size, gap):
                self.rect(name, Box(x, y, x + size, y + size))

    def contacts(self, box):
        """Cont cuts filling box, which is the area that the cuts may take."""
        self.cuts("cont", box, CONT, CONT_GAP)

    def via(self, x, y, lower, upper, columns=1, rows=1):
        """A via array centred on (x, y) from one metal up to another, with a pad on each metal."""
        first, last = METALS.index(lower), METALS.index(upper)
        cut = around(x, y, columns * VIA + (columns - 1) * VIA_GAP, rows * VIA + (rows - 1) * VIA_GAP)
        pad = cut.grown(VIA_PAD)
        for level in range(first, last):
            self.cuts(VIAS[level], cut, VIA, VIA_GAP)
        for level in range(first, last + 1):
            self.rect(METALS[level], pad)
        return pad

    def topvia(self, box):
        """TopVia1 cuts from Metal5 to TopMetal1 over box, with the enclosures each metal needs."""
        self.cuts("topvia1", box, TOPVIA, TOPVIA_GAP)
        self.rect("metal5", box.grown(0.1))
        return self.rect("topmetal1", box.grown(0.42))

    # ------------------------------------------------------------------------------
    # Devices
    # ------------------------------------------------------------------------------

    def gate_contact(self, mos, below=False):
        """Poly bar across every finger over the gate ends, with a contact on each finger.

        The bar lies above the channel, or below it where asked. The Metal1 covers the
        contacts only, so that a source or drain strip can pass the bar.
        """
        channel, gates = mos.channel, mos.gates
        low = channel.y1 - 0.48 if below else channel.y2 + 0.18
        bar = self.rect("gatpoly", Box(gates[0].x1, low, gates[-1].x2, low + 0.30))
        for gate in gates:
            self.contacts(around(gate.cx, bar.cy, CONT, CONT))
        first, last = gates[0].cx, gates[-1].cx
        return self.rect("metal1", Box(first - 0.13, bar.cy - 0.13, last + 0.13, bar.cy + 0.13))

    def ntap(self, box):
        """An n+ well tie of our own, which needs no nBuLay, over box in an NWell.

        Activ, contacts and Metal1 only, so ptap reuses it under pSD.
        """
        self.rect("activ", box)
        self.contacts(box.grown(-0.07))
        return self.rect("metal1", box.grown(-0.02))

    def ptap(self, box):
        """A p+ tie of our own over box, outside any NWell.

        The kit's ptap1 PCell carries a sub! text over a Substrate marker, which the LVS decks
        extract as a ptap1 device that no schematic holds; this tie is a plain contact to the p-well.
        """
        self.rect("psd", box.grown(0.03))
        return self.ntap(box)

    def isolbox(self, device, x, y, tap, side="left"):
        """An isolbox whose isolated p-well starts at (x, y), its ring contacted on Metal1.

        The kit's PCell covers its n+ ring with Recog.diode, which keeps the LVS decks from
        seeing a well tie there, so the NWell ring would be a net of its own. A small n+ tap
        is added outside the marker on one side at height tap, strapped to the ring.
        """
        l, w = device.size("l"), device.size("w")
        placed = self.place("isolbox", {"l": device.param("l"), "w": device.param("w"),
                                        "wellwidth": "1.05u", "cont_ring": "O"}, x, y)
        placed.inner = Box(x, y, x + l - 2.1, y + w - 2.1)
        placed.outer = Box(x - 1.05, y - 1.05, x + l - 1.05, y + w - 1.05)
        placed.ring  = placed.boxes("metal1")

        edge, out = (placed.outer.x1, -1) if side == "left" else (placed.outer.x2, 1)
        self.rect("nwell", Box(edge + out * 0.95, tap - 0.6, edge - out * 0.3, tap + 0.6))
        self.rect("activ", Box(edge + out * 0.7, tap - 0.35, edge - out * 0.5, tap + 0.35))
        self.contacts(around(edge + out * 0.47, tap, CONT, CONT))
        placed.strap = self.rect("metal1", Box(edge + out * 0.6, tap - 0.2, edge - out * 0.65, tap + 0.2))
        return placed

    # ------------------------------------------------------------------------------
    # Wiring
    # ------------------------------------------------------------------------------

    def track(self, net, y, layer="metal2"):
        wire = Wire(net, layer, y, True)
        self.wires.append(wire)
        return wire

    def trunk(self, net, x, layer="metal3"):
        wire = Wire(net, layer, x, False)
        self.wires.append(wire)
        return wire

    def drop(self, pin, wire, x=None):
        """A Metal1 stub from a pin straight to a track, with a via up to it."""
        x = pin.cx if x is None else snap(x)
        if wire.at > pin.y2:
            self.rect("metal1", Box(x - STUB / 2, pin.y1, x + STUB / 2, wire.at))
        elif wire.at < pin.y1:
            self.rect("metal1", Box(x - STUB / 2, wire.at, x + STUB / 2, pin.y2))
        self.via(x, wire.at, "metal1", wire.layer)
        wire.reach(x)

    def leap(self, x, y, wire, layer="metal3"):
        """A via stack from Metal1 at (x, y) and a wire on a higher metal across the row to a track."""
        self.via(x, y, "metal1", layer)
        self.rect(layer, Box(x - TRACK / 2, min(y, wire.at), x + TRACK / 2, max(y, wire.at)))
        self.via(x, wire.at, wire.layer, layer)
        wire.reach(x)

    def jump(self, track, x, layer):
        """Carry a track up to another metal at x, as a new track of the same net."""
        self.via(x, track.at, track.layer, layer)
        track.reach(x)
        return self.track(track.net, track.at, layer).reach(x)

    def cross(self, track, trunk):
        """A via where a track meets a trunk of its net."""
        assert track.net == trunk.net, f"{track.net} meets {trunk.net}"
        lower, upper = sorted((track.layer, trunk.layer), key=METALS.index)
        trunk.pads.append(self.via(trunk.at, track.at, lower, upper))
        track.reach(trunk.at)
        trunk.reach(track.at)

    def close_notches(self):
        """Fill the gap between two via pads on a trunk where it is too narrow to be drawn."""
        for trunk in self.wires:
            pads = sorted(trunk.pads, key=lambda pad: pad.y1)
            for lower, upper in zip(pads, pads[1:]):
                if 0 < upper.y1 - lower.y2 < NOTCH:
                    self.rect(trunk.layer, Box(lower.x1, lower.y2, lower.x2, upper.y1))

    def write(self, path):
        self.close_notches()
        for wire in self.wires:
            if wire.low is not None:
                self.rect(wire.layer, wire.box())
        self.layout.write(path)
