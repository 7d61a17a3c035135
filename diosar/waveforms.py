"""Bench output files"""

import os
from pathlib import Path

import numpy as np


class BenchDataError(RuntimeError):
    """A bench wrote no data, or data that cannot be read."""


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.2"))


def read_table(path, needed=()):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchDataError(f"{path} holds no data")
    names = [name.lower().removeprefix("v(").removesuffix(")") for name in lines[0].split()]
    try:
        values = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchDataError(f"{path} has a line that is not numbers: {error}") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise BenchDataError(f"{path} has rows that do not match its {len(names)} names")
    if not np.all(np.isfinite(values)):
        raise BenchDataError(f"{path} holds a value that is not finite")
    table = dict(zip(names, values.T))
    if missing := [name for name in needed if name not in table]:
        raise BenchDataError(f"{path} lacks {', '.join(missing)}")
    return table


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level, interpolated."""
    above = signal > level
    index = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def at(time, signal, instants):
    return np.interp(instants, time, signal)
