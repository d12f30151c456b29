#!/usr/bin/env python3
"""Figure of the static bench from static.dat."""

import sys

import common
from common import measure

WINDOW = 30e-6
TOLERANCE = 0.2e-3
LEVELS = ("10", "50", "90")


def spread(errors):
    """The larger distance of the 10% and 90% errors from the mid-supply error."""
    middle = errors["50"]
    return abs(measure.worst([errors["10"] - middle, errors["90"] - middle]))


def figures():
    names = ["v(vdd)"]
    for level in LEVELS:
        names += [f"v(src{level})", f"v(out{level})", f"v(xdut{level}.xota.pd)"]
    data = common.load("static.dat", names)
    t = data["time"]
    threshold = 0.5 * common.supply_level(data)

    errors = {}
    for level in LEVELS:
        difference = data[f"v(out{level})"] - data[f"v(src{level})"]
        clock = data[f"v(xdut{level}.xota.pd)"]
        try:
            errors[level], _, _ = common.settled_mean(t, difference, clock, threshold, t[-1], WINDOW, TOLERANCE)
        except ValueError as error:
            raise ValueError(f"follower at {level}%: {error}") from None
        print(f"follower at {level}%: error {1e3 * errors[level]:.4f} mV", file=sys.stderr)
    return {"error_mv": 1e3 * spread(errors)}


if __name__ == "__main__":
    common.report(figures)
