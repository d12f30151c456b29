"""Reading ngspice wrdata files and checking sampled traces."""

import math
import os
import warnings

import numpy as np


def _fail(path, reason):
    raise ValueError(f"{path}: {reason}")


def load_wrdata(path, names=None):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into a dict of arrays keyed by vector name."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        _fail(path, "file not found")
    header, header_line = _read_header(path)
    if header is None:
        _fail(path, "file is empty")
    if all(_is_number(field) for field in header):
        _fail(path, f"line {header_line} holds numbers where the vector names belong (no header, set wr_vecnames)")
    if header[0] != "time":
        _fail(path, f"first column is '{header[0]}', expected the time scale (set wr_singlescale)")
    if len(set(header)) != len(header):
        _fail(path, "header repeats a vector name")

    if names is None:
        wanted = header
    else:
        if isinstance(names, str):
            names = [names]
        missing = [name for name in names if name not in header]
        if missing:
            _fail(path, f"no column {', '.join(missing)} (header has {' '.join(header)})")
        wanted = ["time"] + [name for name in names if name != "time"]

    # body
    # loadtxt is the fast path. On any complaint the file is read again line by
    # line, only to name the offending line.
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, skiprows=header_line, ndmin=2, comments=None)
    except ValueError as error:
        _diagnose_body(path, header_line, len(header))
        _fail(path, str(error))
    if data.shape[0] and data.shape[1] != len(header):
        _diagnose_body(path, header_line, len(header))
        _fail(path, f"rows have {data.shape[1]} fields, header has {len(header)}")
    if data.shape[0] < 2:
        _fail(path, f"only {data.shape[0]} data rows, need at least 2")
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0])
        _fail(path, f"data row {row + 1} has a non-finite value")

    # repeated breakpoints
    # ngspice can write one time point twice at a breakpoint (often equal only at
    # the printed precision), so an exact repeat is dropped and the later row kept.
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        row = int(np.argmax(step < 0)) + 1
        _fail(path, f"time goes backwards at data row {row + 1} ({time[row - 1]:.9g} s then {time[row]:.9g} s)")
    data = data[np.append(step > 0, True)]
    if len(data) < 2:
        _fail(path, "fewer than 2 distinct time points")

    columns = {name: data[:, header.index(name)].copy() for name in wanted}
    columns["time"] = data[:, 0].copy()
    return columns


def _read_header(path):
    with open(path, encoding="ascii", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            if line.strip():
                return line.split(), number
    return None, 0


def _diagnose_body(path, header_line, width):
    with open(path, encoding="ascii", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if number <= header_line or not fields:
                continue
            if len(fields) != width:
                _fail(path, f"line {number} has {len(fields)} fields, header has {width}")
            for field in fields:
                if not _is_number(field):
                    _fail(path, f"line {number} has a non-numeric field '{field}'")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def check_trace(t, y):
    """Return t and y as float arrays after checking they form one sampled trace."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.ndim != 1:
        raise ValueError("t and y must be one-dimensional")
    if len(t) != len(y):
        raise ValueError(f"t has {len(t)} samples and y has {len(y)}")
    if len(t) < 2:
        raise ValueError("a trace needs at least 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("trace holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, y


def check_finite(value, what):
    """Return value as a float, raising if it is not a finite number."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{what} must be finite, got {number}")
    return number


def check_window(t, t_start, t_stop):
    """Return the window limits as floats after checking they lie inside the record."""
    t_start = check_finite(t_start, "t_start")
    t_stop = check_finite(t_stop, "t_stop")
    if t_stop <= t_start:
        raise ValueError(f"window ends at {t_stop:.6g} s before it starts at {t_start:.6g} s")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(
            f"window {t_start:.6g} to {t_stop:.6g} s lies outside the record {t[0]:.6g} to {t[-1]:.6g} s"
        )
    return t_start, t_stop


def integral_at(t, y, x):
    """Integral of the piecewise-linear y from t[0] to each point of x."""
    x = np.asarray(x, dtype=float)
    area = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    index = np.clip(np.searchsorted(t, x, side="right") - 1, 0, len(t) - 2)
    y_at_x = np.interp(x, t, y)
    return area[index] + 0.5 * (y[index] + y_at_x) * (x - t[index])


def window(t, y, t_start, t_stop):
    """Samples of y inside [t_start, t_stop] with interpolated end points."""
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, y)], y[inside], [np.interp(t_stop, t, y)]))
    return times, values
