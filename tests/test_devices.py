# ------------------------------------------------------------------------------
# test_devices.py    tests of the ngspice device table
# ------------------------------------------------------------------------------

from pathlib import Path
import json
import math
import os
import re

import numpy as np
import pytest

from brosize import devices
from brosize.devices import CharacterisationError
from brosize.ngspice import KIT

ROOT      = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "design" / "devices.json"
LIMITS    = ROOT / "signoff" / "sampler.limits.toml"
PDK_ROOT  = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS    = PDK_ROOT / KIT / "libs.tech" / "ngspice" / "models"
TOLERANCE = 1e-4
JOBS      = 2

# Process, passives and temperature of each corner of the limits file
CORNERS = {
    "tt":      ("tt", "typ", 27),
    "tt_cold": ("tt", "typ", 0),
    "tt_hot":  ("tt", "typ", 85),
    "ss_cold": ("ss", "wcs", 0),
    "ss_hot":  ("ss", "wcs", 85),
    "ff_cold": ("ff", "bcs", 0),
    "ff_hot":  ("ff", "bcs", 85),
}

MODEL = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

ONE_CORNER = """
[[corner]]
name    = "tt"
process = "{process}"
vdd     = 3.3
temp    = 27
cap     = "{cap}"
"""

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def mismatches(ours, theirs, where="table"):
    """(relative difference, place, ours, theirs) of every number; structure must agree."""
    if isinstance(theirs, dict):
        assert isinstance(ours, dict), f"{where} is not a table"
        assert sorted(ours) == sorted(theirs), f"{where} keys {sorted(ours)} against {sorted(theirs)}"
        for key in theirs:
            yield from mismatches(ours[key], theirs[key], f"{where}.{key}")
    elif isinstance(theirs, list):
        assert isinstance(ours, list) and len(ours) == len(theirs), f"{where} has another length"
        for index, (mine, other) in enumerate(zip(ours, theirs)):
            yield from mismatches(mine, other, f"{where}[{index}]")
    elif isinstance(theirs, (int, float)) and not isinstance(theirs, bool):
        assert isinstance(ours, (int, float)) and math.isfinite(ours), f"{where} is {ours!r}"
        scale = max(abs(ours), abs(theirs))
        yield (abs(ours - theirs) / scale if scale else 0.0), where, ours, theirs
    else:
        assert ours == theirs, f"{where} is {ours!r}, committed {theirs!r}"


def write(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "".join(" ".join(row) + "\n" for row in rows))
    return path


def limits_file(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Regeneration
# ------------------------------------------------------------------------------


@pytest.fixture(scope="module")
def regenerated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("devices")
    output = folder / "devices.json"
    devices.characterise(output, folder / "run", PDK_ROOT, jobs=JOBS)
    return json.loads(output.read_text())


def test_regenerated_table_matches_the_committed_one(regenerated):
    committed = json.loads(COMMITTED.read_text())
    assert regenerated["grid"] == committed["grid"]
    assert list(regenerated["corners"]) == list(committed["corners"])
    assert regenerated["devices"] == committed["devices"]
    assert regenerated["kit"] == committed["kit"]

    found = list(mismatches(regenerated["corners"], committed["corners"], "corners"))
    assert len(found) > 10000
    worst, where, ours, theirs = max(found, key=lambda item: item[0])
    print(f"worst mismatch {worst:.3g} at {where}: {ours!r} regenerated, {theirs!r} committed")
    assert worst <= TOLERANCE, (f"{where} differs by {worst:.3g} relative: {ours!r} regenerated, "
                                f"{theirs!r} committed")


def test_regenerated_corners_are_those_of_the_limits_file(regenerated):
    for name, (_, cap, temp) in CORNERS.items():
        corner = regenerated["corners"][name]
        assert corner["temp"] == temp and corner["vdd"] == 3.3 and corner["cap"] == cap


def test_mismatch_walk_finds_the_larger_difference_in_either_order():
    small = {"a": [1.0, 2.0], "b": 3.0}
    large = {"a": [1.0, 2.1], "b": 3.03}
    for ours, theirs in ((small, large), (large, small)):
        worst = max(mismatches(ours, theirs))
        assert worst[1] == "table.a[1]"
        assert worst[0] == pytest.approx(0.1 / 2.1)


def test_mismatch_walk_refuses_another_structure():
    with pytest.raises(AssertionError, match="keys"):
        list(mismatches({"a": 1.0}, {"b": 1.0}))
    with pytest.raises(AssertionError, match="length"):
        list(mismatches([1.0], [1.0, 2.0]))
    with pytest.raises(AssertionError, match="nan"):
        list(mismatches({"a": float("nan")}, {"a": 1.0}))


def test_rounding_keeps_five_significant_digits():
    assert devices.rounded([[1234.5678, -0.0], [1.234567e-15, 99999.5]]) == [[1234.6, -0.0], [1.2346e-15, 1e5]]
    value = devices.rounded(np.float64(2.718281828))
    assert value == 2.7183 and type(value) is float


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("name", list(CORNERS))
def test_deck_names_model_libraries_and_temperature(name, kind):
    process, cap, temp = CORNERS[name]
    text = devices.deck(devices.read_corners(LIMITS)[name], kind)
    lines = text.splitlines()

    assert f".lib cornerMOShv.lib mos_{process}" in lines
    assert f".lib cornerCAP.lib cap_{cap}" in lines
    assert f".temp {temp}" in lines
    assert "set num_threads=1" in lines
    assert lines[0].startswith(MODEL[kind])

    transistors = [line.split()[5] for line in lines if re.match(r"X[rcil]\d*[sr]? ", line)]
    assert len(transistors) == 8 + 4 + 1 + 1
    assert set(transistors) == {MODEL[kind]}
    other = MODEL["pmos" if kind == "nmos" else "nmos"]
    assert other not in text
    assert ("cap_cmim" in text) == (kind == "nmos")


@pytest.mark.parametrize("library, section", [
    ("cornerMOShv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_ss"), ("cornerMOShv.lib", "mos_ff"),
    ("cornerCAP.lib",   "cap_typ"), ("cornerCAP.lib", "cap_wcs"), ("cornerCAP.lib", "cap_bcs"),
])
def test_corner_library_is_in_the_kit(library, section):
    text = (MODELS / library).read_text()
    assert re.search(rf"^\.lib\s+{section}\s*$", text, re.IGNORECASE | re.MULTILINE)


# ------------------------------------------------------------------------------
# wrdata tables
# ------------------------------------------------------------------------------


# The reader itself is tested in tests/test_ngspice.py.

def test_read_vectors_gives_rows_per_vector(tmp_path):
    rows = [["0", "1.5", "2e-3"], ["0.3", "3.5", "-4e-3"]]
    write(tmp_path / "leak.txt", devices.vectors("nmos")["leak"], rows)
    table = devices.read_vectors(tmp_path, "nmos", "leak", 2)
    assert np.array_equal(table, [[1.5, 3.5], [2e-3, -4e-3]])


def test_read_vectors_of_a_missing_table(tmp_path):
    with pytest.raises(CharacterisationError, match="missing"):
        devices.read_vectors(tmp_path, "nmos", "leak", 2)


def test_read_vectors_of_another_device(tmp_path):
    write(tmp_path / "leak.txt", devices.vectors("pmos")["leak"], [["0", "1", "2"]])
    with pytest.raises(CharacterisationError, match="header"):
        devices.read_vectors(tmp_path, "nmos", "leak", 1)


@pytest.mark.parametrize("rows", [1, 3])
def test_read_vectors_of_the_wrong_length(tmp_path, rows):
    write(tmp_path / "leak.txt", devices.vectors("nmos")["leak"], [["0", "1", "2"], ["1", "3", "4"]])
    with pytest.raises(CharacterisationError, match="expected"):
        devices.read_vectors(tmp_path, "nmos", "leak", rows)


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------


def test_read_corners_of_the_locked_file():
    corners = devices.read_corners(LIMITS)
    assert list(corners) == list(CORNERS)
    for name, (process, cap, temp) in CORNERS.items():
        assert corners[name] == {"process": process, "temp": temp, "vdd": 3.3, "cap": cap}


@pytest.mark.parametrize("process, cap", [("nokit", "typ"), ("tt", "nokit")])
def test_read_corners_refuses_an_unknown_model_set(tmp_path, process, cap):
    path = limits_file(tmp_path, ONE_CORNER.format(process=process, cap=cap))
    with pytest.raises(CharacterisationError, match="unknown model set"):
        devices.read_corners(path)


def test_read_corners_refuses_a_corner_without_a_temperature(tmp_path):
    path = limits_file(tmp_path, ONE_CORNER.format(process="tt", cap="typ").replace("temp    = 27\n", ""))
    with pytest.raises(CharacterisationError, match="without 'temp'"):
        devices.read_corners(path)


@pytest.mark.parametrize("text", [f'kit = "{KIT}"\n', "[[corner]\nname = 'tt'\n"])
def test_read_corners_refuses_a_file_without_corners(tmp_path, text):
    with pytest.raises(CharacterisationError):
        devices.read_corners(limits_file(tmp_path, text))


def test_read_corners_of_a_missing_file(tmp_path):
    with pytest.raises(CharacterisationError):
        devices.read_corners(tmp_path / "limits.toml")


# ------------------------------------------------------------------------------
# Failed runs
# ------------------------------------------------------------------------------


def test_run_without_ngspice_by_name(tmp_path):
    output = tmp_path / "devices.json"
    with pytest.raises(CharacterisationError, match="no-such-ngspice is not on PATH"):
        devices.characterise(output, tmp_path / "run", PDK_ROOT, jobs=1, ngspice="no-such-ngspice")
    assert not output.exists()


def test_run_without_ngspice_on_path(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    output = tmp_path / "devices.json"
    with pytest.raises(CharacterisationError, match="not on PATH"):
        devices.characterise(output, tmp_path / "run", PDK_ROOT, jobs=1)
    assert not output.exists()


def test_run_without_the_kit(tmp_path):
    with pytest.raises(CharacterisationError, match="no kit .spiceinit"):
        devices.characterise(tmp_path / "devices.json", tmp_path / "run", tmp_path / "nokit", jobs=1)


def test_command_reports_a_bad_limits_file(tmp_path, capsys):
    limits = limits_file(tmp_path, ONE_CORNER.format(process="nokit", cap="typ"))
    status = devices.main(["--limits", str(limits), "--output", str(tmp_path / "devices.json"),
                           "--run-dir", str(tmp_path / "run"), "--jobs", "1"])
    assert status == 2
    assert capsys.readouterr().err.startswith("devices: error: ")
    assert not (tmp_path / "devices.json").exists()
