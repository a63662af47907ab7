"""Waveform tables written by ngspice's wrdata."""

import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    """A table that is missing, garbled or lacks a signal."""


def read_table(path):
    """{name: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(map(math.isfinite, values)):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def signal(table, name):
    """One signal of a table, by its ngspice name."""
    try:
        return table[name.lower()]
    except KeyError:
        raise WaveformError(f"the table has no {name}; it has {', '.join(table)}") from None


def crossings(time, values, level, rising):
    """Times at which values cross level upwards (rising) or downwards, interpolated linearly."""
    above = values > level
    if rising:
        steps = np.flatnonzero(~above[:-1] & above[1:])
    else:
        steps = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = values[steps], values[steps + 1]
    share = (level - before) / (after - before)
    return time[steps] + share * (time[steps + 1] - time[steps])


def value_at(time, values, when):
    """Values interpolated at the given times, which must lie inside the table."""
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if when.size and (when.min() < time[0] or when.max() > time[-1]):
        raise WaveformError(f"a time of {when.min():.4g} to {when.max():.4g} s lies outside the table")
    return np.interp(when, time, values)
