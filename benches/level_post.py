#!/usr/bin/env python3
"""Figures of the level bench from level.dat."""

import sys

import common
from common import measure

TOLERANCE = 1e-3
COLUMNS = ["v(out)", "v(src)", "v(xdut.xota.pd)", "v(vdd)", "i(vcore)"]


def figures():
    data = common.load("level.dat", COLUMNS)
    t = data["time"]
    supply = common.supply_level(data)
    error, (t_start, t_stop), drift = common.settled_mean(
        t, data["v(out)"] - data["v(src)"], data["v(xdut.xota.pd)"], 0.5 * supply, t[-1], TOLERANCE
    )

    # vcore sits in series with the follower's supply pin, so its current is the follower's own
    current = measure.window_mean(t, data["i(vcore)"], t_start, t_stop)
    if current <= 0:
        raise ValueError(f"the follower draws {current:.3g} A from its supply")
    print(f"error {1e3 * error:.4f} mV, drift {1e3 * drift:.3g} mV, supply current {1e9 * current:.4g} nA", file=sys.stderr)
    return {"error_mv": 1e3 * abs(error), "power_nw": 1e9 * supply * current}


if __name__ == "__main__":
    common.report(figures)
