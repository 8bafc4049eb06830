import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path):
    """Read a file written by ngspice's wrdata with wr_singlescale and wr_vecnames set.

    Returns a dict of column name to array. The first column is the scale
    (time for a transient). A missing, empty or garbled file raises WaveError.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise WaveError(f"{path}: no data rows")

    names = [name.lower() for name in lines[0].split()]
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: repeated column names in header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: value not finite")
        rows.append(values)

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveError(f"{path}: scale column is not monotonic")
    return {name: table[:, index] for index, name in enumerate(names)}


def column(waves, name):
    key = name.lower()
    if key not in waves:
        raise WaveError(f"signal {name} not in waveform file (have {', '.join(sorted(waves))})")
    return waves[key]
