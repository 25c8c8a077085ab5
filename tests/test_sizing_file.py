# ------------------------------------------------------------------------------
# test_sizing_file.py    tests of the committed sizing, wiring and cell files
# ------------------------------------------------------------------------------

from pathlib import Path
import hashlib
import json
import math
import os
import shutil
import subprocess
import sys
import tomllib

import pytest

from brosize import wiring
from brosize.engine import DESIGN, ROLES, ROOT
from brosize.wiring import WiringError

CASES    = Path(__file__).parent / "cases" / "wiring"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
XSCHEMRC = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
FF       = 1e-15

sys.path.insert(0, str(ROOT / "layout"))

from schematic import read_subckt  # noqa: E402

from flow import run_netlist_rule  # noqa: E402

KIND     = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
TEMPLATE = tomllib.loads((DESIGN / "cell.toml").read_text())
SIZES    = json.loads((DESIGN / "sampler.json").read_text())["cells"]
HAND     = {name: tomllib.loads((DESIGN / f"{name}.toml").read_text())
            for name in ("clock_generator", "isolated_nmos")}

# Instance name and raw w, l and ng of every instance of a schematic, read by xschem itself
RAW_SIZES = """
foreach {name symbol type} [xschem instance_list] {
    set raw [xschem getprop instance $name]
    foreach key {w l ng} {
        set value [xschem get_tok $raw $key 2]
        if {$value ne ""} {
            puts "size $name $key $value"
        }
    }
}
"""

# Pairs of tests/cases/wiring/extracted.spice. The netlist joins bot and casc
# twice, once in each order, and has a capacitor from top to top that drops out.
EXTRACTED = {
    ("bot", "casc"):  0.75 * FF,
    ("gate", "vss"):  1.2 * FF,
    ("gate", "vin"):  0.1 * FF,
    ("vin", "vout"):  0.25 * FF,
    ("vdd", "vss"):   8.6639 * FF,
}

# A rounded figure near a rounding boundary can take either of its two last
# digits between runs, because numpy's reductions are not bit for bit alike
# between runs. Figures therefore agree within 0.1 %, and sizes exactly.
FIGURE_TOLERANCE = 1e-3
EXACT = ("sampler.cells", "sampler.switch.w_um", "sampler.switch.fingers", "sampler.bootstrap.w_um",
         "sampler.bootstrap.l_um", "sampler.sampling_cap.w_um", "sampler.sampling_cap.l_um")

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def first_difference(ours, theirs, where="sampler"):
    """Place of the first difference of two parsed JSON values, or None."""
    if isinstance(ours, dict) and isinstance(theirs, dict):
        for key in list(theirs) + [key for key in ours if key not in theirs]:
            if key not in ours or key not in theirs:
                return f"{where}.{key} (only in {'ours' if key in ours else 'the committed file'})"
            found = first_difference(ours[key], theirs[key], f"{where}.{key}")
            if found:
                return found
        return None
    if isinstance(ours, list) and isinstance(theirs, list):
        for index, (mine, other) in enumerate(zip(ours, theirs)):
            found = first_difference(mine, other, f"{where}[{index}]")
            if found:
                return found
        if len(ours) != len(theirs):
            return f"{where} ({len(ours)} items against {len(theirs)})"
        return None
    if type(ours) is float and type(theirs) is float and not where.startswith(EXACT):
        if not math.isclose(ours, theirs, rel_tol=FIGURE_TOLERANCE, abs_tol=1e-30):
            return f"{where} ({ours!r} against {theirs!r})"
        return None
    if ours != theirs or type(ours) is not type(theirs):
        return f"{where} ({ours!r} against {theirs!r})"
    return None


def table(tmp_path, body):
    path = tmp_path / "wiring.toml"
    path.write_text("[capacitance_ff]\n" + body)
    return path


def xschem_netlist(cell, folder, parameters=DESIGN / "parameters.json"):
    result, netlist = run_netlist_rule(cell, folder, parameters)
    assert result.returncode == 0 and netlist.is_file(), result.stdout + result.stderr
    return netlist


def raw_sizes(schematic, home):
    """[(instance, key, raw value)] of every w, l and ng in a schematic."""
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["xschem", "-r", "-q", "-x", "--rcfile", str(XSCHEMRC), "--command", RAW_SIZES,
                             str(schematic)], cwd=ROOT, env=dict(os.environ, HOME=str(home)), capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return [tuple(line.split(" ", 3)[1:]) for line in result.stdout.splitlines() if line.startswith("size ")]


# ------------------------------------------------------------------------------
# Sizing file
# ------------------------------------------------------------------------------


def test_brosize_size_reproduces_the_committed_file(tmp_path, run_brosize):
    output = tmp_path / "sampler.json"
    result = run_brosize("size", "--output", str(output), cwd=tmp_path, timeout=300)
    assert result.returncode == 0, result.stderr
    assert f"wrote {output}" in result.stdout

    ours = json.loads(output.read_text())
    committed = json.loads((DESIGN / "sampler.json").read_text())
    difference = first_difference(ours, committed)
    if difference:
        print(f"first difference at {difference}")
    assert difference is None, f"first difference at {difference}"


@pytest.mark.parametrize("ours, theirs, place", [
    ({"a": {"b": 1}}, {"a": {"b": 2}}, "sampler.a.b"),
    ({"a": [1, 2]}, {"a": [1, 2, 3]}, "sampler.a (2 items"),
    ({"a": [1, 2, 3]}, {"a": [1, 2]}, "sampler.a (3 items"),
    ({"a": 1}, {"a": 1, "b": 2}, "sampler.b (only in the committed file)"),
    ({"a": 1, "b": 2}, {"a": 1}, "sampler.b (only in ours)"),
    ({"a": 1}, {"a": 1.0}, "sampler.a (1 against 1.0)"),
    ({"a": 1.0}, {"a": 1.0011}, "sampler.a (1.0 against 1.0011)"),
    ({"a": 1.0011}, {"a": 1.0}, "sampler.a (1.0011 against 1.0)"),
    ({"cells": {"sampler": {"Cs": {"w_um": 51.6}}}}, {"cells": {"sampler": {"Cs": {"w_um": 51.60001}}}},
     "sampler.cells.sampler.Cs.w_um"),
])
def test_first_difference_names_the_key(ours, theirs, place):
    assert first_difference(ours, theirs).startswith(place)


@pytest.mark.parametrize("ours, theirs", [(2.6596e-11, 2.6595e-11), (2.6595e-11, 2.6596e-11), (86.09, 86.1)])
def test_first_difference_takes_a_last_digit(ours, theirs):
    assert first_difference({"a": ours}, {"a": theirs}) is None


# ------------------------------------------------------------------------------
# Wiring table
# ------------------------------------------------------------------------------


def test_wiring_table_round_trip(tmp_path):
    pairs = {("bot", "casc"): 0.7361 * FF, ("gate", "vss"): 12.5 * FF, ("vin", "vout"): 0.0001 * FF,
             ("pg", "top"): 0.0}
    source = CASES / "extracted.spice"
    text = wiring.write_table(pairs, source, "hand pairs")
    assert f"md5 {hashlib.md5(source.read_bytes()).hexdigest()[:12]}" in text

    path = tmp_path / "wiring.toml"
    path.write_text(text)
    read = wiring.read_table(path)
    assert sorted(read) == sorted(pairs)
    for key, value in pairs.items():
        assert read[key] == pytest.approx(value, rel=1e-12, abs=1e-24)


def test_committed_wiring_table_reads_back(tmp_path):
    pairs = wiring.read_table(DESIGN / "wiring.toml")
    assert pairs and all(first < second for first, second in pairs)
    path = tmp_path / "wiring.toml"
    path.write_text(wiring.write_table(pairs, DESIGN / "wiring.toml", "again"))
    again = wiring.read_table(path)
    assert again.keys() == pairs.keys()
    for key, value in pairs.items():
        assert again[key] == pytest.approx(value, rel=1e-9, abs=1e-24)


def test_wiring_table_sorts_the_names_of_a_pair(tmp_path):
    pairs = wiring.read_table(table(tmp_path, '"vin bot" = 3.2911\n'))
    assert pairs == {("bot", "vin"): pytest.approx(3.2911 * FF)}


@pytest.mark.parametrize("body", [
    '"bot" = 1.0\n',
    '"bot casc gate" = 1.0\n',
    '"" = 1.0\n',
    '"bot casc" = -0.1\n',
    '"bot casc" = "wide"\n',
    '"bot casc" = [1.0]\n',
    '"bot casc" = 1.0\n"bot casc" = 2.0\n',
    '"bot casc" = \n',
    '"bot casc" = true\n',
    '"bot casc" = nan\n',
    '"bot casc" = inf\n',
    '"bot casc" = 1.0\n"casc bot" = 2.0\n',
    '"casc bot" = 2.0\n"bot casc" = 1.0\n',
])
def test_wiring_table_with_a_garbled_entry(tmp_path, body):
    with pytest.raises(WiringError):
        wiring.read_table(table(tmp_path, body))


def test_wiring_table_without_its_section(tmp_path):
    path = tmp_path / "wiring.toml"
    path.write_text('[capacitance]\n"bot casc" = 1.0\n')
    with pytest.raises(WiringError):
        wiring.read_table(path)


def test_missing_wiring_table(tmp_path):
    with pytest.raises(WiringError):
        wiring.read_table(tmp_path / "wiring.toml")


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------


def test_read_extracted_pairs():
    pairs = wiring.read_extracted(CASES / "extracted.spice", "bootstrap_switch")
    assert sorted(pairs) == sorted(EXTRACTED)
    for key, value in EXTRACTED.items():
        assert pairs[key] == pytest.approx(value, rel=1e-9)


def test_read_extracted_keeps_to_its_cell():
    pairs = wiring.read_extracted(CASES / "extracted.spice", "isolated_nmos")
    assert pairs == {("d", "g"): pytest.approx(9 * FF)}


@pytest.mark.parametrize("path, cell, message", [
    (CASES / "extracted.spice", "tap",              "no wiring capacitors in tap"),
    (CASES / "extracted.spice", "sampler",          "no subcircuit sampler"),
    (CASES / "garbled.spice",   "bootstrap_switch", "Not enough specs"),
    (CASES / "missing.spice",   "bootstrap_switch", "missing"),
])
def test_read_extracted_refuses(path, cell, message):
    with pytest.raises(WiringError, match=message):
        wiring.read_extracted(path, cell)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------


def test_brosize_emit_reproduces_the_committed_file(tmp_path, run_brosize):
    output = tmp_path / "parameters.json"
    result = run_brosize("emit", "--sizing", str(DESIGN / "sampler.json"), "--output", str(output), cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (DESIGN / "parameters.json").read_text()


@pytest.mark.parametrize("schematic", sorted((ROOT / "xschem").glob("*.sch")), ids=lambda path: path.stem)
def test_schematic_sizes_come_from_the_parameter_file(tmp_path, schematic):
    assert shutil.which("xschem"), "xschem is not on PATH"
    found = raw_sizes(schematic, tmp_path / "home")
    literal = [(name, key, value) for name, key, value in found
               if value != f"tcleval([brosize {schematic.stem} {name} {key}])"]
    assert not literal, literal
    parameters = json.loads((DESIGN / "parameters.json").read_text())["cells"].get(schematic.stem, {})
    assert sorted((name, key) for name, key, _ in found) == sorted(
        (name, key) for name, sizes in parameters.items() for key in sizes)


def test_literal_size_is_found(tmp_path):
    schematic = tmp_path / "isolated_nmos.sch"
    text = (ROOT / "xschem" / "isolated_nmos.sch").read_text()
    schematic.write_text(text.replace('w="tcleval([brosize isolated_nmos M1 w])"', "w=1u", 1))
    found = raw_sizes(schematic, tmp_path / "home")
    assert ("M1", "w", "1u") in found
    assert ("D1", "w", "tcleval([brosize isolated_nmos D1 w])") in found


# ------------------------------------------------------------------------------
# Cell template and hand tables against the schematics
# ------------------------------------------------------------------------------


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    assert shutil.which("xschem"), "xschem is not on PATH"
    netlist = xschem_netlist("bootstrap_switch", tmp_path_factory.mktemp("netlist"))
    return read_subckt(netlist, "bootstrap_switch")


def test_cell_lists_the_transistors_of_the_schematic(schematic):
    drawn = sorted(name for name, device in schematic.items() if device.model in KIND)
    assert drawn == sorted(TEMPLATE["transistors"])


@pytest.mark.parametrize("name", sorted(TEMPLATE["transistors"]))
def test_cell_transistor_matches_the_schematic(schematic, name):
    kind, drain, gate, source, bulk, *_ = TEMPLATE["transistors"][name]
    device, size = schematic[name], SIZES["bootstrap_switch"][name]
    assert KIND[device.model] == kind
    assert device.nets == [drain, gate, source, bulk]
    assert device.size("w") == pytest.approx(size["w_um"], rel=1e-9)
    assert device.size("l") == pytest.approx(size["l_um"], rel=1e-9)
    assert device.fingers == size["fingers"]


def test_sizing_file_keeps_the_hand_sizes():
    sized = {(TEMPLATE["roles"]["switch"], "w_um"), (TEMPLATE["roles"]["switch"], "fingers"),
             (TEMPLATE["roles"]["bootstrap"], "w_um"), (TEMPLATE["roles"]["bootstrap"], "l_um")}
    hand = {name: {"w_um": entry[5], "l_um": entry[6], "fingers": entry[7]}
            for name, entry in TEMPLATE["transistors"].items()}
    hand.update({name: {"w_um": entry[2], "l_um": entry[3]} for name, entry in TEMPLATE["capacitors"].items()})
    hand.update({name: {"w_um": entry[1], "l_um": entry[0]} for name, entry in TEMPLATE["isolboxes"].items()})
    assert sorted(SIZES["bootstrap_switch"]) == sorted(hand)
    changed = [(name, key) for name, sizes in hand.items() for key, value in sizes.items()
               if (name, key) not in sized and SIZES["bootstrap_switch"][name][key] != value]
    assert not changed


def test_cell_bootstrap_capacitor_matches_the_schematic(schematic):
    drawn = sorted(name for name, device in schematic.items() if device.model == "cap_cmim")
    assert drawn == sorted(TEMPLATE["capacitors"]) == ["Cb"]
    top, bottom, *_ = TEMPLATE["capacitors"]["Cb"]
    device, size = schematic["Cb"], SIZES["bootstrap_switch"]["Cb"]
    assert device.nets == [top, bottom]
    assert device.size("w") == pytest.approx(size["w_um"], rel=1e-9)
    assert device.size("l") == pytest.approx(size["l_um"], rel=1e-9)


def test_cell_isolboxes_match_the_schematic(schematic):
    drawn = {name: (device.size("l"), device.size("w")) for name, device in schematic.items()
             if device.model == "isolbox"}
    assert drawn == {name: tuple(entry) for name, entry in TEMPLATE["isolboxes"].items()}


def test_schematic_holds_nothing_else(schematic):
    other = {name: device.model for name, device in schematic.items()
             if device.model not in KIND and device.model != "cap_cmim"}
    assert set(other.values()) == {"isolbox"}, other


def test_cell_roles_name_devices_of_the_schematic(schematic):
    roles = TEMPLATE["roles"]
    named = [roles[role] for role in ROLES]
    named += roles["precharge"]
    assert not [name for name in named if name not in schematic]


@pytest.mark.parametrize("cell", sorted(HAND))
def test_hand_table_matches_the_schematic(tmp_path, cell):
    assert shutil.which("xschem"), "xschem is not on PATH"
    devices = read_subckt(xschem_netlist(cell, tmp_path), cell)
    table = HAND[cell]
    expected = {name: ("transistor", entry[:5]) for name, entry in table["transistors"].items()}
    expected.update({name: ("cap_cmim", entry[:2]) for name, entry in table.get("capacitors", {}).items()})
    expected.update({name: ("isolbox", None) for name in table.get("isolboxes", {})})
    drawn = {}
    for name, device in devices.items():
        if device.model in KIND:
            drawn[name] = ("transistor", [KIND[device.model], *device.nets])
        elif device.model == "cap_cmim":
            drawn[name] = ("cap_cmim", device.nets)
        else:
            drawn[name] = (device.model, None)
    assert drawn == expected

    for name, device in devices.items():
        size = SIZES[cell][name]
        assert device.size("w") == pytest.approx(size["w_um"], rel=1e-9), name
        assert device.size("l") == pytest.approx(size["l_um"], rel=1e-9), name
        if "fingers" in size:
            assert device.fingers == size["fingers"], name
