#!/usr/bin/env python3
"""Trip chain delay on the MUL ramp of the free-running core, against t_D."""

import numpy as np

import core
import runs
import slopes
from measure import load_wrdata

TARGET_SHARE = 1 / 3  # of t_D

NAMES = slopes.FOLLOWER_NAMES
SIDES = (("v(xdut.xota.mulp)", "v(xdut.xota.mulbp)"), ("v(xdut.xota.muln)", "v(xdut.xota.mulbn)"))


def chain_delay(time, mul, mulb, trip, vdd, phase):
    """MULB crossing VDD/2 less the last MUL crossing of the trip point before it, in one phase."""
    kind, start, end = phase
    mulb_at = runs.only_crossing(time, mulb, vdd / 2, core.MULB_DIRECTION[kind], start, end, f"MULB in a pull-{kind}")
    mul_at = core.trip_crossing(time, mul, trip, phase, mulb_at)
    return mulb_at - mul_at


def measure(folder, corner, trip):
    """Chain delay, its spread and the MUL slope by phase kind, or None with too few phases."""
    data = load_wrdata(folder / "follower.txt", NAMES)
    time = data["time"]
    found = core.phases(time, data["v(xdut.xota.pd)"], corner.vdd, slopes.SETTLE)
    if len(found) < slopes.PHASES:
        return None
    delays, slope_values = [], []
    half = slopes.HALF_WINDOW * corner.vdd
    for phase in found:
        for mul, mulb in SIDES:
            delays.append((phase[0], chain_delay(time, data[mul], data[mulb], trip, corner.vdd, phase)))
            slope_values.append((phase[0], core.phase_slope(time, data[mul], trip, half, phase)))
    spread = {kind: float(np.ptp([value for side, value in delays if side == kind])) for kind in ("up", "down")}
    return {"chain": core.by_kind(delays), "spread": spread, "slope": core.by_kind(slope_values)}


def body(library, run_dir, blocks):
    delays = slopes.read_tdelay(runs.fingerprint(blocks))
    folders = runs.run_all([slopes.trip_run(corner, blocks) for corner in runs.CORNERS], library, run_dir)
    trips = {corner.name: slopes.read_trip(folder, corner) for corner, folder in zip(runs.CORNERS, folders)}

    points = [(corner, level) for corner in runs.CORNERS for level in slopes.LEVELS]
    found = {}
    pending = {point: slopes.FIRST_STOP[point[0].name] for point in points}
    for attempt in range(slopes.ATTEMPTS):
        batch = [
            (point, slopes.follower_run(*point, stop, blocks, f"{point[0].name}_{round(point[1] * 100)}_{attempt}"))
            for point, stop in pending.items()
        ]
        folders = runs.run_all([run for _, run in batch], library, run_dir)
        retry = {}
        for (point, run), folder in zip(batch, folders):
            result = measure(folder, point[0], trips[point[0].name])
            if result is None:
                retry[point] = run.controls["tstop"] * slopes.GROWTH
            else:
                found[point] = result
        pending = retry
        if not pending:
            break
    if pending:
        names = ", ".join(f"{corner.name} at {level:.0%}" for corner, level in pending)
        raise runs.DesignError(
            f"fewer than {slopes.PHASES} whole phases after {slopes.SETTLE} PD edges in the longest runs at {names}"
        )
    return runs.write_result("chain", report(points, found, trips, delays, blocks))


def report(points, found, trips, delays, blocks):
    rows = []
    missed = 0
    for corner, level in points:
        result = found[(corner, level)]
        after_up, after_down = delays[corner.name]
        cells = [corner.name, f"{level:.0%}", f"{trips[corner.name] * 1e3:.0f} mV"]
        for kind, delay in (("up", after_up), ("down", after_down)):
            chain = result["chain"][kind]
            met = chain <= TARGET_SHARE * delay
            missed += not met
            cells += [
                slopes.per_microsecond(result["slope"][kind]),
                runs.engineering(chain, "s"),
                runs.engineering(result["spread"][kind], "s"),
                runs.engineering(TARGET_SHARE * delay, "s"),
                "met" if met else "missed",
            ]
        rows.append(cells)
    header = ["Corner", "Level", "Trip point"]
    for kind in ("up", "down"):
        header += [f"Slope {kind} (mV/us)", f"Chain {kind}", "Spread", "t_D/3", "Met"]
    verdict = (
        "The chain delay is within t_D/3 in every phase."
        if not missed
        else f"The chain delay exceeds t_D/3 in {missed} of {2 * len(points)} phases."
    )
    text = [
        "# Trip chain delay",
        "",
        "The trip_inverter runs inside the free-running rotor_follower on the MUL ramp the core really has. The "
        "follower runs as in the slopes run (slopes.md), from the same deck, and every whole phase after the "
        f"first {slopes.SETTLE} PD edges is read. The chain delay is the time from MUL crossing the trip point to "
        "its MULB crossing VDD/2, the last trip crossing before that MULB edge, so that the kick at the PD edge "
        "can't be taken for the ramp. It is the mean over both sides and every phase read, and the spread is the "
        "largest less the smallest of them. The trip point is that of a lone trip_inverter, where its output "
        "crosses VDD/2 in a DC sweep, and the slope is the MUL secant across it as in the slopes run.",
        "",
        "The chain delay of a pull-up (MUL rising) is followed by the t_D of PD rising, and that of a pull-down by "
        "the t_D of PD falling, both from the tdelay run. The target is a chain delay of at most a third of the "
        f"t_D that follows it. {verdict}",
        "",
        runs.markdown_table(header, rows),
        "",
        runs.netlist_note(blocks),
        "",
    ]
    return "\n".join(text)


if __name__ == "__main__":
    runs.main("chain", body)
