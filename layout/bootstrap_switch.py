# ------------------------------------------------------------------------------
# bootstrap_switch.py    layout generator of the bootstrapped switch
# ------------------------------------------------------------------------------

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from canvas import GRID, M1_SPACE, STUB, VIA, VIA_PAD, Box, Canvas, around, snap  # noqa: E402
from schematic import read_cell  # noqa: E402

devices = read_cell(schematic, parameters, "bootstrap_switch")  # noqa: F821
canvas  = Canvas("bootstrap_switch")

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

PITCH      = 0.7
BELOW      = 0.7
ABOVE      = 0.9
EDGE       = 0.25
DEVICE_GAP = 0.5
TIE_GAP    = {"well": 0.9, "isolbox": 0.6, "substrate": 0.6}
TIE_WIDTH  = 0.6
TIE_HEIGHT = 1.0
WELL_EDGE  = 0.7
WELL_OVER  = 1.0
REGION_GAP = 2.4
RING       = 1.05
RING_TAP   = 0.95
RAILS      = ("vdd", "vss")
SHIELD     = 0.2

# Trunks of the bus between the columns, from the left column outwards
# The gate trunk has a free slot on each side, as every fF on it costs boost. In hold
# vin moves full scale while vout and the weakly held nodes must keep still, so the
# vin trunk has bot and pwsw (both tied to vss in hold) on one side and vss on the
# other, and vout lies beyond vss with only the short hld trunk after it. vr and vp,
# the supply side of the precharge path, lie beside vdd with a free slot towards qg,
# because qg and the top plate lift vp at every boost. trk joins the bleeders of the
# pre-track and discharge rows to Mpt.
BUS = ["top", None, "gate", None, "vdd", "vr", "vp", None, "qg", "pg", "casc", "pre", "trk", "preb", "pwsw", "bot", "vin", "vss", "vout", "hld"]

# A row runs left to right and names each device with the net of its leftmost strip.
# Tracks below and above the row are listed from the row outwards. A strip drops to
# its net's track below the row where there is one, and otherwise rises to the track
# above. A gate rises to its track above, or crosses its channel on Metal3 to one below
# where its net has none above. A screen is a rail at the height of the row, from its
# end to the bus, between the tracks below and above. A shielded device gets a Metal1
# line on a rail over each gate, dropped to the rail's track below, so that its source
# and drain strips do not face each other.
LEFT = [
    dict(name="pullup", kind="well", row=[("tap", "vdd"), ("Mpu", "pg"), ("Mk", "vdd")],
         below=["vdd", "vr", "pg", "casc"], above=["gate", "hld"]),
    dict(name="cascode", kind="isolbox", box="D3", row=[("tie", "casc"), ("Mc", "casc")],
         below=["gate", "casc"], above=["vdd"]),
    dict(name="pretrack_n", kind="substrate", row=[("tie", "vss"), ("Mvb", "vp"), ("Min", "preb"), ("Mtn", "vin"), ("tie", "vss")],
         below=["vin", "vss", "preb", "vp"], above=["pre", "trk", "vss", "vout"], shield={"Mtn": "vss"}),
    dict(name="switch", kind="isolbox", box="D1", row=[("tie", "pwsw"), ("Mwk", "pwsw"), ("M1", "vin")],
         below=["vin", "vss", "pwsw"], above=["gate", "vss", "vout"], screen="vss", shield={"M1": "vss"}),
    dict(name="driver", kind="well", row=[("tap", "top"), ("Mqp", "qg"), ("Ms", "top")],
         below=["gate", "top", "qg"], above=["pg"]),
    dict(name="precharge", kind="well", row=[("tap", "nwp"), ("Mw3", "nwp"), ("Mp", "vp"), ("Mw4", "top")],
         below=["vp", "vdd", "top", "nwp"], above=["qg", "vdd"]),
    dict(name="powerdown", kind="well", row=[("tap", "vdd"), ("Mr", "vdd"), ("Mpd", "vr")],
         below=["vp", "vr", "vdd"], above=["pd", "vss"]),
]
RIGHT = [
    dict(name="discharge", kind="substrate", row=[("tie", "vss"), ("Mcb", "casc"), ("Md", "vss"), ("Mb", "vss"), ("Mwp", "vss"), ("tie", "vss")],
         below=["vss", "casc", "bot", "pwsw", "preb"], above=["hld", "hldd", "trk"]),
    dict(name="bottom", kind="isolbox", box="D2", row=[("tie", "bot"), ("Mbin", "vin"), ("Mpb", "bot"), ("Mpt", "pg"), ("Mqn", "bot")],
         below=["vin", "bot", "qg"], above=["gate", "trk", "pg"], screen="vss"),
    dict(name="pretrack_p", kind="well", row=[("Mtp", "vout"), ("Mip", "vdd"), ("tap", "vdd")],
         below=["vin", "vdd"], above=["vout", "vdd", "preb", "pre"], shield={"Mtp": "vdd"}),
]

# ------------------------------------------------------------------------------
# Regions
# ------------------------------------------------------------------------------


def clear_of(x, other):
    """x moved away from other until a via pad at one keeps the Metal1 space to a stub at the other."""
    short = M1_SPACE - (abs(x - other) - VIA / 2 - VIA_PAD - STUB / 2)
    shift = math.ceil(max(short, 0) / GRID - 1e-6) * GRID
    return x + math.copysign(shift, x - other)


def strips(name, left):
    """The nets of a device's strips from the left, and whether it must be flipped."""
    device = devices[name]
    drain, source = device.nets[0], device.nets[2]
    if device.fingers % 2 == 0:
        assert left == source, f"{name} has its source {source} on its outer strips"
        return [source, drain] * (device.fingers // 2) + [source], False
    assert device.fingers == 1 and left in (drain, source), f"{name} has no strip on {left}"
    return [left, drain if left == source else source], left == drain


class Region:
    def __init__(self, spec, side):
        """A row of devices with its tracks; side is where the bus lies."""
        self.spec      = spec
        self.side      = side
        self.items     = []
        self.shortfall = None
        for token, net in spec["row"]:
            if token in ("tie", "tap"):
                self.items.append((token, net, TIE_WIDTH, TIE_HEIGHT))
            else:
                self.items.append((token, net, *canvas.span(devices[token])))

        ties = [token in ("tie", "tap") for token, *_ in self.items]
        gaps = [TIE_GAP[spec["kind"]] if one or two else DEVICE_GAP for one, two in zip(ties, ties[1:])]
        self.gaps    = gaps
        self.content = sum(item[2] for item in self.items) + sum(gaps)
        self.deepest = max(item[3] for item in self.items)
        self.stack   = (2 * EDGE + BELOW + ABOVE + self.deepest
                        + PITCH * (len(spec["below"]) - 1 + len(spec["above"]) - 1))

        if spec["kind"] == "isolbox":
            box = devices[spec["box"]]
            need = (self.content + 2 * WELL_EDGE + 2 * RING, self.stack + 2 * RING)
            have = (box.size("l"), box.size("w"))
            if have[0] < need[0] - 1e-6 or have[1] < need[1] - 1e-6:
                self.shortfall = (f"{box.name} needs at least l={math.ceil(need[0] * 10) / 10:g}u "
                                  f"w={math.ceil(need[1] * 10) / 10:g}u, the schematic has l={have[0]:g}u w={have[1]:g}u")
            self.width, self.height = have[0] + RING_TAP, have[1]
        elif spec["kind"] == "well":
            self.width, self.height = self.content + 2 * WELL_OVER, self.stack
        else:
            self.width, self.height = self.content, self.stack

    def place(self, x, y):
        spec = self.spec
        if spec["kind"] == "isolbox":
            outer_x = x + (RING_TAP if self.side == "left" else 0)
            inner   = Box(outer_x + RING, y + RING, outer_x + self.width - RING_TAP - RING, y + self.height - RING)
            start   = inner.x1 + (inner.width - self.content) / 2
            bottom  = inner.y1
            # The ring tap sits under the lowest track, so that its strap to vdd crosses none.
            self.isolation = canvas.isolbox(devices[spec["box"]], inner.x1, inner.y1, inner.y1 - 0.45, self.side)
        else:
            start  = x + (WELL_OVER if spec["kind"] == "well" else 0)
            bottom = y
        self.box = Box(x, y, x + self.width, y + self.height)

        lowest  = bottom + EDGE
        below   = {net: canvas.track(net, lowest + PITCH * (len(spec["below"]) - 1 - index))
                   for index, net in enumerate(spec["below"])}
        top     = lowest + PITCH * (len(spec["below"]) - 1) + BELOW + self.deepest
        above   = {net: canvas.track(net, top + ABOVE + PITCH * index) for index, net in enumerate(spec["above"])}
        self.below, self.above, self.top = below, above, top

        cursor, self.mos = start, {}
        for (token, net, width, height), gap in zip(self.items, self.gaps + [0]):
            if token == "tie":
                canvas.drop(canvas.ptap(Box(cursor, top - height, cursor + width, top)), below[net])
            elif token == "tap":
                canvas.drop(canvas.ntap(Box(cursor, top - height, cursor + width, top)), below[net])
            else:
                nets, flip = strips(token, net)
                self.mos[token] = canvas.mos(devices[token], cursor, top - height, flip)
                shield = spec.get("shield", {}).get(token)
                self.connect(token, nets, shielded=shield is not None)
                if shield:
                    self.shield(token, below[shield])
            cursor += width + gap

        # Rails as shields
        # A vdd or vss track runs at least as far along the row as the tracks beside it.
        for names, tracks in ((spec["below"], below), (spec["above"], above)):
            for index, net in enumerate(names):
                if net not in RAILS:
                    continue
                for neighbour in names[max(index - 1, 0):index + 2]:
                    if tracks[neighbour].low is not None:
                        tracks[net].reach(tracks[neighbour].low).reach(tracks[neighbour].high)

        # Screen
        self.screens = []
        if spec.get("screen"):
            edge = start + self.content + DEVICE_GAP if self.side == "right" else start - DEVICE_GAP
            at   = (below[spec["below"][0]].at + above[spec["above"][0]].at) / 2
            self.screens.append(canvas.track(spec["screen"], at).reach(edge))

        # Implant and oxide over the whole row
        # Neighbouring devices would leave slivers of pSD and ThickGateOx under the minimum space.
        channels = [mos.channel for mos in self.mos.values()]
        first, last = min(box.x1 for box in channels), max(box.x2 for box in channels)
        floor = top - max(box.height for box in channels)
        if spec["kind"] == "well":
            canvas.rect("nwell", Box(x, top - self.deepest - 0.62, x + self.width, top + 0.62))
            canvas.rect("psd", Box(first - 0.18, floor - 0.4, last + 0.18, top + 0.4))
        else:
            canvas.rect("thickgateox", Box(first - 0.27, floor - 0.52, last + 0.27, top + 0.52))

    def connect(self, token, nets, shielded):
        """The strips and the gate of a transistor to their tracks."""
        mos   = self.mos[token]
        gate  = canvas.gate_contact(mos)
        entry = gate.cx
        for strip, net in zip(mos.strips, nets):
            if net in self.below:
                # A shield's stub passes the via of a strip that drops, so the via moves
                # away from the nearest gate where a 0.5 um gate leaves too little room.
                x = strip.cx
                if shielded:
                    x = clear_of(x, min((finger.cx for finger in mos.gates), key=lambda cx: abs(x - cx)))
                canvas.drop(strip, self.below[net], x)
                continue

            # A strip that rises passes the gate contact and the via where the gate meets
            # its track, and moves out to keep the Metal1 space to that via (a 0.5 um gate
            # is too short for it). A strip under the contact goes over it on Metal3 from its
            # lower end, and the gate then meets its track over its first finger.
            beside = max(gate.x1 - strip.cx, strip.cx - gate.x2) - STUB / 2
            if beside < M1_SPACE:
                canvas.leap(strip.cx, strip.y1, self.above[net])
                entry = mos.gates[0].cx
                continue
            canvas.drop(strip, self.above[net], clear_of(strip.cx, gate.cx))

        net = devices[token].nets[1]
        if net in self.above:
            canvas.drop(gate, self.above[net], entry)
        else:
            canvas.leap(gate.cx, gate.cy, self.below[net])

    def shield(self, token, track):
        """A rail's Metal1 line over each gate of a transistor, from the foot of its channel."""
        mos = self.mos[token]
        for gate in mos.gates:
            line = canvas.rect("metal1", Box(gate.cx - SHIELD / 2, mos.channel.y1, gate.cx + SHIELD / 2, mos.channel.y2))
            canvas.drop(line, track)

    def tracks(self):
        return list(self.below.values()) + list(self.above.values()) + self.screens

    def bus_tracks(self):
        """The tracks that run to a trunk of their net."""
        return [track for track in self.tracks() if track.net in trunks]


def stack(regions, place_x):
    y = 0.0
    for region in regions:
        region.place(place_x(region), y)
        y += region.height + REGION_GAP


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# The left column is aligned on its right edge and the right one on its left edge,
# so that every track reaches the bus from its own side.

LEFT_EDGE = 30.0
BUS_LEFT  = LEFT_EDGE + 0.8
BUS_JUMP  = BUS_LEFT + PITCH * len(BUS)
RIGHT_X   = BUS_JUMP + 0.6

left    = [Region(spec, "right") for spec in LEFT]
right   = [Region(spec, "left") for spec in RIGHT]
regions = {region.spec["name"]: region for region in left + right}
if short := [region.shortfall for region in left + right if region.shortfall]:
    raise ValueError("; ".join(short))
stack(left, lambda region: LEFT_EDGE - region.width)
stack(right, lambda region: RIGHT_X)
trunks = {net: canvas.trunk(net, BUS_LEFT + PITCH * index) for index, net in enumerate(BUS) if net}

# ------------------------------------------------------------------------------
# Bus
# ------------------------------------------------------------------------------

for region in left:
    for track in region.bus_tracks():
        canvas.cross(track, trunks[track.net])
for region in right:
    for track in region.bus_tracks():
        canvas.cross(canvas.jump(track, BUS_JUMP, "metal4"), trunks[track.net])

# Isolbox rings
for region in left + right:
    if region.spec["kind"] == "isolbox":
        strap = region.isolation.strap
        ring  = canvas.track("vdd", strap.cy)
        canvas.drop(strap, ring, strap.x1 + 0.2 if region.side == "left" else strap.x2 - 0.2)
        if region.side == "left":
            canvas.cross(canvas.jump(ring, BUS_JUMP, "metal4"), trunks["vdd"])
        else:
            canvas.cross(ring, trunks["vdd"])

# ------------------------------------------------------------------------------
# Bootstrap capacitor
# ------------------------------------------------------------------------------

capacitor = devices["Cb"]
plate_x   = RIGHT_X + 0.6
plate_y   = right[-1].box.y2 + REGION_GAP + 0.6
cap       = canvas.place("cmim", {"w": capacitor.param("w"), "l": capacitor.param("l")}, plate_x, plate_y)
mim       = cap.boxes("mim")[0]

# Bottom plate to the bus on Metal5
bottom_y = mim.y1 + 1.5
canvas.rect("metal5", Box(trunks["bot"].at - 0.5, bottom_y - 0.5, mim.x1, bottom_y + 0.5))
canvas.via(trunks["bot"].at, bottom_y, "metal3", "metal5", 1, 2)
trunks["bot"].reach(bottom_y)

# Top plate over TopMetal1 to the driver of the precharge gate
top_y = regions["driver"].below["top"].at
if not mim.y1 + 1.0 <= top_y <= mim.y2 - 1.0:
    raise ValueError(f"the top track of the driver at y={top_y:g} misses Cb, which spans y={mim.y1:g} to {mim.y2:g}")
canvas.rect("topmetal1", Box(trunks["top"].at - 1.0, top_y - 1.0, mim.x1 + 2.0, top_y + 1.0))
canvas.topvia(around(trunks["top"].at, top_y, 0.42, 0.42))
canvas.via(trunks["top"].at, top_y, "metal3", "metal5")
trunks["top"].reach(top_y)

# ------------------------------------------------------------------------------
# Substrate ties
# ------------------------------------------------------------------------------
# One in every gap of each column, at the bus side, besides those beside Md and Mb.

gaps = [(lower.box.y2 + upper.box.y1) / 2 for lower, upper in zip(left, left[1:])]
for y in gaps:
    tie   = canvas.ptap(around(LEFT_EDGE - 0.5 - TIE_WIDTH / 2, y, TIE_WIDTH, TIE_HEIGHT))
    track = canvas.track("vss", y)
    canvas.drop(tie, track)
    canvas.cross(track, trunks["vss"])

gaps = [(lower.box.y2 + upper.box.y1) / 2 for lower, upper in zip(right, right[1:])]
gaps.append((right[-1].box.y2 + mim.y1 - 0.6) / 2)
for y in gaps:
    tie   = canvas.ptap(around(RIGHT_X + 0.5 + TIE_WIDTH / 2, y, TIE_WIDTH, TIE_HEIGHT))
    track = canvas.track("vss", y)
    canvas.drop(tie, track)
    canvas.cross(canvas.jump(track, BUS_JUMP, "metal4"), trunks["vss"])

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------


def port(net, track, offset=-1.0):
    """A port label on a stub that the track grows past its left end, or its right one."""
    x = snap(track.low + offset) if offset < 0 else snap(track.high + offset)
    track.reach(x)
    canvas.label(net, "metal2", around(x, track.at, 0.3, 0.3))


PORTS = [("vin", "switch", "below"), ("vout", "switch", "above"), ("pre", "pretrack_n", "above"), ("trk", "bottom", "above"),
         ("hld", "discharge", "above"), ("pd", "powerdown", "above"), ("vdd", "precharge", "below"),
         ("vss", "discharge", "below")]
for net, name, side in PORTS:
    port(net, getattr(regions[name], side)[net])
port("hldd", regions["discharge"].above["hldd"], 1.0)

# Inner nets
# They are named in the layout too, so that the extracted netlist keeps the schematic's names for probes.
INNER = [("gate", "switch", "above"), ("top", "driver", "below"), ("bot", "discharge", "below"),
         ("pg", "driver", "above"), ("qg", "driver", "below"), ("casc", "pullup", "below"),
         ("pwsw", "switch", "below"), ("nwp", "precharge", "below"), ("preb", "pretrack_n", "below"),
         ("vp", "precharge", "below"), ("vr", "powerdown", "below")]
for net, name, side in INNER:
    track = getattr(regions[name], side)[net]
    canvas.label(net, "metal2", around(track.low, track.at, 0.3, 0.3), pin=False)

canvas.write(output)  # noqa: F821
