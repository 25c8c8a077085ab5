# ------------------------------------------------------------------------------
# test_terminal_pairs.py    tests of the terminal-pair checker
# ------------------------------------------------------------------------------

from pathlib import Path
import os
import shutil
import subprocess
import sys
import zlib

import numpy as np
import pytest

from brosize.terminal_pairs import (InputError, KitLimits, Phase, check, clip, magnitude, main,
                                    read_devices, read_hv_maximum, read_soa_limits,
                                    sustained_peak)
from brosize.waveforms import WaveformError, read_wrdata

CASES    = Path(__file__).parent / "cases" / "terminal_pairs"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NS       = 1e-9

SOA = {"gs": 3.0, "gd": 3.0, "gb": 3.0, "ds": 3.0, "db": 1.6, "sb": 1.6}
LIMITS = KitLimits(hv_maximum={"sg13_hv_nmos": 3.3, "sg13_hv_pmos": 3.3},
                   soa={"sg13_hv_nmos": SOA, "sg13_hv_pmos": SOA},
                   subcircuits=frozenset({"cap_cmim", "isolbox"}))

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def write_waves(path, traces):
    """Piecewise-linear traces given as (time_ns, volts) corners, on one time scale."""
    times = sorted({t for corners in traces.values() for t, _ in corners})
    columns = {net: np.interp(times, *zip(*corners)) for net, corners in traces.items()}
    lines = ["time " + " ".join(f"v({net})" for net in columns)]
    for i, t in enumerate(times):
        lines.append(" ".join(f"{x:.12e}" for x in [t * NS] + [c[i] for c in columns.values()]))
    path.write_text("\n".join(lines) + "\n")
    return path


def write_cell(path, body):
    path.write_text("test cell\n" + body + "\n.end\n")
    return path


def run(tmp_path, body, traces, phases=()):
    netlist = write_cell(tmp_path / "deck.sp", body)
    waves = write_waves(tmp_path / "waves.txt", traces)
    return check(read_devices(netlist, LIMITS), read_wrdata(waves), LIMITS, phases=phases)


def flat(value, end=20):
    return [(0, value), (end, value)]


def pulse(base, top, start, width, edge=0.01, end=20):
    return [(0, base), (start, base), (start + edge, top), (start + edge + width, top),
            (start + 2 * edge + width, base), (end, base)]

def grounded(**gates):
    """Traces of one or two NMOS with drain, source and bulk at 0 V."""
    return {"d": flat(0), "s": flat(0), "b": flat(0), **gates}


def on_case(*arguments, waves=CASES / "waves.txt", pdk_root=PDK_ROOT):
    """The checker's main on the case bench, as the command line would call it."""
    return main([str(CASES / "bench.sp"), str(waves), "--pdk-root", str(pdk_root), *arguments])


def cli(*arguments):
    result = subprocess.run([sys.executable, "-m", "brosize.terminal_pairs", str(CASES / "bench.sp"),
                             str(CASES / "waves.txt"), "--top", "X1", "--pdk-root", str(PDK_ROOT),
                             *arguments], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def write_pdf(path, pieces):
    """One page whose text is drawn piece by piece through a ToUnicode map."""
    characters = sorted(set("".join(pieces)))
    code = {c: i + 1 for i, c in enumerate(characters)}
    cmap = ("begincmap\n1 begincodespacerange <00> <FF> endcodespacerange\n"
            f"{len(characters)} beginbfchar\n"
            + "".join(f"<{code[c]:02X}> <{ord(c):04X}>\n" for c in characters)
            + "endbfchar\nendcmap\n").encode()
    content = "".join(f"BT /F1 10 Tf 72 {700 - 14 * i} Td [<"
                      + "".join(f"{code[c]:02X}" for c in piece) + ">] TJ ET\n"
                      for i, piece in enumerate(pieces)).encode()

    def stream(data):
        packed = zlib.compress(data)
        return b"<</Length %d/Filter/FlateDecode>>\nstream\n" % len(packed) + packed + b"\nendstream"

    objects = [b"<</Type/Catalog/Pages 2 0 R>>",
               b"<</Type/Pages/Kids[3 0 R]/Count 1>>",
               b"<</Type/Page/Parent 2 0 R/Resources 4 0 R/Contents 5 0 R>>",
               b"<</Font<</F1 6 0 R>>>>",
               stream(content),
               b"<</Type/Font/Subtype/TrueType/ToUnicode 7 0 R>>",
               stream(cmap)]
    data, offsets = b"%PDF-1.6\n", []
    for number, body in enumerate(objects, 1):
        offsets.append(len(data))
        data += b"%d 0 obj\n" % number + body + b"\nendobj\n"
    xref = (b"xref\n0 %d\n0000000000 65535 f \n" % (len(objects) + 1)
            + b"".join(b"%010d 00000 n \n" % offset for offset in offsets))
    trailer = b"trailer\n<</Size %d/Root 1 0 R>>\nstartxref\n%d\n%%%%EOF\n" % (len(objects) + 1, len(data))
    path.write_bytes(data + xref + trailer)
    return path


def spec_pieces(nmos="3,3", pmos="3,3"):
    return ["2.4 ", "HV-NMOS", "V", "GS", " ", "≤", f" {nmos}V (Maximum) @ 27°C for L",
            "G ", "≥ ", "0,6 µm", "Threshold Voltage",
            "2.5 ", "HV-PMOS ", "V", "GS", " ", "≤", f" {pmos}V (Maximum) @ ", "27", "°C for L",
            "G ", "≥ ", "0,5 µm"]


def fake_kit(tmp_path, pieces):
    kit = tmp_path / "pdk" / "ihp-sg13g2"
    models = kit / "libs.tech" / "ngspice" / "models"
    shutil.copytree(CASES / "kit_models", models)
    (kit / "libs.doc" / "doc").mkdir(parents=True)
    write_pdf(kit / "libs.doc" / "doc" / "SG13G2_os_process_spec.pdf", pieces)
    return tmp_path / "pdk"


NMOS = "XM1 d g s b sg13_hv_nmos w=1u l=0.6u ng=1 m=1"

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_devices_are_seen_from_the_testbench():
    devices = read_devices(CASES / "bench.sp", LIMITS)
    assert [(d.name, d.model, d.nets) for d in devices] == [
        ("x1.xma", "sg13_hv_nmos", {"d": "vout", "g": "x1.gate", "s": "vin", "b": "vss"}),
        ("x1.xmb", "sg13_hv_nmos", {"d": "x1.mid", "g": "x1.gate", "s": "vout", "b": "vout"}),
        ("x1.xmp", "sg13_hv_pmos", {"d": "x1.mid", "g": "clk", "s": "vdd", "b": "vdd"})]


def test_cell_netlist_alone_matches_the_testbench():
    alone = read_devices(CASES / "cell.sp", LIMITS, top="X1")
    bench = read_devices(CASES / "bench.sp", LIMITS, top="X1")
    assert [(d.name, d.nets) for d in alone] == [(d.name, d.nets) for d in bench]


def test_unknown_top_instance_fails():
    with pytest.raises(InputError, match="no instance x2"):
        read_devices(CASES / "bench.sp", LIMITS, top="x2")


def test_kit_include_is_skipped_and_unknown_include_fails(tmp_path):
    kit = KitLimits(LIMITS.hv_maximum, LIMITS.soa, LIMITS.subcircuits,
                    models_dir=CASES / "kit_models")
    deck = write_cell(tmp_path / "deck.sp", ".include sg13g2_moshv_mod.lib\n" + NMOS)
    assert [d.name for d in read_devices(deck, kit)] == ["xm1"]
    deck = write_cell(tmp_path / "deck.sp", ".include nowhere.lib\n" + NMOS)
    with pytest.raises(InputError, match="nowhere.lib"):
        read_devices(deck, kit)


@pytest.mark.parametrize("body, message", [
    ("XM1 d g sg13_hv_nmos w=1u l=0.6u", "takes 4 terminals"),
    ("XM1 d g s b sg13_hv_nmos w=1u l=0.6u ng", "follows the parameters"),
    ("XM1 d g s b sg13_hv_nmos w=1u l=", "garbled parameter"),
    ("XM1 d g s b sg13_hv_nmos w={1u l=0.6u", "unbalanced"),
    ("XM1 d g s b sg13_hv_nmoss w=1u l=0.6u", "no limit known for model sg13_hv_nmoss"),
    ("XM1 d g s b sg13_lv_nmos w=1u l=0.13u", "no limit known for model sg13_lv_nmos"),
    ("M1 d g s b sg13_hv_nmos w=1u l=0.6u", "needs an X line"),
    ("XM1 d g s b mystery_cell", "mystery_cell is defined neither"),
    (".subckt pair a b\n" + NMOS + "\n.ends\nX1 a pair", "2 ports, 1 given"),
    (".subckt pair a b\n" + NMOS, "has no .ends"),
    (NMOS + "\n" + NMOS, "appears twice"),
    ("R1 a b 1k", "no sg13_hv device"),
])
def test_garbled_netlist_fails(tmp_path, body, message):
    with pytest.raises(InputError, match=message):
        read_devices(write_cell(tmp_path / "deck.sp", body), LIMITS)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def test_garbled_number_fails(tmp_path):
    text = (CASES / "waves.txt").read_text().replace("3.70000000e+00", "3.7OOOOOOOe+00", 1)
    (tmp_path / "waves.txt").write_text(text)
    with pytest.raises(WaveformError, match="garbled number"):
        read_wrdata(tmp_path / "waves.txt")
    assert on_case(waves=tmp_path / "waves.txt") != 0


def test_missing_node_fails(tmp_path):
    waves = write_waves(tmp_path / "waves.txt", {"d": flat(1), "g": flat(1), "s": flat(0)})
    netlist = write_cell(tmp_path / "deck.sp", NMOS)
    with pytest.raises(InputError, match="missing from the waveforms: b"):
        check(read_devices(netlist, LIMITS), read_wrdata(waves), LIMITS)
    code = main([str(netlist), str(waves), "--pdk-root", str(PDK_ROOT)])
    assert code != 0


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("index time v(a)\n0 0 1\n1 1e-9 1\n", "header must start with time"),
    ("time v(a)\n0 1\n", "fewer than two"),
    ("time v(a)\n0 1\n2e-9 1 5\n", "fields"),
    ("time v(a)\n0 1\n2e-9 nan\n", "not finite"),
    ("time v(a)\n2e-9 1\n1e-9 1\n", "backwards"),
    ("time v(a) v(a)\n0 1 1\n2e-9 1 1\n", "twice"),
])
def test_garbled_waveform_file_fails(tmp_path, text, message):
    (tmp_path / "waves.txt").write_text(text)
    with pytest.raises(WaveformError, match=message):
        read_wrdata(tmp_path / "waves.txt")


def test_waveform_shorter_than_window_fails():
    with pytest.raises(InputError, match="shorter"):
        sustained_peak(np.array([0, 0.5 * NS]), np.array([4.0, 4.0]))


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def test_hand_calculation():
    # The gate steps from 0.2 to 3.7 V in 0.1 ns, holds 0.9 ns at 2.0 ns and
    # 1.1 ns at 5.1 ns. vin 0.2, vout 0.1, mid 0.6, vdd 3.3. clk dips to -0.6 V
    # and back within 0.2 ns at 8.1 ns.
    report = check(read_devices(CASES / "bench.sp", LIMITS),
                   read_wrdata(CASES / "waves.txt"), LIMITS)

    # Sustained: xma gb holds 3.7 V for the whole 1.1 ns top.
    assert (report.worst_sustained.device, report.worst_sustained.pair) == ("x1.xma", "gb")
    assert report.margin_mv == pytest.approx(3300 - 3700, abs=1e-6)
    assert report.worst_sustained.sustained_time == pytest.approx(5.1 * NS)

    # The 0.9 ns top reaches only the level where the trapezoid is 1 ns wide,
    # 3.7 - (1.0 - 0.9) / 2 / 0.1 * 3.5 = 1.95 V.
    first_top = sustained_peak(*read_part(CASES / "waves.txt", "x1.gate", 4 * NS))
    assert first_top[0] == pytest.approx(1.95)

    # Instant: xmp gs and gb reach |-0.6 - 3.3| = 3.9 V, gs comes first.
    assert (report.worst_peak.device, report.worst_peak.pair) == ("x1.xmp", "gs")
    assert report.peak_margin_mv == pytest.approx(3300 - 3900, abs=1e-6)
    assert report.worst_peak.peak_time == pytest.approx(8.1 * NS)

    # Model card: xmp db sits at 0.6 - 3.3 = -2.7 V against 1.6 V.
    assert (report.worst_card.device, report.worst_card.pair) == ("x1.xmp", "db")
    assert report.model_card_margin_mv == pytest.approx(1600 - 2700, abs=1e-6)

    # Beyond 3.3 V on the 1.1 ns top. Each edge adds 0.1 ns * (peak - 3.3) / 3.5.
    def row(device, pair, peak):
        edge = 0.1 * (peak - 3.3) / 3.5
        return (device, pair, pytest.approx((5.1 - edge) * NS), pytest.approx((1.1 + 2 * edge) * NS),
                pytest.approx(peak))
    rows = sorted((r.device, r.pair, run.start, run.duration, run.peak) for r, run in report.long_runs)
    assert rows == [row("x1.xma", "gb", 3.7), row("x1.xma", "gd", 3.6), row("x1.xma", "gs", 3.5),
                    row("x1.xmb", "gb", 3.6), row("x1.xmb", "gs", 3.6)]


def read_part(path, net, end):
    waves = read_wrdata(path)
    keep = waves.time <= end
    return waves.time[keep], waves.voltage(net)[keep]


def test_cli_prints_the_figures(tmp_path):
    lines = cli().splitlines()
    assert lines[:3] == ["margin_mv            =   -400.000",
                         "peak_margin_mv       =   -600.000",
                         "model_card_margin_mv =  -1100.000"]
    assert sum(line.startswith("x1.xm") and "sg13_hv" not in line for line in lines) == 5


@pytest.mark.parametrize("width, counts", [(0.9, False), (1.1, True), (0.99, False), (1.01, True)])
def test_only_excursions_longer_than_one_ns_count(tmp_path, width, counts):
    report = run(tmp_path, NMOS, grounded(g=pulse(0, 3.5, 5, width)))
    assert (report.margin_mv < 0) == counts
    assert bool(report.long_runs) == counts
    assert report.peak_margin_mv == pytest.approx(-200)
    if counts:
        assert report.margin_mv == pytest.approx(-200)


def test_pair_at_exactly_the_limit_is_within(tmp_path):
    report = run(tmp_path, NMOS, grounded(g=pulse(0, 3.3, 5, 5)))
    assert report.margin_mv == 0
    assert report.peak_margin_mv == 0
    assert report.long_runs == []
    assert all(r.runs == [] for r in report.pairs)


def test_pair_just_past_the_limit_for_two_ns_is_beyond(tmp_path):
    report = run(tmp_path, NMOS, grounded(g=pulse(0, 3.301, 5, 2)))
    assert report.margin_mv == pytest.approx(-1.0)
    assert {(r.device, r.pair) for r, _ in report.long_runs} == {("xm1", "gs"), ("xm1", "gd"),
                                                                 ("xm1", "gb")}
    assert all(run.duration > 2 * NS for _, run in report.long_runs)


def test_junction_pair_just_past_the_model_card(tmp_path):
    report = run(tmp_path, NMOS, {"d": flat(1.601), "g": flat(0), "s": flat(0), "b": flat(0)})
    assert (report.worst_card.pair, report.model_card_margin_mv) == ("db", pytest.approx(-1.0))
    assert report.margin_mv > 0


TWO = ("XMA da g s b sg13_hv_nmos w=1u l=0.6u\n"
       "XMB db g s b sg13_hv_nmos w=1u l=0.6u")


@pytest.mark.parametrize("order", ["a_worse", "b_worse"])
def test_worst_device_is_picked_in_both_orders(tmp_path, order):
    high, low = (3.6, 3.5) if order == "a_worse" else (3.5, 3.6)
    spike_high, spike_low = (4.2, 4.0) if order == "a_worse" else (4.0, 4.2)
    traces = {"g": flat(0), "s": flat(0), "b": flat(0),
              "da": pulse(0, high, 2, 3), "db": pulse(0, low, 2, 3)}
    traces["da"] = merge(traces["da"], [(12, 0), (12.1, -spike_high), (12.2, 0)])
    traces["db"] = merge(traces["db"], [(14, 0), (14.1, -spike_low), (14.2, 0)])
    report = run(tmp_path, TWO, traces)
    worst = "xma" if order == "a_worse" else "xmb"
    assert report.worst_sustained.device == worst
    assert report.margin_mv == pytest.approx(-300)
    assert report.worst_peak.device == worst
    assert report.peak_margin_mv == pytest.approx(-900)
    assert report.worst_card.device == worst


def merge(corners, extra):
    times = dict(corners)
    times.update(extra)
    return sorted(times.items())


@pytest.mark.parametrize("order", ["long_first", "long_last"])
def test_longer_excursion_wins_in_both_orders(tmp_path, order):
    # a 1.5 ns excursion to 3.5 V and a 0.5 ns one to 4.5 V
    long_start, short_start = (3, 10) if order == "long_first" else (10, 3)
    gate = merge(pulse(0, 3.5, long_start, 1.5), pulse(0, 4.5, short_start, 0.5)[1:-1])
    report = run(tmp_path, NMOS, grounded(g=gate))
    assert report.margin_mv == pytest.approx(-200)
    assert report.peak_margin_mv == pytest.approx(-1200)
    assert report.worst_sustained.sustained_time == pytest.approx((long_start + 0.01) * NS)


def test_pmos_with_gate_below_ground(tmp_path):
    body = "XMP d g s w sg13_hv_pmos w=1u l=0.5u"
    report = run(tmp_path, body, {"d": flat(3.3), "g": pulse(3.3, -0.5, 5, 2), "s": flat(3.3),
                                  "w": flat(3.3)})
    assert (report.worst_sustained.pair, report.margin_mv) == ("gs", pytest.approx(-500))
    assert [r.pair for r, _ in report.long_runs] == ["gs", "gd", "gb"]


def test_gate_bulk_pair_alone(tmp_path):
    report = run(tmp_path, NMOS, {"d": flat(3.0), "g": pulse(3.0, 3.6, 5, 2), "s": flat(3.0),
                                  "b": flat(0)})
    assert (report.worst_sustained.pair, report.margin_mv) == ("gb", pytest.approx(-300))
    assert [r.pair for r, _ in report.long_runs] == ["gb"]


def window_minimum(t, y, start, window):
    inside = np.concatenate(([start, start + window], t[(t > start) & (t < start + window)]))
    return np.interp(inside, t, y).min()


def random_trace(rng):
    time = np.sort(rng.uniform(0, 10 * NS, 12))
    time[0], time[-1] = 0, 10 * NS
    return time, rng.uniform(-4, 4, 12)


def brute_level(time, values, window, first, last):
    """Greatest minimum of |v| over a window inside [first, last], by trying every candidate start.

    The best window either has an end on a vertex or ends that sit at equal
    levels, so every vertex and every pair of segments is tried.
    """
    t, y = magnitude(time, values)
    slope = np.diff(y) / np.diff(t)
    starts = [first, last - window] + list(t) + list(t - window)
    for i in range(t.size - 1):
        for j in range(t.size - 1):
            if slope[i] != slope[j]:
                starts.append((y[j] - y[i] + slope[i] * t[i] - slope[j] * (t[j] - window))
                              / (slope[i] - slope[j]))
    return max(window_minimum(t, y, a, window) for a in starts if first <= a <= last - window)


def test_level_between_samples_matches_brute_force():
    rng = np.random.default_rng(7)
    for _ in range(60):
        time, values = random_trace(rng)
        window = rng.uniform(0.3, 3) * NS
        level, start = sustained_peak(time, values, window)
        assert level == pytest.approx(brute_level(time, values, window, 0, 10 * NS), abs=1e-9)
        t, y = magnitude(time, values)
        assert window_minimum(t, y, start, window) == pytest.approx(level, abs=1e-6)


# ------------------------------------------------------------------------------
# Phases
# ------------------------------------------------------------------------------

TWO_GATES = ("XMA d g1 s b sg13_hv_nmos w=1u l=0.6u\n"
             "XMB d g2 s b sg13_hv_nmos w=1u l=0.6u")
SPLIT     = [Phase("sample", 0, 10 * NS), Phase("hold", 10 * NS, 20 * NS)]
HOLD      = [Phase("hold", 10 * NS, 20 * NS)]


def test_tail_hidden_behind_a_larger_one_shows_in_its_phase(tmp_path):
    traces = grounded(g1=pulse(0, 3.6, 3, 3), g2=pulse(0, 3.2, 12, 2))
    report = run(tmp_path, TWO_GATES, traces, SPLIT)
    assert (report.worst_sustained.device, report.margin_mv) == ("xma", pytest.approx(-300))
    sample, hold = report.phases
    assert (sample.device, sample.pair, sample.margin_mv) == ("xma", "gs", pytest.approx(-300))
    assert (hold.device, hold.pair, hold.level, hold.margin_mv) == (
        "xmb", "gs", pytest.approx(3.2), pytest.approx(100))
    assert hold.time == pytest.approx(12.01 * NS)


@pytest.mark.parametrize("order", ["a_worse", "b_worse"])
def test_worse_tail_in_a_phase_is_picked_in_both_orders(tmp_path, order):
    high, low = (3.2, 3.1) if order == "a_worse" else (3.1, 3.2)
    gate = merge(pulse(0, 4.0, 2, 3), pulse(0, high, 12, 2)[1:-1])
    traces = grounded(g1=gate, g2=pulse(0, low, 13, 2))
    report = run(tmp_path, TWO_GATES, traces, HOLD)
    assert report.margin_mv == pytest.approx(-700)
    worst = report.phases[0]
    assert worst.device == ("xma" if order == "a_worse" else "xmb")
    assert worst.margin_mv == pytest.approx(100)


@pytest.mark.parametrize("top, margin", [(3.301, -1.0), (3.3, 0.0)])
def test_phase_just_past_and_at_the_limit(tmp_path, top, margin):
    report = run(tmp_path, NMOS, grounded(g=pulse(0, top, 12, 2)), HOLD)
    assert report.phases[0].margin_mv == pytest.approx(margin, abs=1e-9)
    assert (report.phases[0].margin_mv < 0) == (top > 3.3)


@pytest.mark.parametrize("start, end, when", [(0, 6.5, 5.5), (7.5, 20, 7.5)])
def test_phase_clips_a_straddling_excursion(tmp_path, start, end, when):
    # 3.6 V for 2 ns with 1 ns edges. A phase that ends 0.5 ns into the top can
    # only hold a window that starts halfway up the rising edge, at 1.8 V, and
    # a phase that starts 0.5 ns before the falling edge mirrors it.
    gate = [(0, 0), (5, 0), (6, 3.6), (8, 3.6), (9, 0), (20, 0)]
    report = run(tmp_path, NMOS, grounded(g=gate), [Phase("edge", start * NS, end * NS)])
    assert report.worst_sustained.sustained == pytest.approx(3.6)
    edge = report.phases[0]
    assert (edge.device, edge.pair, edge.level) == ("xm1", "gs", pytest.approx(1.8))
    assert edge.margin_mv == pytest.approx(1500)
    assert edge.time == pytest.approx(when * NS)


def test_clipped_level_matches_brute_force():
    rng = np.random.default_rng(11)
    for _ in range(60):
        time, values = random_trace(rng)
        first = rng.choice([rng.uniform(0, 5 * NS), time[3]])
        last = min(10 * NS, first + rng.uniform(1, 5) * NS)
        level, start = sustained_peak(*clip(time, values, first, last))
        assert level == pytest.approx(brute_level(time, values, NS, first, last), abs=1e-9)
        assert first <= start <= last - NS + 1e-18
        t, y = magnitude(time, values)
        assert window_minimum(t, y, start, NS) == pytest.approx(level, abs=1e-6)


@pytest.mark.parametrize("arguments, message", [
    ("--phase short 2 2.5", "shorter than the 1 ns window"),
    ("--phase backwards 5 4", "not after its start"),
    ("--phase empty 4 4", "not after its start"),
    ("--phase early -1 4", "reaches outside the waveforms"),
    ("--phase late 4 12.5", "reaches outside the waveforms"),
    ("--phase hold 0 4 --phase hold 4 8", "phase hold given twice"),
    ("--phase Hold 0 4", "phase name 'Hold'"),
    ("--phase 1st 0 4", "phase name '1st'"),
    ("--phase hold-on 0 4", "phase name 'hold-on'"),
    ("--phase hold nan 4", "'nan' is not a plain decimal number"),
    ("--phase hold 0 inf", "'inf' is not a plain decimal number"),
    ("--phase hold 0 4ns", "'4ns' is not a plain decimal number"),
])
def test_bad_phase_fails(capsys, arguments, message):
    code = on_case(*arguments.split())
    error = capsys.readouterr().err
    assert code == 2
    assert message in error and error.count("\n") == 1


def test_phase_of_exactly_one_window_and_the_whole_trace_passes(capsys):
    # 4 to 5 ns comes out an ulp short of 1 ns once in seconds
    code = on_case("--phase", "one", "4", "5", "--phase", "whole", "0", "12")
    assert code == 0, capsys.readouterr().err
    assert "margin_whole_mv      =   -400.000" in capsys.readouterr().out.splitlines()


def test_cli_prints_phase_margins_in_order():
    # The first top of the gate holds 1.95 V, so below 4 ns xmp gd at 2.7 V binds.
    lines = cli("--phase", "second", "4", "12", "--phase", "first", "0", "4").splitlines()
    assert lines[:6] == ["margin_mv            =   -400.000",
                         "peak_margin_mv       =   -600.000",
                         "model_card_margin_mv =  -1100.000",
                         "margin_second_mv     =   -400.000",
                         "margin_first_mv      =    600.000",
                         ""]
    rows = [line.split() for line in lines if line.startswith(("second ", "first "))]
    assert rows == [["second", "4.000", "12.000", "-400.000", "x1.xma", "gb", "3.700", "5.100"],
                    ["first", "0.000", "4.000", "600.000", "x1.xmp", "gd", "2.700", "0.000"]]


def test_cli_without_phases_prints_as_before():
    assert cli() == (CASES / "report.txt").read_text()


# ------------------------------------------------------------------------------
# Kit limits
# ------------------------------------------------------------------------------

def test_limits_of_the_installed_kit():
    kit = KitLimits.from_kit(PDK_ROOT)
    assert kit.hv_maximum == {"sg13_hv_nmos": 3.3, "sg13_hv_pmos": 3.3}
    assert kit.soa["sg13_hv_nmos"] == SOA
    assert kit.soa["sg13_hv_pmos"] == SOA
    assert {"isolbox", "cap_cmim", "sg13_hv_nmos"} <= kit.subcircuits


def test_limits_are_read_from_the_kit_files(tmp_path):
    kit = KitLimits.from_kit(fake_kit(tmp_path, spec_pieces(nmos="3,4", pmos="3,2")))
    assert kit.hv_maximum == {"sg13_hv_nmos": 3.4, "sg13_hv_pmos": 3.2}
    assert kit.soa["sg13_hv_nmos"] == {"gs": 2.9, "gd": 2.7, "gb": 2.8, "ds": 2.9, "db": 1.5,
                                       "sb": 1.5}
    assert kit.soa["sg13_hv_pmos"]["db"] == 1.7


@pytest.mark.parametrize("pieces, message", [
    (spec_pieces()[:10], "found 0 values of the HV-PMOS"),
    (spec_pieces() + ["2.9 ", "HV-NMOS", "VGS ≤ 3,6V (Maximum)"], "found 2 values of the HV-NMOS"),
])
def test_spec_without_one_clear_maximum_fails(tmp_path, pieces, message):
    pdf = write_pdf(tmp_path / "spec.pdf", pieces)
    with pytest.raises(InputError, match=message):
        read_hv_maximum(pdf)


def test_garbled_spec_file_fails(tmp_path):
    (tmp_path / "spec.pdf").write_text("HV-NMOS VGS ≤ 3,3V (Maximum)")
    with pytest.raises(InputError, match="not a PDF"):
        read_hv_maximum(tmp_path / "spec.pdf")
    data = write_pdf(tmp_path / "cut.pdf", spec_pieces()).read_bytes()
    (tmp_path / "cut.pdf").write_bytes(data[:len(data) // 2])
    with pytest.raises(InputError):
        read_hv_maximum(tmp_path / "cut.pdf")


@pytest.mark.parametrize("old, new, message", [
    ("VDB_MAX = 1.5 VSB_MAX = 1.5\n\n.model sg13g2_hv_nmos_psp_rf",
     "VSB_MAX = 1.5\n\n.model sg13g2_hv_nmos_psp_rf", "no VDB_MAX"),
    ("VGS_MAX = 3.1", "VGS_MAX = 3.l", "not a number"),
    (".model sg13g2_hv_pmos_psp", ".model sg13g2_hv_pmos_other", "sg13g2_hv_pmos_psp of sg13_hv_pmos"),
])
def test_garbled_model_card_fails(tmp_path, old, new, message):
    models = tmp_path / "models"
    shutil.copytree(CASES / "kit_models", models)
    parameters = models / "sg13g2_moshv_parm.lib"
    text = parameters.read_text()
    assert old in text
    parameters.write_text(text.replace(old, new, 1))
    with pytest.raises(InputError, match=message):
        read_soa_limits(models / "sg13g2_moshv_mod.lib")


def test_missing_kit_fails(tmp_path):
    with pytest.raises(InputError, match="no kit model folder"):
        KitLimits.from_kit(tmp_path)
    assert on_case(pdk_root=tmp_path) != 0
