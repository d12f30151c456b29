#!/usr/bin/env python3
"""Figure of the static bench from static.dat."""

import sys

import common
from common import measure

WINDOW = 30e-6
TOLERANCE = 0.2e-3
# end of each level's segment in static.sp
SEGMENT_END = {"50": 150e-6, "10": 300e-6, "90": 450e-6}
LEVELS = ("10", "50", "90")


def spread(errors):
    """The larger distance of the 10% and 90% errors from the mid-supply error."""
    middle = errors["50"]
    return abs(measure.worst([errors["10"] - middle, errors["90"] - middle]))


def figures():
    data = common.load("static.dat", ["v(vdd)", "v(src)", "v(out)", "v(xdut.xota.pd)"])
    t = data["time"]
    threshold = 0.5 * common.supply_level(data)
    difference = data["v(out)"] - data["v(src)"]
    clock = data["v(xdut.xota.pd)"]
    if t[-1] < SEGMENT_END["90"] * (1 - 1e-6):
        raise ValueError(f"the record ends at {t[-1] * 1e6:.4g} us, before the 90% segment does")

    errors = {}
    for level in LEVELS:
        try:
            errors[level], _, _ = common.settled_mean(t, difference, clock, threshold, SEGMENT_END[level], WINDOW, TOLERANCE)
        except ValueError as error:
            raise ValueError(f"input at {level}%: {error}") from None
        print(f"input at {level}%: error {1e3 * errors[level]:.4f} mV", file=sys.stderr)
    return {"error_mv": 1e3 * spread(errors)}


if __name__ == "__main__":
    common.report(figures)
