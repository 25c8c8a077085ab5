# ------------------------------------------------------------------------------
# latchup.py    N+ to substrate tie distance check (LU.b)
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path
import argparse
import math
import sys

import klayout.db as kdb

# The kit's LU.b only flags an N+ area that misses the sized tie region entirely, so a
# long N+ strip with one end near a tie passes there. Here every point of N+ must lie
# within the limit of a tie, which is tested by subtracting the Minkowski sum of the
# ties and a circle from the N+ area.

LIMIT      = 20.0    # um
SIDES      = 128     # of the circle polygon, 0.006 um short of the circle at 20 um
RESOLUTION = 0.01    # um, of the farthest distance as printed
SHOWN      = 3       # violations listed per cell

TIED = {
    "substrate": "a substrate tie",
    "isolated":  "a tie of its isolated p-well",
}

LAYERS = {
    "activ":    (1, 0),
    "cont":     (6, 0),
    "nsdblock": (7, 21),
    "psd":      (14, 0),
    "nwell":    (31, 0),
    "nbulay":   (32, 0),
}


class LatchupError(ValueError):
    pass


@dataclass
class Result:
    name:    str
    passed:  bool
    text:    str
    figures: dict = field(default_factory=dict)

    def line(self):
        return f"latchup {'PASS' if self.passed else 'FAIL'} {self.name}: {self.text}"

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LatchupError("no such file")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LatchupError(f"unreadable ({str(error).splitlines()[0]})") from None

    tops = list(layout.top_cells())
    if not tops:
        raise LatchupError("no top cell")
    named = [cell for cell in tops if cell.name == path.stem]
    if named:
        return layout, named[0]
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LatchupError(f"{len(tops)} top cells ({names}) and none named {path.stem}")
    return layout, tops[0]


def regions(layout, cell):
    found = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        found[name] = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
        found[name].merge()
    return found

# ------------------------------------------------------------------------------
# Wells and ties
# ------------------------------------------------------------------------------


def isolated_wells(layers):
    """Each isolated p-well: a hole of an NWell ring lying wholly over nBuLay."""
    nwell, nbulay = layers["nwell"], layers["nbulay"]
    holes = nwell.holes() - nwell

    # A hole only partly over nBuLay opens onto the substrate below, so it stays substrate.
    wells = []
    for polygon in holes.each_merged():
        well = kdb.Region(polygon)
        if (well - nbulay).is_empty():
            wells.append(well)
    return wells


def doping(layers):
    """N+ and P+ Activ, N+ being Activ outside pSD and nSD.block as in the kit's deck."""
    activ, psd = layers["activ"], layers["psd"]
    return activ - psd - layers["nsdblock"], activ & psd


def ties(pplus, cont):
    """P+ areas that carry a Cont."""
    return pplus.overlapping(cont)

# ------------------------------------------------------------------------------
# Distance
# ------------------------------------------------------------------------------


def circle(radius):
    """A convex polygon inscribed in a circle of radius in dbu."""
    # Vertices are truncated toward the centre, so every one stays inside the circle, and
    # the hull drops those that small radii collapse onto the centre.
    points = set()
    for index in range(SIDES):
        angle = 2 * math.pi * index / SIDES
        points.add((int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return kdb.Polygon([kdb.Point(x, y) for x, y in hull(sorted(points))])


def hull(points):
    """Convex hull of points sorted by x then y, counterclockwise."""
    def side(chain):
        kept = []
        for point in chain:
            while len(kept) > 1 and cross(kept[-2], kept[-1], point) <= 0:
                kept.pop()
            kept.append(point)
        return kept[:-1]

    def cross(origin, first, second):
        return (first[0] - origin[0]) * (second[1] - origin[1]) - (first[1] - origin[1]) * (second[0] - origin[0])

    return side(points) + side(reversed(points))


def uncovered(nplus, tie, radius):
    if tie.is_empty():
        return nplus.dup()
    return nplus - tie.minkowski_sum(circle(radius))


def farthest(nplus, tie, dbu):
    """Farthest distance in um of any N+ point from the ties, rounded up to RESOLUTION."""
    if nplus.is_empty():
        return 0.0
    if tie.is_empty():
        return math.inf

    box  = (nplus + tie).bbox()
    high = math.ceil(math.hypot(box.width(), box.height())) + 1
    while not uncovered(nplus, tie, high).is_empty():
        high *= 2

    # Bisection on whole dbu
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(nplus, tie, middle).is_empty():
            high = middle
        else:
            low = middle
    return round(math.ceil(round(high * dbu / RESOLUTION, 6)) * RESOLUTION, 6)


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------


@dataclass
class Group:
    kind:     str
    nplus:    kdb.Region
    tie:      kdb.Region
    distance: float = 0.0
    misses:   kdb.Region = None


def groups(layers):
    nplus, pplus = doping(layers)
    cont, nwell  = layers["cont"], layers["nwell"]
    wells        = isolated_wells(layers)

    outside = nwell.dup()
    for well in wells:
        outside += well
    found = [Group("substrate", nplus - outside, ties(pplus - outside, cont))]

    for well in wells:
        found.append(Group("isolated", nplus & well, ties(pplus & well, cont)))
    return [group for group in found if not group.nplus.is_empty()]


def location(polygon, dbu):
    box = polygon.bbox().to_dtype(dbu)
    return f"({box.left:g}, {box.bottom:g}; {box.right:g}, {box.top:g})"


def check(path):
    try:
        layout, cell = read(path)
    except LatchupError as error:
        return Result(str(path), False, str(error))

    name, dbu = cell.name, layout.dbu
    if cell.bbox().empty():
        return Result(name, False, "empty cell")

    checked = groups(regions(layout, cell))
    if not checked:
        return Result(name, True, "no N+ outside NWell, nothing to check")

    radius = LIMIT / dbu
    for group in checked:
        group.misses   = uncovered(group.nplus, group.tie, radius)
        group.distance = farthest(group.nplus, group.tie, dbu)

    # Summary
    figures = {}
    for group in checked:
        figures[group.kind] = max(figures.get(group.kind, 0.0), group.distance)
    reached = [f"{value:.2f} um from {TIED[kind]}" for kind, value in figures.items() if math.isfinite(value)]
    text    = f"farthest N+ {' and '.join(reached)}" if reached else "no N+ tied"
    text   += "".join(f", N+ without {TIED[kind]}" for kind, value in figures.items() if math.isinf(value))
    text   += f" (limit {LIMIT:g} um)"

    # Violations
    misses = [polygon for group in checked for polygon in group.misses.each()]
    misses.sort(key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    if misses:
        shown = ", ".join(location(polygon, dbu) for polygon in misses[:SHOWN])
        more  = f" and {len(misses) - SHOWN} more" if len(misses) > SHOWN else ""
        text += f"; N+ out of reach at {shown}{more}"
    return Result(name, not misses, text, figures)

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------


def main(arguments=None):
    parser = argparse.ArgumentParser(description="N+ to substrate tie distance check (LU.b)")
    parser.add_argument("layouts", nargs="+", help="GDS files, one top cell each")
    options = parser.parse_args(arguments)

    passed = True
    for path in options.layouts:
        result = check(path)
        print(result.line(), flush=True)
        passed = passed and result.passed
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
