"""Step response figures: rise time, overshoot and settling."""

import math

import numpy as np

from .edges import crossings
from .waveform import check_finite, check_trace


def _step_size(y_start, y_final):
    y_start = check_finite(y_start, "y_start")
    y_final = check_finite(y_final, "y_final")
    if y_final == y_start:
        raise ValueError(f"step has no size (y_start = y_final = {y_start:.6g})")
    return y_start, y_final


def rise_time(t, y, y_start, y_final):
    """10-90% transition time of the step from y_start to y_final, rising or falling."""
    t, y = check_trace(t, y)
    y_start, y_final = _step_size(y_start, y_final)
    direction = "rise" if y_final > y_start else "fall"
    low = y_start + 0.1 * (y_final - y_start)
    high = y_start + 0.9 * (y_final - y_start)

    first = crossings(t, y, low, direction)
    if len(first) == 0:
        raise ValueError(f"the 10% point {low:.6g} is never crossed ({direction})")
    second = crossings(t, y, high, direction)
    second = second[second >= first[0]]
    if len(second) == 0:
        raise ValueError(f"the 90% point {high:.6g} is never crossed ({direction}) after the 10% point")
    return float(second[0] - first[0])


def overshoot_pct(t, y, y_start, y_final):
    """Largest excursion beyond y_final in the step's direction, in percent of the step; 0 if none."""
    t, y = check_trace(t, y)
    y_start, y_final = _step_size(y_start, y_final)
    sign = 1.0 if y_final > y_start else -1.0
    excursion = float(np.max(sign * (y - y_final)))
    if excursion <= 0.0:
        return 0.0
    return 100.0 * excursion / abs(y_final - y_start)


def settling_time(t, y, y_final, band, t_start):
    """Seconds from t_start until y enters [y_final - band, y_final + band] for the last time."""
    t, y = check_trace(t, y)
    y_final = check_finite(y_final, "y_final")
    band = check_finite(band, "band")
    t_start = check_finite(t_start, "t_start")
    if band <= 0:
        raise ValueError(f"band must be positive, got {band:.6g}")
    if not t[0] <= t_start < t[-1]:
        raise ValueError(f"t_start {t_start:.6g} s lies outside the record {t[0]:.6g} to {t[-1]:.6g} s")

    upper = y_final + band
    lower = y_final - band
    if not lower <= y[-1] <= upper:
        raise ValueError(f"y ends at {y[-1]:.6g}, outside the band {lower:.6g} to {upper:.6g}: not settled")

    # last sample outside, then the band edge it crosses on the way in
    after = np.flatnonzero(t >= t_start)
    outside = after[(y[after] > upper) | (y[after] < lower)]
    if len(outside) == 0:
        if t_start > t[0] and not lower <= np.interp(t_start, t, y) <= upper:
            index = after[0] - 1
        else:
            return 0.0
    else:
        index = outside[-1]
    edge = upper if y[index] > upper else lower
    fraction = (edge - y[index]) / (y[index + 1] - y[index])
    entry = t[index] + fraction * (t[index + 1] - t[index])
    return float(max(entry, t_start) - t_start)


def gbw_from_rise(rise_time_s):
    """Gain-bandwidth in Hz of a single-pole response with the given 10-90% rise time."""
    rise_time_s = check_finite(rise_time_s, "rise time")
    if rise_time_s <= 0:
        raise ValueError(f"rise time must be positive, got {rise_time_s:.6g} s")
    return 0.35 / rise_time_s


def window_shortfall(drift, half_spacing, tau):
    """How far a single pole with time constant tau still has to go from the mean of a window.

    drift is the difference between the means of the window's two halves, whose
    centres lie half_spacing apart. For y = Y - R exp(-t / tau) the shortfall is
    drift / (2 tanh(half_spacing / (2 tau))).
    """
    drift = check_finite(drift, "drift")
    half_spacing = check_finite(half_spacing, "half_spacing")
    tau = check_finite(tau, "tau")
    if half_spacing <= 0 or tau <= 0:
        raise ValueError(f"half_spacing and tau must be positive, got {half_spacing:.6g} and {tau:.6g} s")
    return drift / (2 * math.tanh(half_spacing / (2 * tau)))
