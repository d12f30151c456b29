#!/usr/bin/env python3
"""Trip chain delay on the free-running core's own MUL ramp, against t_D/3."""

import numpy as np

import freerun
import runs
import slopes

SHARE = 1 / 3  # of the t_D that follows


def phase_chain(time, mul, mulb, trip, vdd, phase):
    """MULB crossing VDD/2 less the last MUL crossing of the trip point before it, in one phase."""
    mulb_at = freerun.mulb_crossing(time, mulb, vdd, phase)
    return mulb_at - freerun.trip_crossing(time, mul, trip, phase, mulb_at)


def chain_delays(data, trip, vdd, found_phases):
    """Chain delays by phase kind, both sides of every phase, as {kind: [seconds]}."""
    time = data["time"]
    delays = {kind: [] for kind in freerun.KINDS}
    for phase in found_phases:
        for mul, mulb in freerun.SIDES.values():
            delays[phase[0]].append(phase_chain(time, data[mul], data[mulb], trip, vdd, phase))
    missing = [kind for kind, values in delays.items() if not values]
    if missing:
        raise runs.DesignError(f"no pull-{missing[0]} phase to read")
    return delays


def budget(delays):
    """The t_D/3 that each phase kind's chain must meet: t_D of PD rising after a pull-up, of PD falling after a pull-down.

    delays is (t_D of PD rising, t_D of PD falling) as read from tdelay.csv.
    """
    after_up, after_down = delays
    return {"up": SHARE * after_up, "down": SHARE * after_down}


def worst_share(found, limits):
    """The largest chain over its budget among {label: {kind: [seconds]}}, as (share, label, kind)."""
    pairs = []
    for label, delays in found.items():
        for kind in freerun.KINDS:
            if not delays.get(kind):
                raise runs.DesignError(f"{label}: no pull-{kind} chain delay")
            if not limits[kind] > 0:
                raise runs.DesignError(f"pull-{kind} budget {limits[kind]!r} is not positive")
            pairs.append((max(delays[kind]) / limits[kind], (label, kind)))
    share, (label, kind) = freerun.worst(pairs)
    return share, label, kind


def body(library, run_dir, blocks):
    delays = slopes.read_tdelay(runs.fingerprint(blocks))
    trips = freerun.trip_points(library, run_dir, blocks)
    points, baselines = freerun.baselines(library, run_dir, blocks, "chain")

    found = {}
    for corner, level in points:
        baseline = baselines[(corner, level)]
        found[(corner, level)] = {
            "chain": chain_delays(baseline["data"], trips[corner.name], corner.vdd, baseline["phases"]),
            "phases": len(baseline["phases"]),
        }
    return runs.write_result("chain", report(points, found, trips, delays, blocks), summary=summary(found, delays))


def summary(found, delays):
    """The longest chain delay against its t_D/3, over levels and phase kinds, for each corner."""
    rows = []
    for corner in runs.CORNERS:
        limits = budget(delays[corner.name])
        by_level = {level: found[(corner, level)]["chain"] for level in freerun.LEVELS}
        share, level, kind = worst_share(by_level, limits)
        longest = max(by_level[level][kind])
        figures = (
            f"chain {runs.engineering(longest, 's')} against t_D/3 of {runs.engineering(limits[kind], 's')} "
            f"(pull-{kind} at {level:.0%}), {share:.3g} times the budget"
        )
        rows.append((corner.name, figures, "met" if share <= 1 else "missed"))
    return rows


def report(points, found, trips, delays, blocks):
    rows = []
    missed = 0
    for corner, level in points:
        limits = budget(delays[corner.name])
        cells = [corner.name, f"{level:.0%}", f"{trips[corner.name] * 1e3:.0f} mV"]
        for kind in freerun.KINDS:
            values = found[(corner, level)]["chain"][kind]
            met = max(values) <= limits[kind]
            missed += not met
            cells += [
                runs.engineering(float(np.mean(values)), "s"),
                runs.engineering(max(values), "s"),
                runs.engineering(limits[kind], "s"),
                "met" if met else "missed",
            ]
        rows.append(cells)
    header = ["Corner", "Level", "Trip point"]
    for kind in freerun.KINDS:
        header += [f"Pull-{kind} mean", "Longest", "t_D/3", "Met"]

    verdict = (
        "The chain delay is within t_D/3 at every corner, level and phase kind."
        if not missed
        else f"The chain delay exceeds t_D/3 at {missed} of {2 * len(points)} points (corner, level and phase kind)."
    )
    text = [
        "# Trip chain delay",
        "",
        "rotor_ota runs free with INP and INN from sources at the level and OUT held there, both MUL starting "
        f"a pull-up from VSS. The first {freerun.SETTLE} PD edges are skipped and every whole phase after them is "
        f"read, at least {freerun.PHASES}. A pull-up runs while PD is low and a pull-down while it is high.",
        "",
        "The chain delay is the time from MUL crossing the trip point to its MULB crossing VDD/2, on the MUL ramp "
        "the core really has. We take the last trip crossing before that MULB edge, because the PD edge kicks MUL "
        "and can carry it briefly across the trip point at the start of a phase. The trip point is that of a lone "
        "trip_inverter, where its output crosses VDD/2 in a DC sweep. The mean is over both sides and every phase "
        "read, and the longest is the largest of them.",
        "",
        "A pull-up's chain is followed by the t_D of PD rising and a pull-down's by the t_D of PD falling, both "
        "from the tdelay run (tdelay.csv). The budget is a chain delay of at most t_D/3 at every corner and level, "
        f"judged on the longest. {verdict}",
        "",
        runs.markdown_table(header, rows),
        "",
        runs.netlist_note(blocks),
        "",
    ]
    return "\n".join(text)


if __name__ == "__main__":
    runs.main("chain", body)
