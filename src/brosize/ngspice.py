# ------------------------------------------------------------------------------
# ngspice.py    run folders, corners and wrdata tables of ngspice
# ------------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
import argparse
import os
import shutil
import subprocess

import numpy as np

KIT         = "ihp-sg13g2"
PROCESS_LIB = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
CAP_LIB     = {"typ": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}


class SimulationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def corner_lines(corner):
    """Model sections and temperature of a corner {process, cap, temp}."""
    return [f".lib cornerMOShv.lib {PROCESS_LIB[corner['process']]}",
            f".lib cornerCAP.lib {CAP_LIB[corner['cap']]}",
            f".temp {corner['temp']:g}"]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def prepare(folder, pdk_root):
    """A fresh run folder holding the kit's .spiceinit."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SimulationError(f"no kit .spiceinit at {spiceinit}")
    shutil.copy(spiceinit, folder / ".spiceinit")
    return folder


def run(folder, deck, pdk_root, ngspice="ngspice"):
    """One batch run of a deck in its folder, log in run.log.

    ngspice -b exits 0 after many failures, so the log is searched for errors.
    """
    if shutil.which(ngspice) is None:
        raise SimulationError(f"{ngspice} is not on PATH")
    environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=KIT, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", deck], cwd=folder, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / "run.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} in {folder}, see run.log")
    if "error" in log.lower():
        raise SimulationError(f"ngspice reported an error in {folder}, see run.log")


def run_deck(folder, name, text, pdk_root, includes=None, ngspice="ngspice"):
    """Fresh run folder with the deck and the files it includes, and one run of the deck."""
    folder = prepare(folder, pdk_root)
    (folder / name).write_text(text)
    for include, body in (includes or {}).items():
        (folder / include).write_text(body)
    run(folder, name, pdk_root, ngspice)
    return folder


def pool(jobs=None):
    """Threads for ngspice runs at once, one a processor unless told."""
    return ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def job_count(text):
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise argparse.ArgumentTypeError(f"must be 1 or more, not {text}")
    return count


def add_run_arguments(parser):
    parser.add_argument("--jobs", type=job_count, default=None, help="ngspice runs at once")
    parser.add_argument("--pdk-root", type=Path, default=os.environ.get("PDK_ROOT", "/opt/pdk"))


# ------------------------------------------------------------------------------
# wrdata tables
# ------------------------------------------------------------------------------

def row_error(path, rows, width):
    """Text of the first row that is not width numbers, or None."""
    for number, line in rows:
        fields = line.split()
        if len(fields) != width:
            return f"{path}:{number}: {len(fields)} fields where the header has {width}"
        try:
            [float(field) for field in fields]
        except ValueError:
            return f"{path}:{number}: garbled number in '{line.strip()}'"
    return None


def read_array(path):
    """Header and rows of a wrdata file, every row as long as the header and every value finite."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: missing")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError as error:
        raise SimulationError(f"{path}: not a text file ({error})") from None
    if not any(line.strip() for line in lines):
        raise SimulationError(f"{path}: empty file")
    header = lines[0].split()
    if not header:
        raise SimulationError(f"{path}:1: no header")
    rows = [(number, line) for number, line in enumerate(lines[1:], 2) if line.strip()]
    if not rows:
        raise SimulationError(f"{path}: no rows")

    # The text reader of numpy reads '#' as a comment and gives its own error
    # text. Turn comments off, and on a failure find the line for the message.
    try:
        data = np.loadtxt([line for _, line in rows], comments=None, ndmin=2)
    except ValueError as error:
        raise SimulationError(row_error(path, rows, len(header)) or f"{path}: {error}") from None
    if data.shape[1] != len(header):
        raise SimulationError(row_error(path, rows, len(header)))

    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        raise SimulationError(f"{path}:{rows[np.argmin(finite)][0]}: a value is not finite")
    return header, data


def read_table(path, columns, rows=None):
    """Columns of a wrdata table by header name, checked for names and shape; time must rise."""
    header, data = read_array(path)
    if header != columns:
        raise SimulationError(f"{path}: header {' '.join(header)} where {' '.join(columns)} was expected")
    if rows is not None and data.shape[0] != rows:
        raise SimulationError(f"{path}: {data.shape[0]} rows where {rows} were expected")
    if columns[0] == "time" and np.any(np.diff(data[:, 0]) <= 0):
        raise SimulationError(f"{path}: time does not rise from point to point")
    return {name: data[:, index] for index, name in enumerate(columns)}
