# ------------------------------------------------------------------------------
# compare.py    sizing engine against ngspice of the sized cell
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path
import argparse
import json
import math
import sys

import numpy as np

from brosize import engine
from brosize.devices import DEVICES
from brosize.ngspice import SimulationError, add_run_arguments, corner_lines, pool, read_table, run_deck

BENCHES     = engine.ROOT / "benches"
RON_BENCH   = "compare_ron.sp"
BOOST_BENCH = "compare_boost.sp"
PORTS       = ("vin", "vout", "pre", "trk", "hld", "hldd", "pd", "vdd", "vss")
LEVELS      = ("low", "mid", "high")

# Corner lines of the deck templates, swapped for each run
TEMPLATE_LINES = corner_lines({"process": "tt", "cap": "typ", "temp": 27.0})

# ss_hot has the highest on-resistance, ff_hot the largest loss
DEFAULT_CORNERS = ("tt", "ss_hot", "ff_hot")

# Bench timing beside the specification's, as in benches/boost.sp
GAP        = 2e-9
DELAY      = 0.5e-9
OVERLAP    = 5e-9
STEP       = 1e-9
READ_EARLY = 5e-9
TAIL       = 20e-9

RON_RATIO  = (0.75, 1.25)
LOSS_RATIO = (0.75, 1.25)
LOSS_SHARE = 0.25
TIME_RATIO = (0.5, 2.0)

# Phases count as low below this fraction of vdd and as high above one less it
PHASE_MARGIN = 0.01

RON_COLUMNS  = ["v-sweep", "ron_low", "ron_mid", "ron_high"]
WAVE_COLUMNS = ["time", "v(vin)", "v(x1.gate)", "v(x1.top)", "v(x1.bot)", "v(hld)", "v(trk)"]


# A failed or unreadable run is the same error as a bad sizing file here
CompareError = SimulationError


# ------------------------------------------------------------------------------
# Figures and limits
# ------------------------------------------------------------------------------

@dataclass
class Ratio:
    low:  float
    high: float

    def judge(self, expected, measured):
        if expected == 0 or not math.isfinite(expected) or not math.isfinite(measured):
            return f"no ratio of {measured:g} to {expected:g}", False
        ratio = measured / expected
        return f"ratio {ratio:.3f} ({(ratio - 1) * 100:+.1f} %)", self.low <= ratio <= self.high

    def text(self):
        return f"ratio {self.low:g} to {self.high:g}"


@dataclass
class Within:
    """Absolute limit on a voltage, shown in mV."""
    limit: float

    def judge(self, expected, measured):
        numbers = (expected, measured, self.limit)
        if not all(math.isfinite(number) for number in numbers) or not expected:
            return f"no error of {measured:g} from {expected:g}", False
        error = measured - expected
        return f"{error * 1e3:+.1f} mV ({error / expected * 100:+.2f} %)", abs(error) <= self.limit

    def text(self):
        return f"within {self.limit * 1e3:.1f} mV"


UNITS = {"ohm": (1.0, "ohm", 2), "V": (1.0, "V", 5), "": (1.0, "", 5), "ps": (1e-12, "ps", 1),
         "ns": (1e-9, "ns", 2)}


@dataclass
class Figure:
    name:    str
    level:   float
    corner:  str
    design:  str
    unit:    str
    engine:  float
    ngspice: float = None
    limit:   object = None
    missing: str = ""

    def verdict(self):
        """Agreement text and PASS, FAIL or INFO."""
        if self.missing:
            return f"missing: {self.missing}", "FAIL"
        if self.ngspice is None or not math.isfinite(self.ngspice):
            return "no ngspice value", "FAIL"
        if self.limit is None:
            return "information", "INFO"
        text, good = self.limit.judge(self.engine, self.ngspice)
        return text, "PASS" if good else "FAIL"

    def value(self, number):
        if number is None:
            return "-"
        scale, name, digits = UNITS[self.unit]
        return f"{number / scale:.{digits}f} {name}".rstrip()

    def line(self):
        agreement, result = self.verdict()
        level = f"{self.level:.2f} V" if self.level is not None else "-"
        limit = self.limit.text() if self.limit is not None else "-"
        return (f"{self.name:<16} {level:>7}  {self.corner:<8} {self.design:<8} {self.value(self.engine):>14} "
                f"{self.value(self.ngspice):>14}  {agreement:<24} {limit:<20} {result}")


HEADER = (f"{'figure':<16} {'input':>7}  {'corner':<8} {'design':<8} {'engine':>14} {'ngspice':>14}  "
          f"{'agreement':<24} {'limit':<20} result")


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_sizing(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"sizing file {path} is missing")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CompareError(f"sizing file {path} is garbled: {error}") from None
    if not isinstance(record, dict) or not isinstance(record.get("corners"), dict):
        raise CompareError(f"sizing file {path} holds no corners")
    return record


def specification(record):
    """The Specification that a sizing record was made from."""
    try:
        return engine.Specification.from_record(record["specification"])
    except (KeyError, TypeError, ValueError) as error:
        raise CompareError(f"sizing record lacks a specification field: {error!r}") from None


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def sample(time, wave, instant):
    if not time[0] <= instant <= time[-1]:
        raise CompareError(f"{instant * 1e9:.3f} ns is outside the run of {time[0] * 1e9:.3f} to "
                           f"{time[-1] * 1e9:.3f} ns")
    return float(np.interp(instant, time, wave))


def crossing(time, wave, level, start, stop, rising=False):
    """First time from start to stop at which wave passes level, linear between points."""
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if inside.size < 2:
        raise CompareError(f"fewer than two points from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    excess = wave[inside] - level
    if rising:
        excess = -excess
    if excess[0] <= 0:
        raise CompareError(f"already past {level:.6g} V at {start * 1e9:.3f} ns")
    past = np.flatnonzero(excess <= 0)
    if not past.size:
        raise CompareError(f"never passes {level:.6g} V from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    before, after = inside[past[0] - 1], inside[past[0]]
    share = excess[past[0] - 1] / (excess[past[0] - 1] - excess[past[0]])
    return float(time[before] + share * (time[after] - time[before]))


@dataclass
class Schedule:
    period:   float
    track:    float
    pretrack: float
    edge:     float

    @property
    def first(self):
        return self.period - self.track

    def opens(self, window):
        return self.first + window * self.period

    def boost(self, window):
        return self.opens(window) + self.pretrack

    def reading(self, window):
        return self.opens(window) + self.track - READ_EARLY

    def hold(self, window):
        return self.opens(window) + self.track + self.edge + GAP

    @property
    def stop(self):
        return self.hold(len(LEVELS) - 1) + TAIL


def check_phases(table, schedule, vdd):
    """The phases of a run at the instants the readings assume."""
    time = table["time"]
    low, high = PHASE_MARGIN * vdd, (1 - PHASE_MARGIN) * vdd
    for window in range(len(LEVELS)):
        expected = [("v(trk)", schedule.boost(window), False), ("v(trk)", schedule.reading(window), True),
                    ("v(hld)", schedule.reading(window), False), ("v(hld)", schedule.hold(window), False),
                    ("v(hld)", schedule.hold(window) + schedule.edge, True)]
        for name, instant, on in expected:
            value = sample(time, table[name], instant)
            if (value < high) if on else (value > low):
                raise CompareError(f"{name} is {value:.3f} V at {instant * 1e9:.3f} ns, not "
                                   f"{'high' if on else 'low'} as the schedule has it")


def boost_figures(table, schedule, threshold, vdd, error):
    """VGS, voltage across Cb, loss and turn-off of each window, and the recharge of the first hold."""
    check_phases(table, schedule, vdd)
    time, vin, gate = table["time"], table["v(vin)"], table["v(x1.gate)"]
    top, bottom = table["v(x1.top)"], table["v(x1.bot)"]
    vgs = gate - vin
    figures = {"vgs": [], "cb": [], "loss": [], "turn_off": []}
    for window in range(len(LEVELS)):
        value = sample(time, vgs, schedule.reading(window))
        across = sample(time, top - bottom, schedule.boost(window))
        if across <= 0:
            raise CompareError(f"Cb holds {across:.3f} V at the end of hold {window}")
        figures["vgs"].append(value)
        figures["cb"].append(across)
        figures["loss"].append(1 - value / across)
        start = schedule.hold(window)
        end = schedule.opens(window + 1) if window + 1 < len(LEVELS) else schedule.stop
        figures["turn_off"].append(crossing(time, vgs, threshold, start, end) - start)
    figures["recharge"] = crossing(time, top, vdd - error, 0.0, schedule.boost(0), rising=True)
    return figures


# ------------------------------------------------------------------------------
# Netlists and decks
# ------------------------------------------------------------------------------

def cell_netlist(cell, sizes):
    """bootstrap_switch of the cell template with the sizes of a sizing record, isolboxes left out."""
    names = set(cell.transistors) | set(cell.capacitors) | set(cell.isolboxes)
    if names != set(sizes):
        raise CompareError(f"the sizing record's devices differ from the cell template's: "
                           f"{', '.join(sorted(names ^ set(sizes)))}")
    lines = [f".subckt {cell.name} {' '.join(PORTS)}"]
    try:
        for device in cell.transistors.values():
            size = sizes[device.name]
            lines.append(f"X{device.name:<5} {device.drain:<5} {device.gate:<5} {device.source:<5} "
                         f"{device.bulk:<5} {DEVICES[device.kind]['model']} w={float(size['w_um']):g}u "
                         f"l={float(size['l_um']):g}u ng={int(size['fingers'])}")
        for device in cell.capacitors.values():
            size = sizes[device.name]
            lines.append(f"X{device.name:<5} {device.top:<5} {device.bottom:<5} cap_cmim "
                         f"w={float(size['w_um']):g}u l={float(size['l_um']):g}u")
    except (KeyError, TypeError, ValueError) as error:
        raise CompareError(f"the sizing record's device sizes are garbled: {error!r}") from None
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def wiring_netlist(pairs, nets):
    """Wiring capacitors between the cell's nets, reached from the top of the bench."""
    lines = ["* wiring capacitance of the sizing run"]
    for index, ((first, second), value) in enumerate(sorted(pairs.items())):
        unknown = [net for net in (first, second) if net not in nets]
        if unknown:
            raise CompareError(f"wiring net {unknown[0]} is not in the cell")
        nodes = [net if net in PORTS else f"x1.{net}" for net in (first, second)]
        lines.append(f"Cw{index:<4} {nodes[0]:<8} {nodes[1]:<8} {value * 1e15:.4f}f")
    return "\n".join(lines) + "\n"


def parameters(values):
    width = max(len(name) for name in values)
    return "".join(f".param {name:<{width}} = {value}\n" for name, value in values.items())


def corner_deck(template, corner):
    """Deck text with the three corner lines of the template swapped."""
    lines = template.splitlines()
    swaps = dict(zip(TEMPLATE_LINES, corner_lines(corner)))
    for line in TEMPLATE_LINES:
        if lines.count(line) != 1:
            raise CompareError(f"deck template has {lines.count(line)} lines '{line}' where one was expected")
    return "\n".join(swaps.get(line, line) for line in lines) + "\n"


def bench(name, corner):
    """A deck template of benches/ with the lines of a corner."""
    template = BENCHES / name
    if not template.is_file():
        raise CompareError(f"deck template {template} is missing")
    return corner_deck(template.read_text(), corner)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

@dataclass
class Design:
    """One sizing record and the wiring capacitors its bench carries."""
    name:   str
    record: dict
    pairs:  dict


@dataclass
class Setup:
    spec:     object
    table:    object
    cell:     object
    run_dir:  Path
    pdk_root: Path


def engine_figures(record, name):
    try:
        figures = record["corners"][name]
        result = {"vgs": [float(value) for value in figures["vgs_v"]], "loss": float(figures["loss"]),
                  "ron": [float(value) for value in figures["ron_ohm"]],
                  "turn_off": [float(value) for value in figures["turn_off_s"]],
                  "recharge": float(record["recharge"]["by_corner_s"][name]),
                  "error": float(record["recharge"]["error_v"])}
    except (KeyError, TypeError, ValueError) as error:
        raise CompareError(f"sizing record has no figure {error!r} at {name}") from None
    if not all(len(result[key]) == len(LEVELS) for key in ("vgs", "ron", "turn_off")):
        raise CompareError(f"sizing record has not three input levels at {name}")
    return result


def switch_size(record):
    try:
        switch = record["switch"]
        return float(switch["w_um"]), float(switch["l_um"]), int(switch["fingers"])
    except (KeyError, TypeError, ValueError) as error:
        raise CompareError(f"sizing record has no size of the switch: {error!r}") from None


@dataclass
class Case:
    """One design at one corner, with what the engine expects of it."""
    design:   Design
    corner:   str
    expected: dict
    inputs:   tuple
    switch:   tuple

    @classmethod
    def of(cls, setup, design, corner):
        return cls(design, corner, engine_figures(design.record, corner), setup.spec.ends,
                   switch_size(design.record))

    def folder(self, setup, kind):
        return setup.run_dir / f"{self.design.name}-{self.corner}-{kind}"


# Each job gives a run, which returns the ngspice values, and the figures that
# the values fill in order.

def ron_job(setup, case):
    width, length, fingers = case.switch
    values = {"w_switch": f"{width:g}u", "l_switch": f"{length:g}u", "fingers": fingers}
    values.update({f"vin_{level}": f"{vin:.6g}" for level, vin in zip(LEVELS, case.inputs)})
    values.update({f"vgs_{level}": f"{vgs:.6g}" for level, vgs in zip(LEVELS, case.expected["vgs"])})
    folder = case.folder(setup, "ron")

    def run():
        run_deck(folder, RON_BENCH, bench(RON_BENCH, setup.table.corners[case.corner]), setup.pdk_root,
                 {"case.sp": parameters(values)})
        table = read_table(folder / "ron.txt", RON_COLUMNS, rows=1)
        return [float(table[f"ron_{level}"][0]) for level in LEVELS]

    figures = [Figure("ron", vin, case.corner, case.design.name, "ohm", value, limit=Ratio(*RON_RATIO))
               for vin, value in zip(case.inputs, case.expected["ron"])]
    return run, figures


def boost_job(setup, case):
    spec, expected, inputs, name, design = setup.spec, case.expected, case.inputs, case.corner, case.design
    corner = setup.table.corner(name, spec.supply)
    vdd = corner.vdd
    width, _, fingers = case.switch
    threshold = corner.vth("nmos", width / fingers)
    schedule = Schedule(1 / spec.sample_rate, spec.track_window, spec.pretrack, spec.hold_edge)
    values = parameters({
        "vdd": f"{vdd:g}", "period": f"{schedule.period:.6g}", "track": f"{schedule.track:.6g}",
        "tpre": f"{schedule.pretrack:.6g}", "edge": f"{schedule.edge:.6g}", "first": f"{schedule.first:.6g}",
        "gap": f"{GAP:g}", "delay": f"{DELAY:g}", "tover": f"{OVERLAP:g}", "vstep": f"{STEP:g}",
        "vlow": f"{inputs[0]:.6g}", "vmid": f"{inputs[1]:.6g}", "vhigh": f"{inputs[2]:.6g}",
        "cload": f"{spec.sampling_cap:.6g}", "stop": f"{schedule.stop:.6g}"})
    sizes = design.record.get("cells", {}).get(setup.cell.name, {})
    includes = {"case.sp": values, "cell.spice": cell_netlist(setup.cell, sizes),
                "wiring.sp": wiring_netlist(design.pairs, setup.cell.nets)}
    folder = case.folder(setup, "boost")

    def run():
        run_deck(folder, BOOST_BENCH, bench(BOOST_BENCH, setup.table.corners[name]), setup.pdk_root, includes)
        measured = boost_figures(read_table(folder / "waves.txt", WAVE_COLUMNS), schedule, threshold, vdd,
                                 expected["error"])
        turn_off = measured["turn_off"]
        return measured["vgs"] + [measured["loss"][1], turn_off[0], turn_off[-1], turn_off[-1] - turn_off[0],
                                  measured["recharge"]]

    share = [Within(LOSS_SHARE * (vdd - value)) for value in expected["vgs"]]
    low, high = expected["turn_off"][0], expected["turn_off"][-1]
    figures = [Figure("vgs", vin, name, design.name, "V", value, limit=limit)
               for vin, value, limit in zip(inputs, expected["vgs"], share)]
    figures += [Figure("loss", inputs[1], name, design.name, "", expected["loss"], limit=Ratio(*LOSS_RATIO)),
                Figure("turn_off", inputs[0], name, design.name, "ps", low, limit=Ratio(*TIME_RATIO)),
                Figure("turn_off", inputs[-1], name, design.name, "ps", high, limit=Ratio(*TIME_RATIO)),
                Figure("turn_off_spread", None, name, design.name, "ps", high - low),
                Figure("recharge", None, name, design.name, "ns", expected["recharge"],
                       limit=Ratio(*TIME_RATIO))]
    return run, figures


def designs(setup, sizing, wiring, devices, cell):
    """The sizing record with its wiring, and the engine's record without wiring."""
    try:
        extracted = sizing["bootstrap"]["wiring"] == "extracted"
        gate_wiring = float(sizing["bootstrap"].get("gate_wiring_f", 0.0))
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise CompareError(f"sizing record has no wiring entry: {error!r}") from None
    try:
        pairs = engine.wiring_pairs(wiring if extracted else None, gate_wiring)
    except engine.SizingError as error:
        raise CompareError(str(error)) from None
    yield Design("sizing", sizing, pairs)
    try:
        bare = engine.size(setup.spec, devices, cell, wiring=None)
    except engine.SizingError as error:
        raise CompareError(f"engine without wiring: {error}") from None
    yield Design("unwired", bare, {})


def compare(sizing_path, run_dir, corners=DEFAULT_CORNERS, jobs=None, pdk_root="/opt/pdk",
            devices=engine.DESIGN / "devices.json", cell=engine.DESIGN / "cell.toml",
            wiring=engine.DESIGN / "wiring.toml"):
    """Every figure of every corner of both designs, each with its ngspice value or the reason it lacks one."""
    sizing = read_sizing(sizing_path)
    spec = specification(sizing)
    try:
        table = engine.DeviceTable(devices)
        template = engine.Cell.read(cell)
    except engine.SizingError as error:
        raise CompareError(str(error)) from None
    unknown = [name for name in corners if name not in sizing["corners"] or name not in table.corners]
    if unknown:
        raise CompareError(f"corner {unknown[0]} is not in both the sizing record and the device table")
    setup = Setup(spec, table, template, Path(run_dir), Path(pdk_root))

    def attempt(run):
        try:
            return run(), None
        except CompareError as error:
            return None, str(error)

    # Jobs are queued while the unwired design is sized, so the runs of the
    # sizing record start at once.
    pending = []
    with pool(jobs) as workers:
        for design in designs(setup, sizing, wiring, devices, cell):
            for name in corners:
                case = Case.of(setup, design, name)
                for job in (ron_job, boost_job):
                    run, figures = job(setup, case)
                    pending.append((workers.submit(attempt, run), figures))
        results = []
        for future, figures in pending:
            values, reason = future.result()
            if reason:
                for figure in figures:
                    figure.missing = reason
            else:
                for figure, value in zip(figures, values, strict=True):
                    figure.ngspice = value
            results += figures
    return results


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def report(figures):
    """Print the figures and their tally; 1 where a figure fails or is missing."""
    print(HEADER)
    for figure in figures:
        print(figure.line())
    results = [figure.verdict()[1] for figure in figures]
    print(f"{results.count('PASS')} figures agree, {results.count('FAIL')} fail or are missing, "
          f"{results.count('INFO')} for information")
    return 1 if "FAIL" in results else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brosize.compare",
                                     description="Compare the figures of a sizing file with ngspice runs of "
                                                 "the sized device and cell.")
    parser.add_argument("--sizing", type=Path, default=engine.DESIGN / "sampler.json")
    parser.add_argument("--run-dir", type=Path, default=Path("build/compare"))
    parser.add_argument("--corners", nargs="+", default=list(DEFAULT_CORNERS), metavar="NAME")
    parser.add_argument("--devices", type=Path, default=engine.DESIGN / "devices.json")
    parser.add_argument("--cell", type=Path, default=engine.DESIGN / "cell.toml")
    parser.add_argument("--wiring", type=Path, default=engine.DESIGN / "wiring.toml",
                        help="wiring table of the sizing run, used where the sizing file says extracted")
    add_run_arguments(parser)
    arguments = parser.parse_args(argv)
    try:
        figures = compare(arguments.sizing, arguments.run_dir, arguments.corners, arguments.jobs,
                          arguments.pdk_root, arguments.devices, arguments.cell, arguments.wiring)
    except CompareError as error:
        print(f"compare: error: {error}", file=sys.stderr)
        return 2
    return report(figures)


if __name__ == "__main__":
    sys.exit(main())
