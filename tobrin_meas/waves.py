import warnings
from pathlib import Path

import numpy as np


# TABLE READER

def read_table(path):
    """Return {vector name: float array} from an ngspice wrdata file.

    The file must be written after `set wr_vecnames` (header line of names).
    With `set wr_singlescale` the first column is the scale. Without it the
    scale is repeated before every vector, and the copies are merged. Raises
    ValueError on a missing, empty or garbled file.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: cannot read ({error})") from None

    lines = text.splitlines()
    first = next((index for index, line in enumerate(lines) if line.strip()), None)
    if first is None:
        raise ValueError(f"{path}: empty file")
    names = lines[first].split()
    if _is_number(names[0]):
        raise ValueError(f"{path}: no header line of vector names "
                         "(set wr_vecnames before wrdata)")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(lines[first + 1:], ndmin=2)
    except ValueError:
        _find_bad_row(path, lines, first, len(names))
        raise ValueError(f"{path}: cannot parse the table") from None
    if data.size == 0:
        raise ValueError(f"{path}: header but no data")
    if data.shape[1] != len(names):
        _find_bad_row(path, lines, first, len(names))
        raise ValueError(f"{path}: {data.shape[1]} columns, header has {len(names)}")
    bad_rows = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if bad_rows.size:
        raise ValueError(f"{path}: NaN or infinite value in data row {bad_rows[0] + 1}")

    table = {}
    for column, name in enumerate(names):
        values = data[:, column]
        if name in table:
            if not np.array_equal(table[name], values):
                raise ValueError(f"{path}: two different columns named {name!r} "
                                 "(a complex vector or a repeated name)")
            continue
        table[name] = values

    scale = names[0]
    if scale == "time" and np.any(np.diff(table[scale]) <= 0):
        row = int(np.flatnonzero(np.diff(table[scale]) <= 0)[0]) + 2
        raise ValueError(f"{path}: time does not increase at data row {row}")
    return table


def _find_bad_row(path, lines, first, width):
    for number, line in enumerate(lines[first + 1:], first + 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {width}")
        for field in fields:
            if not _is_number(field):
                raise ValueError(f"{path}:{number}: non-numeric field {field!r}")


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


# TRACE CHECKS

def trace(t, v=None):
    """Return t (and v) as float arrays after checking shape and order."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("time must be a 1-D array of two or more points")
    if not np.all(np.isfinite(t)):
        raise ValueError("time holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    if v is None:
        return t
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape:
        raise ValueError(f"signal has shape {v.shape}, time has {t.shape}")
    if not np.all(np.isfinite(v)):
        raise ValueError("signal holds NaN or infinite values")
    return t, v


def _limits(start, stop):
    start = -np.inf if start is None else float(start)
    stop = np.inf if stop is None else float(stop)
    if not start < stop:
        raise ValueError(f"window start {start:g} is not before stop {stop:g}")
    return start, stop


# WINDOWS

def window(t, start=None, stop=None):
    """Boolean mask of the samples with start <= t <= stop (None is open)."""
    start, stop = _limits(start, stop)
    t = np.asarray(t, dtype=float)
    return (t >= start) & (t <= stop)


def segment(t, v, start=None, stop=None):
    """Return (t, v) cut to [start, stop], with interpolated end points.

    Raises ValueError when the window reaches outside the data, because that
    usually means the simulation stopped early.
    """
    t, v = trace(t, v)
    start, stop = _limits(start, stop)
    slack = 1e-9 * (t[-1] - t[0])
    if start == -np.inf:
        start = t[0]
    if stop == np.inf:
        stop = t[-1]
    if start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(f"window {start:g} to {stop:g} s reaches outside the data "
                         f"({t[0]:g} to {t[-1]:g} s)")
    start, stop = max(start, t[0]), min(stop, t[-1])
    if not start < stop:
        raise ValueError("window is empty")

    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return times, values


def uniform(t, v, step):
    """Resample v on a uniform grid from t[0] by step, by linear interpolation."""
    t, v = trace(t, v)
    step = float(step)
    if not step > 0:
        raise ValueError(f"step must be positive, got {step:g}")
    count = int(np.floor((t[-1] - t[0]) / step * (1 + 1e-12))) + 1
    if count < 2:
        raise ValueError(f"step {step:g} s is longer than the trace")
    times = t[0] + step * np.arange(count)
    return times, np.interp(times, t, v)
