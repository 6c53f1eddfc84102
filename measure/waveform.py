import pathlib

import numpy as np


def load_wrdata(path, names):
    """Read an ngspice wrdata file whose columns come in (time, value) pairs."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"unreadable waveform file {path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise ValueError(f"{path} holds {table.shape} values, expected {2 * len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds values that are not finite")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path} has a time column that does not increase")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, linearly interpolated."""
    above = value >= level
    if rising:
        index = np.where(~above[:-1] & above[1:])[0]
    else:
        index = np.where(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty file")
    names = lines[0].split()
    if len(names) < 2:
        raise ValueError(f"{path}: no header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite sample")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


def rising_crossings(time, values, level):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise ValueError("time and values must be 1-D arrays of one length")
    return crossings(time, values, level, rising=True)
