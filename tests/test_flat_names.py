# ------------------------------------------------------------------------------
# test_flat_names.py    tests of the hierarchical names of flat extractions
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from brosize import flat_names

CASES = Path(__file__).parent / "cases" / "flat_names"


def run(tmp_path, schematic="schematic.spice", extracted=None, cell="top"):
    source = CASES / "extracted.spice" if extracted is None else extracted
    output = tmp_path / "named.spice"
    status = flat_names.main([str(CASES / schematic), str(source), str(output), "--cell", cell])
    return status, output

# ------------------------------------------------------------------------------
# Renaming
# ------------------------------------------------------------------------------


def test_inner_nets_take_their_instance_names():
    names = flat_names.inner_nets(CASES / "schematic.spice", "top")
    assert names == {"inner": "x0_inner", "gate": "x1_gate"}


def test_nodes_are_renamed_and_the_rest_is_kept(tmp_path):
    status, output = run(tmp_path)
    assert status == 0
    lines = output.read_text().splitlines()
    assert "X0.XM1 x0_inner in vss vss sg13_hv_nmos w=1e-06 l=6e-07" in lines
    assert "X1.XM2 out x1_gate vdd vdd sg13_hv_pmos w=1e-06 l=5e-07" in lines
    assert "C2 x0_inner x1_gate 0.1e-15" in lines
    assert "+ ps=8.68e-06 pd=8.68e-06" in lines
    assert ".SUBCKT top in out vdd vss" in lines
    assert not any(" gate " in line or line.endswith(" gate") for line in lines)


def test_lines_without_inner_nets_are_unchanged(tmp_path):
    original = (CASES / "extracted.spice").read_text().splitlines()
    _, output = run(tmp_path)
    named = output.read_text().splitlines()
    assert len(named) == len(original)
    for before, after in zip(original, named):
        if "gate" not in before and "inner" not in before:
            assert before == after


def test_a_cell_without_subcells_is_copied_exactly(tmp_path):
    text = (CASES / "extracted.spice").read_text()
    assert flat_names.rename(text, {}) == (text, {})

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------


def test_a_name_inside_two_instances_is_refused(tmp_path):
    status, output = run(tmp_path, schematic="shared.spice")
    assert status == 2
    assert not output.exists()


def test_a_name_both_inside_and_outside_is_refused(tmp_path):
    status, _ = run(tmp_path, schematic="outer.spice")
    assert status == 2


def test_an_extraction_that_names_nothing_inside_an_instance_fails(tmp_path, capsys):
    source = tmp_path / "unlabelled.spice"
    source.write_text((CASES / "extracted.spice").read_text().replace("gate", "n17"))
    status, _ = run(tmp_path, extracted=source)
    assert status == 2
    assert "x1" in capsys.readouterr().err


@pytest.mark.parametrize("schematic, cell", [("missing.spice", "top"), ("schematic.spice", "nocell")])
def test_missing_schematic_or_cell_fails(tmp_path, schematic, cell):
    status, output = run(tmp_path, schematic=schematic, cell=cell)
    assert status == 2
    assert not output.exists()


def test_missing_extraction_fails(tmp_path):
    status, _ = run(tmp_path, extracted=tmp_path / "missing.spice")
    assert status == 2


def test_garbled_schematic_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt top a b\nx0 a b\n.ends\n.subckt top a\n")
    output = tmp_path / "named.spice"
    status = flat_names.main([str(garbled), str(CASES / "extracted.spice"), str(output), "--cell", "top"])
    assert status == 2
