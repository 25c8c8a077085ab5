# ------------------------------------------------------------------------------
# test_deck_lvs.py    tests of the LVS database verdict
# ------------------------------------------------------------------------------

import klayout.db as kdb
import pytest

from brosize import deck_lvs

# ------------------------------------------------------------------------------
# Small databases
# ------------------------------------------------------------------------------
# Three metal pads joined by two resistor bodies (a - R1 - b - R2 - c), compared with
# a schematic of two resistors. Each body is 1 um wide, so its length in um is its value.

METAL, BODY, TEXT = (1, 0), (2, 0), (1, 1)


def database(path, labels=("a", "b", "c"), lengths=(8.0, 8.0), values=(8.0, 8.0),
             pins=("a", "b", "c"), compare=True, top="top"):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    metal, body, text = (layout.layer(*one) for one in (METAL, BODY, TEXT))

    x = 0.0
    for index, label in enumerate(labels):
        cell.shapes(metal).insert(kdb.DBox(x, 0, x + 2, 2))
        if label:
            cell.shapes(text).insert(kdb.DText(label, x + 1, 1))
        if index < len(lengths):
            cell.shapes(body).insert(kdb.DBox(x + 2, 0.5, x + 2 + lengths[index], 1.5))
            x += 2 + lengths[index]

    lvs = kdb.LayoutVsSchematic(kdb.RecursiveShapeIterator(layout, cell, []))
    metal_layer = lvs.make_layer(metal, "metal")
    body_layer = lvs.make_layer(body, "body")
    text_layer = lvs.make_text_layer(text, "text")
    lvs.extract_devices(kdb.DeviceExtractorResistor("RES", 1.0), {"R": body_layer, "C": metal_layer})
    lvs.connect(metal_layer)
    lvs.connect(metal_layer, text_layer)
    lvs.extract_netlist()
    lvs.netlist().make_top_level_pins()
    lvs.netlist().purge_nets()

    reference = kdb.Netlist()
    reference.case_sensitive = False
    kind = kdb.DeviceClassResistor()
    kind.name = "RES"
    reference.add(kind)
    circuit = kdb.Circuit()
    circuit.name = top.upper()
    reference.add(circuit)
    nets = {name: circuit.create_net(name) for name in ("a", "b", "c")}
    for name in pins:
        circuit.connect_pin(circuit.create_pin(name), nets[name])
    for index, ((start, end), value) in enumerate(zip((("a", "b"), ("b", "c")), values)):
        device = circuit.create_device(kind, f"R{index + 1}")
        device.connect_terminal("A", nets[start])
        device.connect_terminal("B", nets[end])
        device.set_parameter("R", value)

    lvs.reference = reference
    if compare:
        lvs.compare(kdb.NetlistComparer())
    lvs.write(str(path))
    return path


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

def test_clean_match(tmp_path):
    assert deck_lvs.problems(database(tmp_path / "ok.lvsdb"), "top") == []


def test_inner_net_label_is_allowed(tmp_path):
    path = database(tmp_path / "inner.lvsdb", pins=("a", "c"))
    assert deck_lvs.problems(path, "top") == []


def test_resistor_one_percent_long_fails(tmp_path):
    found = deck_lvs.problems(database(tmp_path / "long.lvsdb", lengths=(8.0, 8.08)))
    assert any("NoMatch" in line or "Mismatch" in line for line in found)


def test_resistor_one_percent_short_fails(tmp_path):
    found = deck_lvs.problems(database(tmp_path / "short.lvsdb", lengths=(7.92, 8.0)))
    assert any("NoMatch" in line or "Mismatch" in line for line in found)


def test_unlabelled_port_fails(tmp_path):
    found = deck_lvs.problems(database(tmp_path / "bare.lvsdb", labels=("a", "b", "")))
    assert any("pin (none)/c" in line for line in found)


def test_swapped_port_labels_fail(tmp_path):
    path = database(tmp_path / "swap.lvsdb", labels=("c", "b", "a"),
                    lengths=(8.0, 12.0), values=(8.0, 12.0))
    assert any("different names" in line for line in deck_lvs.problems(path))


def test_wrong_top_cell_fails(tmp_path):
    found = deck_lvs.problems(database(tmp_path / "ok.lvsdb"), "nokit_cell")
    assert any("not nokit_cell" in line for line in found)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_database_fails(tmp_path):
    with pytest.raises(deck_lvs.LvsdbError, match="no LVS database"):
        deck_lvs.problems(tmp_path / "none.lvsdb")


def test_database_without_comparison_fails(tmp_path):
    path = database(tmp_path / "bare.lvsdb", compare=False)
    with pytest.raises(deck_lvs.LvsdbError, match="no comparison"):
        deck_lvs.problems(path)


def test_truncated_database_fails(tmp_path):
    text = database(tmp_path / "ok.lvsdb").read_text()
    path = tmp_path / "cut.lvsdb"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(deck_lvs.LvsdbError):
        deck_lvs.problems(path)


def test_other_file_fails(tmp_path):
    path = tmp_path / "notes.lvsdb"
    path.write_text("Congratulations! Netlists match.\n")
    with pytest.raises(deck_lvs.LvsdbError, match="not a KLayout LVS database"):
        deck_lvs.problems(path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("ok", "long"), ("long", "ok")])
def test_one_mismatch_fails_the_run_in_either_order(tmp_path, order, capsys):
    made = {"ok": database(tmp_path / "ok.lvsdb"),
            "long": database(tmp_path / "long.lvsdb", lengths=(8.0, 8.08))}
    assert deck_lvs.main([str(made[name]) for name in order]) == 1
    printed = capsys.readouterr().out
    assert "deck LVS match" in printed and "deck LVS FAIL" in printed


def test_all_matching_passes(tmp_path):
    paths = [str(database(tmp_path / f"{name}.lvsdb")) for name in ("one", "two")]
    assert deck_lvs.main(paths + ["--cell", "top", "--cell", "top"]) == 0


def test_missing_database_fails_the_run(tmp_path):
    assert deck_lvs.main([str(database(tmp_path / "ok.lvsdb")), str(tmp_path / "none.lvsdb")]) == 1
