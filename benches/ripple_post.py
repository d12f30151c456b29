#!/usr/bin/env python3
"""Figure of the ripple bench from ripple.dat."""

import sys

import numpy as np

import common
from common import measure

TOLERANCE = 0.5e-3
TOGGLE_HZ = 100e3


def check_toggles(t, y, level, t_start, t_stop, frequency=TOGGLE_HZ):
    """Raise unless y crosses level both ways at the given frequency inside the window."""
    expected = (t_stop - t_start) * frequency
    for direction in ("rise", "fall"):
        times = measure.crossings(t, y, level, direction)
        times = times[(times >= t_start) & (times <= t_stop)]
        if len(times) < max(2, round(expected) - 1):
            raise ValueError(
                f"the node makes {len(times)} {direction} crossings of {level:.3g} V "
                f"in {1e6 * (t_stop - t_start):.3g} us, expected about {expected:.3g}"
            )
        period = (times[-1] - times[0]) / (len(times) - 1)
        if abs(period * frequency - 1) > 0.05:
            raise ValueError(f"the node's {direction} edges come every {1e6 * period:.4g} us")


STAGES = [f"v(a{index})" for index in range(1, 9)]


def toggling_stages(t, data, level, t_start, t_stop):
    """How many chain outputs, counted from the first, toggle at 100 kHz inside the window."""
    count = 0
    for name in STAGES:
        try:
            check_toggles(t, data[name], level, t_start, t_stop)
        except ValueError:
            break
        count += 1
    return count


def aggressor_pulses(t, current, t_start, t_stop, frequency=TOGGLE_HZ):
    """Mean charge drawn from the supply per toggle period and the median of each period's peak current."""
    periods = int((t_stop - t_start) * frequency)
    if periods < 2:
        raise ValueError(f"the window holds {periods} aggressor periods, need 2")
    edges = t_stop - np.arange(periods, -1, -1) / frequency
    _, means = measure.period_average(t, current, edges)
    peaks = []
    for first, second in zip(edges, edges[1:]):
        inside = (t >= first) & (t < second)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"the aggressor period from {first * 1e6:.4g} us holds too few samples")
        peaks.append(float(np.max(current[inside])))
    return float(np.mean(means)) / frequency, float(np.median(peaks))


def settled_ripple(data, t_start):
    """Peak-to-peak of OUT from t_start to the end, once the output has settled over that window."""
    t, out = data["time"], data["v(out)"]
    threshold = 0.5 * common.supply_level(data)
    common.settled_mean(t, out, data["v(xdut.xota.pd)"], threshold, t[-1], TOLERANCE)
    return measure.peak_to_peak(t, out, t_start, float(t[-1]))


def figures():
    data = common.load("ripple.dat", ["v(out)", "v(xdut.xota.pd)", "v(vdd)", "v(a0)", *STAGES, "i(vaggressor)"])
    t = data["time"]
    threshold = 0.5 * common.supply_level(data)
    t_start = float(t[-1]) - common.WINDOW

    # the source's own edges must reach the chain at every corner
    check_toggles(t, data["v(a0)"], threshold, t_start, float(t[-1]))
    stages = toggling_stages(t, data, threshold, t_start, float(t[-1]))
    charge, peak = aggressor_pulses(t, data["i(vaggressor)"], t_start, float(t[-1]))

    ripple = settled_ripple(data, t_start)
    print(f"peak-to-peak over {1e6 * t_start:.4g} to {1e6 * t[-1]:.4g} us", file=sys.stderr)
    found = {
        "ripple_mv": 1e3 * ripple,
        "aggressor_stages": stages,
        "aggressor_charge_fc": 1e15 * charge,
        "aggressor_peak_ua": 1e6 * peak,
    }

    # The run at half the step gives the halving change. When it can't be measured the figure is
    # left out, so its row fails as not measured while the ripple itself is still printed.
    try:
        half = common.load("ripple_half.dat", ["v(out)", "v(xdut.xota.pd)", "v(vdd)"])
        if abs(float(half["time"][-1]) - float(t[-1])) > 1e-9:
            raise ValueError(f"the half-step run ends at {1e6 * half['time'][-1]:.6g} us, not {1e6 * t[-1]:.6g} us")
        half_ripple = settled_ripple(half, t_start)
    except ValueError as error:
        print(f"no halving_change_mv: {error}", file=sys.stderr)
        return found
    print(f"ripple {1e3 * ripple:.4g} mV at the bench's step, {1e3 * half_ripple:.4g} mV at half of it", file=sys.stderr)
    found["halving_change_mv"] = 1e3 * abs(half_ripple - ripple)
    return found


if __name__ == "__main__":
    common.report(figures)
