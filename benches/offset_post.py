#!/usr/bin/env python3
"""Figure of the offset bench from offset.dat."""

import sys

import common

TOLERANCE = 0.5e-3


def figures():
    data = common.load("offset.dat", ["v(out)", "v(src)", "v(xdut.xota.pd)", "v(vdd)"])
    t = data["time"]
    threshold = 0.5 * common.supply_level(data)
    offset, _, drift = common.settled_mean(
        t, data["v(out)"] - data["v(src)"], data["v(xdut.xota.pd)"], threshold, t[-1], TOLERANCE
    )
    print(f"drift between the halves of the window {1e3 * drift:.3g} mV", file=sys.stderr)
    return {"offset_mv": 1e3 * offset}


if __name__ == "__main__":
    common.report(figures)
