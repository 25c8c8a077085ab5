# ------------------------------------------------------------------------------
# test_layout.py    tests of the layout generators
# ------------------------------------------------------------------------------

from collections import Counter
from itertools import combinations
from pathlib import Path
import json
import os
import re
import subprocess
import sys

import pytest

ROOT     = Path(__file__).resolve().parents[1]
CASES    = Path(__file__).parent / "cases" / "layout"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT  = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"

sys.path.insert(0, str(ROOT / "layout"))

from schematic import micron, read_subckt, subckt_ports  # noqa: E402

import flow  # noqa: E402
from flow import extract  # noqa: E402

LABELS = """
import pya
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each(pya.Shapes.STexts):
        print(info.layer, info.datatype, shape.text_string)
"""

WIRES = """
import json
space = {"schematic": schematic, "parameters": parameters, "output": output, "__file__": generator}
exec(compile(open(generator).read(), generator, "exec"), space)
drawn = [[wire.net, wire.layer, wire.horizontal, wire.at, wire.low, wire.high]
         for wire in space["canvas"].wires if wire.low is not None]
print("wires", json.dumps(drawn))
"""

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def case_parameters(schematic, cell, folder):
    """A parameter file that gives each device of a case netlist the sizes it has there."""
    sizes = {name: {key: device.values[key] for key in ("w", "l", "ng") if key in device.values}
             for name, device in read_subckt(schematic, cell).items()}
    path = Path(folder) / f"{cell}.parameters.json"
    path.write_text(json.dumps({"cells": {cell: sizes}}))
    return path


def generate(cell, schematic, output):
    return flow.generate(cell, schematic, case_parameters(schematic, cell, Path(output).parent), output)


def expected(schematic, cell):
    """The sizes that the schematic gives, in the form that the deck reports them."""
    wanted = {"mos": Counter(), "cap": Counter(), "isolbox": Counter()}
    for device in read_subckt(schematic, cell).values():
        if device.model.startswith("sg13_hv"):
            wanted["mos"][(device.model, round(device.size("w"), 3), round(device.size("l"), 3))] += 1
        elif device.model == "cap_cmim":
            wanted["cap"][(round(device.size("w"), 3), round(device.size("l"), 3))] += 1
        elif device.model == "isolbox":
            wanted["isolbox"][round(device.size("l") * device.size("w"), 2)] += 1
    return wanted


def resized(tmp_path, cell, changes):
    text = (CASES / f"{cell}.spice").read_text()
    for pattern, replacement in changes:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        assert count == 1, pattern
    path = tmp_path / f"{cell}.spice"
    path.write_text(text)
    return path

# ------------------------------------------------------------------------------
# Schematic reader
# ------------------------------------------------------------------------------


def test_lengths_in_every_scale():
    assert micron("0.7u") == pytest.approx(0.7)
    assert micron("600n") == pytest.approx(0.6)
    assert micron("1e-06") == pytest.approx(1.0)
    assert micron("24U") == pytest.approx(24.0)
    with pytest.raises(ValueError):
        micron("wide")


def test_devices_by_name(tmp_path):
    devices = read_subckt(CASES / "bootstrap_switch.spice", "bootstrap_switch")
    assert devices["M1"].nets == ["vout", "gate", "vin", "pwsw"]
    assert devices["M1"].fingers == 2
    assert devices["Mb"].size("w") == pytest.approx(8.0)
    assert devices["Cb"].param("l") == "24u"
    assert devices["D2"].model == "isolbox"

    split = tmp_path / "split.spice"
    split.write_text(".subckt one a b\nXM1 a b a b sg13_hv_nmos\n+ w=2u l=0.6u\n.ends\n")
    assert read_subckt(split, "one")["M1"].size("w") == pytest.approx(2.0)
    with pytest.raises(ValueError):
        read_subckt(split, "other")


def test_ports_in_order_across_a_continuation(tmp_path):
    netlist = tmp_path / "ports.spice"
    netlist.write_text(".subckt inner a b\n.ends\n.SUBCKT Top vin vout\n+ vdd vss params: x=1\n.ends\n")
    assert subckt_ports(netlist, "top") == ["vin", "vout", "vdd", "vss"]
    assert subckt_ports(netlist, "inner") == ["a", "b"]
    with pytest.raises(ValueError, match="holds no subcircuit other"):
        subckt_ports(netlist, "other")
    netlist.write_text("* garbled\n.subckt\n")
    with pytest.raises(ValueError, match="holds no subcircuit top"):
        subckt_ports(netlist, "top")

# ------------------------------------------------------------------------------
# Generated layouts
# ------------------------------------------------------------------------------
# Each layout is drawn from a schematic whose sizes differ from the committed case,
# and the kit's deck must find exactly those sizes in it.

FOLLOWED = {
    "isolated_nmos":    [(r"w=1u l=0\.6u", "w=1.5u l=0.8u"), (r"l=8u w=6u", "l=9u w=7u")],
    "bootstrap_switch": [(r"^(XM1 .*) w=0\.7u", r"\1 w=0.9u"), (r"^(XMpu .*) w=4u", r"\1 w=3u"),
                         (r"^(XMb .*) w=8u", r"\1 w=6u"), (r"w=24u l=24u", "w=20u l=22u"),
                         (r"l=12\.5u w=11u", "l=13u w=11u")],
}


@pytest.mark.parametrize("cell", sorted(FOLLOWED))
def test_sizes_follow_the_schematic(tmp_path, cell):
    schematic = resized(tmp_path, cell, FOLLOWED[cell])
    gds = tmp_path / f"{cell}.gds"
    done = generate(cell, schematic, gds)
    assert done.returncode == 0, done.stdout + done.stderr
    assert extract(gds, cell, tmp_path) == expected(schematic, cell)


@pytest.mark.parametrize("cell", sorted(FOLLOWED))
def test_ports_labelled_on_metal(tmp_path, cell):
    gds = tmp_path / f"{cell}.gds"
    done = generate(cell, CASES / f"{cell}.spice", gds)
    assert done.returncode == 0, done.stdout + done.stderr
    script = tmp_path / "labels.py"
    script.write_text(LABELS)
    listed = subprocess.run(["klayout", "-b", "-rd", f"gds={gds}", "-r", str(script)],
                            capture_output=True, text=True, timeout=120).stdout.split("\n")
    labels = {words[2] for words in map(str.split, listed) if len(words) == 3 and words[:2] in (["8", "25"], ["10", "25"])}
    ports  = re.search(rf"^\.subckt {cell} (.*)$", (CASES / f"{cell}.spice").read_text(), re.M)[1].split()
    nets   = {net for device in read_subckt(CASES / f"{cell}.spice", cell).values() for net in device.nets}
    assert set(ports) <= labels <= nets | set(ports)


# vin moves full scale in hold, while vout holds the sample and the other nets named
# here are held by weak devices. No track or trunk of vin may run beside one of them on
# the same metal with nothing in between, and neither may vout beside pwsw or preb.
QUIET = {"vin": {"vout", "pg", "qg", "pre", "preb", "gate", "casc", "pwsw", "vp", "vr"}, "vout": {"pwsw", "preb"}}
PITCH = 0.7


def test_vin_screened_from_quiet_nets(tmp_path):
    script = tmp_path / "wires.py"
    script.write_text(WIRES)
    generator = ROOT / "layout" / "bootstrap_switch.py"
    parameters = case_parameters(CASES / "bootstrap_switch.spice", "bootstrap_switch", tmp_path)
    done = subprocess.run(["klayout", "-zz", "-rd", f"schematic={CASES / 'bootstrap_switch.spice'}",
                           "-rd", f"parameters={parameters}", "-rd", f"output={tmp_path / 'wires.gds'}", "-rd", f"generator={generator}", "-r", str(script)],
                          env=dict(os.environ, KLAYOUT_PATH=str(KLAYOUT)), capture_output=True, text=True, timeout=300)
    assert "wires " in done.stdout, done.stdout + done.stderr
    wires = json.loads(done.stdout.split("wires ", 1)[1])

    beside = []
    for one, two in combinations(wires, 2):
        quiet = two[0] in QUIET.get(one[0], ()) or one[0] in QUIET.get(two[0], ())
        overlap = min(one[5], two[5]) - max(one[4], two[4])
        if quiet and one[1:3] == two[1:3] and abs(one[3] - two[3]) < 1.5 * PITCH and overlap > 0:
            beside.append((one, two))
    assert len(wires) > 50
    assert not beside


def test_short_isolbox_refused(tmp_path):
    schematic = resized(tmp_path, "bootstrap_switch", [(r"^(XD1 .* )l=\S+ w=\S+", r"\1l=8u w=8u")])
    done = generate("bootstrap_switch", schematic, tmp_path / "short.gds")
    assert done.returncode != 0
    assert "D1 needs at least" in done.stdout + done.stderr
    assert not (tmp_path / "short.gds").exists()
