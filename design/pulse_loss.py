#!/usr/bin/env python3
"""Charge the decoder and output stage deliver for a MULB skew dt, the pulse-loss width, Q_max and the ramp window."""

import numpy as np

import runs
import slopes
import tdelay
from measure import crossings, load_wrdata, window_mean

SLOTS = 16  # dt values a run, one slot each, as in the deck
SLOT = {"tt": 1e-6, "ss": 12e-6, "ff": 150e-9}
STEPS_PER_SLOT = 8000
EDGE = 1e-3  # of the slot, input edge of the trip inverters

# The first sweep runs in equal ratios from a thousandth of a fifth of the slot up to that fifth, and the
# second in equal steps up to 2.5 times the widest loss found in the first.
FIRST_SPAN = 0.2
FIRST_RANGE = 1e3
SECOND_SPAN = 2.5

HALF = 0.5
TAIL = 0.01  # of the small device's I_ON, largest current left at the end of a window
DEAD_ZONE = 0.5e-3
R_LIMIT = 0.8
CLOAD = 15e-12
Q_TARGET = R_LIMIT * CLOAD * DEAD_ZONE
Q_CEILING = 12e-15

# circuit: held-output source, leading MULB, lagging MULB, and the path of the rising and the falling pair
CIRCUITS = {
    "MULBP leads": ("i(vpleads)", "v(mulbpp)", "v(mulbnp)", {"rise": "raise", "fall": "lower"}),
    "MULBN leads": ("i(vnleads)", "v(mulbnn)", "v(mulbpn)", {"rise": "lower", "fall": "raise"}),
}
NAMES = ["v(mulbpp)", "v(mulbnp)", "v(mulbpn)", "v(mulbnn)", "i(vpleads)", "i(vnleads)"]

# a rising MULB pair ends a pull-down, a falling pair a pull-up
PHASE = {"rise": "pull-down", "fall": "pull-up"}
SIGN = {"raise": 1.0, "lower": -1.0}
SMALL = {"raise": "p_small", "lower": "n_small"}

# windows within a slot, as fractions: baseline start, charge start, charge end
WINDOWS = {"rise": (1 / 32, 1 / 8, 9 / 16), "fall": (9 / 16, 5 / 8, 1.0)}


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


def ramp_window(width, gain, current):
    """The t_ramp window (low, high) that holds the dead zone and r; None without a positive gain."""
    if not (width > 0 and current > 0):
        raise runs.DesignError(f"the window needs a positive width and I_max, got {width!r} and {current!r}")
    if not gain > 0:
        return None
    return width / (gain * DEAD_ZONE), R_LIMIT * CLOAD / (gain * current)


def worst_width(widths):
    """The widest loss of a corner as (width, case); every case must have one."""
    missing = [case for case, width in widths.items() if not isinstance(width, float)]
    if missing:
        raise NotFound(f"no pulse-loss width for {', '.join(' '.join(case) for case in missing)}")
    case = max(widths, key=widths.get)
    return widths[case], case


# one run

def sweep(step):
    return [(index + 0.5) * step for index in range(SLOTS)]


def geometric_sweep(top, extent=FIRST_RANGE):
    return [top * extent ** ((index - SLOTS + 1) / (SLOTS - 1)) for index in range(SLOTS)]


def make_run(corner, delays, loads, blocks, name):
    slot = SLOT[corner.name]
    if max(delays) > slot / 4:
        raise runs.DesignError(f"{corner.name}: dt up to {max(delays):.4g} s leaves too little of the {slot:.4g} s slot")
    params = {
        "slot": slot,
        "edge": EDGE * slot,
        "cmulb": loads["mulbp"],
        "cpd": loads["pd"],
        "cpdb": loads["pdb"],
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


def slot_pulse(time, lead, lag, current, level, start, slot, direction):
    """dt between the two MULB edges of one direction in a slot and the charge into the held output then."""
    other = "fall" if direction == "rise" else "rise"
    base, begin, end = (start + share * slot for share in WINDOWS[direction])
    lead_at = runs.only_crossing(time, lead, level, direction, begin, end, "leading MULB")
    lag_at = runs.only_crossing(time, lag, level, direction, begin, end, "lagging MULB")
    for trace in (lead, lag):
        found = crossings(time, trace, level, other)
        if np.any((found > base) & (found < end)):
            raise runs.DesignError(f"a MULB moves the other way inside the {direction} window at {start * 1e6:.4g} us")
    baseline = window_mean(time, current, base, begin)
    charge = pulse_charge(time, current, begin, end, baseline)
    tail = window_mean(time, current, end - slot / 32, end) - baseline
    return lag_at - lead_at, charge, tail


def measure(folder, corner, small):
    """dt and charge points by (path, phase); small is the I_ON of each path's small device at mid-supply."""
    data = load_wrdata(folder / "pulse_loss.txt", NAMES)
    time = data["time"]
    slot = SLOT[corner.name]
    if time[-1] < SLOTS * slot * (1 - 1e-6):
        raise runs.DesignError(f"{folder}: the record ends at {time[-1]:.4g} s, before the last slot")

    result = {}
    for circuit, (source, lead, lag, paths) in CIRCUITS.items():
        for direction, path in paths.items():
            points = []
            for index in range(SLOTS):
                try:
                    dt, charge, tail = slot_pulse(
                        time, data[lead], data[lag], data[source], corner.vdd / 2, index * slot, slot, direction
                    )
                except runs.DesignError as error:
                    raise runs.DesignError(f"{folder}, {circuit}, slot {index}: {error}") from None
                if abs(tail) > TAIL * small[path]:
                    raise runs.DesignError(
                        f"{folder}, {circuit}, slot {index}: {tail:.3g} A still flows at the end of the window"
                    )
                points.append((dt, SIGN[path] * charge))
            result[(path, PHASE[direction])] = {"points": points, "ion": small[path]}
    return result


def widths(result):
    """Loss width by (path, phase), or the reason it was not found."""
    found = {}
    for case, sweep_result in result.items():
        dt, charge = zip(*sweep_result["points"])
        try:
            found[case] = loss_width(dt, charge, sweep_result["ion"])
        except NotFound as error:
            found[case] = str(error)
    return found


# target

def body(library, run_dir, blocks):
    netlist = runs.fingerprint(blocks)
    drive = tdelay.read_csv(netlist, tdelay.CSV_PATH)
    ramps = slopes.read_slopes(netlist)
    loads = runs.rotor_wire_loads(blocks, ["mulbp", "pd", "pdb", "eq", "upb", "dn"])
    small = {corner: {path: drive[corner.name]["ion"][(device, 0.5)] for path, device in SMALL.items()}
             for corner in runs.CORNERS}

    # coarse sweep up to a fifth of the slot
    first = {corner: geometric_sweep(FIRST_SPAN * SLOT[corner.name]) for corner in runs.CORNERS}
    batch = [(corner, make_run(corner, first[corner], loads, blocks, f"{corner.name}_coarse")) for corner in first]
    folders = runs.run_all([run for _, run in batch], library, run_dir)
    coarse = {corner: widths(measure(folder, corner, small[corner])) for (corner, _), folder in zip(batch, folders)}

    # fine sweep around the widest loss
    second = {}
    for corner, found in coarse.items():
        values = [value for value in found.values() if isinstance(value, float)]
        if values:
            second[corner] = sweep(SECOND_SPAN * max(values) / SLOTS)
    batch = [(corner, make_run(corner, second[corner], loads, blocks, f"{corner.name}_fine")) for corner in second]
    folders = runs.run_all([run for _, run in batch], library, run_dir)

    results = {corner: {"coarse": coarse[corner]} for corner in runs.CORNERS}
    for (corner, _), folder in zip(batch, folders):
        fine = measure(folder, corner, small[corner])
        results[corner].update({"fine": fine, "widths": widths(fine)})
    return runs.write_result("pulse_loss", report(results, drive, ramps, blocks))


def curve_point(dt, charge, current):
    if dt <= 0:
        return f"{runs.engineering(dt, 's')}: -"
    return f"{runs.engineering(dt, 's')}: {round(charge / (current * dt), 2) + 0.0:.2f}"


def report(results, drive, ramps, blocks):
    width_rows, charge_rows, window_rows, curve_rows = [], [], [], []
    missed = {"charge": 0, "window": 0}
    unknown = {"charge": 0, "window": 0}
    for corner, result in results.items():
        label = f"{corner.name} ({corner.vdd:g} V, {corner.temp:g} C)"
        found = result.get("widths", result["coarse"])
        for (path, phase), width in found.items():
            current = runs.engineering(result["fine"][(path, phase)]["ion"], "A") if "fine" in result else "not found"
            shown = runs.engineering(width, "s") if isinstance(width, float) else f"not found ({width})"
            width_rows.append([label, path, phase, current, shown])
        if "fine" in result:
            for (path, phase), sweep_result in result["fine"].items():
                points = sorted(sweep_result["points"])
                curve_rows.append([corner.name, path, phase] + [
                    curve_point(dt, charge, sweep_result["ion"]) for dt, charge in points[::3]
                ])

        current, polarity, level = tdelay.strongest(drive[corner.name]["ion"])
        try:
            width, case = worst_width(found)
        except NotFound as error:
            unknown["charge"] += 1
            unknown["window"] += len(slopes.LEVELS)
            charge_rows.append([label, "not found", runs.engineering(current, "A"), "not found", "not found"])
            window_rows.append([label, f"not found ({error})"] + [""] * 7)
            continue
        charge = current * width
        missed["charge"] += charge > Q_TARGET
        verdict = "met" if charge <= Q_TARGET else ("missed, under the ceiling" if charge <= Q_CEILING else "missed")
        charge_rows.append([label, f"{runs.engineering(width, 's')} ({case[0]}, {case[1]})",
                            f"{runs.engineering(current, 'A')} ({tdelay.SIDE_NAMES[polarity]} at {level:.0%})",
                            runs.engineering(charge, "C"), verdict])

        for level in slopes.LEVELS:
            entry = ramps[(corner.name, level)]
            kind, _ = slopes.slower(entry["ramp"])
            ramp, gain = entry["ramp"][kind], entry["gain"][kind]
            window = ramp_window(width, gain, current)
            cells = [label, f"{level:.0%}", f"pull-{kind}", runs.engineering(ramp, "s"), f"{gain:.3g}"]
            if window is None:
                unknown["window"] += 1
                cells += ["no gain", "no gain", "not found", "not found"]
            else:
                low, high = window
                inside = low <= ramp <= high
                missed["window"] += not inside
                cells += [runs.engineering(low, "s"), runs.engineering(high, "s"),
                          f"{width / (gain * ramp) * 1e3:.3g} mV, r = {gain * current * ramp / CLOAD:.3g}",
                          "inside" if inside else "outside"]
            window_rows.append(cells)

    verdicts = []
    for key, what, budget in (("charge", "Q_max", f"{Q_TARGET * 1e15:g} fC"), ("window", "t_ramp", "the window")):
        total = len(results) if key == "charge" else len(results) * len(slopes.LEVELS)
        if not missed[key] and not unknown[key]:
            verdicts.append(f"{what} meets {budget} everywhere.")
        else:
            parts = []
            if missed[key]:
                parts.append(f"misses {budget} in {missed[key]}")
            if unknown[key]:
                parts.append(f"was not found in {unknown[key]}")
            verdicts.append(f"{what} {' and '.join(parts)} of {total} cases.")

    text = [
        "# Decoder pulse loss",
        "",
        "A MULB pair whose edges come dt apart asks the output stage for a pulse of width dt. The state_decoder "
        "and output_stage run as in rotor_ota with EN high, OUT held at VDD/2 by a voltage source and MULBP and "
        "MULBN driven by two trip_inverters, loaded by an mcswap_driver and the wire loads of rotor_ota. The "
        "trip inverters' inputs step in a thousandth of the slot, so MULB has the trip inverters' own edges. "
        "Each slot holds a rising MULB pair, which ends a pull-down phase, and then a falling pair, which ends a "
        "pull-up, both dt apart with the same MULB leading. A raise is MULBP high while MULBN is low, so UPB "
        "pulses low, and a lower is the reverse, with DN pulsing high. dt is taken between the two MULB "
        "crossings of VDD/2. The charge is the integral of the current into the OUT source over the pulse's "
        "window, less the leakage just before it.",
        "",
        "Every pulse reaches OUT first through the small devices (MPOS, MNOS), and the large ones join only "
        "longer pulses, so the pulse-loss width w is the dt above which the charge stays at or above half of "
        "the small device's I_ON x dt, with I_ON from the tdelay run at OUT = 50%. It is found by a coarse "
        f"sweep of {SLOTS} dt in equal ratios over {FIRST_RANGE:g} to 1 up to a fifth of the slot, and then a fine "
        f"one of {SLOTS} points in equal steps up to {SECOND_SPAN:g} times the widest coarse width.",
        "",
        runs.markdown_table(["Corner", "Path", "Phase", "I_ON small device", "w"], width_rows),
        "",
        "Q_max is I_max x w with the widest w of the corner and I_max the strongest output current of the tdelay "
        "run (both devices of a side, OUT at 10%, 50% or 90%). Its target is "
        f"{R_LIMIT:g} x {CLOAD * 1e12:g} pF x {DEAD_ZONE * 1e3:g} mV = {Q_TARGET * 1e15:g} fC, and "
        f"{Q_CEILING * 1e15:g} fC at most.",
        "",
        runs.markdown_table(["Corner", "Widest w", "I_max", "Q_max", f"Q_max <= {Q_TARGET * 1e15:g} fC"],
                            charge_rows),
        "",
        "The slower phase's t_ramp and its G come from the slopes run (slopes.md). The window is "
        f"w/(G x {DEAD_ZONE * 1e3:g} mV) <= t_ramp <= {R_LIMIT:g} x {CLOAD * 1e12:g} pF/(G x I_max), the dead zone "
        f"w/(G x t_ramp) at most {DEAD_ZONE * 1e3:g} mV and r = G x I_max x t_ramp/{CLOAD * 1e12:g} pF at most "
        f"{R_LIMIT:g}. A phase with no positive G has no window. " + " ".join(verdicts),
        "",
        runs.markdown_table(["Corner", "Level", "Slower phase", "t_ramp", "G (/V)", "Window low", "Window high",
                             "Dead zone and r", "t_ramp"], window_rows),
        "",
        "The fine sweep, every third point, as dt and the charge over the small device's I_ON x dt:",
        "",
        runs.markdown_table(["Corner", "Path", "Phase"] + [f"Point {index + 1}" for index in range(0, SLOTS, 3)],
                            curve_rows),
        "",
        runs.netlist_note(blocks),
        "",
    ]
    return "\n".join(text)


if __name__ == "__main__":
    runs.main("pulse_loss", body)
