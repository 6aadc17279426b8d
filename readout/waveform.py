"""Waveform files and run logs."""
import math
import re
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    """A measurement that cannot give a trustworthy figure."""


def read_wrdata(path, signals):
    """Read an ngspice wrdata file of `signals` vectors; return time and one array a signal.

    ngspice writes a time column before each vector, so a file of n signals has 2n columns.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != 2 * signals:
            raise MeasurementError(f"{path}:{number}: {len(values)} columns, expected {2 * signals}")
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    if len(rows) < 3:
        raise MeasurementError(f"{path} holds {len(rows)} rows, too few for a waveform")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, [table[:, 2 * index + 1] for index in range(signals)]


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(path):
    """Figures printed as `name = number` in a log; a name printed twice keeps its last value.

    A name printed with one word that is not a number (nan, or a garbled value) is kept as NaN,
    so that `figure` refuses it instead of reporting it missing.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1].lower()] = float(match[2])
        elif match := PRINTED.match(line):
            figures[match[1].lower()] = math.nan
    return figures


def figure(figures, name):
    """One figure by name, or an error that names what is missing."""
    if name.lower() not in figures:
        raise MeasurementError(f"the run printed no {name}")
    value = figures[name.lower()]
    if math.isnan(value):
        raise MeasurementError(f"{name} is not a number")
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value
