"""Level crossings and averages over whole periods."""

import numpy as np

from .waveform import check_finite, check_trace, check_window, integral_at, window


def crossings(t, v, level, direction):
    """Times at which v crosses level in the given direction ("rise" or "fall"), linearly interpolated."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', got {direction!r}")
    t, v = check_trace(t, v)
    level = check_finite(level, "level")

    # A sample exactly on the level counts as above it, so a touch gives one rise and one fall.
    above = v >= level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def period_average(t, y, edges):
    """Exact time-average of the piecewise-linear y between each pair of consecutive edges, as (t_mid, mean)."""
    t, y = check_trace(t, y)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < 2:
        raise ValueError(f"need at least 2 edges, got {edges.size}")
    if not np.all(np.isfinite(edges)):
        raise ValueError("edges hold a non-finite value")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges are not strictly increasing")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError(f"edges {edges[0]:.6g} to {edges[-1]:.6g} s lie outside the record {t[0]:.6g} to {t[-1]:.6g} s")

    area = integral_at(t, y, edges)
    mean = np.diff(area) / np.diff(edges)
    return 0.5 * (edges[:-1] + edges[1:]), mean


def whole_periods(t, v, level, t_start=None, t_stop=None, least=1):
    """Rising crossings of the clock v inside the window, bounding at least `least` whole periods."""
    t, v = check_trace(t, v)
    low = t[0] if t_start is None else t_start
    high = t[-1] if t_stop is None else t_stop
    low, high = check_window(t, low, high)
    if int(least) != least or least < 1:
        raise ValueError(f"least must be a whole number of periods, at least 1, got {least!r}")

    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= low) & (edges <= high)]
    if len(edges) < least + 1:
        raise ValueError(
            f"{max(len(edges) - 1, 0)} whole periods ({len(edges)} rising crossings of {level:.6g}) "
            f"between {low:.6g} and {high:.6g} s, need at least {int(least)}"
        )
    return edges


def window_mean(t, y, t_start, t_stop):
    """Exact time-average of the piecewise-linear y over [t_start, t_stop]."""
    t, y = check_trace(t, y)
    t_start, t_stop = check_window(t, t_start, t_stop)
    area = integral_at(t, y, [t_start, t_stop])
    return float((area[1] - area[0]) / (t_stop - t_start))


def peak_to_peak(t, y, t_start, t_stop):
    """Largest less smallest value of y over [t_start, t_stop], end points interpolated."""
    t, y = check_trace(t, y)
    t_start, t_stop = check_window(t, t_start, t_stop)
    count = np.count_nonzero((t >= t_start) & (t <= t_stop))
    if count < 2:
        raise ValueError(f"window {t_start:.6g} to {t_stop:.6g} s holds {count} samples, need at least 2")
    _, values = window(t, y, t_start, t_stop)
    return float(values.max() - values.min())
