# ------------------------------------------------------------------------------
# test_benches.py    measurements of the droop and powerdown benches
# ------------------------------------------------------------------------------

from pathlib import Path
import os
import re

import pytest

from brosize.ngspice import SimulationError, run

ROOT     = Path(__file__).resolve().parents[1]
BENCHES  = ROOT / "benches"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# Each bench runs with an ideal stand-in for bootstrap_switch, whose vout, gate
# and supply current follow PWL sources, so that every figure is known.
INNER = ["gate", "top", "bot", "pg", "qg", "casc", "nwp", "pwsw", "preb", "vp", "vr"]

# Droop windows as in benches/droop.sp: the first sample at first + track + gap,
# read from start after it
FIRST, TRACK, GAP, READ = 250e-9, 250e-9, 2e-9, 50e-9
PERIOD = 1750e-9
START  = FIRST + TRACK + GAP + READ
SPAN   = 1e-6
LEVELS = [3.0, 0.3, 3.0, 0.3, 1.65]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {value:.12g}" for time, value in points) + ")"


def stand_in(sources, currents=""):
    """A bootstrap_switch of ideal sources: sources drive named nodes, currents load vdd."""
    lines = [".subckt bootstrap_switch vin vout pre trk hld hldd pd vdd vss"]
    for net, wave in sources.items():
        lines.append(f"vfake_{net} {net} 0 {wave}")
    for net in INNER:
        if net not in sources:
            lines.append(f"rfake_{net} {net} 0 1k")
    if currents:
        lines.append(f"ifake vdd 0 {currents}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def simulate(tmp_path, bench, cell, edit=None):
    """Run a bench on the stand-in; {name: value} of what it prints, and the log.

    A run that ngspice fails, or that reports an error, raises SimulationError.
    """
    text = (BENCHES / f"{bench}.sp").read_text()
    title, body = text.split("\n", 1)
    if edit:
        body = edit(body)
    deck = tmp_path / f"{bench}.sp"
    deck.write_text(f"{title}\n.param vdd=3.3\n{cell}{body}")
    run(tmp_path, deck.name, PDK_ROOT)
    log = (tmp_path / "run.log").read_text()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+.0-9eE]+)$", log, re.M)}
    return figures, log


def held_output(changes, pedestals=(0, 0, 0, 0, 0)):
    """vout of the droop stand-in: each window's level plus its pedestal, moving by its change."""
    points = [(0, LEVELS[0])]
    for window, (level, change, pedestal) in enumerate(zip(LEVELS, changes, pedestals)):
        begin = START + window * PERIOD
        held  = level + pedestal
        points += [(begin - 100e-9, held), (begin, held), (begin + SPAN, held + change),
                   (begin + SPAN + 100e-9, held + change)]
    return pwl(points)

# ------------------------------------------------------------------------------
# Droop bench
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("changes, worst", [
    ((-100e-6, 40e-6, 0, 0, 0), 100.0),
    ((40e-6, -100e-6, 0, 0, 0), 100.0),
    ((0, 0, 120e-6, -30e-6, 0), 120.0),
    ((0, 0, -30e-6, 0, 120e-6), 120.0),
])
def test_droop_is_the_largest_change_of_either_sign(tmp_path, changes, worst):
    figures, log = simulate(tmp_path, "droop", stand_in({"vout": held_output(changes)}))
    assert figures["droop_uv"] == pytest.approx(worst, abs=0.01), log[-2000:]
    assert figures["droop_fall_uv"] == pytest.approx(changes[0] * 1e6, abs=0.01)
    assert figures["droop_rise_uv"] == pytest.approx(changes[1] * 1e6, abs=0.01)


def test_droop_just_above_the_row(tmp_path):
    figures, _ = simulate(tmp_path, "droop", stand_in({"vout": held_output((0, 166e-6, 0, 0, 0))}))
    assert figures["droop_uv"] == pytest.approx(166.0, abs=0.01)
    assert figures["droop_uv"] > 165


def test_droop_below_a_microvolt_is_read(tmp_path):
    figures, _ = simulate(tmp_path, "droop", stand_in({"vout": held_output((0, 0, 0, 0.7e-6, 0))}))
    assert figures["droop_uv"] == pytest.approx(0.7, abs=0.01)
    assert figures["droop_low_uv"] == pytest.approx(0.7, abs=0.01)


def test_pedestal_is_read_against_the_input(tmp_path):
    pedestals = (0, 0, -1600e-6, -900e-6, -1300e-6)
    figures, _ = simulate(tmp_path, "droop", stand_in({"vout": held_output((0,) * 5, pedestals)}))
    assert figures["pedestal_3p0_uv"] == pytest.approx(-1600, abs=0.01)
    assert figures["pedestal_0p3_uv"] == pytest.approx(-900, abs=0.01)
    assert figures["pedestal_1p65_uv"] == pytest.approx(-1300, abs=0.01)


def test_droop_of_a_short_run_fails(tmp_path):
    with pytest.raises(SimulationError):
        simulate(tmp_path, "droop", stand_in({"vout": held_output((0,) * 5)}),
                 lambda body: body.replace("tran 50p 9050n 0 50p", "tran 50p 5000n 0 50p"))
    log = (tmp_path / "run.log").read_text()
    assert not re.search(r"^droop_uv = ", log, re.M)
    assert re.search(r"error|failed", log, re.I)


def test_droop_without_the_inner_nets_fails(tmp_path):
    cell = ".subckt bootstrap_switch vin vout pre trk hld hldd pd vdd vss\nrfake vout 0 1meg\n.ends\n"
    with pytest.raises(SimulationError):
        simulate(tmp_path, "droop", cell)
    assert re.search(r"error|no such vector", (tmp_path / "run.log").read_text(), re.I)

# ------------------------------------------------------------------------------
# Powerdown bench
# ------------------------------------------------------------------------------

# Events as in benches/powerdown.sp: pd falls at the release, the first two tracks
# close at close1 and close2, and the third is cut, with pd raised just after it
RELEASE, CLOSE1, CLOSE2, CUT, STOP = 1000e-9, 1500e-9, 2000e-9, 2375e-9, 3000e-9


def supply(first, second):
    """A load on vdd of first nA up to the release and second nA after the cut."""
    return pwl([(0, first * 1e-9), (RELEASE, first * 1e-9), (RELEASE + 1e-9, 0),
                (CUT + 25e-9, 0), (CUT + 26e-9, second * 1e-9), (STOP, second * 1e-9)])


def boosted(first, second):
    """The gate at 3.0 V plus first and second volts over the last 100 ns of the first two tracks."""
    points = [(0, 0)]
    for close, excess in ((CLOSE1, first), (CLOSE2, second)):
        points += [(close - 100e-9, 0), (close - 99e-9, 3.0 + excess), (close, 3.0 + excess),
                   (close + 1e-9, 0)]
    return pwl(points)


@pytest.mark.parametrize("first, second", [(0.3, 1.2), (1.2, 0.3)])
def test_powerdown_current_is_the_larger_of_both(tmp_path, first, second):
    figures, log = simulate(tmp_path, "powerdown", stand_in({}, supply(first, second)))
    assert figures["pd_current_na"] == pytest.approx(max(first, second), rel=0.02), log[-2000:]
    assert figures["pd_current_first_na"] == pytest.approx(first, rel=0.02)
    assert figures["pd_current_second_na"] == pytest.approx(second, rel=0.02)


@pytest.mark.parametrize("first, second", [(3.10, 3.12), (3.12, 3.10)])
def test_first_vgs_loss_keeps_its_sign(tmp_path, first, second):
    figures, _ = simulate(tmp_path, "powerdown", stand_in({"gate": boosted(first, second)}))
    assert figures["vgs_first_v"] == pytest.approx(first, abs=1e-4)
    assert figures["vgs_second_v"] == pytest.approx(second, abs=1e-4)
    assert figures["first_vgs_loss_mv"] == pytest.approx((second - first) * 1e3, abs=0.1)


def test_powerdown_of_a_short_run_fails(tmp_path):
    with pytest.raises(SimulationError):
        simulate(tmp_path, "powerdown", stand_in({}, supply(1, 1)),
                 lambda body: body.replace("tran 50p 3000n 0 50p", "tran 50p 1800n 0 50p"))
    log = (tmp_path / "run.log").read_text()
    assert not re.search(r"^vgs_second_v = ", log, re.M)
    assert re.search(r"error|failed", log, re.I)

# ------------------------------------------------------------------------------
# Missing simulator
# ------------------------------------------------------------------------------


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        simulate(tmp_path, "droop", stand_in({"vout": held_output((0, 0, 0, 0, 0))}))
