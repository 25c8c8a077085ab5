# ------------------------------------------------------------------------------
# terminal_pairs.py    terminal-pair voltage checker
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path
import argparse
import os
import re
import sys

import numpy as np
import pypdf

from brosize.ngspice import KIT
from brosize.waveforms import GROUND, WaveformError, read_wrdata

# ------------------------------------------------------------------------------
# Devices, pairs and kit files
# ------------------------------------------------------------------------------

HV_MODELS   = ("sg13_hv_nmos", "sg13_hv_pmos")
TERMINALS   = ("d", "g", "s", "b")
PAIRS       = (("gs", "g", "s"), ("gd", "g", "d"), ("gb", "g", "b"),
               ("ds", "d", "s"), ("db", "d", "b"), ("sb", "s", "b"))
SOA_KEYS    = {"gs": "vgs_max", "gd": "vgd_max", "gb": "vgb_max",
               "ds": "vds_max", "db": "vdb_max", "sb": "vsb_max"}
WINDOW      = 1e-9
PHASE_NAME  = re.compile(r"[a-z][a-z0-9_]*")
PLAIN_NS    = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)")

MODELS_DIR  = "libs.tech/ngspice/models"
MODEL_FILE  = "sg13g2_moshv_mod.lib"
SPEC_PDF    = "libs.doc/doc/SG13G2_os_process_spec.pdf"
SPEC_TITLES = {"sg13_hv_nmos": "HV-NMOS", "sg13_hv_pmos": "HV-PMOS"}


class InputError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Kit limits
# ------------------------------------------------------------------------------

@dataclass
class KitLimits:
    hv_maximum:  dict
    soa:         dict
    subcircuits: frozenset
    models_dir:  Path = None

    @classmethod
    def from_kit(cls, pdk_root):
        kit = Path(pdk_root) / KIT
        models = kit / MODELS_DIR
        if not models.is_dir():
            raise InputError(f"no kit model folder at {models}")
        return cls(hv_maximum=read_hv_maximum(kit / SPEC_PDF),
                   soa=read_soa_limits(models / MODEL_FILE),
                   subcircuits=kit_subcircuits(models),
                   models_dir=models)


def kit_subcircuits(models_dir):
    names = set()
    for library in sorted(Path(models_dir).glob("*.lib")):
        names.update(n.lower() for n in
                     re.findall(r"(?im)^\s*\.subckt\s+(\S+)", library.read_text(errors="replace")))
    return frozenset(names)


# Process specification

def pdf_text(path):
    path = Path(path)
    if not path.read_bytes().startswith(b"%PDF-"):
        raise InputError(f"{path}: not a PDF file")
    try:
        reader = pypdf.PdfReader(path)
        return "\n".join(page.extract_text() for page in reader.pages)
    except (pypdf.errors.PdfReadError, ValueError, KeyError) as error:
        raise InputError(f"{path}: unreadable PDF ({type(error).__name__}: {error})") from None


def read_hv_maximum(pdf_path):
    """Maximum VGS of the hv devices, from the kit's process specification."""
    text = re.sub(r"\s+", " ", pdf_text(pdf_path))
    limits = {}
    for model, title in SPEC_TITLES.items():
        pattern = re.escape(title) + r"\s*V\s*GS\s*≤\s*(\d+)[,.](\d+)\s*V\s*\(Maximum\)"
        values = {float(f"{whole}.{fraction}") for whole, fraction in re.findall(pattern, text)}
        if len(values) != 1:
            raise InputError(f"{pdf_path}: found {len(values)} values of the {title} maximum VGS")
        limits[model] = values.pop()
    return limits


# Model card

def model_cards(text):
    cards = {}
    lines = text.splitlines()
    for i, line in enumerate(lines):
        match = re.match(r"\s*\.model\s+(\S+)", line, re.I)
        if not match:
            continue
        body = [line]
        for following in lines[i + 1:]:
            if not following.lstrip().startswith("+"):
                break
            body.append(following.lstrip()[1:])
        pairs = re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", " ".join(body))
        cards[match.group(1).lower()] = {key.lower(): value for key, value in pairs}
    return cards


def read_soa_limits(model_file):
    """SOA block of each hv model card, following the model file's includes."""
    model_file = Path(model_file)
    if not model_file.is_file():
        raise InputError(f"no model file at {model_file}")
    texts, pending = {}, [model_file]
    while pending:
        path = pending.pop()
        if path in texts:
            continue
        texts[path] = path.read_text(errors="replace")
        for name in re.findall(r"(?im)^\s*\.include\s+['\"]?([^'\"\s]+)", texts[path]):
            included = path.parent / name
            if not included.is_file():
                raise InputError(f"{path}: included {name} not found")
            pending.append(included)
    cards = {}
    for text in texts.values():
        cards.update(model_cards(text))

    limits = {}
    main = texts[model_file]
    for model in HV_MODELS:
        block = re.search(r"(?ims)^\s*\.subckt\s+" + model + r"\b(.*?)^\s*\.ends", main)
        if not block:
            raise InputError(f"{model_file}: no subcircuit {model}")
        used = set(re.findall(r"(?im)^[ \t]*n\S*(?:[ \t]+\S+){4}[ \t]+(\S+)", block.group(1)))
        if not used:
            raise InputError(f"{model_file}: {model} instances no model card")
        limits[model] = {}
        for card in sorted(n.lower() for n in used):
            if card not in cards:
                raise InputError(f"{model_file}: model card {card} of {model} not found")
            for pair, key in SOA_KEYS.items():
                if key not in cards[card]:
                    raise InputError(f"model card {card} has no {key.upper()}")
                try:
                    value = float(cards[card][key])
                except ValueError:
                    raise InputError(f"model card {card}: {key.upper()} = "
                                     f"{cards[card][key]} is not a number") from None
                limits[model][pair] = min(value, limits[model].get(pair, value))
    return limits


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

@dataclass
class Device:
    name:   str
    model:  str
    nets:   dict
    source: str


@dataclass
class Subcircuit:
    name:       str
    ports:      list
    statements: list = field(default_factory=list)


def tokens(text, where):
    text = re.sub(r"\s*=\s*", "=", text)
    if text.count("{") != text.count("}") or text.count("'") % 2:
        raise InputError(f"{where}: unbalanced braces or quotes")
    return re.findall(r"(?:\{[^}]*\}|'[^']*'|[^\s{'])+", text)


def logical_lines(path, title):
    """Statements of one file as (where, text), continuation lines joined."""
    statements = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if number == 1 and title and not line.lstrip().startswith((".", "*")):
            continue
        line = re.sub(r"\s[;$].*$", "", line).rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise InputError(f"{path}:{number}: continuation with nothing to continue")
            where, text = statements[-1]
            statements[-1] = (where, text + " " + stripped[1:])
        else:
            statements.append((f"{path}:{number}", stripped))
    return statements


class Netlist:
    def __init__(self, path, kit):
        self.kit = kit
        self.subcircuits = {}
        self.top = []
        self.globals = set()
        self.read(Path(path), title=True, seen=[])

    # reading

    def include(self, argument, including, where, seen):
        name = argument.strip("'\"")
        local = Path(name) if Path(name).is_absolute() else including.parent / name
        models = self.kit.models_dir
        if local.is_file() and not (models and local.resolve().is_relative_to(models.resolve())):
            return local
        if models and (models / name).is_file():
            return None
        raise InputError(f"{where}: include {name} found neither beside the netlist nor in the kit")

    def read(self, path, title, seen):
        if path.resolve() in seen:
            raise InputError(f"{path}: included from itself")
        seen = seen + [path.resolve()]
        current = None
        in_control = False
        for where, text in logical_lines(path, title):
            words = tokens(text, where)
            keyword = words[0].lower()
            if in_control:
                in_control = keyword != ".endc"
                continue
            if keyword == ".control":
                in_control = True
            elif keyword == ".end":
                break
            elif keyword in (".include", ".inc"):
                if len(words) != 2:
                    raise InputError(f"{where}: {keyword} takes one file")
                local = self.include(words[1], path, where, seen)
                if local:
                    self.read(local, title=False, seen=seen)
            elif keyword == ".lib":
                if len(words) != 3:
                    raise InputError(f"{where}: .lib takes a file and a section")
                if self.include(words[1], path, where, seen):
                    raise InputError(f"{where}: sections of a local library are not read")
            elif keyword == ".global":
                self.globals.update(w.lower() for w in words[1:])
            elif keyword == ".subckt":
                if current:
                    raise InputError(f"{where}: .subckt inside {current.name}")
                if len(words) < 2:
                    raise InputError(f"{where}: .subckt without a name")
                ports = []
                for word in words[2:]:
                    if "=" in word or word.lower() == "params:":
                        break
                    ports.append(word.lower())
                current = Subcircuit(words[1].lower(), ports)
                if current.name in self.subcircuits:
                    raise InputError(f"{where}: subcircuit {current.name} defined twice")
            elif keyword == ".ends":
                if not current:
                    raise InputError(f"{where}: .ends without .subckt")
                self.subcircuits[current.name] = current
                current = None
            elif keyword.startswith("."):
                continue
            else:
                (current.statements if current else self.top).append((where, words))
        if current:
            raise InputError(f"{path}: subcircuit {current.name} has no .ends")

    # elaboration

    def card(self, where, words):
        """Instance name, nodes and model of an X or M line, or None for other elements."""
        kind = words[0][0].lower()
        if kind not in "xm":
            return None
        positional, parameters = [], []
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                if not key or not value:
                    raise InputError(f"{where}: garbled parameter {word}")
                parameters.append(word)
            elif parameters:
                raise InputError(f"{where}: {word} follows the parameters")
            else:
                positional.append(word.lower())
        if not positional:
            raise InputError(f"{where}: {words[0]} names no model")
        if kind == "m":
            if len(positional) > 4 and positional[4].startswith("sg13_"):
                raise InputError(f"{where}: {positional[4]} is a subcircuit, so it needs an X line")
            return None
        return words[0].lower(), positional[:-1], positional[-1]

    def elaborate(self, statements, prefix, ports, stack):
        def net(local):
            if local in GROUND:
                return "0"
            if local in self.globals:
                return local
            return ports.get(local, prefix + local)

        devices, names = [], set()
        for where, words in statements:
            card = self.card(where, words)
            if card is None:
                continue
            name, nodes, model = card
            if name in names:
                raise InputError(f"{where}: {name} appears twice")
            names.add(name)
            if model in HV_MODELS:
                if len(nodes) != 4:
                    raise InputError(f"{where}: {model} takes 4 terminals, {len(nodes)} given")
                devices.append(Device(prefix + name, model,
                                      dict(zip(TERMINALS, map(net, nodes))), where))
            elif model.startswith("sg13_"):
                raise InputError(f"{where}: no limit known for model {model}")
            elif model in self.subcircuits:
                subcircuit = self.subcircuits[model]
                if model in stack:
                    raise InputError(f"{where}: {model} instances itself")
                if len(nodes) != len(subcircuit.ports):
                    raise InputError(f"{where}: {model} has {len(subcircuit.ports)} ports, "
                                     f"{len(nodes)} given")
                mapping = {port: net(node) for port, node in zip(subcircuit.ports, nodes)}
                devices += self.elaborate(subcircuit.statements, prefix + name + ".",
                                          mapping, stack + [model])
            elif model not in self.kit.subcircuits:
                raise InputError(f"{where}: subcircuit {model} is defined neither in the "
                                 "netlist nor in the kit")
        return devices

    def devices(self, top=None):
        devices = self.elaborate(self.top, "", {}, [])
        if top:
            top = top.lower()
            instances = {card[0] for where, words in self.top
                         if (card := self.card(where, words))}
            if top in instances:
                devices = [d for d in devices if d.name.startswith(top + ".")]
            elif not instances:
                devices = self.elaborate_alone(top)
            else:
                raise InputError(f"no instance {top} at the top level")
        if not devices:
            raise InputError("no sg13_hv device found")
        return devices

    def elaborate_alone(self, top):
        """A cell netlist read on its own, instanced as top with its ports on same-named nets."""
        instanced = {card[2] for cell in self.subcircuits.values()
                     for where, words in cell.statements
                     if (card := self.card(where, words))}
        roots = sorted(set(self.subcircuits) - instanced)
        if len(roots) != 1:
            raise InputError(f"cannot tell the top cell among {roots or 'no subcircuits'}")
        cell = self.subcircuits[roots[0]]
        return self.elaborate(cell.statements, top + ".", {p: p for p in cell.ports}, [cell.name])


def read_devices(path, kit, top=None):
    return Netlist(path, kit).devices(top)


# ------------------------------------------------------------------------------
# Waveform measures
# ------------------------------------------------------------------------------
# Every trace is taken as piecewise linear between its time points, so levels
# and crossings between samples are exact.

def magnitude(time, values):
    """|v| with a vertex added at every sign change."""
    change = np.nonzero(values[:-1] * values[1:] < 0)[0]
    if change.size == 0:
        return time, np.abs(values)
    fraction = values[change] / (values[change] - values[change + 1])
    crossing = time[change] + fraction * (time[change + 1] - time[change])
    return (np.insert(time, change + 1, crossing),
            np.abs(np.insert(values, change + 1, 0.0)))


def spans(time, values, level, strict=False):
    """Intervals where values >= level (> level if strict), with their rates against level."""
    inside = values > level if strict else values >= level
    edges = np.diff(np.concatenate(([0], inside.astype(np.int8), [0])))
    first = np.nonzero(edges == 1)[0]
    last = np.nonzero(edges == -1)[0] - 1
    start, end = time[first].astype(float), time[last].astype(float)
    start_rate, end_rate = np.zeros(first.size), np.zeros(first.size)

    rising = first > 0
    i = first[rising]
    dt, dv = time[i] - time[i - 1], values[i] - values[i - 1]
    start[rising] = time[i - 1] + (level - values[i - 1]) / dv * dt
    start_rate[rising] = dt / dv

    falling = last < time.size - 1
    j = last[falling]
    dt, dv = time[j + 1] - time[j], values[j] - values[j + 1]
    end[falling] = time[j] + (values[j] - level) / dv * dt
    end_rate[falling] = -dt / dv
    return first, last, start, end, end_rate - start_rate


def sustained_peak(time, values, window=WINDOW):
    """Greatest level that |v| holds for a whole window, with the window's start.

    This is the maximum over t of the minimum of |v| over [t, t + window]. The
    longest span at or above a level shrinks as the level rises, so a search over
    the vertex levels finds the bracket, and inside it every span length is
    linear in the level.
    """
    time, values = magnitude(time, values)
    if time[-1] - time[0] < window:
        raise InputError(f"waveform of {time[-1] - time[0]:.3g} s is shorter than "
                         f"the {window:.3g} s window")
    levels = np.unique(values)

    def longest(level):
        _, _, start, end, _ = spans(time, values, level)
        return (end - start).max()

    low, high = 0, levels.size - 1
    if longest(levels[high]) >= window:
        best = levels[high]
    else:
        while high - low > 1:
            middle = (low + high) // 2
            if longest(levels[middle]) >= window:
                low = middle
            else:
                high = middle
        _, _, start, end, rate = spans(time, values, levels[high])
        falling = rate < 0
        solved = levels[high] + (window - (end - start)[falling]) / rate[falling]
        best = max(levels[low], solved.max(initial=levels[low]))
        best = min(best, levels[high])

    _, _, start, end, _ = spans(time, values, best)
    return float(best), float(start[np.argmax(end - start)])


def clip(time, values, start, end):
    """Trace cut to [start, end], with its levels at both ends interpolated."""
    keep = (time >= start) & (time <= end)
    return (np.concatenate(([start], time[keep], [end])),
            np.concatenate((np.interp([start], time, values), values[keep],
                            np.interp([end], time, values))))


@dataclass
class Run:
    start:    float
    duration: float
    peak:     float


def runs_beyond(time, values, limit):
    time, values = magnitude(time, values)
    first, last, start, end, _ = spans(time, values, limit, strict=True)
    return [Run(float(s), float(e - s), float(values[i:j + 1].max()))
            for i, j, s, e in zip(first, last, start, end)]


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

@dataclass
class PairResult:
    device:         str
    model:          str
    pair:           str
    limit:          float
    card_limit:     float
    sustained:      float
    sustained_time: float
    peak:           float
    peak_time:      float
    runs:           list

    @property
    def longest_run(self):
        return max((run.duration for run in self.runs), default=0.0)


@dataclass
class Phase:
    name:  str
    start: float
    end:   float


@dataclass
class PhaseResult:
    phase:  Phase
    device: str
    pair:   str
    limit:  float
    level:  float
    time:   float

    @property
    def margin_mv(self):
        return 1e3 * (self.limit - self.level)


def read_phases(triples):
    """Phases given as (name, start_ns, end_ns) text, times returned in seconds."""
    phases = []
    for name, *bounds in triples or ():
        if not PHASE_NAME.fullmatch(name):
            raise InputError(f"phase name {name!r} must be lowercase letters, digits and "
                             "underscores, starting with a letter")
        if name in [phase.name for phase in phases]:
            raise InputError(f"phase {name} given twice")
        for text in bounds:
            if not PLAIN_NS.fullmatch(text):
                raise InputError(f"phase {name}: {text!r} is not a plain decimal number "
                                 "of nanoseconds")
        start, end = (float(text + "e-9") for text in bounds)
        if start >= end:
            raise InputError(f"phase {name} ends at {bounds[1]} ns, not after its start "
                             f"at {bounds[0]} ns")
        phases.append(Phase(name, start, end))
    return phases


@dataclass
class Report:
    devices:          list
    pairs:            list
    worst_sustained:  PairResult
    worst_peak:       PairResult
    worst_card:       PairResult
    long_runs:        list
    phases:           list = field(default_factory=list)

    @property
    def margin_mv(self):
        return 1e3 * (self.worst_sustained.limit - self.worst_sustained.sustained)

    @property
    def peak_margin_mv(self):
        return 1e3 * (self.worst_peak.limit - self.worst_peak.peak)

    @property
    def model_card_margin_mv(self):
        return 1e3 * (self.worst_card.card_limit - self.worst_card.peak)


def check(devices, waveforms, kit, window=WINDOW, phases=()):
    nets = {net for device in devices for net in device.nets.values()}
    missing = waveforms.missing(nets)
    if missing:
        raise InputError(f"{waveforms.path}: nodes missing from the waveforms: {' '.join(missing)}")

    # phase spans
    time = waveforms.time
    spans = []
    for phase in phases:
        if phase.start < time[0] or phase.end > time[-1]:
            raise InputError(f"phase {phase.name} ({phase.start * 1e9:g} to "
                             f"{phase.end * 1e9:g} ns) reaches outside the waveforms "
                             f"({time[0] * 1e9:g} to {time[-1] * 1e9:g} ns)")
        # A phase of exactly one window can come out an ulp short once converted to
        # seconds, so lengths within a part in 1e9 pass and use the phase itself.
        length = phase.end - phase.start
        if length < window * (1 - 1e-9):
            raise InputError(f"phase {phase.name} lasts {length * 1e9:g} ns, shorter than "
                             f"the {window * 1e9:g} ns window")
        spans.append((phase, min(window, length), []))

    results = []
    for device in devices:
        if device.model not in kit.hv_maximum or device.model not in kit.soa:
            raise InputError(f"the kit gives no limit for {device.model}")
        limit = kit.hv_maximum[device.model]
        for pair, plus, minus in PAIRS:
            values = waveforms.voltage(device.nets[plus]) - waveforms.voltage(device.nets[minus])
            sustained, sustained_time = sustained_peak(time, values, window)
            index = int(np.argmax(np.abs(values)))
            results.append(PairResult(device.name, device.model, pair, limit,
                                      kit.soa[device.model][pair], sustained, sustained_time,
                                      float(abs(values[index])), float(time[index]),
                                      runs_beyond(time, values, limit)))
            for phase, span, found in spans:
                level, when = sustained_peak(*clip(time, values, phase.start, phase.end), span)
                found.append(PhaseResult(phase, device.name, pair, limit, level, when))

    long_runs = [(result, run) for result in results for run in result.runs
                 if run.duration > window]
    long_runs.sort(key=lambda item: item[1].start)
    return Report(devices, results,
                  min(results, key=lambda r: r.limit - r.sustained),
                  min(results, key=lambda r: r.limit - r.peak),
                  min(results, key=lambda r: r.card_limit - r.peak),
                  long_runs,
                  [min(found, key=lambda r: r.margin_mv) for _, _, found in spans])


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def format_report(report):
    figures = [("margin_mv", report.margin_mv),
               ("peak_margin_mv", report.peak_margin_mv),
               ("model_card_margin_mv", report.model_card_margin_mv)]
    figures += [(f"margin_{r.phase.name}_mv", r.margin_mv) for r in report.phases]
    width = max(len(name) for name, _ in figures)
    lines = [f"{name:<{width}} = {value:10.3f}" for name, value in figures] + [""]

    # worst pairs
    lines.append(f"{'worst':<12}{'device':<14}{'pair':<6}{'level_v':>9}{'limit_v':>9}"
                 f"{'time_ns':>11}")
    for label, result, level, limit, when in (
            ("sustained", report.worst_sustained, report.worst_sustained.sustained,
             report.worst_sustained.limit, report.worst_sustained.sustained_time),
            ("instant", report.worst_peak, report.worst_peak.peak,
             report.worst_peak.limit, report.worst_peak.peak_time),
            ("model card", report.worst_card, report.worst_card.peak,
             report.worst_card.card_limit, report.worst_card.peak_time)):
        lines.append(f"{label:<12}{result.device:<14}{result.pair:<6}{level:9.3f}{limit:9.3f}"
                     f"{when * 1e9:11.3f}")
    lines.append("")

    # phases
    if report.phases:
        width = max(12, 2 + max(len(result.phase.name) for result in report.phases))
        lines.append(f"{'phase':<{width}}{'start_ns':>9}{'end_ns':>9}{'margin_mv':>11}  "
                     f"{'device':<14}{'pair':<6}{'level_v':>9}{'time_ns':>11}")
        for result in report.phases:
            phase = result.phase
            lines.append(f"{phase.name:<{width}}{phase.start * 1e9:9.3f}{phase.end * 1e9:9.3f}"
                         f"{result.margin_mv:11.3f}  {result.device:<14}{result.pair:<6}"
                         f"{result.level:9.3f}{result.time * 1e9:11.3f}")
        lines.append("")

    # runs beyond the limit
    lines.append(f"pairs beyond the HV maximum for more than {WINDOW * 1e9:g} ns")
    if report.long_runs:
        lines.append(f"{'device':<14}{'pair':<6}{'start_ns':>11}{'duration_ns':>13}"
                     f"{'peak_v':>10}{'excess_mv':>11}")
        for result, run in report.long_runs:
            lines.append(f"{result.device:<14}{result.pair:<6}{run.start * 1e9:11.3f}"
                         f"{run.duration * 1e9:13.3f}{run.peak:10.4f}"
                         f"{(run.peak - result.limit) * 1e3:11.3f}")
    else:
        lines.append("none")
    lines.append("")

    # devices
    lines.append(f"{'device':<14}{'model':<14}" + "".join(f"{t:<12}" for t in TERMINALS)
                 + f"{'sustained_v':>12}{'instant_v':>11}")
    for device in report.devices:
        own = [r for r in report.pairs if r.device == device.name]
        lines.append(f"{device.name:<14}{device.model:<14}"
                     + "".join(f"{device.nets[t]:<12}" for t in TERMINALS)
                     + f"{max(r.sustained for r in own):12.3f}{max(r.peak for r in own):11.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brosize.terminal_pairs",
                                     description="Terminal-pair voltages of the sg13_hv devices "
                                                 "against the kit's limits.")
    parser.add_argument("netlist", type=Path, help="netlist or deck that ngspice simulated")
    parser.add_argument("waveforms", type=Path, help="wrdata file with the node voltages")
    parser.add_argument("--top", help="instance of the cell in the testbench, such as X1")
    parser.add_argument("--pdk-root", type=Path, default=os.environ.get("PDK_ROOT"),
                        help="kit root, by default $PDK_ROOT")
    parser.add_argument("--phase", nargs=3, action="append", metavar=("NAME", "START", "END"),
                        help="also give the margin inside START to END ns, repeatable")
    arguments = parser.parse_args(argv)

    try:
        if arguments.pdk_root is None:
            raise InputError("no kit root, set PDK_ROOT or give --pdk-root")
        phases = read_phases(arguments.phase)
        kit = KitLimits.from_kit(arguments.pdk_root)
        devices = read_devices(arguments.netlist, kit, arguments.top)
        report = check(devices, read_wrdata(arguments.waveforms), kit, phases=phases)
    except (InputError, WaveformError, OSError) as error:
        print(f"terminal_pairs: error: {error}", file=sys.stderr)
        return 2
    print(format_report(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
