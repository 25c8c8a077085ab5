# ------------------------------------------------------------------------------
# test_compare.py    sizing engine against ngspice, and its readers
# ------------------------------------------------------------------------------

from pathlib import Path
import copy
import json

import numpy as np
import pytest

from brosize import compare, engine
from brosize.compare import (CompareError, Figure, Ratio, Schedule, Within, boost_figures, cell_netlist,
                             corner_deck, crossing, wiring_netlist)

ROOT   = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design" / "sampler.json"
RECORD = json.loads(SIZING.read_text())
CELL   = engine.Cell.read(engine.DESIGN / "cell.toml")
TT     = {"process": "tt", "temp": 27.0, "cap": "typ"}
SS_HOT = {"process": "ss", "temp": 85.0, "cap": "wcs"}
JOBS   = 2

# ------------------------------------------------------------------------------
# Full comparison
# ------------------------------------------------------------------------------


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    folder = tmp_path_factory.mktemp("compare")
    return folder, compare.compare(SIZING, folder, corners=compare.DEFAULT_CORNERS, jobs=JOBS)


def test_committed_sizing_agrees_with_ngspice(compared, capsys):
    folder, figures = compared
    code = compare.report(figures)
    output = capsys.readouterr().out
    lines = output.splitlines()
    rows = lines[1:-1]
    assert code == 0, output
    assert len(rows) == 2 * len(compare.DEFAULT_CORNERS) * 11, output
    assert all(row.endswith(("PASS", "INFO")) for row in rows), output
    assert sum(row.endswith("INFO") for row in rows) == 2 * len(compare.DEFAULT_CORNERS)
    for design in ("sizing", "unwired"):
        for corner in compare.DEFAULT_CORNERS:
            assert (folder / f"{design}-{corner}-boost" / "waves.txt").is_file()
            assert (folder / f"{design}-{corner}-ron" / "ron.txt").is_file()


@pytest.mark.xfail(strict=True, reason="known miss of the engine, not waived: its turn-off model puts the "
                                       "3.0 V instant after the 0.3 V one with the extracted wiring, and "
                                       "ngspice puts it before (design notes 7.7)")
def test_turn_off_spread_has_the_sign_of_ngspice(compared):
    _, figures = compared
    spread, = [figure for figure in figures
               if figure.name == "turn_off_spread" and figure.design == "sizing" and figure.corner == "tt"]
    assert spread.ngspice is not None
    assert np.sign(spread.engine) == np.sign(spread.ngspice), (spread.engine, spread.ngspice)


def test_missing_ngspice_fails_every_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    code = compare.main(["--run-dir", str(tmp_path / "runs"), "--corners", "tt", "--jobs", str(JOBS)])
    rows = capsys.readouterr().out.splitlines()[1:-1]
    assert code == 1
    assert rows and all(row.endswith("FAIL") and "not on PATH" in row for row in rows)


def test_unknown_corner_is_an_error(tmp_path, capsys):
    assert compare.main(["--run-dir", str(tmp_path), "--corners", "tt_warm"]) == 2
    assert "tt_warm" in capsys.readouterr().err

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("limits", [compare.RON_RATIO, compare.LOSS_RATIO])
def test_quarter_ratio_just_past_each_end(limits):
    ratio = Ratio(*limits)
    assert ratio.judge(1000.0, 1249.9)[1]
    assert not ratio.judge(1000.0, 1250.1)[1]
    assert ratio.judge(1000.0, 750.1)[1]
    assert not ratio.judge(1000.0, 749.9)[1]


def test_factor_two_just_past_each_end():
    ratio = Ratio(*compare.TIME_RATIO)
    assert ratio.judge(200e-12, 399.9e-12)[1]
    assert not ratio.judge(200e-12, 400.1e-12)[1]
    assert ratio.judge(200e-12, 100.1e-12)[1]
    assert not ratio.judge(200e-12, 99.9e-12)[1]


def test_ratio_fails_on_sign_zero_and_nan():
    ratio = Ratio(*compare.TIME_RATIO)
    assert not ratio.judge(20e-12, -20e-12)[1]
    assert not ratio.judge(-20e-12, 20e-12)[1]
    assert not ratio.judge(0.0, 1e-12)[1]
    assert not ratio.judge(1e-12, float("nan"))[1]


def test_voltage_limit_just_past_in_both_orders():
    limit = Within(0.050)
    assert limit.judge(3.0, 3.0499)[1]
    assert limit.judge(3.0499, 3.0)[1]
    assert not limit.judge(3.0, 3.0501)[1]
    assert not limit.judge(3.0501, 3.0)[1]
    text, _ = limit.judge(3.0, 2.9)
    assert text.startswith("-100.0 mV")


def test_verdicts():
    figure = Figure("loss", 1.65, "tt", "sizing", "", 0.086, limit=Ratio(*compare.LOSS_RATIO))
    assert figure.verdict()[1] == "FAIL"
    figure.ngspice = float("nan")
    assert figure.verdict()[1] == "FAIL"
    figure.ngspice = 0.09
    assert figure.verdict()[1] == "PASS"
    figure.missing = "waves.txt: missing"
    assert figure.verdict() == ("missing: waves.txt: missing", "FAIL")
    spread = Figure("turn_off_spread", None, "tt", "sizing", "ps", 22e-12, -15e-12)
    assert spread.verdict()[1] == "INFO"
    assert "-15.0 ps" in spread.line()

# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------


def test_garbled_sizing_fails(tmp_path):
    path = tmp_path / "sampler.json"
    path.write_text('{"corners": {"tt": ')
    with pytest.raises(CompareError, match="garbled"):
        compare.read_sizing(path)
    record = copy.deepcopy(RECORD)
    del record["specification"]["hold_edge_s"]
    with pytest.raises(CompareError, match="hold_edge_s"):
        compare.specification(record)
    del record["corners"]["tt"]["turn_off_s"]
    with pytest.raises(CompareError, match="turn_off_s"):
        compare.engine_figures(record, "tt")

# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

SCHEDULE  = Schedule(500e-9, 250e-9, 40e-9, 0.2e-9)
VDD       = 3.3
ERROR     = 659.18e-6
FALL      = 1e-9
INPUTS    = (0.3, 1.65, 3.0)
THRESHOLD = 0.67


def waves(vgs=(3.06, 3.0, 2.94), fall=(True, True, True), full=VDD, recharge=40e-9):
    """Ideal phases and plates of the comparison bench, with a linear gate fall after each hold edge."""
    s = SCHEDULE
    time = np.arange(0.0, s.stop + 1e-12, 10e-12)
    hld, trk, vin, gate, top, bottom = ([(0.0, start)] for start in (VDD, 0.0, INPUTS[0], 0.0, 0.0, 0.0))
    top.append((recharge, full))
    for k in range(3):
        boost, end, hold = s.boost(k), s.opens(k) + s.track, s.hold(k)
        hld += [(boost, VDD), (boost + s.edge, 0.0), (hold, 0.0), (hold + s.edge, VDD)]
        trk += [(boost, 0.0), (boost + s.edge, VDD), (end, VDD), (end + s.edge, 0.0)]
        peak = INPUTS[k] + vgs[k]
        gate += [(boost, 0.0), (boost + 1e-9, peak), (hold, peak)]
        gate += [(hold + FALL, 0.0)] if fall[k] else []
        top += [(boost, full), (boost + 1e-9, peak), (hold, peak), (hold + 1e-9, full)]
        bottom += [(boost, 0.0), (boost + 1e-9, INPUTS[k]), (hold, INPUTS[k]), (hold + 1e-9, 0.0)]
        if k < 2:
            step = s.opens(k) + s.track + s.period / 4
            vin += [(step, INPUTS[k]), (step + 1e-9, INPUTS[k + 1])]

    def trace(points):
        instants, values = zip(*points)
        return np.interp(time, instants, values)

    return {"time": time, "v(vin)": trace(vin), "v(x1.gate)": trace(gate), "v(x1.top)": trace(top),
            "v(x1.bot)": trace(bottom), "v(hld)": trace(hld), "v(trk)": trace(trk)}


def measure(table, schedule=SCHEDULE):
    return boost_figures(table, schedule, THRESHOLD, VDD, ERROR)


def test_boost_figures_of_ideal_waves():
    vgs = (3.06, 3.0, 2.94)
    figures = measure(waves(vgs))
    assert figures["vgs"] == pytest.approx(vgs, abs=1e-9)
    assert figures["cb"] == pytest.approx([VDD] * 3, abs=1e-9)
    assert figures["loss"][1] == pytest.approx(1 - 3.0 / VDD, abs=1e-9)
    expected = [(value - THRESHOLD) / (vin + value) * FALL for vin, value in zip(INPUTS, vgs)]
    assert figures["turn_off"] == pytest.approx(expected, abs=1e-15)
    assert figures["recharge"] == pytest.approx(40e-9 * (1 - ERROR / VDD), abs=1e-15)


def test_turn_off_without_a_fall_is_missing():
    with pytest.raises(CompareError, match="never passes"):
        measure(waves(fall=(True, True, False)))


def test_gate_below_threshold_at_the_hold_edge_is_undecided():
    with pytest.raises(CompareError, match="already past"):
        measure(waves(vgs=(0.5, 3.0, 2.94)))


def test_recharge_short_of_one_lsb_is_missing():
    with pytest.raises(CompareError, match="never passes"):
        measure(waves(full=VDD - 2 * ERROR))


def test_phases_off_the_schedule_fail():
    late = Schedule(500e-9, 250e-9, 45e-9, 0.2e-9)
    with pytest.raises(CompareError, match="v\\(trk\\)"):
        measure(waves(), late)


def test_crossing_interpolates_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([3.0, 2.0, 1.0, 0.0])
    assert crossing(time, wave, 1.5, 0.0, 3.0) == pytest.approx(1.5)
    assert crossing(time, wave[::-1], 1.5, 0.0, 3.0, rising=True) == pytest.approx(1.5)
    with pytest.raises(CompareError, match="fewer than two"):
        crossing(time, wave, 1.5, 2.5, 3.0)
    with pytest.raises(CompareError, match="outside"):
        compare.sample(time, wave, 3.5)

# ------------------------------------------------------------------------------
# Netlists and decks
# ------------------------------------------------------------------------------


def test_corner_lines_swapped():
    text = corner_deck((ROOT / "benches" / "compare_boost.sp").read_text(), SS_HOT)
    assert ".lib cornerMOShv.lib mos_ss\n" in text and ".lib cornerCAP.lib cap_wcs\n" in text
    assert ".temp 85\n" in text and "mos_tt" not in text
    with pytest.raises(CompareError, match="cornerCAP"):
        corner_deck(text.replace(".lib cornerCAP.lib cap_wcs", ".lib cornerCAP.lib cap_typ") +
                    ".lib cornerMOShv.lib mos_tt\n.temp 27\n.lib cornerCAP.lib cap_typ\n", TT)


def test_cell_follows_the_sizing_record():
    sizes = dict(RECORD["cells"]["bootstrap_switch"], M1={"w_um": 1.23, "l_um": 0.6, "fingers": 4},
                 Cb={"w_um": 30.0, "l_um": 30.0})
    netlist = cell_netlist(CELL, sizes)
    assert "XM1    vout  gate  vin   pwsw  sg13_hv_nmos w=1.23u l=0.6u ng=4" in netlist
    assert "XCb    top   bot   cap_cmim w=30u l=30u" in netlist
    assert "XD1" not in netlist
    with pytest.raises(CompareError, match="Mpd"):
        cell_netlist(CELL, {name: size for name, size in sizes.items() if name != "Mpd"})
    with pytest.raises(CompareError, match="D2"):
        cell_netlist(CELL, {name: size for name, size in sizes.items() if name != "D2"})
    with pytest.raises(CompareError, match="garbled"):
        cell_netlist(CELL, dict(sizes, Mp={"w_um": "2,0", "l_um": 0.5, "fingers": 1}))


def test_wiring_reaches_inner_nets():
    nets = CELL.nets
    text = wiring_netlist({("gate", "vss"): 3.9345e-15, ("bot", "top"): 2.4178e-15}, nets)
    assert "x1.bot   x1.top   2.4178f" in text and "x1.gate  vss      3.9345f" in text
    with pytest.raises(CompareError, match="shield"):
        wiring_netlist({("gate", "shield"): 1e-15}, nets)

