#!/usr/bin/env python3
"""Figure of the static bench from static.dat."""

import sys

import common
from common import measure

TOLERANCE = 0.2e-3
LEVEL_TOLERANCE = 0.01
# end of each level's segment in static.sp
SEGMENT_END = {"50": 180e-6, "10": 335e-6, "90": 500e-6}
LEVELS = ("10", "50", "90")


def spread(errors):
    """The larger distance of the 10% and 90% errors from the mid-supply error."""
    middle = errors["50"]
    return abs(measure.worst([errors["10"] - middle, errors["90"] - middle]))


def check_level(t, source, supply, level, window):
    """Raise unless the input sits at the segment's share of the supply over its window."""
    share = measure.window_mean(t, source, *window) / supply
    if abs(share - int(level) / 100) > LEVEL_TOLERANCE:
        raise ValueError(f"input at {level}%: the source sits at {100 * share:.4g}% of supply in its window")


def figures():
    data = common.load("static.dat", ["v(vdd)", "v(src)", "v(out)", "v(xdut.xota.pd)"])
    t = data["time"]
    supply = common.supply_level(data)
    threshold = 0.5 * supply
    difference = data["v(out)"] - data["v(src)"]
    clock = data["v(xdut.xota.pd)"]
    if t[-1] < SEGMENT_END["90"] * (1 - 1e-6):
        raise ValueError(f"the record ends at {t[-1] * 1e6:.4g} us, before the 90% segment does")

    errors = {}
    for level in LEVELS:
        try:
            errors[level], window, _ = common.settled_mean(t, difference, clock, threshold, SEGMENT_END[level], TOLERANCE)
        except ValueError as error:
            raise ValueError(f"input at {level}%: {error}") from None
        check_level(t, data["v(src)"], supply, level, window)
        print(f"input at {level}%: error {1e3 * errors[level]:.4f} mV", file=sys.stderr)
    return {"error_mv": 1e3 * spread(errors)}


if __name__ == "__main__":
    common.report(figures)
