# ------------------------------------------------------------------------------
# ngspice.py    run folders and wrdata tables of ngspice
# ------------------------------------------------------------------------------

from pathlib import Path
import os
import shutil
import subprocess

import numpy as np

KIT = "ihp-sg13g2"


class SimulationError(RuntimeError):
    pass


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


def read_table(path, columns, rows=None):
    """Columns of a wrdata table by header name, checked for names, shape and finite values."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: missing")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    if header != columns:
        raise SimulationError(f"{path}: header {' '.join(header) or '(empty)'} where {' '.join(columns)} "
                              f"was expected")
    if not any(line.strip() for line in lines[1:]):
        raise SimulationError(f"{path}: no rows")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}") from None
    if data.shape[1] != len(columns):
        raise SimulationError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns where "
                              f"{len(columns)} columns were expected")
    if rows is not None and data.shape[0] != rows:
        raise SimulationError(f"{path}: {data.shape[0]} rows where {rows} were expected")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(columns)}
