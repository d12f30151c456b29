#!/usr/bin/env python3
"""Charge the decoder and output stage deliver for a MULB pulse of width dt, the pulse-loss width and its dead zone."""

import csv
import pathlib

import numpy as np

import runs
from measure import crossings, load_wrdata, window_mean

SLOTS = 16  # pulses a run, one dt each, as in the deck
SLOT = {"tt": 1e-6, "ss": 30e-6, "ff": 250e-9}
STEPS_PER_SLOT = 4000
EDGE = 1e-3  # of the slot, input edge of the trip inverters

# The first sweep spans a fifth of the slot, the second 2.5 times the widest loss found in the first.
FIRST_SPAN = 0.2
SECOND_SPAN = 2.5

HALF = 0.5
TAIL = 0.01  # of I_ON, largest current left at the end of a window
N_UT = 40e-3
DEAD_ZONE_BUDGET = 0.5e-3

# charge packet I_max x w, with I_max the strongest output device over the tdelay run's OUT levels
CHARGE_BUDGET = 6e-15
CHARGE_LIMIT = 12e-15
DRIVE_DEVICES = {"p": "MPO", "n": "MNO"}
DRIVE_LEVELS = (10, 50, 90)

TDELAY_CSV = runs.RESULTS / "tdelay.csv"

# path: leading MULB, lagging MULB, held-output source, sign of the charge, full-drive current
PATHS = {
    "raise": ("v(mulbpr)", "v(mulbnr)", "i(vraise)", 1.0, "ion_p"),
    "lower": ("v(mulbnl)", "v(mulbpl)", "i(vlower)", -1.0, "ion_n"),
}
NAMES = ["v(mulbpr)", "v(mulbnr)", "v(mulbpl)", "v(mulbnl)", "i(vraise)", "i(vlower)", "i(vpull)", "i(vpush)"]


class NotFound(Exception):
    pass


# arithmetic

def pulse_charge(time, current, start, stop, baseline):
    """Integral of the piecewise-linear current over [start, stop] less the baseline over the same time."""
    return (window_mean(time, current, start, stop) - baseline) * (stop - start)


def loss_width(dt, charge, current, fraction=HALF):
    """The dt above which the charge stays at or above fraction x current x dt, interpolated.

    Points with dt <= 0 are left out, and the points may come in any order.
    """
    dt = np.asarray(dt, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if dt.ndim != 1 or dt.shape != charge.shape:
        raise runs.DesignError(f"dt and charge must be two lists of one length, got {dt.shape} and {charge.shape}")
    if not (np.all(np.isfinite(dt)) and np.all(np.isfinite(charge))):
        raise runs.DesignError("dt or charge holds a non-finite value")
    if not (np.isfinite(current) and current > 0):
        raise runs.DesignError(f"I_ON must be positive, got {current!r}")

    order = np.argsort(dt)
    dt, charge = dt[order], charge[order]
    keep = dt > 0
    dt, charge = dt[keep], charge[keep]
    if len(dt) < 2:
        raise runs.DesignError(f"{len(dt)} points with dt > 0, need at least 2")
    if np.any(np.diff(dt) <= 0):
        raise runs.DesignError("two points share one dt")

    excess = charge - fraction * current * dt
    if excess[-1] < 0:
        raise NotFound(f"the charge stays below {fraction:.0%} of I_ON x dt up to dt = {runs.engineering(dt[-1], 's')}")
    short = np.flatnonzero(excess < 0)
    if len(short) == 0:
        raise NotFound(f"the charge is above {fraction:.0%} of I_ON x dt already at dt = {runs.engineering(dt[0], 's')}")
    index = short[-1]
    share = -excess[index] / (excess[index + 1] - excess[index])
    return float(dt[index] + share * (dt[index + 1] - dt[index]))


def dead_zone(width, ramp):
    if not (width > 0 and ramp > 0):
        raise runs.DesignError(f"dead zone needs a positive width and ramp, got {width!r} and {ramp!r}")
    return N_UT * width / ramp


def tdelay_figures(netlist, path, columns):
    """{corner: {column: value}} from the tdelay run's CSV, which must be for the same blocks and hold
    a positive number in every named column for every corner of the run."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise runs.DesignError(f"{path} not found; run make -C design tdelay first")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    needed = ("blocks", "corner") + tuple(columns)
    figures = {}
    for row in csv.DictReader(lines):
        if any(row.get(key) in (None, "") for key in needed):
            raise runs.DesignError(f"{path}: row {row} lacks one of {', '.join(needed)}")
        if row["blocks"] != netlist:
            raise runs.DesignError(
                f"{path} is for blocks {row['blocks']}, not the present {netlist}; run make -C design tdelay"
            )
        try:
            values = {column: float(row[column]) for column in columns}
        except ValueError:
            raise runs.DesignError(f"{path}: row for {row['corner']} holds a non-number") from None
        bad = [column for column, value in values.items() if not (np.isfinite(value) and value > 0)]
        if bad:
            raise runs.DesignError(f"{path}: {', '.join(bad)} of {row['corner']} is not positive")
        figures[row["corner"]] = values
    missing = [corner.name for corner in runs.CORNERS if corner.name not in figures]
    if missing:
        raise runs.DesignError(f"{path}: no row for {', '.join(missing)}")
    return figures


def read_ramps(netlist, path=TDELAY_CSV):
    """t_ramp by corner, the shorter t_D of the tdelay run's CSV, which must be for the same blocks."""
    figures = tdelay_figures(netlist, path, ("td_pd_rise_s", "td_pd_fall_s"))
    return {corner: min(values.values()) for corner, values in figures.items()}


def drive_column(kind, level):
    return f"ion_{kind}_{level}_a"


def read_drives(netlist, path=TDELAY_CSV):
    """Full-drive currents by corner as {corner: {(device, level): A}} from the tdelay run's CSV."""
    keys = [(kind, level) for kind in DRIVE_DEVICES for level in DRIVE_LEVELS]
    figures = tdelay_figures(netlist, path, [drive_column(*key) for key in keys])
    return {
        corner: {(DRIVE_DEVICES[kind], level): values[drive_column(kind, level)] for kind, level in keys}
        for corner, values in figures.items()
    }


def strongest(drives):
    """(device, level, I_max) of the largest full-drive current in {(device, level): A}."""
    if not drives:
        raise runs.DesignError("no full-drive currents to choose from")
    (device, level), current = max(drives.items(), key=lambda item: item[1])
    return device, level, current


def charge_packet(current, width):
    if not (np.isfinite(current) and current > 0 and np.isfinite(width) and width > 0):
        raise runs.DesignError(f"a charge packet needs a positive current and width, got {current!r} and {width!r}")
    return current * width


def charge_verdict(charge):
    if charge <= CHARGE_BUDGET:
        return "met"
    if charge <= CHARGE_LIMIT:
        return f"missed, within {CHARGE_LIMIT * 1e15:g} fC"
    return "missed"


# one run

def sweep(step):
    return [(index + 0.5) * step for index in range(SLOTS)]


def make_run(corner, delays, loads, blocks, name):
    slot = SLOT[corner.run_lengths]
    if max(delays) > slot / 4:
        raise runs.DesignError(f"{corner.name}: dt up to {delays[-1]:.4g} s leaves too little of the {slot:.4g} s slot")
    params = {
        "slot": slot,
        "edge": EDGE * slot,
        "cmulb": loads["mulbp"],
        "cpd": loads["pd"],
        "ceq": loads["eq"],
        "cupb": loads["upb"],
        "cdn": loads["dn"],
    }
    params.update({f"dt{index}": delay for index, delay in enumerate(delays)})
    return runs.Run(
        name=name,
        deck="pulse_loss",
        corner=corner,
        params=params,
        controls={"tstop": SLOTS * slot, "tmax": slot / STEPS_PER_SLOT},
        blocks=blocks,
    )


def slot_pulse(time, lead, lag, current, level, start, slot):
    """dt between the two MULB rising edges of one slot and the charge into the held output in that slot."""
    begin, end = start + slot / 8, start + 5 * slot / 8
    rise_lead = runs.only_crossing(time, lead, level, "rise", start, end, "leading MULB")
    rise_lag = runs.only_crossing(time, lag, level, "rise", start, end, "lagging MULB")
    for trace in (lead, lag):
        falls = crossings(time, trace, level, "fall")
        if np.any((falls > start) & (falls < end)):
            raise runs.DesignError(f"a MULB falls inside the charge window at {start * 1e6:.4g} us")
    baseline = window_mean(time, current, start + slot / 32, begin)
    charge = pulse_charge(time, current, begin, end, baseline)
    tail = window_mean(time, current, end - slot / 32, end) - baseline
    return rise_lag - rise_lead, charge, tail


def measure(folder, corner):
    data = load_wrdata(folder / "pulse_loss.txt", NAMES)
    time = data["time"]
    slot = SLOT[corner.run_lengths]
    if time[-1] < SLOTS * slot * (1 - 1e-6):
        raise runs.DesignError(f"{folder}: the record ends at {time[-1]:.4g} s, before the last slot")

    currents = {"ion_p": -window_mean(time, data["i(vpull)"], 0, time[-1]),
                "ion_n": window_mean(time, data["i(vpush)"], 0, time[-1])}
    if min(currents.values()) <= 0:
        raise runs.DesignError(f"{folder}: full-drive currents {currents} have the wrong sign")

    result = {}
    for path, (lead, lag, source, sign, drive) in PATHS.items():
        points = []
        for index in range(SLOTS):
            try:
                dt, charge, tail = slot_pulse(
                    time, data[lead], data[lag], data[source], corner.vdd / 2, index * slot, slot
                )
            except runs.DesignError as error:
                raise runs.DesignError(f"{folder}, {path} path, slot {index}: {error}") from None
            if abs(tail) > TAIL * currents[drive]:
                raise runs.DesignError(
                    f"{folder}, {path} path, slot {index}: {tail:.3g} A still flows at the end of the window"
                )
            points.append((dt, sign * charge))
        result[path] = {"points": points, "ion": currents[drive]}
    return result


def widths(result):
    """Loss width by path, or the reason it was not found."""
    found = {}
    for path, sweep_result in result.items():
        dt, charge = zip(*sweep_result["points"])
        try:
            found[path] = loss_width(dt, charge, sweep_result["ion"])
        except NotFound as error:
            found[path] = str(error)
    return found


# target

def body(library, run_dir, blocks):
    ramps = read_ramps(runs.fingerprint(blocks))
    drives = read_drives(runs.fingerprint(blocks))
    loads = runs.rotor_wire_loads(blocks, ["mulbp", "pd", "eq", "upb", "dn"])

    # coarse sweep over a fifth of the slot
    first = {corner: sweep(FIRST_SPAN * SLOT[corner.run_lengths] / SLOTS) for corner in runs.CORNERS}
    batch = [(corner, make_run(corner, first[corner], loads, blocks, f"{corner.name}_coarse")) for corner in first]
    folders = runs.run_all([run for _, run in batch], library, run_dir)
    coarse = {corner: widths(measure(folder, corner)) for (corner, _), folder in zip(batch, folders)}

    # fine sweep around the widest loss
    second = {}
    for corner, found in coarse.items():
        values = [value for value in found.values() if isinstance(value, float)]
        if values:
            second[corner] = sweep(SECOND_SPAN * max(values) / SLOTS)
    batch = [(corner, make_run(corner, second[corner], loads, blocks, f"{corner.name}_fine")) for corner in second]
    folders = runs.run_all([run for _, run in batch], library, run_dir)

    results = {}
    for corner in runs.CORNERS:
        results[corner] = {"coarse": coarse[corner]}
    for (corner, _), folder in zip(batch, folders):
        fine = measure(folder, corner)
        results[corner].update({"fine": fine, "widths": widths(fine)})
    return runs.write_result("pulse_loss", report(results, ramps, drives, blocks), summary=summary(results, ramps))


def summary(results, ramps):
    """The dead zone of both paths, met when both are found and within the budget."""
    rows = []
    for corner, result in results.items():
        widths_found = result.get("widths", result["coarse"])
        parts, zones = [], []
        for path in PATHS:
            width = widths_found[path]
            if isinstance(width, float):
                zones.append(dead_zone(width, ramps[corner.name]))
                parts.append(f"{zones[-1] * 1e3:.3g} mV ({path})")
            else:
                parts.append(f"not found ({path}: {width})")
        if any(zone > DEAD_ZONE_BUDGET for zone in zones):
            status = "missed"
        elif len(zones) < len(PATHS):
            status = "could not run"
        else:
            status = "met"
        rows.append((corner.name, "dead zone " + ", ".join(parts), status))
    return rows


def packet_verdict(packets):
    total = sum(packets.values())
    if packets["met"] == total:
        return "Q_max meets its budget on both paths at every corner."
    parts = []
    if packets["missed"]:
        parts.append(f"misses its budget in {packets['missed']}")
    if packets["not found"]:
        parts.append(f"was not found in {packets['not found']}")
    return f"Q_max {' and '.join(parts)} of {total} cases."


def curve_point(dt, charge, current):
    if dt <= 0:
        return f"{runs.engineering(dt, 's')}: -"
    return f"{runs.engineering(dt, 's')}: {round(charge / (current * dt), 2) + 0.0:.2f}"


def report(results, ramps, drives, blocks):
    rows = []
    curve_rows = []
    packet_rows = []
    missed = unknown = 0
    packets = {"met": 0, "missed": 0, "not found": 0}
    for corner, result in results.items():
        label = f"{corner.name} ({corner.vdd:g} V, {corner.temp:g} C)"
        ramp = ramps[corner.name]
        device, level, strongest_current = strongest(drives[corner.name])
        for path in PATHS:
            if "widths" in result:
                width = result["widths"][path]
                current = result["fine"][path]["ion"]
            else:
                width = result["coarse"][path]
                current = None
            drive_cell = f"{runs.engineering(strongest_current, 'A')} ({device}, OUT {level}%)"
            if isinstance(width, float):
                charge = charge_packet(strongest_current, width)
                verdict = charge_verdict(charge)
                packets["met" if verdict == "met" else "missed"] += 1
                packet_rows.append([label, path, drive_cell, runs.engineering(width, "s"),
                                    runs.engineering(charge, "C"), verdict])
            else:
                packets["not found"] += 1
                packet_rows.append([label, path, drive_cell, "not found", "not found", "not found"])
            cells = [label, path, runs.engineering(current, "A") if current else "not found"]
            if isinstance(width, float):
                zone = dead_zone(width, ramp)
                met = zone <= DEAD_ZONE_BUDGET
                missed += not met
                cells += [runs.engineering(width, "s"), runs.engineering(ramp, "s"), f"{zone * 1e3:.3g} mV",
                          "met" if met else "missed"]
            else:
                unknown += 1
                cells += [f"not found ({width})", runs.engineering(ramp, "s"), "not found", "not found"]
            rows.append(cells)
            if "fine" in result:
                points = sorted(result["fine"][path]["points"])
                current = result["fine"][path]["ion"]
                curve_rows.append([corner.name, path] + [curve_point(dt, charge, current) for dt, charge in points[::3]])

    header = ["Corner", "Path", "I_ON", "Pulse-loss width", "t_ramp = t_D", "Dead zone",
              f"Dead zone <= {DEAD_ZONE_BUDGET * 1e3:g} mV"]
    if not missed and not unknown:
        verdict = "The dead zone meets its budget on both paths at every corner."
    else:
        parts = []
        if missed:
            parts.append(f"misses its budget in {missed}")
        if unknown:
            parts.append(f"was not found in {unknown}")
        verdict = f"The dead zone {' and '.join(parts)} of {len(rows)} cases."

    text = [
        "# Decoder pulse loss",
        "",
        "A MULB pair that rises dt apart asks the output stage for a pulse of width dt. The state_decoder and "
        "output_stage run as in rotor_ota with EN high, OUT held at VDD/2 by a voltage source and MULBP and MULBN "
        "driven by two trip_inverters, loaded by an mcswap_driver and the layout's wiring of rotor_ota. The trip "
        "inverters' inputs step in a thousandth of the slot, so MULB has the trip inverters' own edges. In the "
        "raise path MULBP rises first and UPB pulses low, and in the lower path MULBN rises first and DN pulses "
        "high. dt is measured between the two MULB crossings of VDD/2. The charge is the integral of the current "
        "into the OUT source over the pulse, less the leakage before it, and I_ON is the full drive of a separate "
        "output_stage with UPB at VSS and DN at VDD.",
        "",
        "The pulse-loss width is the dt above which the charge stays at or above half of I_ON x dt. It is found "
        f"by a coarse sweep of dt over a fifth of the slot and then a fine one of {SLOTS} points up to "
        f"{SECOND_SPAN:g} times the widest coarse width. The dead zone follows the design's loop model, "
        f"n·UT x width / t_ramp with n·UT = {N_UT * 1e3:g} mV and t_ramp = t_D, the shorter of the two t_D of the "
        "tdelay run at that corner. The running core's ramp is longer than t_D (see slopes.md), so this is the "
        f"larger end of the dead zone. The budget is {DEAD_ZONE_BUDGET * 1e3:g} mV. {verdict}",
        "",
        runs.markdown_table(header, rows),
        "",
        "The loop moves OUT by one charge packet for each pulse, and the largest packet comes from the strongest "
        "device. I_max is the largest full drive of MPO and MNO over OUT at 10, 50 and 90% of the supply at that "
        "corner (tdelay.csv), and Q_max = I_max x w with w the pulse-loss width of the path. Q_max must stay "
        f"within {CHARGE_BUDGET * 1e15:g} fC, and {CHARGE_LIMIT * 1e15:g} fC is the most that can be accepted. "
        f"{packet_verdict(packets)}",
        "",
        runs.markdown_table(["Corner", "Path", "I_max", "Pulse-loss width", "Q_max",
                             f"Q_max <= {CHARGE_BUDGET * 1e15:g} fC"], packet_rows),
        "",
        "The fine sweep, every third point, as dt and the charge over I_ON x dt:",
        "",
        runs.markdown_table(["Corner", "Path"] + [f"Point {index + 1}" for index in range(0, SLOTS, 3)], curve_rows),
        "",
        runs.netlist_note(blocks),
        "",
    ]
    return "\n".join(text)


if __name__ == "__main__":
    runs.main("pulse_loss", body)
