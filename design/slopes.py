#!/usr/bin/env python3
"""C-element pull-up and pull-down slopes at the trip point, three levels and three corners."""

import csv

import runs
from measure import load_wrdata

LEVELS = (0.1, 0.5, 0.9)
RATIO_BUDGET = 1.5
HALF_WINDOW = 0.02  # of VDD, each side of the trip point

# A ramp that has not passed the window yet is rerun ten times longer, at most four runs in all.
FIRST_STOP = {"tt": 10e-6, "ss": 100e-6, "ff": 2e-6}
GROWTH = 10
ATTEMPTS = 4
STEPS = 5000

TDELAY_CSV = runs.RESULTS / "tdelay.csv"


def read_tdelay(netlist, path=TDELAY_CSV):
    """t_D by corner as {corner: (t_D after MUL rising, t_D after MUL falling)} from the tdelay run's CSV.

    netlist is the fingerprint of the blocks that the slopes run on, and the CSV must be for the same ones.
    """
    if not path.is_file():
        raise runs.DesignError(f"{path} not found; run make -C design tdelay first")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    needed = ("blocks", "corner", "td_pd_rise_s", "td_pd_fall_s")
    delays = {}
    for row in rows:
        if any(row.get(key) in (None, "") for key in needed):
            raise runs.DesignError(f"{path}: row {row} lacks one of {', '.join(needed)}")
        if row["blocks"] != netlist:
            raise runs.DesignError(
                f"{path} is for blocks {row['blocks']}, not the present {netlist}; run make -C design tdelay"
            )
        try:
            rise, fall = float(row["td_pd_rise_s"]), float(row["td_pd_fall_s"])
        except ValueError:
            raise runs.DesignError(f"{path}: row for {row['corner']} holds a non-number") from None
        if not (rise > 0 and fall > 0):
            raise runs.DesignError(f"{path}: t_D of {row['corner']} is not positive")
        delays[row["corner"]] = (rise, fall)
    missing = [corner.name for corner in runs.CORNERS if corner.name not in delays]
    if missing:
        raise runs.DesignError(f"{path}: no t_D for {', '.join(missing)}")
    return delays


def make_run(corner, level, loads, stop, blocks, attempt):
    return runs.Run(
        name=f"{corner.name}_{round(level * 100)}_{attempt}",
        deck="slopes",
        corner=corner,
        params={"level": level, "cmul": loads["mulp"], "cmulb": loads["mulbp"]},
        controls={"tstop": stop, "tmax": stop / STEPS},
        blocks=blocks,
    )


def measure(folder, corner):
    """Trip point and the two slopes at it, or None for a slope whose ramp has not passed the window yet."""
    sweep = runs.load_sweep(folder / "trip.txt", ["v(tin)", "v(tout)"])
    trip = runs.trip_point(sweep["v(tin)"], sweep["v(tout)"], corner.vdd)
    half = HALF_WINDOW * corner.vdd
    if not half < trip < corner.vdd - half:
        raise runs.DesignError(f"{folder}: trip point {trip:.4g} V leaves no room for the slope window")

    ramps = load_wrdata(folder / "ramps.txt", ["v(mulpu)", "v(mulpd)"])
    time = ramps["time"]
    slopes = {}
    for key, name, direction, passed in (
        ("up", "v(mulpu)", "rise", ramps["v(mulpu)"][-1] > trip + half),
        ("down", "v(mulpd)", "fall", ramps["v(mulpd)"][-1] < trip - half),
    ):
        slopes[key] = runs.secant_slope(time, ramps[name], trip, half, direction) if passed else None
    return trip, slopes, (ramps["v(mulpu)"][-1], ramps["v(mulpd)"][-1])


def body(library, run_dir, blocks):
    delays = read_tdelay(runs.fingerprint(blocks))
    loads = runs.rotor_wire_loads(blocks, ["mulp", "mulbp"])

    points = [(corner, level) for corner in runs.CORNERS for level in LEVELS]
    found = {}
    pending = {point: FIRST_STOP[point[0].run_lengths] for point in points}
    for attempt in range(ATTEMPTS):
        batch = [(point, make_run(point[0], point[1], loads, stop, blocks, attempt)) for point, stop in pending.items()]
        folders = runs.run_all([run for _, run in batch], library, run_dir)
        retry = {}
        for (point, run), folder in zip(batch, folders):
            trip, slopes, ends = measure(folder, point[0])
            stop = run.controls["tstop"]
            if None in slopes.values():
                retry[point] = stop * GROWTH
            found[point] = {"trip": trip, "slopes": slopes, "stop": stop, "ends": ends}
        pending = retry
        if not pending:
            break

    stuck = [point for point in points if None in found[point]["slopes"].values()]
    if stuck:
        lines = []
        for corner, level in stuck:
            result = found[(corner, level)]
            lines.append(
                f"{corner.name} at {level:.0%}: MUL ends at {result['ends'][0]:.4g} V (up) and "
                f"{result['ends'][1]:.4g} V (down) after {result['stop'] * 1e6:g} us, trip point "
                f"{result['trip']:.4g} V"
            )
        raise runs.DesignError("ramps never pass the trip window: " + "; ".join(lines))

    return runs.write_result("slopes", report(points, found, delays, blocks), summary=summary(found))


def summary(found):
    """The slope ratio at each level, met when every level is within the budget."""
    rows = []
    for corner in runs.CORNERS:
        ratios = [runs.slope_ratio(*found[(corner, level)]["slopes"].values()) for level in LEVELS]
        figures = "ratio " + ", ".join(f"{ratio:.3g}" for ratio in ratios) + " at "
        figures += ", ".join(f"{level:.0%}" for level in LEVELS)
        rows.append((corner.name, figures, "met" if max(ratios) <= RATIO_BUDGET else "missed"))
    return rows


def report(points, found, delays, blocks):
    rows = []
    missed = 0
    for corner, level in points:
        result = found[(corner, level)]
        up, down = result["slopes"]["up"], result["slopes"]["down"]
        ratio = runs.slope_ratio(up, down)
        met = ratio <= RATIO_BUDGET
        missed += not met
        td_after_up, td_after_down = delays[corner.name]
        rows.append(
            [
                corner.name,
                f"{level:.0%}",
                f"{result['trip'] * 1e3:.0f} mV",
                f"{up * 1e-6:.4g}",
                f"{down * 1e-6:.4g}",
                f"{ratio:.3g}",
                "met" if met else "missed",
                f"{up * td_after_up * 1e3:.3g} mV",
                f"{down * td_after_down * 1e3:.3g} mV",
            ]
        )

    header = [
        "Corner",
        "Level",
        "Trip point",
        "Pull-up (V/us)",
        "Pull-down (V/us)",
        "Ratio",
        f"Ratio <= {RATIO_BUDGET:g}",
        "Swing after up",
        "Swing after down",
    ]
    verdict = (
        f"The ratio meets the budget at every point."
        if not missed
        else f"The ratio misses the budget at {missed} of {len(points)} points."
    )
    text = [
        "# C-element slopes",
        "",
        "One c_element pair is driven with IN = INX = level x VDD and loaded as in rotor_ota (trip inverters, "
        "the open equaliser and the layout's wiring). PD is held low for the pull-up with MUL starting at VSS, and high "
        "for the pull-down with MUL starting at VDD. The slope is the secant between the crossings of the trip "
        f"point minus and plus {HALF_WINDOW:.0%} of VDD. The trip point is that of the whole trip_inverter, where "
        "its output crosses VDD/2 in a DC sweep. The ratio is larger over smaller, and its budget is "
        f"{RATIO_BUDGET:g}. {verdict}",
        "",
        "The swing is how far MUL runs past the trip point before PD swaps, slope x t_D, with t_D from the tdelay "
        "run (t_D after both MULB fall for the pull-up, after both rise for the pull-down). That t_D starts at the "
        "MULB edges, so the trip inverter's own delay on the slow MUL ramp comes on top in the running core. A "
        "swing larger than the room between the trip point and the rail means MUL reaches the rail.",
        "",
        runs.markdown_table(header, rows),
        "",
        runs.netlist_note(blocks),
        "",
    ]
    return "\n".join(text)


if __name__ == "__main__":
    runs.main("slopes", body)
