# ------------------------------------------------------------------------------
# test_latchup.py    tests of the LU.b substrate tie check
# ------------------------------------------------------------------------------

from pathlib import Path
import math
import subprocess
import sys

import klayout.db as kdb
import pytest

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rules" / "latchup.py"

sys.path.insert(0, str(ROOT / "rules"))

import latchup  # noqa: E402

ACTIV  = (1, 0)
CONT   = (6, 0)
PSD    = (14, 0)
NWELL  = (31, 0)
NBULAY = (32, 0)

# The figure is rounded up to 0.01 um and the circle polygon falls short of the circle
# by a few nm, so a figure may read up to 0.02 um above the exact distance.
SLACK = 0.02

# ------------------------------------------------------------------------------
# Planted layouts
# ------------------------------------------------------------------------------
# The tie at the origin is a 1 um square of P+ Activ, so its right and top edges are
# at 1 um. Distances below are from those edges to the far side of the N+ area.


class Planted:
    def __init__(self, name="planted"):
        self.layout     = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell       = self.layout.create_cell(name)

    def draw(self, layer, shape):
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)
        return self

    def nplus(self, x1, y1, x2, y2):
        return self.draw(ACTIV, kdb.DBox(x1, y1, x2, y2))

    def tie(self, x1=0.0, y1=0.0, x2=1.0, y2=1.0, cont=True):
        self.draw(ACTIV, kdb.DBox(x1, y1, x2, y2))
        self.draw(PSD, kdb.DBox(x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03))
        if cont:
            x, y = (x1 + x2) / 2, (y1 + y2) / 2
            self.draw(CONT, kdb.DBox(x - 0.08, y - 0.08, x + 0.08, y + 0.08))
        return self

    def nwell(self, x1, y1, x2, y2):
        return self.draw(NWELL, kdb.DBox(x1, y1, x2, y2))

    def isolbox(self, x1, y1, x2, y2, buried=True):
        """An NWell ring 1 um wide around the p-well x1..x2, y1..y2, over nBuLay."""
        ring = kdb.DPolygon(kdb.DBox(x1 - 1, y1 - 1, x2 + 1, y2 + 1))
        ring.insert_hole(kdb.DBox(x1, y1, x2, y2))
        self.draw(NWELL, ring)
        if buried:
            self.draw(NBULAY, kdb.DBox(x1 - 0.6, y1 - 0.6, x2 + 0.6, y2 + 0.6))
        return self

    def write(self, folder):
        path = Path(folder) / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return path


def strip(planted, distance, length=1.0):
    """An N+ strip to the right of the tie, its far end at distance from the tie."""
    return planted.nplus(1 + distance - length, 0, 1 + distance, 1)


def corner(planted, distance, angle=45.0):
    """A 1 um N+ square up and to the right of the tie, its far corner at distance."""
    x = round(distance * math.cos(math.radians(angle)), 3)
    y = round(distance * math.sin(math.radians(angle)), 3)
    return planted.nplus(x, y, 1 + x, 1 + y), math.hypot(x, y)


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True, timeout=120)

# ------------------------------------------------------------------------------
# Distance to a substrate tie
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("distance, passed", [(19.9, True), (20.1, False)])
def test_straight(tmp_path, distance, passed):
    result = latchup.check(strip(Planted().tie(), distance).write(tmp_path))
    assert result.passed is passed, result.line()
    assert distance <= result.figures["substrate"] <= distance + SLACK


# At 20 degrees the circle polygon has no vertex, unlike at 45 degrees.
@pytest.mark.parametrize("angle", [45.0, 20.0])
@pytest.mark.parametrize("distance, passed", [(19.9, True), (20.1, False)])
def test_diagonal(tmp_path, distance, passed, angle):
    planted, exact = corner(Planted().tie(), distance, angle)
    result = latchup.check(planted.write(tmp_path))
    assert result.passed is passed, result.line()
    assert exact <= result.figures["substrate"] <= exact + SLACK


def test_hand_figure(tmp_path):
    # Far corner (13, 9) from the tie corner (1, 1): sqrt(12^2 + 8^2) = 14.422 um
    result = latchup.check(Planted().tie().nplus(10, 5, 13, 9).write(tmp_path))
    assert result.passed, result.line()
    assert result.figures["substrate"] == pytest.approx(14.43, abs=1e-9)


def test_long_strip_far_end(tmp_path):
    path   = strip(Planted().tie(), 25.0, length=24.0).write(tmp_path)
    result = latchup.check(path)
    assert not result.passed, result.line()
    assert "N+ out of reach at (21" in result.text
    assert 25.0 <= result.figures["substrate"] <= 25.0 + SLACK

    # The kit's LU.b passes it, as the strip touches the sized tie region.
    layout = kdb.Layout()
    layout.read(str(path))
    activ = kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*ACTIV)))
    psd   = kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*PSD)))
    sized = activ & psd
    for _ in range(40):
        sized = sized.sized(500, 500, 1)
    assert (activ - psd).not_interacting(sized).is_empty()


def test_ties_on_both_ends(tmp_path):
    planted = Planted().tie(-1, 0, 0, 1).tie(38, 0, 39, 1).nplus(1, 0, 37, 1)
    result  = latchup.check(planted.write(tmp_path))
    assert result.passed, result.line()
    assert 19.0 <= result.figures["substrate"] <= 19.0 + SLACK


@pytest.mark.parametrize("order", ["near first", "far first"])
@pytest.mark.parametrize("far, passed", [(15.0, True), (22.0, False)])
def test_two_areas(tmp_path, order, far, passed):
    planted = Planted().tie()
    if passed:
        areas = [lambda: strip(planted, 8.0), lambda: planted.nplus(-far, 0, -far + 1, 1)]
    else:
        areas = [lambda: strip(planted, 8.0), lambda: corner(planted, far)]
    for draw in areas if order == "near first" else reversed(areas):
        draw()
    result = latchup.check(planted.write(tmp_path))
    assert result.passed == passed, result.line()
    assert far <= result.figures["substrate"] <= far + SLACK

# ------------------------------------------------------------------------------
# What is not a substrate tie
# ------------------------------------------------------------------------------


def test_tie_in_nwell(tmp_path):
    planted = Planted().tie().nwell(-2, -2, 3, 3)
    result  = latchup.check(planted.nplus(6, 0, 7, 1).write(tmp_path))
    assert not result.passed, result.line()
    assert "N+ without a substrate tie" in result.text


def test_tie_in_isolated_well(tmp_path):
    planted = Planted().tie().isolbox(-2, -2, 3, 3).tie(-30, 0, -29, 1)
    result  = latchup.check(planted.nplus(6, 0, 7, 1).write(tmp_path))
    assert not result.passed, result.line()
    assert 36.0 <= result.figures["substrate"] <= 36.0 + SLACK


def test_tie_without_cont(tmp_path):
    result = latchup.check(strip(Planted().tie(cont=False), 5.0).write(tmp_path))
    assert not result.passed, result.line()
    assert math.isinf(result.figures["substrate"])


def test_nplus_in_nwell_is_skipped(tmp_path):
    result = latchup.check(Planted().nwell(0, 0, 60, 5).nplus(1, 1, 59, 4).write(tmp_path))
    assert result.passed, result.line()
    assert "nothing to check" in result.text

# ------------------------------------------------------------------------------
# Isolated p-wells
# ------------------------------------------------------------------------------
# The p-well is 0..30 by 0..3 um and its own tie, when drawn, sits at x 0.5..1.5.


def isolated(own_tie=True):
    planted = Planted().isolbox(0, 0, 30, 3)
    if own_tie:
        planted.tie(0.5, 1, 1.5, 2)
    return planted.nplus(10.5, 1, 11.5, 2)


def test_isolated_own_tie(tmp_path):
    result = latchup.check(isolated().write(tmp_path))
    assert result.passed, result.line()
    assert 10.0 <= result.figures["isolated"] <= 10.0 + SLACK
    assert "substrate" not in result.figures


def test_isolated_substrate_tie_only(tmp_path):
    planted = isolated(own_tie=False).tie(10.5, 5, 11.5, 6)
    result  = latchup.check(planted.write(tmp_path))
    assert not result.passed, result.line()
    assert "N+ without a tie of its isolated p-well" in result.text


def test_isolated_tie_of_another_well(tmp_path):
    planted = isolated(own_tie=False).isolbox(0, 6, 30, 9).tie(10.5, 7, 11.5, 8)
    result  = latchup.check(planted.write(tmp_path))
    assert not result.passed, result.line()


def test_hole_without_nbulay_is_substrate(tmp_path):
    planted = Planted().isolbox(0, 0, 30, 3, buried=False).tie(0.5, 1, 1.5, 2).nplus(10.5, 1, 11.5, 2)
    result  = latchup.check(planted.write(tmp_path))
    assert result.passed, result.line()
    assert 10.0 <= result.figures["substrate"] <= 10.0 + SLACK

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------


def test_missing_file(tmp_path):
    done = run(tmp_path / "absent.gds")
    assert done.returncode == 1
    assert done.stdout.startswith("latchup FAIL") and "no such file" in done.stdout


@pytest.mark.parametrize("content", ["noise", "truncated"])
def test_garbled_file(tmp_path, content):
    path = tmp_path / "garbled.gds"
    if content == "noise":
        path.write_bytes(bytes((index * 37 + 11) % 256 for index in range(4096)))
    else:
        whole = strip(Planted().tie(), 5.0).write(tmp_path).read_bytes()
        path.write_bytes(whole[: len(whole) // 2])
    done = run(path)
    assert done.returncode == 1
    assert done.stdout.startswith("latchup FAIL") and "unreadable" in done.stdout


def test_no_top_cell(tmp_path):
    path = tmp_path / "nocell.gds"
    kdb.Layout().write(str(path))
    done = run(path)
    assert done.returncode == 1 and "no top cell" in done.stdout


def test_empty_cell(tmp_path):
    done = run(Planted().write(tmp_path))
    assert done.returncode == 1 and "empty cell" in done.stdout


def test_no_nplus(tmp_path):
    done = run(Planted().tie().write(tmp_path))
    assert done.returncode == 0
    assert done.stdout.startswith("latchup PASS planted:") and "nothing to check" in done.stdout


def test_top_cell_named_after_file(tmp_path):
    planted = strip(Planted("good").tie(), 5.0)
    planted.layout.create_cell("stray")
    assert latchup.check(planted.write(tmp_path)).passed

    planted = strip(Planted("other").tie(), 5.0)
    planted.layout.create_cell("stray")
    path = planted.write(tmp_path).rename(tmp_path / "unmatched.gds")
    result = latchup.check(path)
    assert not result.passed and "none named unmatched" in result.text


def test_command_line(tmp_path):
    good = strip(Planted("good").tie(), 5.0).write(tmp_path)
    bad  = strip(Planted("bad").tie(), 25.0).write(tmp_path)

    done = run(good)
    assert done.returncode == 0
    assert done.stdout == "latchup PASS good: farthest N+ 5.00 um from a substrate tie (limit 20 um)\n"

    done  = run(good, bad)
    lines = done.stdout.splitlines()
    assert done.returncode == 1
    assert [line.split()[1] for line in lines] == ["PASS", "FAIL"]
    assert lines[1].startswith("latchup FAIL bad: farthest N+ 25.00 um from a substrate tie (limit 20 um); "
                               "N+ out of reach at (25, 0; 26, 1)")
