#!/usr/bin/env python3
"""Figures of the step bench from step.dat."""

import sys

import common
from common import measure

WINDOW_SHARE = 0.25
SETTLE_SHARE = 0.05


def input_edges(t, source):
    low, high = float(source.min()), float(source.max())
    if high - low < 5e-3:
        raise ValueError(f"the input moves by {1e3 * (high - low):.3g} mV, expected a 10 mV step")
    middle = 0.5 * (low + high)
    rises = measure.crossings(t, source, middle, "rise")
    falls = measure.crossings(t, source, middle, "fall")
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise ValueError(f"expected one input rise and then one fall, got {len(rises)} and {len(falls)}")
    return float(rises[0]), float(falls[0])


def final_mean(t, out, clock, level, t_begin, t_end):
    """Mean over the whole periods of the segment's last quarter, and where that window starts."""
    edges = common.periods_in(t, clock, level, t_end - WINDOW_SHARE * (t_end - t_begin), t_end)
    return measure.window_mean(t, out, edges[0], edges[-1]), float(edges[0])


def averaged(t, out, clock, level, t_begin, t_end):
    """Period averages from the last whole period before t_begin up to t_end."""
    edges = measure.crossings(t, clock, level, "rise")
    before = edges[edges <= t_begin]
    if len(before) < 2:
        raise ValueError(f"no whole clock period before {1e6 * t_begin:.4g} us")
    begin = before[-2]
    return measure.period_average(t, out, common.periods_in(t, clock, level, begin, t_end))


def check_settled(t_mid, mean, y_final, band, t_begin, t_window, what):
    settle = measure.settling_time(t_mid, mean, y_final, band, t_begin)
    if t_begin + settle > t_window:
        raise ValueError(
            f"{what}: settles into +-{1e3 * band:.3g} mV at {1e6 * (t_begin + settle):.4g} us, "
            f"after its averaging window starts at {1e6 * t_window:.4g} us"
        )


def one_step(t, out, clock, level, y_start, t_edge, t_end, what):
    y_final, t_window = final_mean(t, out, clock, level, t_edge, t_end)
    t_mid, mean = averaged(t, out, clock, level, t_edge, t_end)
    band = SETTLE_SHARE * abs(y_final - y_start)
    check_settled(t_mid, mean, y_final, band, t_edge, t_window, what)
    rise = measure.rise_time(t_mid, mean, y_start, y_final)
    result = {
        "y_start": y_start,
        "y_final": y_final,
        "rise_s": rise,
        "gbw_hz": measure.gbw_from_rise(rise),
        "overshoot_pct": measure.overshoot_pct(t_mid, mean, y_start, y_final),
    }
    print(
        f"{what}: {1e3 * y_start:.4f} to {1e3 * y_final:.4f} mV, rise {1e6 * rise:.4g} us, "
        f"overshoot {result['overshoot_pct']:.3g} %",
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
    data = common.load("step.dat", ["v(out)", "v(src)", "v(xdut.xota.pd)", "v(vdd)"])
    t, out, clock = data["time"], data["v(out)"], data["v(xdut.xota.pd)"]
    level = 0.5 * common.supply_level(data)
    t_up, t_down = input_edges(t, data["v(src)"])

    # level before the first step
    y_before, t_window = final_mean(t, out, clock, level, t[0], t_up)
    t_mid, mean = measure.period_average(t, out, common.periods_in(t, clock, level, t[0], t_up))

    up = one_step(t, out, clock, level, y_before, t_up, t_down, "rising step")
    band = SETTLE_SHARE * abs(up["y_final"] - y_before)
    check_settled(t_mid, mean, y_before, band, float(t_mid[0]), t_window, "level before the rising step")
    down = one_step(t, out, clock, level, up["y_final"], t_down, float(t[-1]), "falling step")
    return combine([up, down])


if __name__ == "__main__":
    common.report(figures)
