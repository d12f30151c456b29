"""The free-running rotor_ota at one input level, its phases and its trip point."""

import numpy as np

import runs
from measure import crossings, load_wrdata

LEVELS = (0.1, 0.5, 0.9)
TRIP_STEP = 0.0005  # of VDD

# A run with too few whole phases after the settling edges is rerun twice as long, at most three runs in all.
# The ss core's period is 90 to 280 us over the levels, so its first run holds about five of the slowest.
SETTLE = 4
PHASES = 4
FIRST_STOP = {"tt": 24e-6, "ss": 1.5e-3, "ff": 3e-6}
STEP = {"tt": 2e-9, "ss": 100e-9, "ff": 0.25e-9}
GROWTH = 2
ATTEMPTS = 3

NAMES = ["v(xota.pd)", "v(xota.mulp)", "v(xota.muln)", "v(xota.mulbp)", "v(xota.mulbn)"]
SIDES = {"p": ("v(xota.mulp)", "v(xota.mulbp)"), "n": ("v(xota.muln)", "v(xota.mulbn)")}
KINDS = ("up", "down")
MUL_DIRECTION = {"up": "rise", "down": "fall"}
MULB_DIRECTION = {"up": "fall", "down": "rise"}


def phases(time, pd, vdd, skip):
    """Whole phases after the first skip PD edges, as (kind, start, end).

    A phase runs from one PD edge to the next, a pull-up while PD is low and a pull-down while it is high.
    """
    edges = sorted(
        [(float(at), "fall") for at in crossings(time, pd, vdd / 2, "fall")]
        + [(float(at), "rise") for at in crossings(time, pd, vdd / 2, "rise")]
    )
    for (_, first), (at, second) in zip(edges, edges[1:]):
        if first == second:
            raise runs.DesignError(f"PD edges do not alternate near {at * 1e6:.4g} us")
    edges = edges[skip:]
    return [
        ("up" if direction == "fall" else "down", start, end)
        for (start, direction), (end, _) in zip(edges, edges[1:])
    ]


def mulb_crossing(time, mulb, vdd, phase):
    """The one MULB crossing of VDD/2 inside a phase, falling in a pull-up and rising in a pull-down."""
    kind, start, end = phase
    return runs.only_crossing(time, mulb, vdd / 2, MULB_DIRECTION[kind], start, end, f"MULB in a pull-{kind}")


def trip_crossing(time, mul, trip, phase, before):
    """The last crossing of the trip point by MUL in the phase's direction, after its start and before `before`.

    The last one is taken because the PD edge kicks MUL, which can cross the trip point briefly at the start.
    """
    kind, start, _ = phase
    found = crossings(time, mul, trip, MUL_DIRECTION[kind])
    found = found[(found > start) & (found < before)]
    if len(found) == 0:
        raise runs.DesignError(
            f"MUL does not cross the trip point {trip:.4g} V between {start * 1e6:.4g} and {before * 1e6:.4g} us"
        )
    return float(found[-1])


def trip_run(corner, blocks):
    return runs.Run(name=f"{corner.name}_trip", deck="trip", corner=corner, params={},
                    controls={"step": TRIP_STEP}, blocks=blocks)


def read_trip(folder, corner):
    sweep = runs.load_sweep(folder / "trip.txt", ["v(tin)", "v(tout)"])
    return runs.trip_point(sweep["v(tin)"], sweep["v(tout)"], corner.vdd)


def trip_points(library, run_dir, blocks):
    folders = runs.run_all([trip_run(corner, blocks) for corner in runs.CORNERS], library, run_dir)
    return {corner.name: read_trip(folder, corner) for corner, folder in zip(runs.CORNERS, folders)}


def make_run(corner, level, stop, blocks, name, vd=0.0, window=None):
    """A free-running run, with vD applied from window[0] to window[1] if a window is given."""
    if window is None:
        window = (2 * stop, 3 * stop)
    on, off = window
    return runs.Run(
        name=name,
        deck="freerun",
        corner=corner,
        params={"level": level, "vd": vd, "ton": on, "toff": off, "edge": (off - on) / 500},
        controls={"tstop": stop, "tmax": STEP[corner.run_lengths]},
        blocks=blocks,
    )


def load(folder):
    return load_wrdata(folder / "freerun.txt", NAMES)


def baselines(library, run_dir, blocks, tag):
    """Runs with vD = 0 at every corner and level, each long enough for PHASES whole phases after SETTLE edges.

    Returns {(corner, level): {"data", "phases", "stop"}}.
    """
    points = [(corner, level) for corner in runs.CORNERS for level in LEVELS]
    found = {}
    pending = {point: FIRST_STOP[point[0].run_lengths] for point in points}
    for attempt in range(ATTEMPTS):
        batch = [
            (point, make_run(*point, stop, blocks, f"{tag}_{point[0].name}_{round(point[1] * 100)}_{attempt}"))
            for point, stop in pending.items()
        ]
        folders = runs.run_all([run for _, run in batch], library, run_dir)
        retry = {}
        for (point, run), folder in zip(batch, folders):
            data = load(folder)
            found_phases = phases(data["time"], data["v(xota.pd)"], point[0].vdd, SETTLE)
            if len(found_phases) < PHASES:
                retry[point] = run.controls["tstop"] * GROWTH
            else:
                found[point] = {"data": data, "phases": found_phases, "stop": run.controls["tstop"]}
        pending = retry
        if not pending:
            break
    if pending:
        names = ", ".join(f"{corner.name} at {level:.0%}" for corner, level in pending)
        raise runs.DesignError(f"fewer than {PHASES} whole phases after {SETTLE} PD edges in the longest runs at {names}")
    return points, found


def worst(values):
    """The largest of (value, label) pairs and its label; there must be at least one."""
    values = list(values)
    if not values:
        raise runs.DesignError("no values to pick the worst from")
    for value, label in values:
        if not np.isfinite(value):
            raise runs.DesignError(f"{label}: value {value!r} is not finite")
    return max(values, key=lambda pair: pair[0])
