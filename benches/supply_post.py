#!/usr/bin/env python3
"""Figure of the supply bench from supply.dat."""

import math
import sys

import common
from common import measure

STEP = 20e-3
TOLERANCE = 0.05e-3
RESOLUTION = 3.0


def supply_step(t, supply):
    low, high = float(supply[0]), float(supply[-1])
    if not 0.5 * STEP < high - low < 1.5 * STEP:
        raise ValueError(f"the supply moves from {low:.6g} to {high:.6g} V, expected a {1e3 * STEP:.3g} mV step")
    rises = measure.crossings(t, supply, 0.5 * (low + high), "rise")
    if len(rises) != 1:
        raise ValueError(f"expected one supply step, found {len(rises)}")
    return low, float(rises[0])


def rejection_db(shift, noise):
    """20 log10 of the supply step over the output shift plus its uncertainty, a lower bound."""
    bound = abs(shift) + RESOLUTION * noise
    if not bound > 0:
        raise ValueError("output shift and drift are both zero, so the shift is not resolved")
    return 20 * math.log10(STEP / bound)


def drift_between(drift, window_before, window_after):
    """A window's drift, which is between its halves, scaled to the time between the two windows."""
    spacing = 0.25 * (window_before[1] - window_before[0] + window_after[1] - window_after[0])
    separation = 0.5 * (sum(window_after) - sum(window_before))
    return drift * separation / spacing


def figures():
    data = common.load("supply.dat", ["v(out)", "v(xdut.xota.pd)", "v(vdd)"])
    t, out, clock = data["time"], data["v(out)"], data["v(xdut.xota.pd)"]
    nominal, t_step = supply_step(t, data["v(vdd)"])
    threshold = 0.5 * nominal

    try:
        before, window_before, drift_before = common.settled_mean(t, out, clock, threshold, t_step, TOLERANCE)
    except ValueError as error:
        raise ValueError(f"before the supply step: {error}") from None
    try:
        after, window_after, drift_after = common.settled_mean(t, out, clock, threshold, t[-1], TOLERANCE)
    except ValueError as error:
        raise ValueError(f"after the supply step: {error}") from None
    if window_after[0] - t_step < common.SETTLE:
        raise ValueError(
            f"the window after the supply step starts {1e6 * (window_after[0] - t_step):.4g} us after it, "
            f"need {1e6 * common.SETTLE:.4g} us"
        )

    # A slow drift between the two windows is not the supply's doing, and it can be as
    # large as the shift itself, so the figure takes the shift plus three times the
    # drift scaled to the time between the windows. It can read low, never high.
    shift = after - before
    noise = drift_between(max(drift_before, drift_after), window_before, window_after)
    print(
        f"output {1e3 * before:.4f} mV before, {1e3 * after:.4f} mV after, "
        f"drift {1e3 * drift_before:.3g} and {1e3 * drift_after:.3g} mV a half window, {1e3 * noise:.3g} mV between them",
        file=sys.stderr,
    )
    return {"psrr_db": rejection_db(shift, noise)}


if __name__ == "__main__":
    common.report(figures)
