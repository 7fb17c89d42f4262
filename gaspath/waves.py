"""Waveform files written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


def read_waves(path, names=None):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")

    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")

    header = lines[0].split()
    if not header or header[0] != "time":
        raise WaveformError(f"{path}: first line must name the columns, starting with time")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where the header names {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: value is not finite")
        rows.append(row)

    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: time does not increase")

    waves = {name: data[:, column] for column, name in enumerate(header)}
    for name in names or ():
        if name not in waves:
            raise WaveformError(f"{path}: no column {name}")
    return waves
