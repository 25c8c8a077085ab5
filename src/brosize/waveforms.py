# ------------------------------------------------------------------------------
# waveforms.py    reader of ngspice wrdata node voltages
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path
import math
import re

import numpy as np

GROUND = ("0", "gnd")


class WaveformError(ValueError):
    pass


@dataclass
class Waveforms:
    path:   Path
    time:   np.ndarray
    traces: dict

    def voltage(self, net):
        net = net.lower()
        if net in GROUND:
            return np.zeros_like(self.time)
        if net not in self.traces:
            raise WaveformError(f"{self.path}: node {net} is not in the waveform file")
        return self.traces[net]

    def missing(self, nets):
        return sorted({n.lower() for n in nets} - set(self.traces) - set(GROUND))


def vector_name(header):
    name = header.lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    if match:
        name = match.group(1)
    if "," in name:
        raise WaveformError(f"differential vector {header} cannot name a node")
    return name


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError as error:
        raise WaveformError(f"{path}: not a text file ({error})") from None
    lines = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # header
    number, header = lines[0]
    columns = header.split()
    if columns[0].lower() != "time":
        raise WaveformError(f"{path}:{number}: header must start with time "
                            "(set wr_singlescale and wr_vecnames)")
    names = [vector_name(column) for column in columns[1:]]
    if not names:
        raise WaveformError(f"{path}:{number}: no vectors after time")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}:{number}: a vector appears twice")

    # rows
    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(columns):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where the header "
                                f"has {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: garbled number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two time points")

    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time goes backwards")
    traces = {name: data[:, i + 1] for i, name in enumerate(names)}
    return Waveforms(path, time, traces)
