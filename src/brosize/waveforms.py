# ------------------------------------------------------------------------------
# waveforms.py    reader of ngspice wrdata node voltages
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path
import re

import numpy as np

from brosize.ngspice import SimulationError, read_array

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
        columns, data = read_array(path)
    except SimulationError as error:
        raise WaveformError(str(error)) from None

    # header
    if columns[0].lower() != "time":
        raise WaveformError(f"{path}:1: header must start with time "
                            "(set wr_singlescale and wr_vecnames)")
    names = [vector_name(column) for column in columns[1:]]
    if not names:
        raise WaveformError(f"{path}:1: no vectors after time")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}:1: a vector appears twice")

    # rows
    if len(data) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time goes backwards")
    traces = {name: data[:, i + 1] for i, name in enumerate(names)}
    return Waveforms(path, time, traces)
