# ------------------------------------------------------------------------------
# clock_generator.py    layout generator of the clock generator
# ------------------------------------------------------------------------------

from functools import reduce
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from canvas import TOPVIA, VIA, VIA_PAD, Box, Canvas, Mos, around, snap  # noqa: E402
from schematic import read_cell  # noqa: E402

devices = read_cell(schematic, parameters, "clock_generator")  # noqa: F821
canvas  = Canvas("clock_generator")

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

PITCH       = 0.62
COLUMN      = 0.65
WIRE        = VIA + 2 * VIA_PAD
DEVICE_GAP  = 0.5
TIE_GAP     = 0.9
TIE_WIDTH   = 0.6
TIE_HEIGHT  = (0.6, 1.0)
STAGGER     = 0.6
CROSS       = 0.5
SPAN_GAP    = 0.7
STRIP_CLEAR = 0.45
GATE_CLEAR  = 0.9
MIN_CHANNEL = 2.2
RAIL_EDGE   = 0.3
ROW_START   = 2.0
WELL_OVER   = 0.62
TGO_OVER    = {"n": (0.27, 0.52), "p": (0.62, 0.62)}
PSD_OVER    = (0.18, 0.4)
PLATE_RIM   = 0.6
STACK_GAP   = 0.75
PLATE_TAPS  = 3.0

RAILS   = ("vdd", "vss")
INPUTS  = ("clk", "pd")
OUTPUTS = ("pre", "trk", "hld", "hldd", "pdl")

# A stripe is a row of NMOS and a row of PMOS whose gates face each other across one
# channel, and a column holds one of each, or a pair of ties. The bottom stripe has
# its NMOS row below. The next one is mirrored, so that the two PMOS rows share one
# NWell and one channel of strips. Signals run from the inputs on the left to the
# drivers of the outputs on the right.
STRIPES = [
    ["ties",
     ("Mck1n", "Mck1p"), ("Mck2n", "Mck2p"),
     ("Mmtn", "Mmtp"), ("Mmin", "Mmip"), ("Mmfn", "Mmfp"), ("Mmkn", "Mmkp"),
     ("Mstn", "Mstp"), ("Msin", "Msip"), ("Msfn", "Msfp"), ("Mskn", "Mskp"), ("Mqbn", "Mqbp"),
     "ties",
     ("Mwtn", "Mwtp"), ("Mwnn", None), ("Mwin", "Mwip"),
     ("Msn", "Msp"), ("Msbn", "Msbp"), ("Mscn", "Mscp"), ("Msdn", "Msdp"), ("Manna", "Manpa"), ("Mannb", "Manpb"),
     ("Mqnna", "Mqnpa"), ("Mqnnb", "Mqnpb"), ("Mpl1n", "Mpl1p"), ("Mpl2n", "Mpl2p"),
     "ties"],
    ["ties",
     ("Mtk1n", "Mtk1p"), ("Mtk2n", "Mtk2p"),
     ("Mtf1n", "Mtf1p"), ("Mtf2n", "Mtf2p"), ("Mtf3n", "Mtf3p"), ("Mtf4n", "Mtf4p"),
     ("Mynna", "Mynpa"), ("Mynnb", "Mynpb"), ("Mhd1n", "Mhd1p"), ("Mhd2n", "Mhd2p"),
     "ties",
     ("Mdnna", "Mdnpa"), ("Mdnnb", "Mdnpb"), ("Mdd2n", "Mdd2p"), ("Mdd3n", "Mdd3p"),
     ("Muin", "Muip"), ("Mun", "Mup"), ("Mubn", "Mubp"), ("Mucn", "Mucp"), ("Mudn", "Mudp"), ("Muen", "Muep"),
     ("Mpnna", "Mpnpa"), ("Mpnnb", "Mpnpb"), ("Mpr1n", "Mpr1p"), ("Mpr2n", "Mpr2p"),
     "ties"],
]

# Capacitors over the rows, with the net of the top plate and the vss rail of the bottom plate
CAPACITORS = [("Cd", "ramp", "bottom"), ("Cp", "preramp", "top")]

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

BULK = {"sg13_hv_nmos": ("n", "vss"), "sg13_hv_pmos": ("p", "vdd")}

for name, device in devices.items():
    if device.model in BULK:
        bulk = BULK[device.model][1]
        if device.nets[3] != bulk or device.fingers != 1:
            raise ValueError(f"{name} must have one finger and its bulk on {bulk}")


def footprint(device):
    """Width and height of a transistor's channel area, and the x of its strips and gate from its left edge."""
    cell   = canvas.variant(*canvas.transistor(device))
    activ  = cell.dbbox_per_layer(canvas.layer("activ"))
    strips = sorted(shape.dbbox().center().x - activ.left for shape in cell.shapes(canvas.layer("metal1")).each())
    gate   = cell.dbbox_per_layer(canvas.layer("gatpoly")).center().x - activ.left
    return snap(activ.width()), snap(activ.height()), [snap(x) for x in strips], snap(gate)


class Item:
    """A transistor or a tie in a row."""

    def __init__(self, name, x, row):
        self.name = name
        self.x    = snap(x)
        self.flip = False
        if name == "tie":
            self.device = None
            self.net    = "vss" if row.kind == "n" else "vdd"
            self.width  = TIE_WIDTH
            self.depth  = TIE_HEIGHT[0]
        else:
            self.device = devices[name]
            self.width, self.depth, self.offsets, self.gate = footprint(self.device)

    def pins(self):
        """(net, x, key) of each pin, where key is the strip's place from the left, gate or tie."""
        if self.device is None:
            return [(self.net, snap(self.x + self.width / 2), "tie")]
        drain, gate, source = self.device.nets[:3]
        nets = [drain, source] if self.flip else [source, drain]
        strips = [(net, snap(self.x + offset), index) for index, (net, offset) in enumerate(zip(nets, self.offsets))]
        return strips + [(gate, snap(self.x + self.gate), "gate")]


class Row:
    """A row of one kind of transistor. Rows at even places have their gates up."""

    def __init__(self, index, kind):
        self.index = index
        self.kind  = kind
        self.up    = index % 2 == 0
        self.items = []
        self.depth = None
        self.base  = None

    def finish(self):
        """Make the ties as deep as the row, within their limits."""
        deepest = max(item.depth for item in self.items if item.device)
        for item in self.items:
            if item.device is None:
                item.depth = min(max(deepest, TIE_HEIGHT[0]), TIE_HEIGHT[1])
        self.depth = max(item.depth for item in self.items)

    def channel(self, key):
        """The channel that a pin of this row reaches."""
        return self.index + 1 if self.up == (key == "gate") else self.index

    def span(self, item):
        """An item's channel area, hung from the base on the gate side."""
        if self.up:
            return Box(item.x, self.base - item.depth, item.x + item.width, self.base)
        return Box(item.x, self.base, item.x + item.width, self.base + item.depth)


rows = []
for number, columns in enumerate(STRIPES):
    lower, upper = ("n", "p") if number % 2 == 0 else ("p", "n")
    rows += [Row(2 * number, lower), Row(2 * number + 1, upper)]
    nrow, prow = sorted(rows[-2:], key=lambda row: row.kind)

    cursor, previous = ROW_START, None
    for column in columns:
        if previous is not None:
            cursor += TIE_GAP if "ties" in (column, previous) else DEVICE_GAP
        if column == "ties":
            nrow.items.append(Item("tie", cursor, nrow))
            prow.items.append(Item("tie", cursor, prow))
            cursor += TIE_WIDTH
        else:
            # A column may hold one transistor only, the other name being None.
            nmos = Item(column[0], 0, nrow) if column[0] else None
            pmos = Item(column[1], 0, prow) if column[1] else None
            # A pair with two gate nets has its gates apart, so that their stubs can pass each other.
            shift = STAGGER if nmos and pmos and nmos.device.nets[1] != pmos.device.nets[1] else 0
            width = max(item.width for item in (nmos, pmos) if item) + shift
            if nmos:
                nmos.x = snap(cursor + (width - nmos.width + shift) / 2)
                nrow.items.append(nmos)
            if pmos:
                pmos.x = snap(cursor + (width - pmos.width - shift) / 2)
                prow.items.append(pmos)
            cursor += width
        previous = column

for row in rows:
    row.finish()

placed = {item.name for row in rows for item in row.items}
if missing := [name for name, device in devices.items() if device.model in BULK and name not in placed]:
    raise ValueError(f"no place for {', '.join(missing)}")

CHANNELS = len(rows) + 1
WIDTH    = snap(max(item.x + item.width for row in rows for item in row.items) + ROW_START)

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
# Channel c lies between row c - 1 and row c. Strips leave a row on the side away
# from its gates, so every channel is either a gate channel or a strip channel.


class Pin:
    def __init__(self, net, x, item, key, channel, side):
        self.net, self.x, self.item, self.key = net, x, item, key
        self.channel, self.side = channel, side


def strip_channel(channel):
    return channel % 2 == 0


def all_pins():
    found = []
    for row in rows:
        for item in row.items:
            for net, x, key in item.pins():
                channel = row.channel(key)
                found.append(Pin(net, x, item, key, channel, "below" if row.index < channel else "above"))
    return found


def spread():
    """The summed length of every net in every channel."""
    ends = {}
    for pin in all_pins():
        low, high = ends.get((pin.channel, pin.net), (pin.x, pin.x))
        ends[(pin.channel, pin.net)] = (min(low, pin.x), max(high, pin.x))
    return sum(high - low for low, high in ends.values())


# Strip order
for sweep in range(4):
    changed = False
    for row in rows:
        for item in row.items:
            if item.device is None:
                continue
            before = spread()
            item.flip = not item.flip
            if spread() < before - 1e-6:
                changed = True
            else:
                item.flip = not item.flip
    if not changed:
        break

pins = all_pins()

# ------------------------------------------------------------------------------
# Routing plan
# ------------------------------------------------------------------------------
# Each net takes one Metal2 track in each channel that it reaches, and one Metal3
# trunk in a column of the grid where it reaches more than one channel. A net is
# split in two tracks of a channel only where one track could not be ordered.

COLUMNS = [snap(RAIL_EDGE + 0.1 + index * COLUMN) for index in range(int((WIDTH - 2 * RAIL_EDGE - 0.2) / COLUMN) + 1)]
STRAPS  = {"vss": [0, len(COLUMNS) - 1], "vdd": [1, len(COLUMNS) - 2]}


class Segment:
    """The part of a net on one track of a channel."""

    def __init__(self, net, channel, part):
        self.net, self.channel, self.part = net, channel, part
        self.pins  = []
        self.reach = []
        self.rail  = None
        self.track = None
        self.port  = False
        self.wire  = None

    @property
    def low(self):
        return min(self.reach)

    @property
    def high(self):
        return max(self.reach)


class Trunk:
    def __init__(self, net, column, first, last):
        self.net, self.first, self.last = net, first, last
        self.x    = COLUMNS[column]
        self.wire = None


class Cycle(Exception):
    """The tracks of a channel cannot be ordered unless this segment is split."""

    def __init__(self, segment):
        super().__init__(f"{segment.net} in channel {segment.channel}")
        self.segment = segment


def plan(split):
    """Segments, trunks and track counts of every channel."""
    segments = {}
    for pin in pins:
        rail = pin.net in RAILS and strip_channel(pin.channel)
        part = pin.side if rail or (pin.net, pin.channel) in split else None
        key  = (pin.net, pin.channel, part)
        if key not in segments:
            segments[key] = Segment(*key)
        segments[key].pins.append(pin)
        segments[key].reach.append(pin.x)

    # Rails along the whole cell, on the outer tracks of their channel
    for segment in segments.values():
        if segment.net in RAILS and strip_channel(segment.channel):
            if segment.channel in (0, CHANNELS - 1):
                segment.rail = "bottom" if segment.channel == 0 else "top"
            else:
                segment.rail = "bottom" if segment.part == "below" else "top"
            segment.reach += [WIRE / 2, WIDTH - WIRE / 2]

    by_net = {}
    for segment in segments.values():
        by_net.setdefault(segment.net, []).append(segment)

    # Ports on the left and right edges
    for net in INPUTS + OUTPUTS:
        if net in INPUTS:
            segment = min(by_net[net], key=lambda one: one.low)
            segment.reach.append(WIRE / 2)
        else:
            segment = max(by_net[net], key=lambda one: one.high)
            segment.reach.append(WIDTH - WIRE / 2)
        segment.port = True

    # Trunks
    # Two trunks share a column only where they share no channel.
    taken  = {column: [] for column in range(len(COLUMNS))}
    trunks = {}

    def channels(net):
        return min(segment.channel for segment in by_net[net]), max(segment.channel for segment in by_net[net])

    def detour(net, x):
        return sum(max(segment.low - x, 0, x - segment.high) for segment in by_net[net])

    for net, columns in STRAPS.items():
        for column in columns:
            trunks.setdefault(net, []).append(Trunk(net, column, *channels(net)))
            taken[column].append(channels(net))

    wanted = [net for net in by_net if net not in STRAPS and len(by_net[net]) > 1]
    for net in sorted(wanted, key=lambda net: channels(net)[0] - channels(net)[1]):
        first, last = channels(net)
        free = [column for column, used in taken.items() if all(last < low or first > high for low, high in used)]
        if not free:
            raise ValueError(f"no column is free for a trunk of {net}")
        column = min(free, key=lambda column: (detour(net, COLUMNS[column]), column))
        taken[column].append((first, last))
        trunks[net] = [Trunk(net, column, first, last)]

    for net, runs in trunks.items():
        for segment in by_net[net]:
            segment.reach += [trunk.x for trunk in runs if trunk.first <= segment.channel <= trunk.last]

    counts = [order([segment for segment in segments.values() if segment.channel == channel])
              for channel in range(CHANNELS)]
    return segments, by_net, trunks, counts


def order(inside):
    """Number the tracks of a channel from the bottom and give each segment one; returns their count.

    A stub from below and one from above that pass closer than CROSS could not clear
    each other's via, so the segment of the one from below must lie lower. Within
    that order each track is filled from the left.
    """
    lower = {segment: set() for segment in inside}
    for one in inside:
        for other in inside:
            if one is not other and any(a.side == "below" and b.side == "above" and abs(a.x - b.x) < CROSS
                                        for a in one.pins for b in other.pins):
                lower[other].add(one)

    bottom = [segment for segment in inside if segment.rail == "bottom"]
    top    = [segment for segment in inside if segment.rail == "top"]
    for segment in bottom:
        segment.track = 0
    track = 1 if bottom else 0

    left = [segment for segment in inside if segment.rail is None]
    while left:
        done  = {segment for segment in inside if segment.track is not None}
        ready = [segment for segment in left if lower[segment] <= done]
        if not ready:
            raise Cycle(on_cycle(left, lower))
        end = None
        for segment in sorted(ready, key=lambda one: one.low):
            if end is None or segment.low >= end + SPAN_GAP:
                segment.track = track
                left.remove(segment)
                end = segment.high
        track += 1

    for segment in top:
        segment.track = track
    return track + (1 if top else 0)


def on_cycle(left, lower):
    """The segment with the most pins on a cycle of the lower-than relation."""
    path = [left[0]]
    while True:
        following = next(segment for segment in lower[path[-1]] if segment in left)
        if following in path:
            return max(path[path.index(following):], key=lambda one: len(one.pins))
        path.append(following)


split = set()
while True:
    try:
        segments, by_net, trunks, counts = plan(split)
        break
    except Cycle as cycle:
        split.add((cycle.segment.net, cycle.segment.channel))

# ------------------------------------------------------------------------------
# Heights
# ------------------------------------------------------------------------------
# A gate channel is measured from the bases of its rows, a strip channel from the
# far edges of their deepest items. The minimum keeps the oxide and wells apart.

first_track = {}
edge        = None
for channel in range(CHANNELS):
    clear = STRIP_CLEAR if strip_channel(channel) else GATE_CLEAR
    first = RAIL_EDGE if channel == 0 else edge + clear
    last  = first + (counts[channel] - 1) * PITCH
    if channel == CHANNELS - 1:
        first_track[channel] = snap(first)
        HEIGHT = snap(last + RAIL_EDGE)
        break

    upper = last + clear
    if channel > 0 and upper - edge < MIN_CHANNEL:
        first += (MIN_CHANNEL - (upper - edge)) / 2
        upper  = edge + MIN_CHANNEL
    first_track[channel] = snap(first)

    row = rows[channel]
    if row.up:
        row.base = snap(upper + row.depth)
        edge     = row.base
    else:
        row.base = snap(upper)
        edge     = row.base + row.depth

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------


def place(item, area, up):
    """A transistor over area, mirrored where its row has the gates down, and flipped where asked."""
    pcell, params = canvas.transistor(item.device)
    origin = (area.x2 if item.flip else area.x1, area.y1 if up else area.y2)
    mos    = canvas.place(pcell, params, *origin, 180 if item.flip else 0, item.flip == up, Mos)
    if abs(mos.channel.x1 - area.x1) > 1e-3 or abs(mos.channel.y1 - area.y1) > 1e-3:
        raise ValueError(f"{item.name} landed at {mos.channel}, not at {area}")
    return mos


for row in rows:
    for item in row.items:
        area = row.span(item)
        if item.device is None:
            item.boxes = {"tie": canvas.ptap(area) if row.kind == "n" else canvas.ntap(area)}
        else:
            mos = place(item, area, row.up)
            item.boxes = {0: mos.strips[0], 1: mos.strips[1], "gate": canvas.gate_contact(mos, below=not row.up)}


def groups(row):
    """The transistors of a row between its ties."""
    found = [[]]
    for item in row.items:
        if item.device is None:
            found.append([])
        else:
            found[-1].append(item)
    return [group for group in found if group]


# Oxide and implant over each group
# Neighbouring devices would leave slivers of pSD and ThickGateOx under the minimum space.
for row in rows:
    for group in groups(row):
        area = reduce(Box.joined, [row.span(item) for item in group])
        canvas.rect("thickgateox", area.grown(*TGO_OVER[row.kind]))
        if row.kind == "p":
            canvas.rect("psd", area.grown(*PSD_OVER))

# One NWell over the two PMOS rows of each strip channel
wells = {}
for row in rows:
    if row.kind == "p":
        wells.setdefault((row.index + 1) // 2, []).extend(row.span(item) for item in row.items)
for areas in wells.values():
    canvas.rect("nwell", reduce(Box.joined, areas).grown(WELL_OVER))

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

for segment in segments.values():
    segment.wire = canvas.track(segment.net, first_track[segment.channel] + segment.track * PITCH)
    segment.wire.width = WIRE
    for x in segment.reach:
        segment.wire.reach(x)
    for pin in segment.pins:
        box = pin.item.boxes[pin.key]
        if abs(box.cx - pin.x) > 1e-3:
            raise ValueError(f"a pin of {pin.item.name} is at x={box.cx:g}, planned at {pin.x:g}")
        canvas.drop(box, segment.wire, pin.x)

for net, runs in trunks.items():
    for trunk in runs:
        trunk.wire = canvas.trunk(net, trunk.x)
        trunk.wire.width = WIRE
        for segment in by_net[net]:
            if trunk.first <= segment.channel <= trunk.last:
                canvas.cross(segment.wire, trunk.wire)

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
# Each lies over the rows with its Metal5 rim over a vss rail. Metal4 is used only
# in the stacks beside it, where the top plate comes down to the trunk of its net.

straps = [COLUMNS[column] for columns in STRAPS.values() for column in columns]
for name, net, side in CAPACITORS:
    device = devices[name]
    params = {"w": device.param("w"), "l": device.param("l")}
    size   = canvas.variant("cmim", params).dbbox_per_layer(canvas.layer("mim"))
    width, height = snap(size.width()), snap(size.height())
    trunk  = trunks[net][0]
    mim_y  = PLATE_RIM if side == "bottom" else HEIGHT - PLATE_RIM - height
    low    = max(trunk.wire.low, mim_y + 1.0)
    high   = min(trunk.wire.high, mim_y + height - 1.0)
    if low > high:
        raise ValueError(f"the trunk of {net} does not reach {name}")
    stack_y = snap(min(max(mim_y + height / 2, low), high))

    mim_x = trunk.x - STACK_GAP - PLATE_RIM - width
    if mim_x < PLATE_RIM:
        mim_x = trunk.x + STACK_GAP + PLATE_RIM
    if mim_x + width + PLATE_RIM > WIDTH:
        raise ValueError(f"{name} fits on neither side of the trunk of {net}")
    mim = Box(mim_x, mim_y, mim_x + width, mim_y + height)
    canvas.place("cmim", params, mim.x1, mim.y1)

    # Top plate
    canvas.topvia(around(trunk.x, stack_y, TOPVIA, TOPVIA))
    canvas.via(trunk.x, stack_y, "metal3", "metal5")
    if mim.x2 < trunk.x:
        canvas.rect("topmetal1", Box(mim.x2 - 2.0, stack_y - 1.0, trunk.x + 1.0, stack_y + 1.0))
    else:
        canvas.rect("topmetal1", Box(trunk.x - 1.0, stack_y - 1.0, mim.x1 + 2.0, stack_y + 1.0))

    # Bottom plate
    rail_y = RAIL_EDGE if side == "bottom" else HEIGHT - RAIL_EDGE
    count  = max(2, int((width - 1.0) / PLATE_TAPS) + 1)
    for index in range(count):
        x = snap(mim.x1 + 0.5 + index * (width - 1.0) / (count - 1))
        if all(abs(x - strap) > COLUMN for strap in straps):
            canvas.via(x, rail_y, "metal2", "metal5")

# ------------------------------------------------------------------------------
# Ports and names
# ------------------------------------------------------------------------------

for segment in segments.values():
    if segment.port:
        x = WIRE / 2 if segment.net in INPUTS else WIDTH - WIRE / 2
        canvas.label(segment.net, "metal2", around(x, segment.wire.at, WIRE, WIRE))

for net in RAILS:
    rail = max((segment for segment in by_net[net] if segment.rail), key=lambda one: one.wire.at)
    canvas.label(net, "metal2", around(WIDTH - WIRE / 2, rail.wire.at, WIRE, WIRE))

# Inner nets
# They are named in the layout too, so that the extracted netlist keeps the schematic's names for probes.
for net, parts in by_net.items():
    if net not in RAILS + INPUTS + OUTPUTS:
        wire = min(parts, key=lambda one: (one.channel, one.wire.at)).wire
        canvas.label(net, "metal2", around(wire.low, wire.at, 0.3, 0.3), pin=False)

canvas.write(output)  # noqa: F821
print(f"clock_generator: {WIDTH:g} x {HEIGHT:g} um, tracks {counts}, split {sorted(split) or 'none'}")
