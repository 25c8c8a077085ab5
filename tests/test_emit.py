# ------------------------------------------------------------------------------
# test_emit.py    tests of the parameter file and its readers
# ------------------------------------------------------------------------------

from collections import Counter
from pathlib import Path
import copy
import json
import shutil
import subprocess
import sys

import pytest

from brosize import cli, emit
from brosize.emit import EmitError
from brosize.engine import DESIGN, ROOT

from flow import extract, generate, run_netlist_rule

sys.path.insert(0, str(ROOT / "layout"))

from schematic import read_cell  # noqa: E402

CASES    = Path(__file__).parent / "cases" / "emit"
RECORD   = json.loads((DESIGN / "sampler.json").read_text())
NETLIST  = CASES / "isolated_nmos.spice"

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------


def sizing_file(folder, change=None):
    """A copy of the committed sizing file, edited by change(record)."""
    record = copy.deepcopy(RECORD)
    if change:
        change(record)
    path = folder / "sampler.json"
    path.write_text(json.dumps(record))
    return path


def parameter_file(folder, change):
    values = json.loads((CASES / "parameters.json").read_text())
    change(values["cells"])
    path = folder / "parameters.json"
    path.write_text(json.dumps(values))
    return path


def netlist_file(folder, old, new):
    text = NETLIST.read_text()
    assert old in text
    path = folder / "isolated_nmos.spice"
    path.write_text(text.replace(old, new, 1))
    return path


def sized(cell, name, **sizes):
    return lambda record: record["cells"][cell][name].update(sizes)


def dropped(cell, name, key):
    return lambda record: record["cells"][cell][name].pop(key)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------


def test_spice_strings_of_each_kind(tmp_path):
    cells = emit.parameters(sizing_file(tmp_path))["cells"]
    assert cells["bootstrap_switch"]["M1"] == {"w": "0.8u", "l": "0.6u", "ng": "2"}
    assert cells["bootstrap_switch"]["Cb"] == {"w": "24u", "l": "24u"}
    assert cells["isolated_nmos"]["D1"] == {"w": "6u", "l": "8u"}
    assert cells["sampler"]["Cs"] == {"w": "51.6u", "l": "51.6u"}
    assert cells["clock_generator"]["Msp"] == {"w": "0.3u", "l": "4u", "ng": "1"}
    assert list(cells) == list(RECORD["cells"])


def test_generated_line_names_the_sizing_file(tmp_path):
    values = emit.parameters(DESIGN / "sampler.json")
    assert values["generated"] == "by brosize emit from design/sampler.json; do not edit, run make parameters"
    outside = emit.parameters(sizing_file(tmp_path))
    assert str(tmp_path / "sampler.json") in outside["generated"]


@pytest.mark.parametrize("value, text", [(0.001, "0.001u"), (0.3, "0.3u"), (123.455, "123.455u"), (1, "1u")])
def test_smallest_and_odd_sizes_are_kept(tmp_path, value, text):
    path = sizing_file(tmp_path, sized("isolated_nmos", "M1", w_um=value))
    assert emit.parameters(path)["cells"]["isolated_nmos"]["M1"]["w"] == text


GARBLED = [
    # change of the record                                           message
    (lambda record: record.pop("cells"),                             "has no cells"),
    (lambda record: record.update(cells={}),                         "cells holds no cell"),
    (lambda record: record.update(cells=[1, 2]),                     "cells holds no cell"),
    (lambda record: record["cells"].update(sampler={}),              "cell sampler holds no device"),
    (lambda record: record["cells"]["sampler"].update(Cs=None),      "sampler Cs has no sizes"),
    (dropped("isolated_nmos", "M1", "w_um"),                         "isolated_nmos M1 has no w_um"),
    (dropped("isolated_nmos", "D1", "l_um"),                         "isolated_nmos D1 has no l_um"),
    (dropped("bootstrap_switch", "M1", "fingers"),                   "bootstrap_switch M1 has no fingers"),
    (sized("sampler", "Cs", fingers=1),                              "Cs has fingers but is not a transistor"),
    (sized("sampler", "Cs", c_f=4e-12),                              "Cs has an unknown size c_f"),
    (sized("isolated_nmos", "M1", w_um=0),                           "w_um is 0, not a positive size"),
    (sized("isolated_nmos", "M1", w_um=-0.001),                      "not a positive size"),
    (sized("isolated_nmos", "M1", w_um="0.8"),                       "w_um is '0.8', not a number"),
    (sized("isolated_nmos", "M1", w_um=True),                        "not a number"),
    (sized("isolated_nmos", "M1", w_um=None),                        "not a number"),
    (sized("isolated_nmos", "M1", l_um=float("nan")),                "not a number"),
    (sized("isolated_nmos", "M1", l_um=float("inf")),                "not a number"),
    (sized("isolated_nmos", "M1", fingers=0),                        "fingers is 0, not a positive"),
    (sized("isolated_nmos", "M1", fingers=2.5),                      "fingers is 2.5, not a whole"),
    (sized("isolated_nmos", "M1", fingers=2.0),                      "fingers is 2.0, not a whole"),
]


@pytest.mark.parametrize("change, message", GARBLED)
def test_garbled_sizing_file_is_refused(tmp_path, change, message):
    with pytest.raises(EmitError, match=message):
        emit.parameters(sizing_file(tmp_path, change))


@pytest.mark.parametrize("path, message", [
    (CASES / "truncated.json",  "truncated.json is garbled"),
    (CASES / "no_cells.json",   "no_cells.json has no cells"),
    (CASES / "missing.json",    "missing.json is missing"),
    (CASES / "parameters.json", "parameters.json: isolated_nmos M1 has an unknown size l"),
])
def test_wrong_file_is_refused(path, message):
    with pytest.raises(EmitError, match=message):
        emit.parameters(path)


def test_command_writes_the_parameter_file(tmp_path, capsys):
    output = tmp_path / "parameters.json"
    assert cli.main(["emit", "--sizing", str(DESIGN / "sampler.json"), "--output", str(output)]) == 0
    assert f"wrote {output}" in capsys.readouterr().out
    assert output.read_text() == (DESIGN / "parameters.json").read_text()


def test_command_refuses_with_exit_2(tmp_path, run_brosize):
    output = tmp_path / "parameters.json"
    result = run_brosize("emit", "--sizing", str(CASES / "no_cells.json"), "--output", str(output), timeout=60)
    assert result.returncode == 2
    assert result.stderr.startswith("brosize: error: sizing file"), result.stderr
    assert not output.exists()


def test_command_to_standard_output(capsys):
    assert cli.main(["emit", "--output", "-"]) == 0
    assert json.loads(capsys.readouterr().out)["cells"]["sampler"]["Cs"] == {"w": "51.6u", "l": "51.6u"}


# ------------------------------------------------------------------------------
# xschem lookup
# ------------------------------------------------------------------------------

LOOKUP = """
set brosize_parameters {%s}
source {%s}
foreach query $queries {
    if {[catch {brosize {*}$query} value]} {
        puts "error $value"
    } else {
        puts "value $value"
    }
}
puts "errors [llength $brosize_errors]"
"""


def lookup(tmp_path, parameters, *queries):
    assert shutil.which("tclsh"), "tclsh is not on PATH"
    script = tmp_path / "lookup.tcl"
    listed = " ".join("{" + " ".join(query) + "}" for query in queries)
    script.write_text(f"set queries [list {listed}]\n" + LOOKUP % (parameters, ROOT / "xschem" / "brosize.tcl"))
    done = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout.splitlines()


def test_lookup_returns_the_string(tmp_path):
    lines = lookup(tmp_path, DESIGN / "parameters.json", ["bootstrap_switch", "M1", "w"],
                   ["bootstrap_switch", "M1", "ng"], ["sampler", "Cs", "l"])
    assert lines == ["value 0.8u", "value 2", "value 51.6u", "errors 0"]


@pytest.mark.parametrize("query, message", [
    (["nokit", "M1", "w"],            "has no cell nokit"),
    (["isolated_nmos", "M2", "w"],    "has no device isolated_nmos M2"),
    (["isolated_nmos", "D1", "ng"],   "has no key isolated_nmos D1 ng"),
    (["isolated_nmos", "M1", "W"],    "has no key isolated_nmos M1 W"),
])
def test_lookup_raises_for_an_unknown_name(tmp_path, query, message):
    lines = lookup(tmp_path, DESIGN / "parameters.json", query)
    assert lines[0].startswith("error brosize: ") and message in lines[0], lines
    assert lines[-1] == "errors 1"


@pytest.mark.parametrize("text, message", [
    (None,                          "cannot read"),
    ('{"cells": {"isolated_nmos"',  "is not a parameter file"),
    ('{"devices": {}}',             "is not a parameter file"),
])
def test_lookup_raises_for_a_bad_file(tmp_path, text, message):
    path = tmp_path / "parameters.json"
    if text is not None:
        path.write_text(text)
    lines = lookup(tmp_path, path, ["isolated_nmos", "M1", "w"])
    assert lines[0].startswith("error brosize: ") and message in lines[0], lines


# ------------------------------------------------------------------------------
# Netlist rule
# ------------------------------------------------------------------------------


def test_netlist_rule_stops_on_a_missing_size(tmp_path):
    parameters = parameter_file(tmp_path, lambda cells: cells["isolated_nmos"]["M1"].pop("ng"))
    result, netlist = run_netlist_rule("isolated_nmos", tmp_path, parameters)
    assert result.returncode != 0
    assert "has no key isolated_nmos M1 ng" in result.stderr
    assert not netlist.exists()


def test_netlist_rule_stops_on_a_missing_parameter_file(tmp_path):
    result, netlist = run_netlist_rule("isolated_nmos", tmp_path, tmp_path / "parameters.json")
    assert result.returncode != 0
    assert "parameters.json is missing: write it with make parameters" in result.stderr
    assert not netlist.exists()


# ------------------------------------------------------------------------------
# Layout reader
# ------------------------------------------------------------------------------


def test_read_cell_takes_the_parameter_strings(tmp_path):
    parameters = parameter_file(tmp_path, lambda cells: cells["isolated_nmos"]["M1"].update(w="1000n"))
    devices = read_cell(NETLIST, parameters, "isolated_nmos")
    assert devices["M1"].nets == ["d", "g", "s", "pw"]
    assert devices["M1"].values["w"] == "1000n" and devices["M1"].param("w") == "1u"
    assert devices["M1"].fingers == 1
    assert devices["D1"].model == "isolbox" and devices["D1"].size("l") == pytest.approx(8.0)


MISMATCHED = [
    # change of the parameters                                           message
    (lambda cells: cells["isolated_nmos"].pop("D1"),                     "D1 is in .*isolated_nmos.spice but not in"),
    (lambda cells: cells["isolated_nmos"].update(M2={"w": "1u"}),        "M2 is in .*parameters.json but not in"),
    (lambda cells: cells["isolated_nmos"]["M1"].update(w="1.001u"),      "M1 has w=1u in .* but w=1.001u in"),
    (lambda cells: cells["isolated_nmos"]["M1"].update(ng="2"),          "M1 has ng=1 in .* but ng=2 in"),
    (lambda cells: cells["isolated_nmos"]["D1"].update(l="9u"),          "D1 has l=8u in .* but l=9u in"),
    (lambda cells: cells["isolated_nmos"]["M1"].pop("ng"),               "has no ng, but .* has ng=1"),
    (lambda cells: cells["isolated_nmos"]["D1"].update(ng="1"),          "D1 has ng=None in"),
    (lambda cells: cells["isolated_nmos"]["M1"].update(w="wide"),        "M1 w='wide' is not a size"),
    (lambda cells: cells["isolated_nmos"]["M1"].update(ng="1.5"),        "M1 ng='1.5' is not a size"),
    (lambda cells: cells["isolated_nmos"].update(M1="1u"),               "M1 has no sizes"),
    (lambda cells: cells.pop("isolated_nmos"),                           "holds no cell isolated_nmos"),
]


@pytest.mark.parametrize("change, message", MISMATCHED)
def test_read_cell_refuses_a_mismatch(tmp_path, change, message):
    with pytest.raises(ValueError, match=message):
        read_cell(NETLIST, parameter_file(tmp_path, change), "isolated_nmos")


def test_read_cell_refuses_a_stale_netlist(tmp_path):
    netlist = netlist_file(tmp_path, "w=1u l=0.6u", "w=1.5u l=0.6u")
    with pytest.raises(ValueError, match="M1 has w=1.5u .* but w=1u in .*netlist the schematic again"):
        read_cell(netlist, CASES / "parameters.json", "isolated_nmos")


def test_read_cell_leaves_out_instances_of_subcells(tmp_path):
    hierarchy = Path(__file__).parent / "cases" / "flat_names" / "schematic.spice"
    parameters = tmp_path / "parameters.json"
    parameters.write_text(json.dumps({"cells": {"top": {"Cs": {"w": "10u", "l": "10u"}}}}))
    assert list(read_cell(hierarchy, parameters, "top")) == ["Cs"]
    parameters.write_text(json.dumps({"cells": {"top": {"Cs": {"w": "10u", "l": "10u"}, "0": {"w": "1u"}}}}))
    with pytest.raises(ValueError, match="0 is in .*parameters.json but not in"):
        read_cell(hierarchy, parameters, "top")


@pytest.mark.parametrize("text, message", [
    (None,                       "cannot read the parameter file"),
    ('{"cells": ',               "is not a parameter file"),
    ('{"generated": "x"}',       "is not a parameter file"),
    ('{"cells": [1]}',           "holds no cell isolated_nmos"),
])
def test_read_cell_refuses_a_bad_parameter_file(tmp_path, text, message):
    path = tmp_path / "parameters.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_cell(NETLIST, path, "isolated_nmos")


# ------------------------------------------------------------------------------
# Sizing file to schematic and layout
# ------------------------------------------------------------------------------
# A width changed in the sizing file reaches the xschem netlist and the drawn
# device, each through the project's own rules and readers.

@pytest.mark.parametrize("width", [None, 1.5], ids=["unchanged", "changed"])
def test_width_follows_from_sizing_file_to_layout(tmp_path, run_brosize, width):
    change = sized("isolated_nmos", "M1", w_um=width) if width else None
    expected = width or 1.0

    parameters = tmp_path / "parameters.json"
    result = run_brosize("emit", "--sizing", str(sizing_file(tmp_path, change)), "--output", str(parameters))
    assert result.returncode == 0, result.stderr

    netlist_folder = tmp_path / "netlist"
    netlist_folder.mkdir()
    result, netlist = run_netlist_rule("isolated_nmos", netlist_folder, parameters)
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"XM1 d g s pw sg13_hv_nmos w={expected:g}u l=0.6u ng=1 m=1" in netlist.read_text()

    gds = tmp_path / "isolated_nmos.gds"
    done = generate("isolated_nmos", netlist, parameters, gds)
    assert done.returncode == 0, done.stdout + done.stderr
    found = extract(gds, "isolated_nmos", tmp_path)
    assert found["mos"] == Counter({("sg13_hv_nmos", expected, 0.6): 1})

    if width is not None:
        stale = tmp_path / "stale.gds"
        done = generate("isolated_nmos", netlist, DESIGN / "parameters.json", stale)
        assert done.returncode != 0
        assert "netlist the schematic again" in done.stdout + done.stderr
        assert not stale.exists()
