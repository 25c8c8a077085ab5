# ------------------------------------------------------------------------------
# test_formulas.py    worked figures and limits of the sizing formulas
# ------------------------------------------------------------------------------

import math

import pytest

from brosize import formulas
from brosize.formulas import evaluate

# ------------------------------------------------------------------------------
# Worked figures
# ------------------------------------------------------------------------------
# The figures come from "Sampling Circuit System Design: From ADC
# Specifications to Bootstrapped Switch Sizing, Layout and Measurement". The
# tests hold the project to its own value; the source column only records how
# far the document's rounded figures are from it.

SOURCE = ("Sampling Circuit System Design: From ADC Specifications to Bootstrapped Switch Sizing, "
          "Layout and Measurement")

WORKED = [
    # figure                                    section  source  recomputed  source/recomputed
    ("VGS loss at Cboot = 10 Cg, %",            "2.2",   9.0,    9.09,       0.9901),
    ("VGS loss at Cboot = 30 Cg, %",            "2.2",   3.0,    3.23,       0.9288),
    ("1 LSB at 12 bits and 2 V, uV",            "4.1",   488.0,  488.28,     0.9994),
    ("0.5 LSB at 12 bits and 2 V, uV",          "4.1",   244.0,  244.14,     0.9994),
    ("tau for 1/2 LSB in 10 ns, ns",            "2.2",   0.42,   1.1098,     0.3784),
    ("Ron for 1/2 LSB in 10 ns at 2 pF, ohm",   "2.2",   210.0,  554.9,      0.3784),
    ("tau for 1/2 LSB in 5 ns, ns",             "2.2",   0.84,   0.5549,     1.5138),
    ("Ron for 1/2 LSB in 5 ns at 2 pF, ohm",    "2.2",   420.0,  277.4,      1.5141),
    ("jitter SNR at 10 MHz and 50 ps, dB",      "3.2",   70.0,   50.06,      1.3983),
]


def recomputed(figure):
    return next(row[3] for row in WORKED if row[0] == figure)


def half_unit(value):
    """Half a unit in the last digit of a table value as typed."""
    text = repr(value)
    return 0.5 * 10 ** -(len(text.split(".")[1]) if "." in text else 0)


def test_table_ratios_follow_the_numbers():
    for figure, section, source, value, ratio in WORKED:
        assert round(source / value, 4) == ratio, f"{figure} ({SOURCE}, section {section})"


def test_table_figures_are_unique():
    assert len({row[0] for row in WORKED}) == len(WORKED)


@pytest.mark.parametrize("multiple, figure", [(10, "VGS loss at Cboot = 10 Cg, %"),
                                              (30, "VGS loss at Cboot = 30 Cg, %")])
def test_charge_sharing_loss(multiple, figure):
    gate = 50e-15
    project = evaluate("share_loss", C_boot=multiple * gate, C_p=gate)
    hand = gate / (multiple * gate + gate)
    assert project == pytest.approx(hand, rel=1e-12)
    assert 100 * project == pytest.approx(recomputed(figure), abs=half_unit(recomputed(figure)))


def test_lsb_and_half_lsb():
    lsb = evaluate("lsb", N=12, V_fs=2.0)
    half = evaluate("settle_error", N=12, V_fs=2.0)
    assert lsb == pytest.approx(2.0 / 4096, rel=1e-12)
    assert half == pytest.approx(2.0 / 4096 / 2, rel=1e-12)
    assert 1e6 * lsb == pytest.approx(recomputed("1 LSB at 12 bits and 2 V, uV"), abs=0.005)
    assert 1e6 * half == pytest.approx(recomputed("0.5 LSB at 12 bits and 2 V, uV"), abs=0.005)


@pytest.mark.parametrize("window, label", [(10e-9, "10 ns"), (5e-9, "5 ns")])
def test_settling_time_constant_and_ron(window, label):
    values = dict(N=12, V_fs=2.0, C_s=2e-12, t_track=window, t_pre=0.0, t_edge=0.0)
    tau = evaluate("tau_max", **values)
    ron = evaluate("ron_bound", **values)

    # a full-scale step decays to half an LSB
    count = math.log(2.0 / (2.0 / 2 ** 12 / 2))
    assert evaluate("time_constants", **values) == pytest.approx(13 * math.log(2), rel=1e-12)
    assert tau == pytest.approx(window / count, rel=1e-12)
    assert ron == pytest.approx(window / count / 2e-12, rel=1e-12)

    tau_figure, ron_figure = f"tau for 1/2 LSB in {label}, ns", f"Ron for 1/2 LSB in {label} at 2 pF, ohm"
    assert 1e9 * tau == pytest.approx(recomputed(tau_figure), abs=half_unit(recomputed(tau_figure)))
    assert ron == pytest.approx(recomputed(ron_figure), abs=half_unit(recomputed(ron_figure)))


def test_pretrack_and_edges_shorten_the_window():
    values = dict(N=12, V_fs=2.0, C_s=2e-12, t_track=250e-9, t_pre=40e-9, t_edge=15e-9)
    assert evaluate("usable_track", **values) == pytest.approx(195e-9, rel=1e-12)
    assert evaluate("tau_max", **values) == pytest.approx(195e-9 / (13 * math.log(2)), rel=1e-12)


def test_jitter_snr():
    snr = evaluate("jitter_snr", f_in=10e6, sigma_t=50e-12)
    assert snr == pytest.approx(-20 * math.log10(2 * math.pi * 10e6 * 50e-12), rel=1e-12)
    assert snr == pytest.approx(recomputed("jitter SNR at 10 MHz and 50 ps, dB"), abs=0.005)


def test_boost_vgs_and_channel_charge():
    assert evaluate("boost_vgs", V_dd=3.3, C_boot=900e-15, C_p=100e-15, v_in=1.0) == pytest.approx(
        (3.3 * 900 - 1.0 * 100) / 1000, rel=1e-12)
    assert evaluate("channel_charge", W=2.0, L=0.6, C_ox=5e-15, V_GS=3.0, V_T=0.7) == pytest.approx(
        2.0 * 0.6 * 5e-15 * 2.3, rel=1e-12)
    assert evaluate("injection_step", W=2.0, L=0.6, C_ox=5e-15, V_GS=3.0, V_T=0.7, alpha=0.5,
                    C_s=4e-12) == pytest.approx(0.5 * 2.0 * 0.6 * 5e-15 * 2.3 / 4e-12, rel=1e-12)
    assert evaluate("width_for_ron", R_W=2400.0, R_on=600.0) == pytest.approx(4.0, rel=1e-12)


def test_ron_hd2():
    level = evaluate("ron_hd2", f_in=1e6, C_s=4e-12, R_on=500.0, a_1=0.1, A=1.0)
    assert level == pytest.approx(20 * math.log10(2 * math.pi * 1e6 * 4e-12 * 500.0 * 0.1 * 1.0 / 2), rel=1e-12)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

STEP = 1e-3


def test_settling_just_short_of_the_time_constant_count():
    tau = 1e-9
    count = evaluate("time_constants", N=12)
    error = evaluate("settle_error", N=12, V_fs=2.0)
    short = evaluate("settle_residue", V_fs=2.0, tau=tau, t=count * tau * (1 - STEP))
    enough = evaluate("settle_residue", V_fs=2.0, tau=tau, t=count * tau * (1 + STEP))
    assert short == pytest.approx(2.0 * math.exp(-count * (1 - STEP)), rel=1e-12)
    assert short > error > enough


def test_ron_just_above_the_bound_misses_half_an_lsb():
    values = dict(N=12, V_fs=2.0, C_s=2e-12, t_track=10e-9, t_pre=1e-9, t_edge=1e-9)
    bound = evaluate("ron_bound", **values)
    usable = evaluate("usable_track", **values)
    error = evaluate("settle_error", **values)
    high = evaluate("settle_residue", V_fs=2.0, tau=bound * (1 + STEP) * 2e-12, t=usable)
    low = evaluate("settle_residue", V_fs=2.0, tau=bound * (1 - STEP) * 2e-12, t=usable)
    assert high > error > low


def test_width_just_below_the_bound_width_misses_the_ron():
    width = evaluate("width_for_ron", R_W=2400.0, R_on=600.0)
    assert 2400.0 / (width * (1 - STEP)) > 600.0 > 2400.0 / (width * (1 + STEP))


@pytest.mark.parametrize("multiple, above", [(8.9, True), (9.1, False)])
def test_loss_around_ten_percent(multiple, above):
    loss = evaluate("share_loss", C_boot=multiple, C_p=1.0)
    vgs = evaluate("boost_vgs", V_dd=3.3, C_boot=multiple, C_p=1.0, v_in=0.0)
    assert loss == pytest.approx(1 / (multiple + 1), rel=1e-12)
    assert (loss > 0.10) is above
    assert (vgs < 0.9 * 3.3) is above


@pytest.mark.parametrize("scale, below", [(1 + STEP, True), (1 - STEP, False)])
def test_jitter_around_a_70_db_floor(scale, below):
    limit = 10 ** (-70 / 20) / (2 * math.pi * 10e6)
    snr = evaluate("jitter_snr", f_in=10e6, sigma_t=limit * scale)
    assert (snr < 70.0) is below


@pytest.mark.parametrize("scale, above", [(1 + STEP, True), (1 - STEP, False)])
def test_injection_around_half_an_lsb(scale, above):
    half = evaluate("settle_error", N=12, V_fs=2.7)
    width = half * 4e-12 / (0.5 * 0.6 * 5e-15 * 2.3)
    step = evaluate("injection_step", W=width * scale, L=0.6, C_ox=5e-15, V_GS=3.0, V_T=0.7, alpha=0.5,
                    C_s=4e-12)
    assert (step > half) is above


@pytest.mark.parametrize("scale, above", [(1 + STEP, True), (1 - STEP, False)])
def test_ron_hd2_around_the_sfdr_target(scale, above):
    target = 6.02 * 12 + 6.0
    omega, cap, ron, amplitude = 2 * math.pi * 109375, 4e-12, 3000.0, 1.35
    slope = 2 * 10 ** (-target / 20) / (omega * cap * ron * amplitude)
    level = evaluate("ron_hd2", f_in=109375, C_s=cap, R_on=ron, a_1=slope * scale, A=amplitude)
    assert (level > -target) is above


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

VALUES = dict(N=12, V_fs=2.0, C_s=2e-12, t_track=10e-9, t_pre=1e-9, t_edge=1e-9, R_on=300.0, R_W=500.0,
              C_boot=1e-12, C_p=1e-13, V_dd=3.3, v_in=1.0, f_in=1e7, sigma_t=1e-12, tau=1e-9, W=1.0,
              L=0.6, C_ox=5e-15, V_GS=3.0, V_T=0.7, alpha=0.5, A=1.0, a_1=0.05, t=1e-9)

# One quantity per formula that only has meaning when positive
POSITIVE = {
    "lsb":            "V_fs",
    "settle_error":   "V_fs",
    "time_constants": "N",
    "usable_track":   "t_track",
    "tau_max":        "t_track",
    "ron_bound":      "C_s",
    "width_for_ron":  "R_on",
    "boost_vgs":      "C_boot",
    "share_loss":     "C_p",
    "channel_charge": "W",
    "injection_step": "C_s",
    "jitter_snr":     "sigma_t",
    "ron_hd2":        "R_on",
    "settle_residue": "tau",
}


def inputs(name):
    return {symbol.name: VALUES[symbol.name] for symbol in formulas.FORMULAS[name].free_symbols}


def test_every_formula_is_covered():
    assert set(POSITIVE) == set(formulas.FORMULAS)
    for name in formulas.FORMULAS:
        assert math.isfinite(evaluate(name, **inputs(name)))


@pytest.mark.parametrize("name", sorted(formulas.FORMULAS))
def test_missing_symbol(name):
    values = inputs(name)
    symbol = sorted(values)[0]
    del values[symbol]
    with pytest.raises(ValueError, match=symbol):
        evaluate(name, **values)


@pytest.mark.parametrize("name", sorted(formulas.FORMULAS))
def test_text_value(name):
    values = inputs(name)
    values[POSITIVE[name]] = str(values[POSITIVE[name]])
    with pytest.raises((TypeError, ValueError)):
        evaluate(name, **values)


@pytest.mark.parametrize("name", sorted(formulas.FORMULAS))
def test_negative_value(name):
    values = inputs(name)
    values[POSITIVE[name]] = -values[POSITIVE[name]]
    with pytest.raises(ValueError):
        evaluate(name, **values)


def test_unknown_formula():
    with pytest.raises(KeyError):
        evaluate("ron_hd3", f_in=1e6)
