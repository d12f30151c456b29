#!/usr/bin/env python3
"""Figure of the ripple bench from ripple.dat."""

import sys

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
                f"the last inverter makes {len(times)} {direction} crossings of {level:.3g} V "
                f"in {1e6 * (t_stop - t_start):.3g} us, expected about {expected:.3g}"
            )
        period = (times[-1] - times[0]) / (len(times) - 1)
        if abs(period * frequency - 1) > 0.05:
            raise ValueError(f"the last inverter's {direction} edges come every {1e6 * period:.4g} us")


def figures():
    data = common.load("ripple.dat", ["v(out)", "v(xdut.xota.pd)", "v(vdd)", "v(a8)"])
    t, out = data["time"], data["v(out)"]
    threshold = 0.5 * common.supply_level(data)
    t_start = float(t[-1]) - common.WINDOW

    check_toggles(t, data["v(a8)"], threshold, t_start, float(t[-1]))
    common.settled_mean(t, out, data["v(xdut.xota.pd)"], threshold, t[-1], TOLERANCE)
    ripple = measure.peak_to_peak(t, out, t_start, float(t[-1]))
    print(f"peak-to-peak over {1e6 * t_start:.4g} to {1e6 * t[-1]:.4g} us", file=sys.stderr)
    return {"ripple_mv": 1e3 * ripple}


if __name__ == "__main__":
    common.report(figures)
