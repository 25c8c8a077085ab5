# ------------------------------------------------------------------------------
# cli.py    brosize command line
# ------------------------------------------------------------------------------

from pathlib import Path
import argparse
import json
import re
import sys

from brosize import emit, engine

PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6,
          "g": 1e9}


def quantity(unit):
    """argparse type for a number with an optional SI prefix and unit, such as 4p, 250ns or 2MHz."""
    def parse(text):
        match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[fpnumkg]|M|G)?"
                             rf"\s*(?:{unit})?\s*", text, re.IGNORECASE)
        if not match:
            raise argparse.ArgumentTypeError(f"'{text}' is not a number in {unit or 'plain units'}")
        prefix = match[2] or ""
        prefix = {"M": "meg", "G": "g"}.get(prefix, prefix.lower())
        return float(match[1]) * PREFIX[prefix]
    parse.__name__ = unit or "number"
    return parse


def whole(text):
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None


def parser():
    top = argparse.ArgumentParser(prog="brosize",
                                  description="Sizing of gate-bootstrapped NMOS sampling switches on IHP "
                                              "SG13G2 3.3 V devices.")
    commands = top.add_subparsers(dest="command", required=True)
    size = commands.add_parser(
        "size", help="size the switch and bootstrap capacitor for a design point",
        description="Size M1 and Cb of bootstrap_switch from system figures and the device table. "
                    "With no options it sizes the specification's point: 12 bits, 0.3 to 3.0 V, 4 pF, "
                    "2 MS/s, 250 ns track window and an input at bin 7 of 128.")
    default = engine.Specification()
    low, high = engine.RON_WINDOW

    point = size.add_argument_group("design point")
    point.add_argument("--resolution", type=whole, default=default.resolution, metavar="BITS",
                       help="resolution of the converter, 4 to 20 bits (default %(default)s)")
    point.add_argument("--input-range", type=quantity("V"), nargs=2, metavar=("LOW", "HIGH"),
                       default=[default.input_low, default.input_high], help="input range in V (default 0.3 3.0)")
    point.add_argument("--sampling-cap", type=quantity("F"), default=default.sampling_cap, metavar="F",
                       help="sampling capacitance, such as 4p (default 4p)")
    point.add_argument("--sample-rate", type=quantity("S/s|Hz"), default=default.sample_rate,
                       metavar="HZ", help="sample rate, such as 2meg (default 2meg)")
    point.add_argument("--track-window", type=quantity("s"), default=default.track_window, metavar="S",
                       help="track window, such as 250n (default 250n)")
    point.add_argument("--input-frequency", type=quantity("Hz"), default=None, metavar="HZ",
                       help="input frequency of the SFDR prediction (default: bin 7 of 128)")
    point.add_argument("--jitter", type=quantity("s"), default=default.jitter, metavar="S",
                       help="rms sampling clock jitter (default 1p)")
    point.add_argument("--supply", type=quantity("V"), default=None, metavar="V",
                       help="supply voltage (default: each corner's)")
    point.add_argument("--corner", action="append", default=None, metavar="NAME",
                       help="size at this corner only; repeat for several (default: every corner of the table)")

    design = size.add_argument_group("design choices")
    design.add_argument("--ron-fraction", type=quantity(""), default=default.ron_fraction,
                        help=f"worst-corner on-resistance as a fraction of the settling bound, {low:g} to "
                             f"{high:g} (default %(default)s)")
    design.add_argument("--max-loss", type=quantity(""), default=default.max_loss,
                        help="largest charge-sharing loss of the boosted VGS (default %(default)s)")
    design.add_argument("--sfdr-target", type=quantity("dB"), default=None, metavar="DB",
                        help="predicted SFDR that Cb must reach (default: 6.02 dB a bit plus 6 dB)")
    design.add_argument("--pretrack", type=quantity("s"), default=default.pretrack, metavar="S",
                        help="pre-track phase at the start of the window (default 40n)")
    design.add_argument("--edges", type=quantity("s"), default=default.edges, metavar="S",
                        help="gaps and gate rise taken from the window (default 15n)")

    files = size.add_argument_group("files")
    files.add_argument("--devices", type=Path, default=engine.DESIGN / "devices.json",
                       help="device table written by python -m brosize.devices (default design/devices.json)")
    files.add_argument("--cell", type=Path, default=engine.DESIGN / "cell.toml", help="cell template (default design/cell.toml)")
    for name in engine.HAND_CELLS:
        files.add_argument(f"--{name.replace('_', '-')}", type=Path, default=engine.DESIGN / f"{name}.toml",
                           metavar="TOML", help=f"hand sizes of {name}, copied into the sizing file "
                                                f"(default design/{name}.toml)")
    files.add_argument("--wiring", type=Path, default=engine.DESIGN / "wiring.toml",
                       help="extracted wiring capacitance, or 'none' before layout (default design/wiring.toml)")
    files.add_argument("--gate-wiring", type=quantity("F"), default=0.0, metavar="F",
                       help="wiring capacitance from the gate to vss added to the table, such as a per-um "
                            "estimate of the route before layout (default 0)")
    files.add_argument("--output", type=Path, default=engine.DESIGN / "sampler.json",
                       help="sizing file to write, or - for standard output (default design/sampler.json)")

    emitter = commands.add_parser(
        "emit", help="write the parameter file that the schematics and layout generators read",
        description="Write the size of every device of every cell of a sizing file as the SPICE strings "
                    "that xschem/brosize.tcl and layout/schematic.py read.")
    emitter.add_argument("--sizing", type=Path, default=engine.DESIGN / "sampler.json",
                         help="sizing file written by brosize size (default design/sampler.json)")
    emitter.add_argument("--output", type=Path, default=engine.DESIGN / "parameters.json",
                         help="parameter file to write, or - for standard output (default design/parameters.json)")
    return top


def command_line(arguments):
    """The command as given, for the record in the sizing file."""
    words = ["brosize", "size"]
    for name in ("resolution", "input_range", "sampling_cap", "sample_rate", "track_window",
                 "input_frequency", "jitter", "supply", "corner", "ron_fraction", "max_loss", "sfdr_target",
                 "pretrack", "edges", "gate_wiring"):
        value = getattr(arguments, name)
        if value is None or (name == "gate_wiring" and not value):
            continue
        flag = "--" + name.replace("_", "-")
        if name == "corner":
            for corner in value:
                words += [flag, corner]
        elif isinstance(value, list):
            words += [flag] + [f"{item:g}" for item in value]
        else:
            words += [flag, f"{value:g}"]
    return " ".join(words)


def summary(record):
    switch, boot, sfdr = record["switch"], record["bootstrap"], record["sfdr"]
    budget, recharge, widths = record["budget"], record["recharge"], switch["w_range"]
    sampling = record["sampling_cap"]
    lines = [
        f"LSB                 {budget['lsb_v'] * 1e6:10.1f} uV",
        f"on-resistance bound {budget['ron_bound_ohm']:10.0f} ohm ({budget['time_constants']:.2f} time "
        f"constants in {budget['usable_track_s'] * 1e9:.0f} ns)",
        f"M1                  {switch['w_um']:10.2f} / {switch['l_um']:g} um, {switch['fingers']} fingers",
        f"worst on-resistance {switch['ron_worst_ohm']:10.0f} ohm at {switch['ron_worst_corner']}, "
        f"{switch['ron_fraction'] * 100:.1f} % of the bound",
        f"W range             {widths['settling_um']:10.3f} to {widths['injection_ceiling_um']:.3f} um "
        f"(settling bound to charge-injection ceiling)",
        f"Cb                  {boot['w_um']:10.1f} x {boot['l_um']:g} um, {boot['c_f'] * 1e12:.3f} pF, "
        f"worst loss {boot['worst_loss'] * 100:.1f} %",
        f"Cs                  {sampling['w_um']:10.1f} x {sampling['l_um']:g} um, "
        f"{sampling['c_f'] * 1e12:.3f} pF at {sampling['corner']}",
        f"jitter SNR          {record['jitter']['snr_db']:10.1f} dB at {record['jitter']['rms_s'] * 1e12:g} ps rms",
        f"recharge            {recharge['time_s'] * 1e9:10.1f} ns at {recharge['corner']}, hold "
        f"{recharge['hold_s'] * 1e9:.0f} ns",
        f"SFDR                {sfdr['sfdr_db']:10.1f} dB at {sfdr['corner']} (Ron {sfdr['ron_dbc']:.1f}, instant "
        f"{sfdr['instant_dbc']:.1f}, charge {sfdr['charge_dbc']:.1f} dBc), target {sfdr['target_db']:g} dB",
    ]
    return "\n".join(lines)


def size_command(arguments):
    low, high = arguments.input_range
    spec = engine.Specification(
        resolution=arguments.resolution, input_low=low, input_high=high, sampling_cap=arguments.sampling_cap,
        sample_rate=arguments.sample_rate, track_window=arguments.track_window,
        input_frequency=arguments.input_frequency, jitter=arguments.jitter, supply=arguments.supply,
        corners=arguments.corner, pretrack=arguments.pretrack, edges=arguments.edges,
        ron_fraction=arguments.ron_fraction, max_loss=arguments.max_loss, sfdr_target=arguments.sfdr_target)
    wiring = None if str(arguments.wiring).lower() == "none" else arguments.wiring
    hand = {name: getattr(arguments, name) for name in engine.HAND_CELLS}
    record = engine.size(spec, arguments.devices, arguments.cell, wiring, arguments.gate_wiring, hand)
    record = dict(record, command=command_line(arguments))
    text = json.dumps(record, indent=1) + "\n"
    if str(arguments.output) == "-":
        sys.stdout.write(text)
    else:
        arguments.output.write_text(text)
        print(summary(record))
        print(f"wrote {arguments.output}")
    if not record["switch"]["ron_in_window"]:
        low, high = engine.RON_WINDOW
        print(f"brosize: warning: the worst on-resistance is {record['switch']['ron_fraction'] * 100:.1f} % of "
              f"the bound, outside {low * 100:g} to {high * 100:g} %; M1 is at its smallest drawn size",
              file=sys.stderr)
    widths = record["switch"]["w_range"]
    if widths["conflict"]:
        print(f"brosize: warning: M1 at {record['switch']['w_um']:g} um is above the charge-injection ceiling "
              f"of {widths['injection_ceiling_um']:g} um; the settling bound is kept", file=sys.stderr)
    if not record["sfdr"]["met"]:
        print(f"brosize: warning: no Cb reaches the SFDR target of {spec.sfdr_target:g} dB; the best "
              f"design is written", file=sys.stderr)
    return 0


def emit_command(arguments):
    text = emit.parameter_text(emit.parameters(arguments.sizing))
    if str(arguments.output) == "-":
        sys.stdout.write(text)
    else:
        arguments.output.write_text(text)
        print(f"wrote {arguments.output}")
    return 0


def main(argv=None):
    arguments = parser().parse_args(argv)
    command = {"size": size_command, "emit": emit_command}[arguments.command]
    try:
        return command(arguments)
    except (engine.SizingError, emit.EmitError, OSError) as error:
        print(f"brosize: error: {error}", file=sys.stderr)
        return 2
