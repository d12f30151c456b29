#!/usr/bin/env python3
"""Figures of the level bench from level.dat."""

import sys

import common
from common import measure

WINDOW = 50e-6
TOLERANCE = 1e-3


def figures():
    data = common.load("level.dat", ["v(out)", "v(src)", "v(xdut.xota.pd)", "v(vdd)", "i(vdd)"])
    t = data["time"]
    supply = common.supply_level(data)
    error, (t_start, t_stop), drift = common.settled_mean(
        t, data["v(out)"] - data["v(src)"], data["v(xdut.xota.pd)"], 0.5 * supply, t[-1], WINDOW, TOLERANCE
    )

    # the source's branch current flows out of its positive node, so it reads negative
    current = -measure.window_mean(t, data["i(vdd)"], t_start, t_stop)
    if current <= 0:
        raise ValueError(f"the supply delivers {current:.3g} A")
    print(f"error {1e3 * error:.4f} mV, drift {1e3 * drift:.3g} mV, supply current {1e9 * current:.4g} nA", file=sys.stderr)
    return {"error_mv": 1e3 * abs(error), "power_nw": 1e9 * supply * current}


if __name__ == "__main__":
    common.report(figures)
