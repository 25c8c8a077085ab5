# ------------------------------------------------------------------------------
# engine.py    switch and bootstrap capacitor sizing
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field, replace
from pathlib import Path
import json
import math
import tomllib

import numpy as np
from scipy.integrate import cumulative_trapezoid, solve_ivp
from scipy.interpolate import RegularGridInterpolator, make_interp_spline
from scipy.optimize import brentq
import sympy as sp

from brosize import formulas
from brosize.wiring import WiringError, read_table as read_wiring

ROOT      = Path(__file__).resolve().parents[2]
DESIGN    = ROOT / "design"
BOLTZMANN = 1.380649e-23

# Half of the channel charge leaves through each terminal. The gate falls fast
# against the settling time constant, so neither side takes the whole of it.
CHANNEL_SHARE = 0.5

INPUT_POINTS   = 28
RECORD_POINTS  = 512
FINGER_GRID    = 0.01
MIN_FINGER     = 0.3
SMALLEST_WIDTH = 0.05
HARMONICS      = 10

# Worst-corner on-resistance as a fraction of the settling bound
RON_WINDOW = (0.55, 0.75)

# Sampling capacitor, one square cap_cmim sized at the typical corner. The side
# is rounded up, so the drawn capacitance is never below the specification's.
# The kit's PCell takes sides from 1.14 um and at most 8 pF.
SAMPLING_CORNER = "tt"
CMIM_GRID       = 0.1
CMIM_SMALLEST   = 1.14
CMIM_LARGEST    = 8e-12

# Cells whose sizes are copied from hand tables
HAND_CELLS = ("clock_generator", "isolated_nmos")

KINDS = ("nmos", "pmos")
ROLES = ("switch", "bootstrap", "cascode", "discharge", "top_switch", "pull_up")

# Symbols of the net levels in the cell file
LEVEL_SYMBOLS = {name: sp.Symbol(name) for name in ("vin", "vdd", "boost")}


class SizingError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Specification
# ------------------------------------------------------------------------------

# Specification fields and their keys in the sizing record
RECORD_KEYS = {
    "resolution":      "resolution_bits",
    "input_range":     "input_range_v",
    "sampling_cap":    "sampling_cap_f",
    "sample_rate":     "sample_rate_hz",
    "track_window":    "track_window_s",
    "input_frequency": "input_frequency_hz",
    "jitter":          "jitter_s",
    "supply":          "supply_v",
    "corners":         "corners",
    "pretrack":        "pretrack_s",
    "edges":           "edges_s",
    "hold_edge":       "hold_edge_s",
    "ron_fraction":    "ron_fraction",
    "max_loss":        "max_loss",
    "sfdr_target":     "sfdr_target_db",
}


@dataclass
class Specification:
    resolution:      int   = 12
    input_low:       float = 0.3
    input_high:      float = 3.0
    sampling_cap:    float = 4e-12
    sample_rate:     float = 2e6
    track_window:    float = 250e-9
    input_frequency: float = None
    jitter:          float = 1e-12
    supply:          float = None
    corners:         list  = None
    pretrack:        float = 40e-9
    edges:           float = 15e-9
    hold_edge:       float = 0.2e-9
    ron_fraction:    float = 0.65
    max_loss:        float = 0.10
    sfdr_target:     float = None

    def __post_init__(self):
        if self.input_frequency is None:
            self.input_frequency = self.sample_rate * 7 / 128
        if self.sfdr_target is None and isinstance(self.resolution, int):
            self.sfdr_target = round(6.02 * self.resolution + 6.0, 2)

    @property
    def input_range(self):
        return [self.input_low, self.input_high]

    @property
    def ends(self):
        """The three input levels of every per-level figure: both ends and the middle."""
        return self.input_low, (self.input_low + self.input_high) / 2, self.input_high

    def record(self):
        """The fields under their keys in the sizing record."""
        return {key: getattr(self, name) for name, key in RECORD_KEYS.items()}

    @classmethod
    def from_record(cls, fields):
        """The specification that a sizing record's fields were written from."""
        values = {name: fields[key] for name, key in RECORD_KEYS.items()}
        values["input_low"], values["input_high"] = values.pop("input_range")
        return cls(**values)

    def check(self):
        """Every input inside its range, or SizingError naming the first that is not."""
        if isinstance(self.resolution, bool) or not isinstance(self.resolution, int):
            raise SizingError(f"resolution must be a whole number of bits, not {self.resolution!r}")
        if not 4 <= self.resolution <= 20:
            raise SizingError(f"resolution {self.resolution} bits is outside 4 to 20 bits")
        positive = {"sampling capacitance": self.sampling_cap, "sample rate": self.sample_rate,
                    "track window": self.track_window, "input frequency": self.input_frequency,
                    "jitter": self.jitter, "pre-track time": self.pretrack, "edge allowance": self.edges,
                    "hold edge": self.hold_edge}
        if self.supply is not None:
            positive["supply"] = self.supply
        for name, value in positive.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise SizingError(f"{name} must be a positive number, not {value!r}")
        for name, value in (("input range low end", self.input_low), ("input range high end", self.input_high)):
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise SizingError(f"{name} must be a number of 0 V or more, not {value!r}")
        if self.input_high <= self.input_low:
            raise SizingError(f"input range {self.input_low:g} to {self.input_high:g} V is empty")
        period = 1 / self.sample_rate
        if self.track_window >= period:
            raise SizingError(f"track window {self.track_window * 1e9:g} ns is not shorter than the "
                              f"{period * 1e9:g} ns period")
        if self.pretrack + self.edges >= self.track_window:
            raise SizingError(f"pre-track time and edges ({(self.pretrack + self.edges) * 1e9:g} ns) leave "
                              f"nothing of the {self.track_window * 1e9:g} ns track window")
        if self.input_frequency >= self.sample_rate / 2:
            raise SizingError(f"input frequency {self.input_frequency:g} Hz is not below half the sample rate")
        low, high = RON_WINDOW
        if not low <= self.ron_fraction <= high:
            raise SizingError(f"on-resistance fraction {self.ron_fraction:g} is outside {low:g} to {high:g}")
        if not 0 < self.max_loss < 0.5:
            raise SizingError(f"charge-sharing loss {self.max_loss:g} is outside 0 to 0.5")
        if not isinstance(self.sfdr_target, (int, float)) or not 20 <= self.sfdr_target <= 160:
            raise SizingError(f"SFDR target {self.sfdr_target!r} dB is outside 20 to 160 dB")


# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------

# Figures of the table given at each finger width
PER_FINGER = ("vth_v", "cgate_on_ff_um2", "cgate_off_ff_um2", "coverlap_on_ff_um", "coverlap_off_ff_um",
              "cdrain_ff_um", "csource_ff_um")


class Corner:
    """Interpolated device figures of one corner of the table."""

    def __init__(self, name, data, grid, supply=None):
        self.name = name
        self.data = data
        self.grid = grid
        self.vdd = supply if supply is not None else data["vdd"]
        self.temp = data["temp"]
        self.fingers = np.array(grid["finger_um"])
        self.reverse = np.array(grid["reverse_v"])
        self.splines = {(kind, item): make_interp_spline(self.fingers, data[kind][item], k=1, axis=0)
                        for kind in KINDS for item in PER_FINGER}

        # drain current
        self.iv_vgs = np.array(grid["iv_vgs_v"])
        self.iv_vds = np.array(grid["iv_vds_v"])
        self.iv = {kind: np.array(data[kind]["id_a_um"]) for kind in KINDS}

        self._ron = {}
        self._cache = {}

    def finger(self, finger_um):
        return float(np.clip(finger_um, self.fingers[0], self.fingers[-1]))

    def ron_width(self, kind, finger_um, vgs, level, bulk="bulk_source"):
        """On-resistance times width in ohm um at VGS and source level."""
        key = (kind, bulk)
        if key not in self._ron:
            values = np.array(self.data[kind]["ron_ohm_um"][bulk])
            self._ron[key] = RegularGridInterpolator(
                (self.fingers, np.array(self.grid["vgs_v"]), np.array(self.grid["level_v"])), values,
                method="cubic", bounds_error=True)
        vgs_grid, level_grid = self.grid["vgs_v"], self.grid["level_v"]
        vgs, level = np.atleast_1d(vgs), np.atleast_1d(level)
        if vgs.min() < vgs_grid[0] or vgs.max() > vgs_grid[-1]:
            raise SizingError(f"VGS {vgs.min():.3f} to {vgs.max():.3f} V at {self.name} is outside the "
                              f"device table's {vgs_grid[0]} to {vgs_grid[-1]} V")
        if level.min() < level_grid[0] or level.max() > level_grid[-1]:
            raise SizingError(f"input level {level.min():.3f} to {level.max():.3f} V is outside the "
                              f"device table's {level_grid[0]} to {level_grid[-1]} V")
        points = np.column_stack(np.broadcast_arrays(self.finger(finger_um), vgs, level))
        return self._ron[key](points)

    def per_finger(self, kind, item, finger_um):
        key = (kind, item, finger_um)
        if key not in self._cache:
            value = self.splines[kind, item](self.finger(finger_um))
            self._cache[key] = float(value) if value.ndim == 0 else value
        return self._cache[key]

    def vth(self, kind, finger_um, reverse=0.0):
        return float(np.interp(reverse, self.reverse, self.per_finger(kind, "vth_v", finger_um)))

    def cgate(self, kind, on, finger_um):
        """Intrinsic gate capacitance in F/um2."""
        item = "cgate_on_ff_um2" if on else "cgate_off_ff_um2"
        return self.per_finger(kind, item, finger_um) * 1e-15

    def coverlap(self, kind, on, finger_um):
        """Overlap capacitance of one side in F/um."""
        item = "coverlap_on_ff_um" if on else "coverlap_off_ff_um"
        return self.per_finger(kind, item, finger_um) * 1e-15

    def junction(self, kind, terminal, finger_um):
        """Capacitance per um against reverse bias, F/um."""
        return self.per_finger(kind, f"c{terminal}_ff_um", finger_um) * 1e-15

    def junction_charge(self, kind, terminal, finger_um, reverse):
        """Charge per um stored in a junction at a reverse bias, C/um."""
        capacitance = self.junction(kind, terminal, finger_um)
        key = (kind, terminal, finger_um, "charge")
        if key not in self._cache:
            self._cache[key] = cumulative_trapezoid(capacitance, self.reverse, initial=0)
        charge = self._cache[key]
        if reverse <= 0:
            return capacitance[0] * reverse
        if reverse >= self.reverse[-1]:
            return charge[-1] + capacitance[-1] * (reverse - self.reverse[-1])
        return float(np.interp(reverse, self.reverse, charge))

    def current(self, kind, vgs, vds):
        """Drain current per um, bulk on the source, signed with VDS, bilinear in the table."""
        vgs_grid, vds_grid, table = self.iv_vgs, self.iv_vds, self.iv[kind]
        if vgs < vgs_grid[0]:
            return 0.0
        sign = 1.0 if vds >= 0 else -1.0
        vgs, vds = min(vgs, vgs_grid[-1]), min(abs(vds), vds_grid[-1])
        row = min(int((vgs - vgs_grid[0]) / (vgs_grid[1] - vgs_grid[0])), len(vgs_grid) - 2)
        column = min(int(vds / (vds_grid[1] - vds_grid[0])), len(vds_grid) - 2)
        x = (vgs - vgs_grid[row]) / (vgs_grid[row + 1] - vgs_grid[row])
        y = (vds - vds_grid[column]) / (vds_grid[column + 1] - vds_grid[column])
        value = ((1 - x) * (1 - y) * table[row, column] + x * (1 - y) * table[row + 1, column] +
                 (1 - x) * y * table[row, column + 1] + x * y * table[row + 1, column + 1])
        return sign * float(value)

    def mim(self, width_um, length_um):
        mim = self.data["mim"]
        return (mim["area_ff_um2"] * width_um * length_um +
                mim["perimeter_ff_um"] * 2 * (width_um + length_um)) * 1e-15

    def leakage(self, kind, vds):
        """Channel and junction leakage per um with the gate on the source, A/um."""
        channel = np.interp(vds, self.reverse, self.data[kind]["ioff_a_um"])
        junction = np.interp(vds, self.reverse, self.data[kind]["ijunction_a_um"])
        return float(channel), float(junction)


class DeviceTable:
    DEVICE_KEYS = ("ron_ohm_um", "vth_v", "cgate_on_ff_um2", "cgate_off_ff_um2", "coverlap_on_ff_um",
                   "coverlap_off_ff_um", "cdrain_ff_um", "csource_ff_um", "id_a_um", "ioff_a_um",
                   "ijunction_a_um")
    MIM_KEYS    = ("area_ff_um2", "perimeter_ff_um")
    PARTS       = {"nmos": DEVICE_KEYS, "pmos": DEVICE_KEYS, "mim": MIM_KEYS}

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise SizingError(f"device table {self.path} is missing; make it with python -m brosize.devices")
        try:
            table = json.loads(self.path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise SizingError(f"device table {self.path} is garbled: {error}") from None
        try:
            self.grid = table["grid"]
            self.corners = table["corners"]
            for name, corner in self.corners.items():
                self.check(name, corner)
        except (KeyError, TypeError) as error:
            raise SizingError(f"device table {self.path} lacks {error}") from None
        if not self.corners:
            raise SizingError(f"device table {self.path} holds no corner")

    def check(self, name, corner):
        for key in ("vdd", "temp", *self.PARTS):
            if key not in corner:
                raise SizingError(f"device table {self.path}: {name} lacks {key}")
        for part, keys in self.PARTS.items():
            missing = [key for key in keys if key not in corner[part]]
            if missing:
                raise SizingError(f"device table {self.path}: {name} {part} lacks {missing[0]}")

    def corner(self, name, supply=None):
        if name not in self.corners:
            raise SizingError(f"corner {name} is not in the device table {self.path} "
                              f"(it holds {', '.join(self.corners)})")
        return Corner(name, self.corners[name], self.grid, supply)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

@dataclass
class Transistor:
    name:    str
    kind:    str
    drain:   str
    gate:    str
    source:  str
    bulk:    str
    width:   float
    length:  float
    fingers: int

    @property
    def finger(self):
        return self.width / self.fingers

    @property
    def polarity(self):
        return 1.0 if self.kind == "nmos" else -1.0


@dataclass
class Capacitor:
    name:   str
    top:    str
    bottom: str
    width:  float
    length: float


@dataclass
class Isolbox:
    name:   str
    width:  float
    length: float


def read_devices(path, table, what="cell file"):
    """Transistors, capacitors and isolboxes of a parsed cell or hand table."""
    for kind in ("transistors", "capacitors", "isolboxes"):
        entries = table.get(kind, {})
        if not isinstance(entries, dict) or not all(isinstance(entry, list) for entry in entries.values()):
            raise SizingError(f"{what} {path} is garbled: {kind} is not a table of lists")
    try:
        transistors = {name: Transistor(name, *entry[:5], float(entry[5]), float(entry[6]), int(entry[7]))
                       for name, entry in table["transistors"].items()}
        capacitors = {name: Capacitor(name, entry[0], entry[1], float(entry[2]), float(entry[3]))
                      for name, entry in table.get("capacitors", {}).items()}
        isolboxes = {name: Isolbox(name, float(entry[1]), float(entry[0]))
                     for name, entry in table.get("isolboxes", {}).items()}
    except (KeyError, IndexError, TypeError, ValueError, AttributeError) as error:
        raise SizingError(f"{what} {path} is garbled: {error!r}") from None
    for device in transistors.values():
        if device.kind not in KINDS or device.fingers < 1:
            raise SizingError(f"{what} {path}: device {device.name} is garbled")
    for device in (*transistors.values(), *capacitors.values(), *isolboxes.values()):
        if not all(math.isfinite(size) and size > 0 for size in (device.width, device.length)):
            raise SizingError(f"{what} {path}: device {device.name} is garbled")
    names = [*transistors, *capacitors, *isolboxes]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise SizingError(f"{what} {path}: device {twice[0]} is listed twice")
    return transistors, capacitors, isolboxes


def hand_sizes(path, cell):
    """Device sizes of a hand table, such as design/clock_generator.toml."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"hand table {path} is missing")
    try:
        table = tomllib.loads(path.read_text())
        name = table["cell"]["name"]
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SizingError(f"hand table {path} is garbled: {error!r}") from None
    if name != cell:
        raise SizingError(f"hand table {path} holds {name}, not {cell}")
    return device_sizes(*read_devices(path, table, "hand table"))


@dataclass
class Cell:
    name:        str
    transistors: dict
    capacitors:  dict
    roles:       dict
    levels:      dict
    functions:   dict
    wiring:      dict = field(default_factory=dict)
    isolboxes:   dict = field(default_factory=dict)

    @classmethod
    def read(cls, path, wiring=None):
        path = Path(path)
        if not path.is_file():
            raise SizingError(f"cell file {path} is missing")
        try:
            table = tomllib.loads(path.read_text())
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise SizingError(f"cell file {path} is garbled: {error!r}") from None
        transistors, capacitors, isolboxes = read_devices(path, table)
        try:
            levels = {net: tuple(sp.sympify(text, locals=LEVEL_SYMBOLS) for text in pair)
                      for net, pair in table["levels"].items()}
            symbols = list(LEVEL_SYMBOLS.values())
            functions = {net: tuple(sp.lambdify(symbols, level, "math") for level in pair)
                         for net, pair in levels.items()}
            cell = cls(table["cell"]["name"], transistors, capacitors, table["roles"], levels, functions,
                       wiring or {}, isolboxes)
        except (KeyError, IndexError, TypeError, ValueError, AttributeError, sp.SympifyError) as error:
            raise SizingError(f"cell file {path} is garbled: {error!r}") from None
        unknown = sorted(cell.nets - set(levels))
        if unknown:
            raise SizingError(f"cell file {path}: net {unknown[0]} has no levels")
        for role in ROLES:
            if cell.roles.get(role) not in transistors and cell.roles.get(role) not in capacitors:
                raise SizingError(f"cell file {path}: role {role} names no device")
        if not set(cell.roles.get("bottom_plate", [])) <= set(levels):
            raise SizingError(f"cell file {path}: a bottom-plate net has no levels")
        for name in cell.roles.get("precharge", []):
            if name not in transistors:
                raise SizingError(f"cell file {path}: precharge device {name} is not in the cell")
        return cell

    @property
    def nets(self):
        nets = {net for device in self.transistors.values()
                for net in (device.drain, device.gate, device.source, device.bulk)}
        return nets | {net for device in self.capacitors.values() for net in (device.top, device.bottom)}

    @property
    def switch(self):
        return self.transistors[self.roles["switch"]]

    @property
    def bootstrap(self):
        return self.capacitors[self.roles["bootstrap"]]

    def sized(self, width, fingers, side):
        """A copy with M1 and a square Cb resized, sharing everything else."""
        switch = replace(self.switch, width=width, fingers=fingers)
        bootstrap = replace(self.bootstrap, width=side, length=side)
        return replace(self, transistors={**self.transistors, switch.name: switch},
                       capacitors={**self.capacitors, bootstrap.name: bootstrap})

    @property
    def floating(self):
        """The bottom plate and the nets held at it in track."""
        return set(self.roles["bottom_plate"])

    @property
    def boosted(self):
        boost = LEVEL_SYMBOLS["boost"]
        return {net for net, (hold, track) in self.levels.items() if boost in track.free_symbols}

    def state(self, phase, vin, vdd, boost):
        """Net voltages at the end of hold (phase 0) or once the boost has settled in track (phase 1)."""
        return {net: float(pair[phase](vin, vdd, boost)) for net, pair in self.functions.items()}


# ------------------------------------------------------------------------------
# Charge model
# ------------------------------------------------------------------------------
# The charge on a set of nets is summed over every capacitive element with a
# terminal in the set: the intrinsic gate charge of each transistor (inverted or
# not), its two overlaps, its two junctions, the MIM capacitors and the wiring.

def gate_charge(corner, device, volts):
    """Charge on each terminal from the intrinsic gate capacitance."""
    polarity = device.polarity
    finger = device.finger
    gate, drain, source, bulk = (volts[net] for net in (device.gate, device.drain, device.source, device.bulk))
    channel = min(drain, source) if polarity > 0 else max(drain, source)
    reverse = polarity * (channel - bulk)
    threshold = corner.vth(device.kind, finger, max(reverse, 0.0))
    overdrive = polarity * (gate - channel) - threshold
    area = device.width * device.length
    if overdrive > 0:
        charge = polarity * corner.cgate(device.kind, True, finger) * area * overdrive
        return {device.gate: charge, device.drain: -charge / 2, device.source: -charge / 2}, True
    charge = corner.cgate(device.kind, False, finger) * area * (gate - bulk)
    return {device.gate: charge, device.bulk: -charge}, False


def junction_terminal(device, terminal):
    if device.fingers % 2 == 0:
        return "drain" if terminal == "drain" else "source"
    return "source"


def device_charges(corner, device, volts):
    """{net: charge} of one transistor at the given net voltages."""
    charges = {}

    def add(net, value):
        charges[net] = charges.get(net, 0.0) + value

    intrinsic, on = gate_charge(corner, device, volts)
    for net, value in intrinsic.items():
        add(net, value)
    overlap = corner.coverlap(device.kind, on, device.finger) * device.width
    for net in (device.drain, device.source):
        add(device.gate, overlap * (volts[device.gate] - volts[net]))
        add(net, -overlap * (volts[device.gate] - volts[net]))

    polarity = device.polarity
    for terminal in ("drain", "source"):
        net = getattr(device, terminal)
        reverse = polarity * (volts[net] - volts[device.bulk])
        charge = corner.junction_charge(device.kind, junction_terminal(device, terminal), device.finger,
                                        reverse) * device.width * polarity
        add(net, charge)
        add(device.bulk, -charge)
    return charges


def net_charge(cell, corner, volts, nets):
    """Total charge on a set of nets."""
    total = 0.0
    for device in cell.transistors.values():
        terminals = {device.drain, device.gate, device.source, device.bulk}
        if terminals & nets:
            total += sum(value for net, value in device_charges(corner, device, volts).items() if net in nets)
    for device in cell.capacitors.values():
        value = corner.mim(device.width, device.length) * (volts[device.top] - volts[device.bottom])
        total += value * ((device.top in nets) - (device.bottom in nets))
    for (first, second), value in cell.wiring.items():
        if first in volts and second in volts:
            total += value * (volts[first] - volts[second]) * ((first in nets) - (second in nets))
    return total


def incremental_capacitance(cell, corner, volts, nets, step=0.01):
    """dQ/dV of a set of nets moved together, every other net held."""
    high = dict(volts, **{net: volts[net] + step / 2 for net in nets})
    low = dict(volts, **{net: volts[net] - step / 2 for net in nets})
    return (net_charge(cell, corner, high, nets) - net_charge(cell, corner, low, nets)) / step


def boosted_vgs(cell, corner, vin):
    """VGS of the switch once the charge of the hold state has shared onto the gate."""
    nets = cell.boosted
    vdd = corner.vdd
    before = net_charge(cell, corner, cell.state(0, vin, vdd, 0.0), nets)

    def balance(vgs):
        return net_charge(cell, corner, cell.state(1, vin, vdd, vin + vgs), nets) - before

    try:
        return brentq(balance, 0.05, vdd + 1.0, xtol=1e-7)
    except ValueError:
        raise SizingError(f"no boosted VGS balances the charge at {corner.name}, vin {vin:g} V") from None


def sharing_loss(corner, vgs):
    """Fraction of the supply that the boosted VGS loses to charge sharing."""
    return 1 - vgs / corner.vdd


# ------------------------------------------------------------------------------
# Turn-off instant and recharge
# ------------------------------------------------------------------------------

def turn_off_delay(cell, corner, vin, vgs, edge=0.2e-9):
    """Time from the start of the hold edge until the falling gate crosses vin plus the threshold.

    The top plate falls with the gate while the top-plate switch conducts, that
    is while the gate is above both vdd less the pull-up threshold and vin plus
    the top-plate switch threshold. Over the fraction of a nanosecond of the fall
    Cb holds its charge, so the bottom plate and the nets tied to it move with
    the top plate, and the input switch of the bottom plate is too slow to hold it.
    """
    vdd = corner.vdd
    switch, cascode, discharge = (cell.transistors[cell.roles[role]] for role in ("switch", "cascode", "discharge"))
    top_switch, pull_up = (cell.transistors[cell.roles[role]] for role in ("top_switch", "pull_up"))
    track = cell.state(1, vin, vdd, vin + vgs)
    alone = incremental_capacitance(cell, corner, track, {"gate"})
    attached = incremental_capacitance(cell, corner, track, cell.boosted | cell.floating)
    node = incremental_capacitance(cell, corner, track, {cascode.source})
    detach = max(vdd - corner.vth("pmos", pull_up.finger), vin + corner.vth("pmos", top_switch.finger))
    target = vin + corner.vth("nmos", switch.finger)
    cascode_gate = track[cascode.gate]

    def slope(time, state):
        gate, casc = state
        upper = cascode.width * corner.current("nmos", cascode_gate - casc, gate - casc)
        lower = discharge.width * corner.current("nmos", vdd * min(1.0, time / edge), casc)
        load = attached if gate > detach else alone
        return [-upper / load, (upper - lower) / node]

    def crossed(time, state):
        return state[0] - target
    crossed.terminal, crossed.direction = True, -1

    result = solve_ivp(slope, (0.0, 50e-9), [vin + vgs, track[cascode.source]], events=crossed,
                       max_step=10e-12, rtol=1e-6, atol=1e-7)
    if not result.t_events[0].size:
        raise SizingError(f"the gate does not fall below vin plus the threshold within 50 ns "
                          f"at {corner.name}, vin {vin:g} V")
    return float(result.t_events[0][0])


def chain_current(widths, corner, vdd, top):
    """Current of PMOS in series from vdd down to top, each with its gate at 0 V."""
    def drop(width, source, current):
        # the drain level at which one device carries the current, or None
        if width * corner.current("pmos", source, source - top) < current:
            return None
        if width * corner.current("pmos", source, 0.0) >= current:
            return source
        return brentq(lambda drain: width * corner.current("pmos", source, source - drain) - current,
                      top, source, xtol=1e-9)

    def surplus(current):
        level = vdd
        for width in widths:
            level = drop(width, level, current)
            if level is None:
                return top - vdd
        return level - top

    ceiling = min(width * corner.current("pmos", vdd, vdd - top) for width in widths)
    if ceiling <= 0:
        return 0.0
    return brentq(surplus, 0.0, ceiling, xtol=ceiling * 1e-9)


def recharge_time(cell, corner, error):
    """Time for the precharge path to charge an empty Cb to within error of vdd."""
    vdd = corner.vdd
    widths = [cell.transistors[name].width for name in cell.roles["precharge"]]
    hold = cell.state(0, 0.0, vdd, 0.0)
    hold["top"] = 0.0
    load = incremental_capacitance(cell, corner, hold, {"top"})

    def path_current(top):
        return chain_current(widths, corner, vdd, top)

    def reached(time, state):
        return state[0] - (vdd - error)
    reached.terminal, reached.direction = True, 1

    result = solve_ivp(lambda time, state: [path_current(min(state[0], vdd - 1e-9)) / load],
                       (0.0, 10e-6), [0.0], events=reached, max_step=0.2e-9, rtol=1e-6, atol=1e-8)
    if not result.t_events[0].size:
        raise SizingError(f"Cb does not recharge within 10 us at {corner.name}")
    return float(result.t_events[0][0])


# ------------------------------------------------------------------------------
# Charge at turn-off and linearity
# ------------------------------------------------------------------------------

def held_error(cell, corner, vin, vgs, sampling_cap):
    """Step of the held output from the charge released as M1 turns off, split by cause."""
    switch = cell.switch
    finger = switch.finger
    threshold = corner.vth("nmos", finger)
    channel = formulas.evaluate("injection_step", alpha=CHANNEL_SHARE, W=switch.width, L=switch.length,
                                C_ox=corner.cgate("nmos", True, finger), V_GS=vgs, V_T=threshold,
                                C_s=sampling_cap)
    overlap = corner.coverlap("nmos", False, finger) * switch.width * (vin + threshold)
    well = corner.junction_charge("nmos", "drain", finger, vin) * switch.width
    return {"channel": -channel, "overlap": -overlap / sampling_cap, "well": -well / sampling_cap}


def harmonic_level(record, amplitude):
    """Largest of harmonics 2 to HARMONICS of a one-period record, in dB against amplitude."""
    spectrum = np.abs(np.fft.rfft(record)) * 2 / len(record)
    largest = max(spectrum[2:HARMONICS + 1].max(), 1e-30 * amplitude)
    return 20 * math.log10(largest / amplitude)


def linearity(spec, inputs, ron, delay, error):
    """Harmonic level of each mechanism and the SFDR of their sum."""
    centre = (spec.input_low + spec.input_high) / 2
    amplitude = (spec.input_high - spec.input_low) / 2
    omega = 2 * math.pi * spec.input_frequency
    phase = 2 * math.pi * np.arange(RECORD_POINTS) / RECORD_POINTS
    level = centre + amplitude * np.sin(phase)
    rate = amplitude * omega * np.cos(phase)
    terms = {
        "ron_dbc":     -spec.sampling_cap * np.interp(level, inputs, ron) * rate,
        "instant_dbc": rate * np.interp(level, inputs, delay),
        "charge_dbc":  np.interp(level, inputs, error),
    }
    figures = {name: round(harmonic_level(record, amplitude), 2) for name, record in terms.items()}
    figures["sfdr_db"] = round(-harmonic_level(sum(terms.values()), amplitude), 2)
    return figures


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def budget(spec):
    values = dict(N=spec.resolution, V_fs=spec.input_high - spec.input_low, C_s=spec.sampling_cap,
                  t_track=spec.track_window, t_pre=spec.pretrack, t_edge=spec.edges)
    return {
        "lsb_v":          formulas.evaluate("lsb", **values),
        "settle_error_v": formulas.evaluate("settle_error", **values),
        "time_constants": formulas.evaluate("time_constants", **values),
        "usable_track_s": formulas.evaluate("usable_track", **values),
        "tau_max_s":      formulas.evaluate("tau_max", **values),
        "ron_bound_ohm":  formulas.evaluate("ron_bound", **values),
    }


# rounding of record figures
def decimals(places):
    return lambda value: round(value, places)


def digits(count):
    return lambda value: float(f"{value:.{count}g}")


def worst_of(ron, levels):
    """Largest on-resistance over corners and levels, with its corner and level."""
    worst = (0.0, None, None)
    for name, values in ron.items():
        index = int(np.argmax(values))
        if values[index] > worst[0]:
            worst = (float(values[index]), name, float(levels[index]))
    return worst


@dataclass
class Design:
    cell:      Cell
    corners:   dict
    worst_ron: tuple

    @property
    def worst_sfdr(self):
        return min(figures["sfdr"]["sfdr_db"] for figures in self.corners.values())


class Sizer:
    def __init__(self, spec, table, cell):
        spec.check()
        self.spec = spec
        self.table = table
        names = spec.corners or list(table.corners)
        self.corners = [table.corner(name, spec.supply) for name in names]
        for corner in self.corners:
            if spec.input_high > corner.vdd:
                raise SizingError(f"input range reaches {spec.input_high:g} V, above the "
                                  f"{corner.vdd:g} V supply")
        self.cell = cell
        self.budget = budget(spec)

        # The low end, middle and high end of the range are points of the input
        # grid, so the figures recorded at them need no interpolation.
        self.ends = np.array(spec.ends)
        self.inputs = np.union1d(np.linspace(spec.input_low, spec.input_high, INPUT_POINTS), self.ends)
        self.end_index = np.searchsorted(self.inputs, self.ends)

    def at_ends(self, values, shown):
        """A figure on the input grid at the three levels, each as shown gives it."""
        return [shown(float(values[index])) for index in self.end_index]

    # on-resistance

    def ron_at_ends(self, cell, corner):
        vgs = np.array([boosted_vgs(cell, corner, vin) for vin in self.ends])
        return corner.ron_width("nmos", cell.switch.finger, vgs, self.ends) / cell.switch.width

    def worst_ron(self, cell):
        return worst_of({corner.name: self.ron_at_ends(cell, corner) for corner in self.corners}, self.ends)

    def fingers(self, width):
        """Even finger count with no finger wider than the table's widest."""
        return 2 * max(1, math.ceil(width / (2 * self.table.grid["finger_um"][-1])))

    def layout(self, width):
        """Even finger count and a finger width on the grid, at least the given width."""
        fingers = self.fingers(width)
        finger = max(MIN_FINGER, math.ceil(round(width / fingers / FINGER_GRID, 6)) * FINGER_GRID)
        return round(finger * fingers, 4), fingers

    def width_for(self, fraction, side):
        """Width of M1 that puts the worst on-resistance at a fraction of the bound."""
        target = fraction * self.budget["ron_bound_ohm"]

        def excess(width):
            try:
                return self.worst_ron(self.cell.sized(width, self.fingers(width), side))[0] - target
            except SizingError:
                return target

        if excess(SMALLEST_WIDTH) <= 0:
            return SMALLEST_WIDTH
        low, high = SMALLEST_WIDTH, SMALLEST_WIDTH * 1.5
        while excess(high) > 0:
            low, high = high, high * 1.5
            if high > 200.0:
                raise SizingError(f"no width of M1 up to 200 um reaches {target:.0f} ohm with a "
                                  f"{side:g} um Cb")
        return brentq(excess, low, high, xtol=1e-4)

    # one design

    def corner_figures(self, cell, corner):
        """Record figures of a sized cell at one corner, and its unrounded Ron at the three levels."""
        spec, switch = self.spec, cell.switch
        vgs = np.array([boosted_vgs(cell, corner, vin) for vin in self.inputs])
        ron = corner.ron_width("nmos", switch.finger, vgs, self.inputs) / switch.width
        rail = corner.ron_width("nmos", switch.finger, vgs, self.inputs, "bulk_rail") / switch.width
        delay = np.array([turn_off_delay(cell, corner, vin, value, spec.hold_edge)
                          for vin, value in zip(self.inputs, vgs)])
        steps = [held_error(cell, corner, vin, value, spec.sampling_cap)
                 for vin, value in zip(self.inputs, vgs)]
        parts = {name: np.array([step[name] for step in steps]) for name in steps[0]}
        error = sum(parts.values())

        figures = linearity(spec, self.inputs, ron, delay, error)
        figures["ron_bulk_rail_dbc"] = linearity(spec, self.inputs, rail, 0 * delay, 0 * error)["ron_dbc"]
        boot = corner.mim(cell.bootstrap.width, cell.bootstrap.length)
        vgs_middle = vgs[self.end_index[1]]
        channel, junction = corner.leakage("nmos", spec.input_high - spec.input_low)
        leakage = switch.width * (channel + junction)
        record = {
            "m1_leakage_a":        float(f"{leakage:.4g}"),
            "m1_droop_1us_v":      float(f"{leakage * 1e-6 / spec.sampling_cap:.4g}"),
            "vgs_v":               self.at_ends(vgs, decimals(5)),
            "loss":                round(float(sharing_loss(corner, vgs_middle)), 5),
            "parasitic_f":         float(f"{boot * (corner.vdd - vgs_middle) / vgs_middle:.5g}"),
            "ron_ohm":             self.at_ends(ron, decimals(2)),
            "ron_bulk_rail_ohm":   self.at_ends(rail, decimals(2)),
            "turn_off_s":          self.at_ends(delay, digits(5)),
            "turn_off_spread_s":   float(f"{delay.max() - delay.min():.5g}"),
            "held_error_v":        self.at_ends(error, digits(5)),
            "held_error_spread_v": float(f"{error.max() - error.min():.5g}"),
            "held_error_parts_v":  {name: self.at_ends(values, digits(5)) for name, values in parts.items()},
            "sfdr":                figures,
        }
        return record, ron[self.end_index]

    def design(self, side, width=None, fingers=None):
        if width is None:
            width, fingers = self.layout(self.width_for(self.spec.ron_fraction, side))
        cell = self.cell.sized(width, fingers, side)
        corners, ron = {}, {}
        for corner in self.corners:
            corners[corner.name], ron[corner.name] = self.corner_figures(cell, corner)
        return Design(cell, corners, worst_of(ron, self.ends))

    def acceptable(self, corners):
        return (all(figures["loss"] <= self.spec.max_loss for figures in corners.values()) and
                all(figures["sfdr"]["sfdr_db"] >= self.spec.sfdr_target for figures in corners.values()))

    def smallest_side(self, sides):
        """Smallest side of Cb whose charge-sharing loss stays within the limit with the hand M1."""
        middle = self.ends[1]
        for side in sides:
            cell = self.cell.sized(self.cell.switch.width, self.cell.switch.fingers, float(side))
            try:
                if all(sharing_loss(corner, boosted_vgs(cell, corner, middle)) <= self.spec.max_loss
                       for corner in self.corners):
                    return side
            except SizingError:
                continue
        raise SizingError(f"no Cb up to {sides[-1]} um square keeps the charge-sharing loss within "
                          f"{self.spec.max_loss:g}")

    def size(self, sides=range(4, 101, 2)):
        """Smallest square Cb that meets the loss and SFDR targets, with M1 sized for it."""
        best = None
        start = self.smallest_side(list(sides))
        for side in (side for side in sides if side >= start):
            try:
                design = self.design(float(side))
            except SizingError:
                continue
            if best is None or design.worst_sfdr > best.worst_sfdr:
                best = design
            if self.acceptable(design.corners):
                return design, True
        if best is None:
            raise SizingError("no size of Cb and M1 gives a design")
        return best, False

    # range of widths

    def width_range(self, cell, corners):
        side = cell.bootstrap.width
        spread = max(figures["held_error_spread_v"] for figures in corners.values())
        ceiling = cell.switch.width * self.budget["settle_error_v"] / spread
        low, high = RON_WINDOW
        return {
            "settling_um":          round(self.width_for(1.0, side), 4),
            "window_um":            [round(self.width_for(high, side), 4),
                                     round(self.width_for(low, side), 4)],
            "injection_ceiling_um": round(ceiling, 4),
        }


def wiring_pairs(path, gate_wiring=0.0):
    """Wiring capacitance by net pair: the extracted table, if given, and the gate route to vss."""
    pairs = {}
    if path is not None:
        try:
            pairs = read_wiring(path)
        except WiringError as error:
            raise SizingError(str(error)) from None
    if not isinstance(gate_wiring, (int, float)) or not math.isfinite(gate_wiring) or gate_wiring < 0:
        raise SizingError(f"gate wiring must be 0 F or more, not {gate_wiring!r}")
    if gate_wiring:
        pairs[("gate", "vss")] = pairs.get(("gate", "vss"), 0.0) + gate_wiring
    return pairs


def sampling_capacitor(capacitance, corner):
    """Side in um of the smallest square cap_cmim on the grid with at least the capacitance."""
    if capacitance > CMIM_LARGEST:
        raise SizingError(f"sampling capacitance {capacitance * 1e12:g} pF is above the "
                          f"{CMIM_LARGEST * 1e12:g} pF of one cap_cmim")
    exact = brentq(lambda side: corner.mim(side, side) - capacitance, 0.0, 1000.0, xtol=1e-9)
    side = round(math.ceil(round(exact / CMIM_GRID, 6)) * CMIM_GRID, 4)
    if side < CMIM_SMALLEST:
        raise SizingError(f"sampling capacitance {capacitance * 1e15:g} fF needs a cap_cmim side of "
                          f"{side:g} um, below the smallest of {CMIM_SMALLEST:g} um")
    if corner.mim(side, side) > CMIM_LARGEST:
        raise SizingError(f"sampling capacitance {capacitance * 1e12:g} pF needs a {side:g} um cap_cmim of "
                          f"{corner.mim(side, side) * 1e12:.4g} pF, above the {CMIM_LARGEST * 1e12:g} pF "
                          f"of one cap_cmim")
    return side


def size(spec, devices=DESIGN / "devices.json", cell=DESIGN / "cell.toml", wiring=None, gate_wiring=0.0,
         hand=None):
    """The sizing record of one design point as a dict.

    wiring is an extracted wiring table, and gate_wiring a capacitance from the
    gate to vss added to it, such as a per-um estimate of the route before layout.
    hand maps each of HAND_CELLS to its hand table, by default design/CELL.toml.
    """
    hand = {name: DESIGN / f"{name}.toml" for name in HAND_CELLS} | dict(hand or {})
    copied = {name: hand_sizes(hand[name], name) for name in HAND_CELLS}
    table = DeviceTable(devices)
    sizer = Sizer(spec, table, Cell.read(cell, wiring_pairs(wiring, gate_wiring)))
    typical = table.corner(SAMPLING_CORNER, spec.supply)
    side = sampling_capacitor(spec.sampling_cap, typical)
    design, met = sizer.size()
    sized, corners = design.cell, design.corners
    switch, boot = sized.switch, sized.bootstrap
    worst_ron, worst_corner, worst_input = design.worst_ron
    fraction = round(worst_ron / sizer.budget["ron_bound_ohm"], 4)
    widths = sizer.width_range(sized, corners)
    widths["conflict"] = widths["injection_ceiling_um"] < switch.width

    lsb = sizer.budget["lsb_v"]
    recharge = {corner.name: recharge_time(sized, corner, lsb) for corner in sizer.corners}
    slow = max(recharge, key=recharge.get)
    sfdr_corner = min(corners, key=lambda name: corners[name]["sfdr"]["sfdr_db"])
    temperature = max(corner.temp for corner in sizer.corners) + 273.15

    return {
        "generated": "by brosize size; do not edit, run it again",
        "specification": dict(spec.record(), corners=[corner.name for corner in sizer.corners],
                              channel_share=CHANNEL_SHARE),
        "budget": {key: float(f"{value:.6g}") for key, value in sizer.budget.items()},
        "switch": {
            "device": switch.name, "w_um": switch.width, "l_um": switch.length, "fingers": switch.fingers,
            "ron_worst_ohm": round(worst_ron, 2), "ron_worst_corner": worst_corner,
            "ron_worst_input_v": worst_input, "ron_fraction": fraction,
            "ron_in_window": RON_WINDOW[0] <= fraction <= RON_WINDOW[1],
            "gate_cap_f": float(f"{gate_capacitance(sized, sizer.corners[0]):.5g}"),
            "w_range": widths,
        },
        "bootstrap": {
            "device": boot.name, "w_um": boot.width, "l_um": boot.length,
            "c_f": float(f"{sizer.corners[0].mim(boot.width, boot.length):.5g}"),
            "worst_loss": max(figures["loss"] for figures in corners.values()),
            "wiring": "extracted" if wiring is not None else "none",
            "gate_wiring_f": gate_wiring,
        },
        "sampling_cap": {
            "device": "Cs", "w_um": side, "l_um": side,
            "c_f": float(f"{typical.mim(side, side):.5g}"), "corner": typical.name,
        },
        "jitter": {"rms_s": spec.jitter,
                   "snr_db": round(formulas.evaluate("jitter_snr", f_in=spec.input_frequency,
                                                     sigma_t=spec.jitter), 2)},
        "ktc_noise_v": float(f"{math.sqrt(BOLTZMANN * temperature / spec.sampling_cap):.4g}"),
        "recharge": {"corner": slow, "time_s": float(f"{recharge[slow]:.5g}"),
                     "hold_s": float(f"{1 / spec.sample_rate - spec.track_window:.6g}"),
                     "error_v": float(f"{lsb:.6g}"),
                     "by_corner_s": {name: float(f"{value:.5g}") for name, value in recharge.items()}},
        "sfdr": dict(corners[sfdr_corner]["sfdr"], corner=sfdr_corner, target_db=spec.sfdr_target,
                     met=met),
        "corners": corners,
        "cells": {
            sized.name: device_sizes(sized.transistors, sized.capacitors, sized.isolboxes),
            **copied,
            "sampler": {"Cs": {"w_um": side, "l_um": side}},
        },
    }


def gate_capacitance(cell, corner):
    """Gate capacitance of M1 when on, intrinsic and both overlaps."""
    switch = cell.switch
    return switch.width * (corner.cgate("nmos", True, switch.finger) * switch.length +
                           2 * corner.coverlap("nmos", True, switch.finger))


def device_sizes(transistors, capacitors, isolboxes):
    sizes = {name: {"w_um": device.width, "l_um": device.length, "fingers": device.fingers}
             for name, device in transistors.items()}
    for devices in (capacitors, isolboxes):
        sizes.update({name: {"w_um": device.width, "l_um": device.length} for name, device in devices.items()})
    return sizes
