# ------------------------------------------------------------------------------
# sampler.py    layout generator of the sampler top cell
# ------------------------------------------------------------------------------

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from canvas import (GRID, LABEL_DATATYPE, LAYERS, PIN_DATATYPE, TOPVIA, VIA, VIA_GAP, VIA_PAD,  # noqa: E402
                    Box, Canvas, around, snap)
from schematic import read_cell, read_subckt, subckt_ports  # noqa: E402

canvas = Canvas("sampler")
folder = os.path.dirname(os.path.abspath(output))  # noqa: F821

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The clock generator is mirrored, so that the phases for the bottom of the
# bootstrap cell leave it at its lower right corner. They run right along a
# corridor under the bootstrap cell and rise on Metal5 to their pins. The nets
# of the pins on the left edge of the bootstrap cell climb the channel between
# the cells on Metal3. Cs sits above the clock generator, level with the vout
# pin, and vin leaves at the bottom of the channel, well away from vout.

PITCH        = 0.7
CHANNEL_EDGE = 0.7
CELL_GAP     = 0.6
CORRIDOR_GAP = 0.3
RISER_STEP   = 1.0
RISER_CLEAR  = 0.36
METAL_SPACE  = 0.21
PLATE_GAP    = 0.6
TAB          = 2.0
TM1_WIDTH    = 1.64
TM1_SPACE    = 1.64
GUARD_VIAS   = 5
TIE_WIDTH    = 0.6
TIE_HEIGHT   = 1.0
TIE_PITCH    = 10.0
PORT         = 0.3

# Pins on the left edge of the bootstrap cell, reached through the channel
LEFT = ["pre", "vin", "vout", "vdd", "pdl"]

# Channel columns from the clock generator outwards
# vin takes the column farthest from Cs, behind the quiet vdd and pdl columns.
COLUMNS = ["pre", "vss", "vdd", "pdl", "vin"]

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

netlist   = read_subckt(schematic, "sampler")  # noqa: F821
capacitor = read_cell(schematic, parameters, "sampler")["Cs"]  # noqa: F821


def connections(cell):
    """{port: net} of the one instance of cell in the sampler."""
    found = [device for device in netlist.values() if device.model == cell]
    if len(found) != 1:
        raise ValueError(f"the sampler holds {len(found)} instances of {cell}")
    return dict(zip(subckt_ports(schematic, cell), found[0].nets))  # noqa: F821

# ------------------------------------------------------------------------------
# Subcells
# ------------------------------------------------------------------------------


def load(name):
    path   = globals().get(name) or os.path.join(folder, f"{name}.gds")
    source = pya.Layout()
    source.read(path)
    if not source.has_cell(name):
        raise ValueError(f"{path} holds no cell {name}")
    cell = canvas.layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


class Subcell:
    """A subcell with its Metal2 pins, named by the top nets they are on."""

    def __init__(self, name):
        self.name = name
        self.cell = load(name)
        nets      = connections(name)
        number    = LAYERS["metal2"][0]
        pins      = self.cell.shapes(canvas.layout.layer(number, PIN_DATATYPE))
        boxes     = [shape.dbbox() for shape in pins.each(pya.Shapes.SBoxes | pya.Shapes.SPolygons)]
        self.own  = {}
        for shape in self.cell.shapes(canvas.layout.layer(number, LABEL_DATATYPE)).each(pya.Shapes.STexts):
            point = shape.dtext.trans.disp.to_p()
            for box in boxes:
                if box.contains(point):
                    if shape.dtext.string not in nets:
                        raise ValueError(f"{name} has a pin {shape.dtext.string}, which is no port of it")
                    self.own[nets[shape.dtext.string]] = box
        if missing := sorted(set(nets.values()) - set(self.own)):
            raise ValueError(f"{name} has no Metal2 pin on {', '.join(missing)}")
        self.place(pya.DCplxTrans())

    def place(self, trans):
        self.trans = trans
        self.box   = self.placed(self.cell.dbbox())
        self.pins  = {net: self.placed(box) for net, box in self.own.items()}

    def insert(self):
        canvas.top.insert(pya.DCellInstArray(self.cell.cell_index(), self.trans))

    def placed(self, box):
        box = box.transformed(self.trans)
        return Box(box.left, box.bottom, box.right, box.top)

    def area(self, name, box):
        """The area of the subcell's shapes on one layer inside box, in um2."""
        dbu    = canvas.layout.dbu
        probe  = pya.DBox(box.x1, box.y1, box.x2, box.y2).transformed(self.trans.inverted()).to_itype(dbu)
        layer  = canvas.layout.layer(*LAYERS[name])
        region = pya.Region(self.cell.begin_shapes_rec_touching(layer, probe)) & pya.Region(probe)
        return region.area() * dbu * dbu


clock  = Subcell("clock_generator")
switch = Subcell("bootstrap_switch")

# Pins of the bootstrap cell on its left edge, which Metal2 must reach from outside
for net in LEFT:
    pin = switch.pins[net]
    if switch.area("metal2", Box(switch.box.x1 - 0.21, pin.y1 - 0.21, pin.x1 - 0.005, pin.y2 + 0.21)) > 0:
        raise ValueError(f"the {net} pin of the bootstrap cell cannot be reached from its left edge")
rising = sorted(set(switch.pins) - set(LEFT), key=lambda net: switch.pins[net].cy)

# Clock generator, mirrored
extent = clock.cell.dbbox()
clock.place(pya.DCplxTrans(1.0, 0, True, -extent.left, extent.top))
if stray := [net for net in rising + ["pre", "vdd", "pdl"] if clock.pins[net].x1 < clock.box.cx]:
    raise ValueError(f"{', '.join(stray)} must leave the clock generator on its right edge")

# Bootstrap cell beside the channel and over the corridor
columns = [clock.box.x2 + CHANNEL_EDGE + index * PITCH for index in range(len(COLUMNS))]
column  = dict(zip(COLUMNS, columns))
floor   = max(clock.pins[net].y2 for net in rising) + CORRIDOR_GAP
extent  = switch.cell.dbbox()
switch.place(pya.DCplxTrans(columns[-1] + CELL_GAP - extent.left, floor - extent.bottom))
clock.insert()
switch.insert()

# ------------------------------------------------------------------------------
# Corridor
# ------------------------------------------------------------------------------
# Each phase rises on Metal5 and drops onto the Metal2 track of its pin, at the
# first place along the track where the bootstrap cell leaves room for the stack.


def landing(pin, y_low, taken):
    """The x of the riser onto the track of pin, or None, tried outwards from the pin."""
    reach = switch.box.width
    for step in range(int(reach / (10 * GRID))):
        for x in dict.fromkeys((snap(pin.cx + step * 10 * GRID), snap(pin.cx - step * 10 * GRID))):
            span = Box(min(x, pin.cx), pin.y1, max(x, pin.cx), pin.y2)
            if switch.area("metal2", span) < span.width * span.height - 1e-6:
                continue
            pad = 2 * (VIA / 2 + VIA_PAD + METAL_SPACE)
            if any(switch.area(name, around(x, pin.cy, pad, pad)) > 0 for name in ("metal3", "metal4")):
                continue
            cut = VIA + 2 * VIA_GAP
            if any(switch.area(name, around(x, pin.cy, cut, cut)) > 0 for name in ("via2", "via3", "via4")):
                continue
            if switch.area("metal5", Box(x - RISER_CLEAR, y_low, x + RISER_CLEAR, pin.cy + RISER_CLEAR)) > 0:
                continue
            if all(abs(x - other) >= RISER_STEP for other in taken):
                return x
    return None


risers = {}
for net in rising:
    start, pin = clock.pins[net], switch.pins[net]
    x = landing(pin, start.cy, risers.values())
    if x is None:
        raise ValueError(f"no room to drop {net} onto its pin of the bootstrap cell")
    risers[net] = x
    canvas.track(net, start.cy).reach(start.x1).reach(x)
    canvas.via(x, start.cy, "metal2", "metal5")
    canvas.trunk(net, x, "metal5").reach(start.cy).reach(pin.cy)
    canvas.via(x, pin.cy, "metal2", "metal5")

# Substrate ties under the vss track
vss  = clock.pins["vss"]
x    = column["pdl"] + TIE_PITCH / 2
while x < risers["vss"] - TIE_PITCH / 2:
    canvas.ptap(Box(x - TIE_WIDTH / 2, vss.y1, x + TIE_WIDTH / 2, vss.y1 + TIE_HEIGHT))
    canvas.via(x, vss.cy, "metal1", "metal2")
    x += TIE_PITCH

# ------------------------------------------------------------------------------
# Sampling capacitor
# ------------------------------------------------------------------------------
# The top plate of Cd in the clock generator faces the top plate of Cs on
# TopMetal1, so a vss TopMetal1 shield is drawn between the two, hung from the
# bottom plate of Cs. Cs then takes the lowest place above the shield, or the top
# of the bootstrap cell, whichever is higher.

params  = {"w": capacitor.param("w"), "l": capacitor.param("l")}
variant = canvas.variant("cmim", params)
rim     = variant.dbbox()
sheet   = variant.dbbox_per_layer(canvas.layer("topmetal1"))
facing  = clock.placed(clock.cell.dbbox_per_layer(canvas.layer("topmetal1")))
guard   = Box(clock.box.x1, facing.y2 + TM1_SPACE, clock.box.x1 + rim.width(), facing.y2 + TM1_SPACE + TM1_WIDTH)
lowest  = guard.y2 + TM1_SPACE - sheet.bottom
origin  = (clock.box.x1 - rim.left, max(switch.box.y2 - rim.top, lowest))
plate   = canvas.place("cmim", params, *origin)
metal5  = max(plate.boxes("metal5"), key=lambda box: box.width)
top     = max(plate.boxes("topmetal1"), key=lambda box: box.width)

canvas.rect("topmetal1", guard)
canvas.rect("metal5", Box(guard.x1, guard.cy - TOPVIA / 2 - 0.1, guard.x2, metal5.y1))
for index in range(GUARD_VIAS):
    x = guard.x1 + TM1_WIDTH / 2 + index * (guard.width - TM1_WIDTH) / (GUARD_VIAS - 1)
    canvas.topvia(around(x, guard.cy, TOPVIA, TOPVIA))

# Top plate down to the vout pin
# The stack keeps clear of the vss plate and of the vdd and pdl columns, which pass the pin.
vout    = switch.pins["vout"]
stack_x = metal5.x2 + PLATE_GAP + TOPVIA / 2 + VIA_PAD
if stack_x > min(column["vdd"], column["pdl"]) - PITCH:
    raise ValueError(f"the vout stack at x={stack_x:g} meets the channel columns")
canvas.track("vout", vout.cy).reach(stack_x).reach(vout.x2)
canvas.via(stack_x, vout.cy, "metal2", "metal5")
landing = canvas.topvia(around(stack_x, vout.cy, TOPVIA, TOPVIA))
canvas.rect("topmetal1", Box(top.x2 - TAB, vout.cy - TAB / 2, landing.x2, vout.cy + TAB / 2))

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

for net in ("pre", "vdd", "pdl"):
    start, pin, x = clock.pins[net], switch.pins[net], column[net]
    canvas.track(net, start.cy).reach(start.x1).reach(x)
    canvas.via(x, start.cy, "metal2", "metal3")
    canvas.trunk(net, x).reach(start.cy).reach(pin.cy)
    canvas.via(x, pin.cy, "metal2", "metal3")
    canvas.track(net, pin.cy).reach(x).reach(pin.x2)

# vin down to the bottom edge
vin = switch.pins["vin"]
canvas.track("vin", vin.cy).reach(column["vin"]).reach(vin.x2)
canvas.via(column["vin"], vin.cy, "metal2", "metal3")
inlet = canvas.trunk("vin", column["vin"]).reach(vin.cy).reach(PORT / 2)

# vss up the channel to the plate, and a shield between the vin and vout stubs
# The shield runs into the bootstrap cell as far as its Metal2 leaves room, up to
# the vin pin.
shield = canvas.track("vss", (vin.cy + vout.cy) / 2).reach(column["vss"])
edge   = switch.box.x1
while edge < vin.x1:
    ahead = Box(edge, shield.at - shield.width / 2, edge + GRID, shield.at + shield.width / 2)
    if switch.area("metal2", ahead.grown(METAL_SPACE)) > 0:
        break
    edge = ahead.x2
shield.reach(edge - shield.width / 2)
canvas.via(column["vss"], vss.cy, "metal2", "metal3")
canvas.via(column["vss"], shield.at, "metal2", "metal3")
canvas.trunk("vss", column["vss"]).reach(vss.cy).reach(shield.at)

plate_tab = metal5.y1 + TAB / 2
canvas.via(column["vss"], plate_tab, "metal3", "metal5")
canvas.rect("metal5", Box(metal5.x2 - 0.5, plate_tab - TAB / 2, column["vss"] + 0.2, plate_tab + TAB / 2))

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# clk and pd are the clock generator's own pins. vdd and vss are named where its
# rails meet its left edge.

for net in ("clk", "pd"):
    pin = clock.pins[net]
    canvas.rect("metal2", pin)
    canvas.label(net, "metal2", pin)

for net in ("vdd", "vss"):
    pin  = clock.pins[net]
    port = Box(clock.box.x1, pin.y1, clock.box.x1 + pin.width, pin.y2)
    if clock.area("metal2", port) < port.width * port.height - 1e-6:
        raise ValueError(f"the {net} rail of the clock generator does not reach its left edge")
    canvas.rect("metal2", port)
    canvas.label(net, "metal2", port)

canvas.label("vin", "metal3", Box(inlet.at - PORT / 2, 0, inlet.at + PORT / 2, PORT))

# pdl meets the pd pin of the bootstrap cell, and the extracted net takes the top name from this label.
pdl = clock.pins["pdl"]
canvas.label("pdl", "metal2", around(column["pdl"], pdl.cy, PORT, PORT), pin=False)
canvas.label("vout", "topmetal1", around(top.cx, top.y2 - 1.0, 2.0, 2.0))

canvas.write(output)  # noqa: F821

area = canvas.top.dbbox()
print(f"sampler: {area.width():.2f} x {area.height():.2f} um, {area.width() * area.height():.0f} um2")
