#!/usr/bin/env python3
"""Figures of the step bench from step_rise.dat and step_fall.dat."""

import math
import sys

import common
from common import measure

STEP = 10e-3
SETTLE_SHARE = 0.05
DRIFT = 0.2e-3
ITERATIONS = 20
COLUMNS = ["v(out)", "v(src)", "v(xdut.xota.pd)", "v(vdd)"]


def input_edge(t, source, direction):
    """Time of the one input step of the record, which must go in the given direction."""
    low, high = float(source.min()), float(source.max())
    if not 0.5 * STEP < high - low < 1.5 * STEP:
        raise ValueError(f"the input moves by {1e3 * (high - low):.3g} mV, expected a {1e3 * STEP:.3g} mV step")
    middle = 0.5 * (low + high)
    other = "fall" if direction == "rise" else "rise"
    wanted = measure.crossings(t, source, middle, direction)
    unwanted = measure.crossings(t, source, middle, other)
    if len(wanted) != 1 or len(unwanted):
        raise ValueError(f"expected one input {direction} and no {other}, got {len(wanted)} and {len(unwanted)}")
    return float(wanted[0])


def window_mean(t, out, clock, level, t_stop, what):
    """Settled mean over the window that ends at t_stop, its first and last edge, and its drift."""
    try:
        return common.settled_mean(t, out, clock, level, t_stop, DRIFT)
    except ValueError as error:
        raise ValueError(f"{what}: {error}") from None


def final_value(t_mid, mean, y_start, y_window, drift, window):
    """The value the step heads for, beyond the final window's mean by the shortfall of a single pole.

    The time constant is the one that the rise itself gives, so the two are found
    together by a fixed number of iterations. The drift only ever moves the value
    away from the start, so the gain-bandwidth can read low, never high.
    """
    sign = 1.0 if y_window > y_start else -1.0
    half_spacing = 0.5 * (window[1] - window[0])
    target = y_window
    for _ in range(ITERATIONS):
        tau = measure.rise_time(t_mid, mean, y_start, target) / math.log(9)
        target = y_window + sign * measure.window_shortfall(abs(drift), half_spacing, tau)
    return target


def check_settled(t_mid, mean, y_final, band, t_begin, t_window, what):
    settle = measure.settling_time(t_mid, mean, y_final, band, t_begin)
    if t_begin + settle > t_window:
        raise ValueError(
            f"{what}: settles into +-{1e3 * band:.3g} mV at {1e6 * (t_begin + settle):.4g} us, "
            f"after its averaging window starts at {1e6 * t_window:.4g} us"
        )


def one_step(data, direction, clock_name="v(xdut.xota.pd)"):
    t, out, clock, source = data["time"], data["v(out)"], data[clock_name], data["v(src)"]
    level = 0.5 * common.supply_level(data)
    t_edge = input_edge(t, source, direction)
    what = {"rise": "rising step", "fall": "falling step"}[direction]

    # settled before the step
    y_start, (t_before, _), _ = window_mean(t, out, clock, level, t_edge, f"output before the {what}")
    t_mid, mean = measure.period_average(t, out, common.periods_in(t, clock, level, t[0], t_edge))
    band = SETTLE_SHARE * STEP
    check_settled(t_mid, mean, y_start, band, float(t_mid[0]), t_before, f"output before the {what}")

    # settled after it
    y_final, window, drift = window_mean(t, out, clock, level, float(t[-1]), what)
    t_after = window[0]
    if t_after - t_edge < common.SETTLE:
        raise ValueError(
            f"{what}: the final window starts {1e6 * (t_after - t_edge):.4g} us after the step, "
            f"need {1e6 * common.SETTLE:.4g} us"
        )
    edges = measure.crossings(t, clock, level, "rise")
    before = edges[edges <= t_edge]
    if len(before) < 2:
        raise ValueError(f"{what}: no whole clock period before {1e6 * t_edge:.4g} us")
    t_mid, mean = measure.period_average(t, out, common.periods_in(t, clock, level, before[-2], float(t[-1])))

    # the output must follow the input's sign and most of its size
    moved = y_final - y_start
    sign = 1.0 if direction == "rise" else -1.0
    if sign * moved < 0.5 * STEP:
        raise ValueError(f"{what}: the output moves by {1e3 * moved:+.4g} mV for a {1e3 * sign * STEP:+.3g} mV input step")
    check_settled(t_mid, mean, y_final, SETTLE_SHARE * abs(moved), t_edge, t_after, what)

    # After three time constants a single pole is still 3% short in the final window, which
    # would read the gain-bandwidth 13% high, so the rise is taken to the value it heads for.
    # Overshoot is taken against the window's own mean, which reads it high if anything.
    y_target = final_value(t_mid, mean, y_start, y_final, drift, window)
    rise = measure.rise_time(t_mid, mean, y_start, y_target)
    result = {"gbw_hz": measure.gbw_from_rise(rise), "overshoot_pct": measure.overshoot_pct(t_mid, mean, y_start, y_final)}
    print(
        f"{what}: {1e3 * y_start:.4f} to {1e3 * y_final:.4f} mV in the final window, heading for "
        f"{1e3 * y_target:.4f} mV, 10-90% in {1e6 * rise:.4g} us, overshoot {result['overshoot_pct']:.3g} %",
        file=sys.stderr,
    )
    return result


def combine(steps):
    """The lower gain-bandwidth and the larger overshoot of the steps."""
    return {
        "gbw_khz": common.lowest([step["gbw_hz"] for step in steps]) / 1e3,
        "overshoot_pct": common.highest([step["overshoot_pct"] for step in steps]),
    }


def figures():
    rising = one_step(common.load("step_rise.dat", COLUMNS), "rise")
    falling = one_step(common.load("step_fall.dat", COLUMNS), "fall")
    return combine([rising, falling])


if __name__ == "__main__":
    common.report(figures)
