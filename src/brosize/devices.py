# ------------------------------------------------------------------------------
# devices.py    device table from ngspice sweeps of the kit
# ------------------------------------------------------------------------------

from pathlib import Path
import argparse
import json
import re
import sys
import tomllib

import numpy as np

from brosize.ngspice import (CAP_LIB, KIT, PROCESS_LIB, SimulationError, add_run_arguments, corner_lines, pool,
                             read_table, run_deck)

LIMITS       = Path(__file__).resolve().parents[2] / "signoff" / "sampler.limits.toml"
DIGITS       = 5

# Sweep grids. Levels are source potentials over the supply, VGS values cover
# the boost of a supply from 2.4 to 3.6 V, and the I-V grid reaches the 6.4 V
# that the discharge cascode can see from drain to source for a moment.
GRID = {
    "level_v":    [round(0.3 * k, 2) for k in range(12)],
    "vgs_v":      [round(2.4 + 0.1 * k, 2) for k in range(13)],
    "finger_um":  [0.35, 0.7, 1.4, 2.8],
    "reverse_v":  [round(0.3 * k, 2) for k in range(12)],
    "iv_vgs_v":   [round(0.8 + 0.2 * k, 2) for k in range(15)],
    "iv_vds_v":   [round(0.2 * k, 2) for k in range(33)],
    "cap_on_vgs_v": 3.0,
    "iv_finger_um": 2.8,
    "mim_side_um": [10.0, 30.0],
}

DEVICES = {
    "nmos": {"model": "sg13_hv_nmos", "length_um": 0.6, "polarity": 1},
    "pmos": {"model": "sg13_hv_pmos", "length_um": 0.5, "polarity": -1},
}


# A failed or unreadable run is the same error as a bad limits file here
CharacterisationError = SimulationError


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def read_corners(limits=LIMITS):
    """Corners of the locked limits file as {name: {process, temp, vdd, cap}}."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacterisationError(f"{limits}: {error}") from None
    corners = {}
    for corner in table.get("corner", []):
        try:
            corners[corner["name"]] = {"process": corner["process"], "temp": float(corner["temp"]),
                                       "vdd": float(corner["vdd"]), "cap": corner.get("cap", "typ")}
        except KeyError as error:
            raise CharacterisationError(f"{limits}: corner without {error}") from None
        if corner["process"] not in PROCESS_LIB or corners[corner["name"]]["cap"] not in CAP_LIB:
            raise CharacterisationError(f"{limits}: corner {corner['name']} names an unknown model set")
    if not corners:
        raise CharacterisationError(f"{limits}: no corners")
    return corners


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
# Every source is written from the terminal that sits lower for an NMOS, and is
# turned round for a PMOS, so a positive sweep value is a positive VGS, VDS or
# reverse bias for either type.

def oriented(name, plus, minus, value, polarity):
    if polarity < 0:
        plus, minus = minus, plus
    return f"{name} {plus} {minus} dc {value}"


def instance(name, drain, gate, source, bulk, model, width, length, fingers):
    return f"X{name} {drain} {gate} {source} {bulk} {model} w={width:g}u l={length:g}u ng={fingers}"


def op_vector(name, model, item):
    return f"@n.x{name}.n{model}[{item}]"


def sweep(source, grid):
    return f"{source} {grid[0]} {grid[-1]} {grid[1] - grid[0]:.4g}"


def vectors(kind):
    """Columns of each wrdata table of a deck, its scale first."""
    model, count = DEVICES[kind]["model"], len(GRID["finger_um"])
    tables = {
        "ron":  ["v-sweep"] + [f"i(vd{index}{bulk})" for index in range(count) for bulk in "sr"],
        "caps": ["v-sweep"] + [op_vector(f"c{index}", model, item) for index in range(count)
                               for item in ("cgg", "cgsol", "cgdol", "vth", "cjd", "cjs")],
        "iv":   ["v-sweep", "i(vdi)"],
        "leak": ["v-sweep"] + [op_vector("l", model, item) for item in ("ids", "ijd")],
    }
    if kind == "nmos":
        tables["mim"] = ["frequency", "cmim", "cmim_large"]
    return tables


def deck(corner, kind):
    """ngspice deck of one device type at one corner, writing five wrdata tables."""
    device = DEVICES[kind]
    model, length, polarity = device["model"], device["length_um"], device["polarity"]
    fingers = GRID["finger_um"]
    rail = "0" if polarity > 0 else "rail"
    lines = [f"{model} characterisation at {corner['process']}, {corner['temp']:g} C",
             *corner_lines(corner), ""]

    # on-resistance, bulk on the source and on the rail
    lines += ["* on-resistance",
              oriented("vlevel", "sr", "0", 0, 1),
              oriented("vgsw", "gr", "sr", 3.0, polarity),
              f"vrail rail 0 dc {corner['vdd']:g}"]
    for index, finger in enumerate(fingers):
        for bulk, node in (("s", "sr"), ("r", rail)):
            lines.append(oriented(f"vd{index}{bulk}", f"d{index}{bulk}", "sr", 1e-3, polarity))
            lines.append(instance(f"r{index}{bulk}", f"d{index}{bulk}", "gr", "sr", node, model,
                                  2 * finger, length, 2))

    # capacitance and threshold against reverse bias of the bulk
    lines += ["", "* capacitance and threshold",
              oriented("vgc", "gc", "0", 0, polarity),
              oriented("vbc", "0", "bc", 0, polarity)]
    for index, finger in enumerate(fingers):
        lines.append(instance(f"c{index}", "0", "gc", "0", "bc", model, 2 * finger, length, 2))

    # drain current against VGS and VDS, bulk on the source
    lines += ["", "* drain current",
              oriented("vgi", "gi", "0", 0, polarity),
              oriented("vdi", "di", "0", 0, polarity),
              instance("i", "di", "gi", "0", "0", model, 2 * GRID["iv_finger_um"], length, 2)]

    # off state against VDS
    lines += ["", "* off state",
              oriented("vdl", "dl", "0", 0, polarity),
              instance("l", "dl", "0", "0", "0", model, 2 * fingers[1], length, 2)]

    # MIM capacitor, two sizes
    if kind == "nmos":
        lines += ["", "* MIM capacitor"]
        for index, side in enumerate(GRID["mim_side_um"]):
            lines.append(f"vm{index} m{index} 0 dc 0 ac 1")
            lines.append(f"XCm{index} m{index} 0 cap_cmim w={side:g}u l={side:g}u")

    # analyses
    names = {table: " ".join(columns[1:]) for table, columns in vectors(kind).items()}
    vgs_on = GRID["cap_on_vgs_v"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "option numdgt=9",
               f"dc {sweep('vlevel', GRID['level_v'])} {sweep('vgsw', GRID['vgs_v'])}",
               f"wrdata ron.txt {names['ron']}",
               f"save {names['caps']}",
               f"dc {sweep('vbc', GRID['reverse_v'])} vgc 0 {vgs_on} {vgs_on}",
               f"wrdata caps.txt {names['caps']}",
               "save all",
               f"dc {sweep('vdi', GRID['iv_vds_v'])} {sweep('vgi', GRID['iv_vgs_v'])}",
               f"wrdata iv.txt {names['iv']}",
               f"save {names['leak']}",
               f"dc {sweep('vdl', GRID['reverse_v'])}",
               f"wrdata leak.txt {names['leak']}"]
    if kind == "nmos":
        control += ["save all", "ac lin 1 1meg 1meg",
                    "let cmim = -imag(i(vm0)) / (2 * pi * 1meg)",
                    "let cmim_large = -imag(i(vm1)) / (2 * pi * 1meg)",
                    f"wrdata mim.txt {names['mim']}"]
    control += [".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_vectors(folder, kind, name, rows):
    """One wrdata table of a run as an array [vector][row]."""
    columns = vectors(kind)[name]
    table = read_table(Path(folder) / f"{name}.txt", columns, rows)
    return np.array([table[vector] for vector in columns[1:]])


def rounded(values):
    """Nested lists of floats cut to DIGITS significant digits."""
    return np.char.mod(f"%.{DIGITS}g", np.asarray(values, dtype=float)).astype(float).tolist()


def reduce(folder, kind):
    """Per-width and per-area figures of one device type at one corner."""
    length = DEVICES[kind]["length_um"]
    fingers = GRID["finger_um"]
    widths = np.array([2 * finger for finger in fingers])
    level, vgs = GRID["level_v"], GRID["vgs_v"]
    reverse, ivg, ivd = GRID["reverse_v"], GRID["iv_vgs_v"], GRID["iv_vds_v"]

    # on-resistance [bulk][finger][vgs][level], the level sweep innermost
    currents = read_vectors(folder, kind, "ron", len(level) * len(vgs))
    currents = np.abs(currents).reshape(len(fingers), 2, len(vgs), len(level))
    if np.any(currents <= 0):
        raise CharacterisationError(f"{folder}: a switch carries no current")
    ron = 1e-3 / currents * widths[:, None, None, None]
    ron = np.transpose(ron, (1, 0, 2, 3))

    # capacitance [finger][state][reverse]
    caps = read_vectors(folder, kind, "caps", 2 * len(reverse))
    caps = caps.reshape(len(fingers), 6, 2, len(reverse))
    cgg, cgsol, cgdol, vth, cjd, cjs = (caps[:, item] for item in range(6))
    area = (widths * length)[:, None, None]
    intrinsic = (cgg - cgsol - cgdol) / area * 1e15
    overlap = cgdol / widths[:, None, None] * 1e15
    drain = cjd / widths[:, None, None] * 1e15
    source = cjs / widths[:, None, None] * 1e15

    # drain current [vgs][vds] per um, and the off state [vds] per um
    iv = read_vectors(folder, kind, "iv", len(ivg) * len(ivd))[0]
    iv = np.abs(iv).reshape(len(ivg), len(ivd)) / (2 * GRID["iv_finger_um"])
    leak = read_vectors(folder, kind, "leak", len(reverse))
    leak = np.abs(leak) / (2 * fingers[1])

    figures = {
        "ron_ohm_um":       {"bulk_source": rounded(ron[0]), "bulk_rail": rounded(ron[1])},
        "vth_v":            rounded(np.abs(vth[:, 1, :])),
        "cgate_on_ff_um2":  rounded(intrinsic[:, 1, 0]),
        "cgate_off_ff_um2": rounded(intrinsic[:, 0, 0]),
        "coverlap_on_ff_um":  rounded(overlap[:, 1, 0]),
        "coverlap_off_ff_um": rounded(overlap[:, 0, 0]),
        "cdrain_ff_um":     rounded(drain[:, 0, :]),
        "csource_ff_um":    rounded(source[:, 0, :]),
        "id_a_um":          rounded(iv),
        "ioff_a_um":        rounded(leak[0]),
        "ijunction_a_um":   rounded(leak[1]),
    }
    if kind == "nmos":
        small, large = read_vectors(folder, kind, "mim", 1)[:, 0]
        side_small, side_large = GRID["mim_side_um"]
        # C / side = side * area_cap + 4 * perimeter for two squares
        area_cap = (large / side_large - small / side_small) / (side_large - side_small)
        perimeter = (small / side_small - side_small * area_cap) / 4
        figures["mim"] = {"area_ff_um2": rounded(area_cap * 1e15),
                          "perimeter_ff_um": rounded(perimeter * 1e15)}
    return figures


def dump(table):
    """JSON with every innermost list on one line."""
    text = json.dumps(table, indent=1)
    text = re.sub(r"\[\s+([-+0-9.eE,\s]+?)\s+\]", lambda match: "[" + re.sub(r"\s+", " ", match[1]) + "]",
                  text)
    return text + "\n"


def characterise(output, run_dir, pdk_root, limits=LIMITS, jobs=None, ngspice="ngspice"):
    corners = read_corners(limits)
    work = [(name, kind) for name in corners for kind in DEVICES]

    def one(item):
        name, kind = item
        folder = Path(run_dir) / f"{name}-{kind}"
        run_deck(folder, "deck.sp", deck(corners[name], kind), pdk_root, ngspice=ngspice)
        return item, reduce(folder, kind)

    with pool(jobs) as workers:
        results = dict(workers.map(one, work))

    table = {
        "generated": "by python -m brosize.devices from ngspice operating-point sweeps of the kit's "
                     "models; do not edit, regenerate",
        "kit": KIT,
        "devices": {kind: {"model": device["model"], "length_um": device["length_um"]}
                    for kind, device in DEVICES.items()},
        "grid": GRID,
        "corners": {name: dict(corner, **{kind: {key: value for key, value in results[(name, kind)].items()
                                                 if key != "mim"} for kind in DEVICES},
                               mim=results[(name, "nmos")]["mim"])
                    for name, corner in corners.items()},
    }
    Path(output).write_text(dump(table))
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brosize.devices",
                                     description="Characterise sg13_hv_nmos, sg13_hv_pmos and cap_cmim "
                                                 "at every corner of the limits file.")
    parser.add_argument("--output", type=Path, default=Path("design/devices.json"))
    parser.add_argument("--run-dir", type=Path, default=Path("build/devices"))
    parser.add_argument("--limits", type=Path, default=LIMITS)
    add_run_arguments(parser)
    arguments = parser.parse_args(argv)
    try:
        characterise(arguments.output, arguments.run_dir, arguments.pdk_root, arguments.limits,
                     arguments.jobs)
    except CharacterisationError as error:
        print(f"devices: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
