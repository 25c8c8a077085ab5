# ------------------------------------------------------------------------------
# test_engine.py    unit tests of the sizing engine
# ------------------------------------------------------------------------------

import copy
import json
import math

import numpy as np
import pytest

from brosize import formulas
from brosize.engine import (CMIM_LARGEST, DESIGN, FINGER_GRID, INPUT_POINTS, MIN_FINGER, RECORD_POINTS,
                            RON_WINDOW, Cell, DeviceTable, SizingError, Sizer, Specification, boosted_vgs,
                            chain_current, hand_sizes, harmonic_level, incremental_capacitance, linearity,
                            sampling_capacitor, wiring_pairs)

DEVICES   = DESIGN / "devices.json"
CELL      = DESIGN / "cell.toml"
SAMPLER   = DESIGN / "sampler.json"


@pytest.fixture(scope="module")
def table():
    return DeviceTable(DEVICES)


@pytest.fixture(scope="module")
def cell():
    return Cell.read(CELL)


@pytest.fixture(scope="module")
def tt(table):
    return table.corner("tt")


@pytest.fixture(scope="module")
def raw():
    return json.loads(DEVICES.read_text())


def edited(text, old, new):
    assert old in text, f"{old!r} is not in the committed file"
    return text.replace(old, new, 1)


# ------------------------------------------------------------------------------
# Specification
# ------------------------------------------------------------------------------

PERIOD = 1 / 2e6

REFUSED = [
    # field              value                    message
    ("resolution",       3,                       "resolution"),
    ("resolution",       21,                      "resolution"),
    ("resolution",       12.0,                    "whole number"),
    ("resolution",       True,                    "whole number"),
    ("resolution",       "12",                    "whole number"),
    ("sampling_cap",     0.0,                     "sampling capacitance"),
    ("sampling_cap",     -4e-12,                  "sampling capacitance"),
    ("sampling_cap",     math.nan,                "sampling capacitance"),
    ("sampling_cap",     "4p",                    "sampling capacitance"),
    ("sample_rate",      0.0,                     "sample rate"),
    ("sample_rate",      -2e6,                    "sample rate"),
    ("track_window",     0.0,                     "track window"),
    ("track_window",     -250e-9,                 "track window"),
    ("track_window",     PERIOD,                  "not shorter than"),
    ("jitter",           0.0,                     "jitter"),
    ("jitter",           -1e-12,                  "jitter"),
    ("pretrack",         0.0,                     "pre-track"),
    ("edges",            -15e-9,                  "edge allowance"),
    ("hold_edge",        0.0,                     "hold edge"),
    ("supply",           0.0,                     "supply"),
    ("supply",           -3.3,                    "supply"),
    ("pretrack",         235e-9,                  "leave nothing"),
    ("input_low",        -0.01,                   "low end"),
    ("input_low",        3.0,                     "empty"),
    ("input_low",        3.1,                     "empty"),
    ("input_frequency",  1e6,                     "half the sample rate"),
    ("ron_fraction",     RON_WINDOW[0] - 0.001,   "on-resistance fraction"),
    ("ron_fraction",     RON_WINDOW[1] + 0.001,   "on-resistance fraction"),
    ("max_loss",         0.0,                     "charge-sharing loss"),
    ("max_loss",         -0.1,                    "charge-sharing loss"),
    ("max_loss",         0.5,                     "charge-sharing loss"),
    ("sfdr_target",      19.99,                   "SFDR target"),
    ("sfdr_target",      160.01,                  "SFDR target"),
    ("sfdr_target",      "78",                    "SFDR target"),
]

ACCEPTED = [
    ("resolution",       4),
    ("resolution",       20),
    ("track_window",     PERIOD * 0.999),
    ("track_window",     PERIOD * (1 - 1e-9)),
    ("track_window",     499e-9),
    ("pretrack",         234.9e-9),
    ("input_low",        0.0),
    ("input_low",        2.99),
    ("input_frequency",  1e6 * 0.999),
    ("ron_fraction",     RON_WINDOW[0]),
    ("ron_fraction",     RON_WINDOW[1]),
    ("max_loss",         0.001),
    ("max_loss",         0.499),
    ("max_loss",         0.4999),
    ("sfdr_target",      20),
    ("sfdr_target",      20.0),
    ("sfdr_target",      160.0),
]


@pytest.mark.parametrize("name, value, message", REFUSED)
def test_specification_refused(name, value, message):
    with pytest.raises(SizingError, match=message):
        Specification(**{name: value}).check()


@pytest.mark.parametrize("name, value", ACCEPTED)
def test_specification_accepted(name, value):
    Specification(**{name: value}).check()


def test_default_specification_is_valid():
    spec = Specification()
    spec.check()
    assert spec.input_frequency == pytest.approx(2e6 * 7 / 128)
    assert spec.sfdr_target == pytest.approx(6.02 * 12 + 6.0)


def test_specification_record_round_trip():
    spec = Specification(resolution=10, input_low=0.2, input_high=2.8, sampling_cap=1e-12, jitter=2e-12,
                         supply=3.3, corners=["tt", "ss_hot"], hold_edge=0.3e-9, ron_fraction=0.6)
    fields = json.loads(json.dumps(spec.record()))
    assert fields["input_range_v"] == [0.2, 2.8] and fields["resolution_bits"] == 10
    assert Specification.from_record(fields) == spec


# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------

def test_device_table_missing(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        DeviceTable(tmp_path / "devices.json")


def test_device_table_garbled(tmp_path):
    path = tmp_path / "devices.json"
    path.write_text(DEVICES.read_text()[:5000])
    with pytest.raises(SizingError, match="garbled"):
        DeviceTable(path)


@pytest.mark.parametrize("keys", [("tt", "nmos", "cdrain_ff_um"), ("ss_hot", "pmos", "id_a_um"),
                                  ("ff_cold", "mim", "area_ff_um2"), ("tt", "mim", "perimeter_ff_um"),
                                  ("tt", "vdd"), ("tt_hot", "temp"), ("tt", "pmos")])
def test_device_table_corner_lacks_a_key(raw, devices_file, keys):
    data = copy.deepcopy(raw)
    entry = data["corners"]
    for key in keys[:-1]:
        entry = entry[key]
    del entry[keys[-1]]
    with pytest.raises(SizingError, match=f"lacks {keys[-1]}"):
        DeviceTable(devices_file(data))


def test_device_table_without_corners(raw, devices_file):
    with pytest.raises(SizingError, match="no corner"):
        DeviceTable(devices_file(dict(raw, corners={})))


def test_unknown_corner(table, cell):
    with pytest.raises(SizingError, match="nokit"):
        table.corner("nokit")
    with pytest.raises(SizingError, match="nokit"):
        Sizer(Specification(corners=["tt", "nokit"]), table, cell)


@pytest.mark.parametrize("supply, refused", [(2.99, True), (3.0, False)])
def test_input_range_against_the_supply(table, cell, supply, refused):
    spec = Specification(supply=supply, corners=["tt"])
    if refused:
        with pytest.raises(SizingError, match="above"):
            Sizer(spec, table, cell)
    else:
        Sizer(spec, table, cell)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def test_cell_missing(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        Cell.read(tmp_path / "cell.toml")


GARBLED_CELLS = [
    # old text                                  new text                                  message
    ('[cell]\nname = "bootstrap_switch"',       '[cell\nname = "bootstrap_switch"',       "garbled"),
    ('M1   = ["nmos", "vout", "gate", "vin",  "pwsw", 0.7, 0.6, 2]',
     'M1   = ["nmos", "vout", "gate", "vin",  "pwsw", 0.7, 0.6]',                         "garbled"),
    ('M1   = ["nmos", "vout", "gate", "vin",  "pwsw", 0.7, 0.6, 2]',
     'M1   = ["nmos", "vout", "gate", "vin",  "pwsw", 0.0, 0.6, 2]',                      "M1 is garbled"),
    ('Mp   = ["pmos",',                         'Mp   = ["pfet",',                         "Mp is garbled"),
    ('casc = ["0",   "vdd"]\n',                 '',                                        "net casc has no levels"),
    ('gate = ["0",   "boost"]',                 'gate = ["0",   "boost +"]',               "garbled"),
    ('switch     = "M1"',                       'switch     = "M9"',                       "role switch names"),
    ('bootstrap  = "Cb"',                       'bootstrap  = "Cx"',                       "role bootstrap names"),
    ('precharge  = ["Mr", "Mpd", "Mp"]',       'precharge  = ["Mr", "Mpd", "Mpx"]',      "precharge device Mpx"),
    ('bottom_plate = ["bot", "pg"]',            'bottom_plate = ["bot", "pgx"]',           "bottom-plate net"),
    ('D1 = [9.0,  8.0]',                        'D1 = [9.0,  -8.0]',                       "D1 is garbled"),
    ('D1 = [9.0,  8.0]',                        'D1 = [9.0]',                              "garbled"),
    ('D1 = [9.0,  8.0]',                        'D1 = ["9u", 8.0]',                        "garbled"),
    ('D1 = [9.0,  8.0]',                        'Mb = [9.0,  8.0]',                        "Mb is listed twice"),
    ('Cb = ["top", "bot", 24.0, 24.0]',         'Cb = ["top", "bot", 24.0, 0.0]',          "Cb is garbled"),
]


@pytest.mark.parametrize("old, new, message", GARBLED_CELLS)
def test_cell_garbled(tmp_path, old, new, message):
    path = tmp_path / "cell.toml"
    path.write_text(edited(CELL.read_text(), old, new))
    with pytest.raises(SizingError, match=message):
        Cell.read(path)


def test_committed_cell(cell):
    assert cell.switch.name == "M1" and cell.bootstrap.name == "Cb"
    assert cell.boosted == {"gate", "top", "qg", "nwp"}
    assert cell.floating == {"bot", "pg"}
    assert {"vin", "vout", "gate", "top", "bot", "pwsw", "vss", "vdd"} <= cell.nets <= set(cell.levels)


def test_cell_isolboxes(cell):
    sizes = {name: (box.length, box.width) for name, box in cell.isolboxes.items()}
    assert sizes == {"D1": (9.0, 8.0), "D2": (12.0, 11.0), "D3": (7.0, 9.0)}
    assert cell.sized(1.2, 4, 30.0).isolboxes == cell.isolboxes


def test_sized_cell_leaves_the_template(cell):
    sized = cell.sized(1.2, 4, 30.0)
    assert (sized.switch.width, sized.switch.fingers) == (1.2, 4)
    assert (sized.bootstrap.width, sized.bootstrap.length) == (30.0, 30.0)
    assert (cell.switch.width, cell.switch.fingers, cell.bootstrap.width) == (0.7, 2, 24.0)
    assert sized.state(1, 1.0, 3.3, 4.0) == cell.state(1, 1.0, 3.3, 4.0)


# ------------------------------------------------------------------------------
# Hand tables
# ------------------------------------------------------------------------------

def test_hand_tables_of_the_other_cells():
    isolated = hand_sizes(DESIGN / "isolated_nmos.toml", "isolated_nmos")
    assert isolated == {"M1": {"w_um": 1.0, "l_um": 0.6, "fingers": 1}, "D1": {"w_um": 6.0, "l_um": 8.0}}
    clock = hand_sizes(DESIGN / "clock_generator.toml", "clock_generator")
    assert clock["Mck1p"] == {"w_um": 1.2, "l_um": 0.5, "fingers": 1}
    assert clock["Cd"] == {"w_um": 9.7, "l_um": 9.7}


@pytest.mark.parametrize("old, new, message", [
    ('name = "isolated_nmos"',  'name = "nokit"',               "holds nokit, not isolated_nmos"),
    ('[cell]\n',                '',                              "garbled"),
    ('"pw", 1.0, 0.6, 1]',      '"pw", 1.0, 0.6, 0]',            "M1 is garbled"),
    ('"pw", 1.0, 0.6, 1]',      '"pw", 1.0, -0.6, 1]',           "M1 is garbled"),
    ('"pw", 1.0, 0.6, 1]',      '"pw", 1.0, nan, 1]',            "M1 is garbled"),
    ('"pw", 1.0, 0.6, 1]',      '"pw", 1.0, 0.6]',               "garbled"),
    ('D1 = [8.0, 6.0]',         'D1 = [8.0, 0.0]',               "D1 is garbled"),
    ('D1 = [8.0, 6.0]',         'D1 = [8.0, 6.0',                "garbled"),
    ('D1 = [8.0, 6.0]',         'D1 = "86"',                     "isolboxes is not a table of lists"),
])
def test_hand_table_garbled(tmp_path, old, new, message):
    path = tmp_path / "isolated_nmos.toml"
    path.write_text(edited((DESIGN / "isolated_nmos.toml").read_text(), old, new))
    with pytest.raises(SizingError, match=message):
        hand_sizes(path, "isolated_nmos")


def test_hand_table_missing(tmp_path):
    with pytest.raises(SizingError, match="is missing"):
        hand_sizes(tmp_path / "isolated_nmos.toml", "isolated_nmos")


def test_gate_wiring_adds_onto_the_table():
    pairs = wiring_pairs(DESIGN / "wiring.toml", 1e-15)
    extracted = wiring_pairs(DESIGN / "wiring.toml")
    assert pairs[("gate", "vss")] == pytest.approx(extracted.get(("gate", "vss"), 0.0) + 1e-15, rel=1e-12)
    assert wiring_pairs(None, 2e-15) == {("gate", "vss"): 2e-15}
    with pytest.raises(SizingError, match="gate wiring"):
        wiring_pairs(None, -1e-15)


# ------------------------------------------------------------------------------
# Corner data
# ------------------------------------------------------------------------------

def test_junction_charge_is_the_trapezoid_integral(tt, raw):
    grid = raw["grid"]
    index = grid["finger_um"].index(0.7)
    column = raw["corners"]["tt"]["nmos"]["cdrain_ff_um"][index]
    reverse = grid["reverse_v"]

    # hand trapezoid in fC/um
    charge = [0.0]
    for i in range(1, len(reverse)):
        charge.append(charge[-1] + (reverse[i] - reverse[i - 1]) * (column[i] + column[i - 1]) / 2)

    for i in (1, 6, len(reverse) - 1):
        assert tt.junction_charge("nmos", "drain", 0.7, reverse[i]) == pytest.approx(charge[i] * 1e-15, rel=1e-12)
    beyond = charge[-1] + column[-1] * 0.3
    assert tt.junction_charge("nmos", "drain", 0.7, reverse[-1] + 0.3) == pytest.approx(beyond * 1e-15, rel=1e-12)
    assert tt.junction_charge("nmos", "drain", 0.7, -0.2) == pytest.approx(-0.2 * column[0] * 1e-15, rel=1e-12)
    assert tt.junction_charge("nmos", "drain", 0.7, 0.0) == 0.0


@pytest.fixture(scope="module")
def iv(raw):
    grid = raw["grid"]
    return grid["iv_vgs_v"], grid["iv_vds_v"], raw["corners"]["tt"]["nmos"]["id_a_um"]


def bilinear(iv, row, column, x, y):
    """Point at fractions x and y of one cell of the current table, and the hand current there."""
    vgs, vds, table = iv
    point = (vgs[row] + x * (vgs[row + 1] - vgs[row]), vds[column] + y * (vds[column + 1] - vds[column]))
    current = ((1 - x) * (1 - y) * table[row][column] + x * (1 - y) * table[row + 1][column] +
               (1 - x) * y * table[row][column + 1] + x * y * table[row + 1][column + 1])
    return point, current


@pytest.mark.parametrize("x, y", [(0.5, 0.5), (0.25, 0.75)])
def test_current_inside_a_grid_cell(tt, iv, x, y):
    point, hand = bilinear(iv, 6, 1, x, y)
    assert tt.current("nmos", *point) == pytest.approx(hand, rel=1e-9)


def test_current_sign_and_floor(tt, iv):
    vgs, vds, table = iv
    forward = tt.current("nmos", 2.1, 0.3)
    assert forward > 0
    assert tt.current("nmos", 2.1, -0.3) == pytest.approx(-forward, rel=1e-12)
    assert tt.current("nmos", vgs[0] - 0.01, 1.0) == 0.0
    assert tt.current("nmos", vgs[0], vds[3]) == pytest.approx(table[0][3], rel=1e-9)


def test_sampling_capacitor_of_the_specification(tt):
    side = sampling_capacitor(4e-12, tt)
    assert side == 51.6
    assert tt.mim(side - 0.1, side - 0.1) < 4e-12 <= tt.mim(side, side)


@pytest.mark.parametrize("capacitance, side", [(7.98e-12, 72.9), ("smallest", 1.2)])
def test_sampling_capacitor_inside_the_limits(tt, capacitance, side):
    if capacitance == "smallest":
        capacitance = tt.mim(1.1, 1.1) * 1.001
    assert sampling_capacitor(capacitance, tt) == side
    assert tt.mim(side, side) <= CMIM_LARGEST


@pytest.mark.parametrize("capacitance, message", [
    (7.99e-12, "needs a 73 um cap_cmim of 8.005 pF, above the 8 pF"),
    (8.01e-12, "8.01 pF is above the 8 pF"),
    ("smallest", "below the smallest of 1.14 um"),
])
def test_sampling_capacitor_past_the_limits(tt, capacitance, message):
    if capacitance == "smallest":
        capacitance = tt.mim(1.1, 1.1)
    with pytest.raises(SizingError, match=message):
        sampling_capacitor(capacitance, tt)


def test_mim_from_the_table(tt, raw):
    mim = raw["corners"]["tt"]["mim"]
    width, length = 24.0, 10.0
    hand = (mim["area_ff_um2"] * width * length + mim["perimeter_ff_um"] * 2 * (width + length)) * 1e-15
    assert tt.mim(width, length) == pytest.approx(hand, rel=1e-12)


# ------------------------------------------------------------------------------
# Harmonics and linearity
# ------------------------------------------------------------------------------

PHASE = 2 * math.pi * np.arange(RECORD_POINTS) / RECORD_POINTS


@pytest.mark.parametrize("second, third", [(-80.0, -70.0), (-70.0, -80.0)])
def test_harmonic_level_takes_the_largest(second, third):
    amplitude = 1.35
    record = amplitude * (np.sin(PHASE) + 10 ** (second / 20) * np.sin(2 * PHASE) +
                          10 ** (third / 20) * np.cos(3 * PHASE))
    assert harmonic_level(record, amplitude) == pytest.approx(-70.0, abs=1e-6)


@pytest.fixture(scope="module")
def swing():
    spec = Specification()
    inputs = np.linspace(spec.input_low, spec.input_high, INPUT_POINTS)
    centre = (spec.input_low + spec.input_high) / 2
    amplitude = (spec.input_high - spec.input_low) / 2
    return spec, inputs, centre, amplitude


def test_linear_ron_gives_the_closed_form(swing):
    spec, inputs, centre, amplitude = swing
    base, slope = 3000.0, 0.05
    ron = base * (1 + slope * (inputs - centre))
    figures = linearity(spec, inputs, ron, 0 * inputs, 0 * inputs)
    closed = formulas.evaluate("ron_hd2", f_in=spec.input_frequency, C_s=spec.sampling_cap, R_on=base,
                               a_1=slope, A=amplitude)
    assert figures["ron_dbc"] == pytest.approx(closed, abs=0.2)
    assert figures["sfdr_db"] == pytest.approx(-closed, abs=0.2)


def test_linear_delay_gives_the_closed_form(swing):
    spec, inputs, centre, amplitude = swing
    slope = 20e-12
    delay = 2e-9 + slope * (inputs - centre)
    figures = linearity(spec, inputs, 0 * inputs, delay, 0 * inputs)
    omega = 2 * math.pi * spec.input_frequency
    assert figures["instant_dbc"] == pytest.approx(20 * math.log10(omega * slope * amplitude / 2), abs=0.2)


def test_constant_held_error_gives_no_harmonic(swing):
    spec, inputs, centre, amplitude = swing
    figures = linearity(spec, inputs, 0 * inputs, 0 * inputs, np.full_like(inputs, -1e-3))
    assert figures["charge_dbc"] < -200


# ------------------------------------------------------------------------------
# Boosted VGS
# ------------------------------------------------------------------------------

def test_vgs_falls_with_the_input(cell, tt):
    low, high = boosted_vgs(cell, tt, 0.3), boosted_vgs(cell, tt, 3.0)
    assert low > high, f"VGS {low:.4f} V at 0.3 V, {high:.4f} V at 3.0 V"


def test_vgs_falls_with_half_the_cb(cell, tt):
    side = cell.bootstrap.width
    half = cell.sized(cell.switch.width, cell.switch.fingers, side / math.sqrt(2))
    assert tt.mim(side / math.sqrt(2), side / math.sqrt(2)) < 0.51 * tt.mim(side, side)
    assert boosted_vgs(half, tt, 1.65) < boosted_vgs(cell, tt, 1.65)


def test_vgs_against_first_order_sharing(cell, tt):
    middle = 1.65
    vgs = boosted_vgs(cell, tt, middle)
    boot = tt.mim(cell.bootstrap.width, cell.bootstrap.length)

    # The gate, top plate, qg and nwp move together in track, and their dQ/dV
    # holds Cb as well; what is left is the parasitic Cb shares its charge with.
    track = cell.state(1, middle, tt.vdd, middle + vgs)
    parasitic = incremental_capacitance(cell, tt, track, cell.boosted) - boot
    hand = tt.vdd * boot / (boot + parasitic)
    closed = formulas.evaluate("boost_vgs", V_dd=tt.vdd, C_boot=boot, C_p=parasitic, v_in=middle)

    assert formulas.evaluate("boost_vgs", V_dd=tt.vdd, C_boot=boot, C_p=parasitic, v_in=0.0) == pytest.approx(hand)
    note = (f"engine {vgs:.4f} V, vdd Cb/(Cb+Cp) {hand:.4f} V, boost_vgs at {middle} V {closed:.4f} V, "
            f"Cb {boot * 1e15:.1f} fF, Cp {parasitic * 1e15:.2f} fF")
    assert vgs == pytest.approx(hand, rel=0.10), note
    assert vgs == pytest.approx(closed, rel=0.10), note


# ------------------------------------------------------------------------------
# Precharge chain
# ------------------------------------------------------------------------------

def test_chain_of_one_is_the_device(tt):
    assert chain_current([8.0], tt, 3.3, 1.0) == pytest.approx(8.0 * tt.current("pmos", 3.3, 2.3))


def test_chain_of_two_balances_at_the_middle(tt):
    current = chain_current([8.0, 2.0], tt, 3.3, 0.5)
    upper = lambda middle: 8.0 * tt.current("pmos", 3.3, 3.3 - middle)
    lower = lambda middle: 2.0 * tt.current("pmos", middle, middle - 0.5)
    middle = next(m for m in np.linspace(3.3, 0.5, 28001) if upper(m) >= lower(m))
    assert current == pytest.approx(lower(middle), rel=2e-3)


@pytest.mark.parametrize("widths", [[8.0, 8.0, 2.0], [2.0, 8.0, 8.0]])
def test_chain_carries_less_than_its_narrowest_device(tt, widths):
    alone = 2.0 * tt.current("pmos", 3.3, 3.3)
    assert 0 < chain_current(widths, tt, 3.3, 0.0) < alone


def test_chain_against_a_wide_supply_device(tt):
    wide = chain_current([1e4, 2.0], tt, 3.3, 0.0)
    assert wide == pytest.approx(2.0 * tt.current("pmos", 3.3, 3.3), rel=1e-2)


def test_chain_at_the_supply_carries_nothing(tt):
    assert chain_current([8.0, 2.0], tt, 3.3, 3.3) == pytest.approx(0.0, abs=1e-12)


# ------------------------------------------------------------------------------
# Width choice
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sizer(table, cell):
    return Sizer(Specification(), table, cell)


@pytest.mark.parametrize("width", [0.3, 0.7, 0.801, 1.234, 5.6, 5.61, 11.3, 37.77])
def test_layout_fingers_and_grid(sizer, width):
    total, fingers = sizer.layout(width)
    finger = total / fingers
    assert fingers % 2 == 0 and fingers >= 2
    assert abs(finger / FINGER_GRID - round(finger / FINGER_GRID)) < 1e-6
    assert MIN_FINGER - 1e-9 <= finger <= sizer.table.grid["finger_um"][-1] + 1e-9
    assert width - 1e-9 <= total < max(width, fingers * MIN_FINGER) + fingers * FINGER_GRID


@pytest.mark.parametrize("width, fingers", [(5.6, 2), (5.61, 4)])
def test_layout_splits_past_the_widest_finger(sizer, width, fingers):
    assert sizer.layout(width)[1] == fingers


@pytest.mark.parametrize("width, total", [(2 * MIN_FINGER - 0.01, 2 * MIN_FINGER),
                                          (2 * MIN_FINGER, 2 * MIN_FINGER),
                                          (2 * MIN_FINGER + 0.01, 2 * MIN_FINGER + 2 * FINGER_GRID)])
def test_layout_around_the_narrowest_finger(sizer, width, total):
    assert sizer.layout(width) == (pytest.approx(total, abs=1e-9), 2)


@pytest.mark.parametrize("names", [["tt", "ss_hot"], ["ss_hot", "tt"]])
def test_worst_ron_in_either_order(table, cell, names):
    ron, corner, level = Sizer(Specification(corners=names), table, cell).worst_ron(cell)
    alone = Sizer(Specification(corners=["ss_hot"]), table, cell).worst_ron(cell)
    assert corner == "ss_hot"
    assert (ron, corner, level) == alone


def test_input_grid_holds_the_three_levels(sizer):
    assert len(sizer.inputs) == INPUT_POINTS + 1
    assert np.all(np.diff(sizer.inputs) > 0)
    assert np.array_equal(sizer.inputs[sizer.end_index], sizer.ends)
    assert sizer.ends == pytest.approx([0.3, 1.65, 3.0], abs=1e-12)


def test_committed_design_in_its_window():
    switch = json.loads(SAMPLER.read_text())["switch"]
    widths = switch["w_range"]
    assert RON_WINDOW[0] <= switch["ron_fraction"] <= RON_WINDOW[1]
    assert switch["ron_in_window"] is True
    assert widths["settling_um"] <= switch["w_um"] <= widths["injection_ceiling_um"]
    assert widths["window_um"][0] <= switch["w_um"] <= widths["window_um"][1]
