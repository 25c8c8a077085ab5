# ------------------------------------------------------------------------------
# isolated_nmos.py    layout generator of the isolated NMOS spike
# ------------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from canvas import Box, Canvas  # noqa: E402
from schematic import read_cell  # noqa: E402

devices = read_cell(schematic, parameters, "isolated_nmos")  # noqa: F821
switch, box = devices["M1"], devices["D1"]
canvas = Canvas("isolated_nmos")

# Isolbox
isolation = canvas.isolbox(box, 0, 0, 0.5)
inner = isolation.inner

# Transistor and gate contact
nmos = canvas.mos(switch, inner.cx - 0.6, inner.cy - 0.8)
pad = canvas.gate_contact(nmos)

# The contact pad alone is under the Metal1 minimum area, so it is lengthened for the label.
gate = canvas.rect("metal1", Box(pad.x1, pad.y1, pad.x2, pad.y2 + 0.4))

# Ties
well_tie = canvas.ptap(Box(0.7, nmos.channel.cy - 0.5, 1.7, nmos.channel.cy + 0.5))
substrate_tie = canvas.ptap(Box(-4.0, nmos.channel.cy - 0.5, -3.0, nmos.channel.cy + 0.5))

# Ports
ring = min(isolation.ring, key=lambda one: one.y1)
canvas.label("d", "metal1", nmos.strips[1])
canvas.label("s", "metal1", nmos.strips[0])
canvas.label("g", "metal1", gate)
canvas.label("pw", "metal1", well_tie)
canvas.label("iso", "metal1", Box(ring.cx - 0.5, ring.y1, ring.cx + 0.5, ring.y2))
canvas.label("vss", "metal1", substrate_tie)

canvas.write(output)  # noqa: F821
