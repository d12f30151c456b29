#!/usr/bin/env python3
"""Figures of the startup bench from startup.dat and the run's log."""

import sys

import common
from common import measure

LSB = 0.5 / 128
TOLERANCE = 0.25 * LSB
PRESET_TOLERANCE = 1e-3
INSTANCE = "xdut."


def check_presets(nodes, value):
    """Raise unless every inner node of the follower starts at value; returns how many were checked."""
    inner = {name: voltage for name, voltage in nodes.items() if name.lower().startswith(INSTANCE) and "#" not in name}
    if not inner:
        raise ValueError(f"the initial solution holds no node under {INSTANCE}")
    missed = sorted(name for name, voltage in inner.items() if abs(voltage - value) > PRESET_TOLERANCE)
    if missed:
        raise ValueError(f"{len(missed)} inner nodes do not start at {value:.4g} V: {' '.join(missed)}")
    return len(inner)


def start_time(tenth_edge, t_mid, mean, final, t_window):
    """The later of the tenth clock edge and the time the averaged output stays within 1 LSB of final.

    Both must come before the window that gives the final value starts.
    """
    settle = measure.settling_time(t_mid, mean, final, LSB, float(t_mid[0]))
    start = max(tenth_edge, float(t_mid[0]) + settle)
    if start > t_window:
        raise ValueError(
            f"the follower starts at {1e6 * start:.4g} us, inside the window from {1e6 * t_window:.4g} us "
            "that gives its final output"
        )
    return start


def figures():
    folder = common.run_folder()
    data = common.load("startup.dat", ["v(out)", "v(xdut.xota.pd)", "v(vdd)"])
    t, out, clock = data["time"], data["v(out)"], data["v(xdut.xota.pd)"]
    supply = common.supply_level(data)
    threshold = 0.5 * supply

    # presets seen in the initial solution, at 0 or vdd
    nodes = common.initial_solution(folder / "run.log")
    if "xdut.xota.pd" not in nodes:
        raise ValueError("the initial solution has no node xdut.xota.pd")
    preset = 0.0 if nodes["xdut.xota.pd"] < threshold else supply
    checked = check_presets(nodes, preset)

    edges = common.periods_in(t, clock, threshold, t[0], t[-1])
    if len(edges) < 10:
        raise ValueError(f"only {len(edges)} rising clock edges, need ten")
    t_mid, mean = measure.period_average(t, out, edges)
    final, (t_window, _), _ = common.settled_mean(t, out, clock, threshold, t[-1], TOLERANCE)
    start = start_time(float(edges[9]), t_mid, mean, final, t_window)
    print(f"{checked} inner nodes preset to {preset:.3g} V, final output {1e3 * final:.4f} mV", file=sys.stderr)
    return {"start_us": 1e6 * start, "periods": len(edges) - 1}


if __name__ == "__main__":
    common.report(figures)
