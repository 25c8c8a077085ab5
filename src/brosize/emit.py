# ------------------------------------------------------------------------------
# emit.py    parameter file of the schematics and layouts
# ------------------------------------------------------------------------------

from pathlib import Path
import json
import math

from brosize.engine import ROOT

# SPICE parameter of each size key
KEYS = {"w_um": "w", "l_um": "l", "fingers": "ng"}
LENGTHS = ("w_um", "l_um")


class EmitError(ValueError):
    pass


def shown(path):
    """A path inside the checkout relative to it, so the generated line is the same from any folder."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def read_cells(path):
    path = Path(path)
    if not path.is_file():
        raise EmitError(f"sizing file {path} is missing; write it with brosize size")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise EmitError(f"sizing file {path} is garbled: {error}") from None
    if not isinstance(record, dict) or "cells" not in record:
        raise EmitError(f"sizing file {path} has no cells; write it again with brosize size")
    cells = record["cells"]
    if not isinstance(cells, dict) or not cells:
        raise EmitError(f"sizing file {path}: cells holds no cell")
    return cells


def spice_size(path, where, key, value):
    """The SPICE string of one size, such as 0.8u or 2."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise EmitError(f"sizing file {path}: {where} {key} is {value!r}, not a number")
    if value <= 0:
        raise EmitError(f"sizing file {path}: {where} {key} is {value!r}, not a positive size")
    if key == "fingers":
        if not isinstance(value, int):
            raise EmitError(f"sizing file {path}: {where} fingers is {value!r}, not a whole number")
        return str(value)
    return f"{value:.12g}u"


def device_parameters(path, cell, name, sizes):
    where = f"{cell} {name}"
    if not isinstance(sizes, dict):
        raise EmitError(f"sizing file {path}: {where} has no sizes")
    unknown = sorted(set(sizes) - set(KEYS))
    if unknown:
        raise EmitError(f"sizing file {path}: {where} has an unknown size {unknown[0]}")

    # SPICE names say the kind, and only a transistor has fingers.
    needed = LENGTHS + ("fingers",) if name[:1].upper() == "M" else LENGTHS
    missing = [key for key in needed if key not in sizes]
    if missing:
        raise EmitError(f"sizing file {path}: {where} has no {missing[0]}")
    if "fingers" in sizes and "fingers" not in needed:
        raise EmitError(f"sizing file {path}: {where} has fingers but is not a transistor")
    return {KEYS[key]: spice_size(path, where, key, sizes[key]) for key in KEYS if key in sizes}


def parameters(path):
    """The parameter file of a sizing file as a dict."""
    cells = read_cells(path)
    result = {}
    for cell, devices in cells.items():
        if not isinstance(devices, dict) or not devices:
            raise EmitError(f"sizing file {path}: cell {cell} holds no device")
        result[cell] = {name: device_parameters(path, cell, name, sizes) for name, sizes in devices.items()}
    return {"generated": f"by brosize emit from {shown(path)}; do not edit, run make parameters",
            "cells": result}


def parameter_text(values):
    return json.dumps(values, indent=1) + "\n"
