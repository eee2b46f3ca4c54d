"""Readers for the tables that the benches write with wrdata."""

import os

import numpy as np


class WaveError(Exception):
    pass


def read_wrdata(path):
    """Column names and values of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise WaveError(f"{path} holds no data")
    if any(len(row) != len(header) for row in rows):
        raise WaveError(f"{path} has a row of the wrong length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveError(f"{path} holds a value that is not a number") from error
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path} holds a value that is not finite")
    return [name.lower() for name in header], data


def read_table(path, columns):
    """Columns by name from a wrdata file, the first being time."""
    names, data = read_wrdata(path)
    table = {}
    for column in columns:
        if column.lower() not in names:
            raise WaveError(f"{path} has no column {column}")
        table[column] = data[:, names.index(column.lower())]
    time = table[columns[0]]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return table


def crossings(time, signal, level, edge):
    """Times at which signal crosses level, rising or falling, by linear interpolation."""
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(edge)
    left, right = signal[index], signal[index + 1]
    share = (level - left) / (right - left)
    return time[index] + share * (time[index + 1] - time[index])


def value_at(time, signal, instants):
    """Signal at each instant, which must lie inside the record."""
    instants = np.atleast_1d(instants)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise WaveError("an instant lies outside the record")
    return np.interp(instants, time, signal)


def supply_voltage():
    """The corner's vdd, which signoff passes to every post script."""
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise WaveError("SIGNOFF_VDD is not set to a number") from error
    if not np.isfinite(vdd) or vdd <= 0:
        raise WaveError("SIGNOFF_VDD is out of range")
    return vdd
