"""Simulation records"""

from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A record that is missing, garbled or lacks a needed vector."""


def read_wrdata(path, needed=(), finite=True):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    With finite=False, values that are not finite are kept for the caller to judge.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise RecordError(f"{path}: fewer than two samples")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from None

    data = np.array(rows)
    if finite and not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: non-finite values")
    if not np.all(np.isfinite(data[:, 0])) or np.any(np.diff(data[:, 0]) < 0):
        raise RecordError(f"{path}: the scale column {names[0]} runs backwards")

    record = {name.lower(): data[:, index] for index, name in enumerate(names)}
    missing = [name for name in needed if name.lower() not in record]
    if missing:
        raise RecordError(f"{path}: missing vectors {', '.join(missing)}")
    return record


def value_at(time, signal, instant):
    """Linear interpolation of a signal at one instant inside the record."""
    if not time[0] <= instant <= time[-1]:
        raise RecordError(f"instant {instant:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(instant, time, signal))


def rising_edges(time, signal, threshold):
    """Instants where a signal crosses the threshold upwards, interpolated."""
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, signal, threshold):
    """Instants where a signal crosses the threshold downwards, interpolated."""
    return rising_edges(time, -np.asarray(signal), -threshold)


def read_points(path, tag, columns):
    """Rows that a deck echoed as 'TAG value value ...' into its log."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such log")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != columns + 1:
            raise RecordError(f"{path}:{number}: '{line.strip()}' has {len(fields) - 1} values, not {columns}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise RecordError(f"{path}:{number}: '{line.strip()}' is not numeric") from None
        if not np.all(np.isfinite(values)):
            raise RecordError(f"{path}:{number}: '{line.strip()}' is not finite")
        rows.append(values)
    if not rows:
        raise RecordError(f"{path}: no '{tag}' rows")
    return np.array(rows)
