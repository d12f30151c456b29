#!/usr/bin/env python3
"""t_D of the mcswap_driver and the EQ pulse at each corner, beside the output stage's full drive at three OUT levels."""

import numpy as np

import runs
from measure import load_wrdata, window_mean

# A half period too short for PD to follow is rerun four times longer, at most three runs in all.
FIRST_HALF = {"tt": 2e-6, "ss": 20e-6, "ff": 0.5e-6}
GROWTH = 4
ATTEMPTS = 3
STEPS_PER_HALF = 4000
SETTLED = 0.05  # of VDD from the rail at the end of each half period

CSV_NAME = "tdelay.csv"

# OUT held at these percentages of the supply, each on its own output_stage
LEVELS = (10, 50, 90)
DEVICES = {"p": "MPO", "n": "MNO"}
CURRENT_NAMES = [f"i({source}{level})" for level in LEVELS for source in ("vpull", "vpush")]

# drive floors at ss, weak device at its far rail and I_ON x G at mid-supply
FLOOR_CORNER = "ss"
FLOOR_ION = 0.23e-6
FLOOR_ION_G = 5.7e-6
GAIN_MD = runs.HERE / "results" / "gain.md"


def make_run(corner, half, loads, blocks, attempt):
    return runs.Run(
        name=f"{corner.name}_{attempt}",
        deck="tdelay",
        corner=corner,
        params={"half": half, "cmulb": loads["mulbp"], "cpd": loads["pd"], "ceq": loads["eq"]},
        controls={"tstop": 4.5 * half, "tmax": half / STEPS_PER_HALF},
        blocks=blocks,
    )


def edge_delay(time, first, second, pd, equalise, vdd, start, stop, mul_direction):
    """t_D and EQ width for one swap: both MULB crossing VDD/2 in mul_direction, then PD the other way."""
    level = vdd / 2
    pd_direction = "rise" if mul_direction == "fall" else "fall"
    both = max(
        runs.only_crossing(time, first, level, mul_direction, start, stop, "MULBP"),
        runs.only_crossing(time, second, level, mul_direction, start, stop, "MULBN"),
    )
    pd_edge = runs.only_crossing(time, pd, level, pd_direction, start, stop, "PD")
    if pd_edge <= both:
        raise runs.DesignError(f"PD switches at {pd_edge * 1e6:.4g} us, before both MULB at {both * 1e6:.4g} us")
    eq_rise = runs.only_crossing(time, equalise, level, "rise", start, stop, "EQ")
    eq_fall = runs.only_crossing(time, equalise, level, "fall", start, stop, "EQ")
    if eq_fall <= eq_rise:
        raise runs.DesignError("EQ falls before it rises")
    return pd_edge - both, eq_fall - eq_rise


def settled(time, pd, vdd, stop, high):
    value = np.interp(stop, time, pd)
    return value > (1 - SETTLED) * vdd if high else value < SETTLED * vdd


def full_drive(time, data, start, stop):
    """I_ON of MPO and MNO at each OUT level as {"ion_p_10": A, ...}, averaged over [start, stop].

    MPO's current leaves its vpull source, so that source reads it negative.
    """
    missing = [name for name in CURRENT_NAMES if name not in data]
    if missing:
        raise runs.DesignError(f"no trace of {', '.join(missing)}")
    currents = {}
    for level in LEVELS:
        currents[f"ion_p_{level}"] = -window_mean(time, data[f"i(vpull{level})"], start, stop)
        currents[f"ion_n_{level}"] = window_mean(time, data[f"i(vpush{level})"], start, stop)
    wrong = [f"{key} {value:.4g} A" for key, value in currents.items() if not (np.isfinite(value) and value > 0)]
    if wrong:
        raise runs.DesignError(f"full-drive currents with the wrong sign: {', '.join(wrong)}")
    return currents


def measure(folder, corner, half):
    """t_D after both MULB fall (PD rising) and after both rise (PD falling), EQ widths and full-drive currents."""
    data = load_wrdata(folder / "tdelay.txt", ["v(mulbp)", "v(mulbn)", "v(pd)", "v(equalise)"] + CURRENT_NAMES)
    time = data["time"]
    vdd = corner.vdd
    traces = (data["v(mulbp)"], data["v(mulbn)"], data["v(pd)"], data["v(equalise)"])

    # second period: MUL rises at 2.5 half, falls at 3.5 half
    rising_start, falling_start, stop = 2.5 * half, 3.5 * half, 4.5 * half
    if not (settled(time, traces[2], vdd, falling_start, True) and settled(time, traces[2], vdd, stop, False)):
        return None
    td_rise, eq_rise = edge_delay(time, *traces, vdd, rising_start, falling_start, "fall")
    td_fall, eq_fall = edge_delay(time, *traces, vdd, falling_start, stop, "rise")

    try:
        currents = full_drive(time, data, half, stop)
    except runs.DesignError as error:
        raise runs.DesignError(f"{folder}: {error}") from None
    return {
        "td_pd_rise": td_rise,
        "td_pd_fall": td_fall,
        "eq_after_rise": eq_rise,
        "eq_after_fall": eq_fall,
        "ion_p": currents["ion_p_50"],
        "ion_n": currents["ion_n_50"],
        **currents,
    }


# drive floors

def read_gain(netlist, path=GAIN_MD, corner=FLOOR_CORNER, level="50%"):
    """The lower G of the two phases at one corner and level, from the table of the gain run's gain.md."""
    rows = runs.result_table(path, netlist, ("Corner", "Level", "Lower"))
    found = [row for row in rows if row["Corner"] == corner and row["Level"] == level]
    if len(found) != 1:
        raise runs.DesignError(f"{path}: {len(found)} rows for {corner} at {level}, expected exactly one")
    cell = found[0]["Lower"]
    try:
        gain = float(cell.split()[0])
    except (ValueError, IndexError):
        raise runs.DesignError(f"{path}: G {cell!r} of {corner} at {level} is not a number") from None
    if not (np.isfinite(gain) and gain > 0):
        raise runs.DesignError(f"{path}: G of {corner} at {level} is {gain:g} /V, not positive")
    return gain


def weaker_at_mid(result):
    """(device, I_ON) of the weaker output device with OUT at mid-supply."""
    return min(((DEVICES[kind], result[f"ion_{kind}_50"]) for kind in DEVICES), key=lambda pair: pair[1])


def drive_floors(result, gain):
    """Rows of quantity, value, floor and met for the drive floors at one corner.

    gain is G in /V, or the reason it could not be read, in which case I_ON x G is not judged.
    """
    rows = [
        ["I_ON MPO, OUT at 90%", runs.engineering(result["ion_p_90"], "A"), runs.engineering(FLOOR_ION, "A"),
         "met" if result["ion_p_90"] >= FLOOR_ION else "missed"],
        ["I_ON MNO, OUT at 10%", runs.engineering(result["ion_n_10"], "A"), runs.engineering(FLOOR_ION, "A"),
         "met" if result["ion_n_10"] >= FLOOR_ION else "missed"],
    ]
    device, current = weaker_at_mid(result)
    label = f"I_ON x G at mid-supply ({device})"
    if isinstance(gain, float):
        product = current * gain
        rows.append([label, f"{runs.engineering(current, 'A')} x {gain:.3g} /V = {runs.engineering(product, 'A/V')}",
                     runs.engineering(FLOOR_ION_G, "A/V"), "met" if product >= FLOOR_ION_G else "missed"])
    else:
        rows.append([label, f"not judged ({gain})", runs.engineering(FLOOR_ION_G, "A/V"), "not judged"])
    return rows


def body(library, run_dir, blocks):
    loads = runs.rotor_wire_loads(blocks, ["mulbp", "pd", "eq"])
    try:
        gain = read_gain(runs.fingerprint(blocks))
    except runs.DesignError as error:
        gain = str(error)
    found = {}
    pending = {corner: FIRST_HALF[corner.run_lengths] for corner in runs.CORNERS}
    for attempt in range(ATTEMPTS):
        batch = [(corner, half, make_run(corner, half, loads, blocks, attempt)) for corner, half in pending.items()]
        folders = runs.run_all([run for _, _, run in batch], library, run_dir)
        retry = {}
        for (corner, half, _), folder in zip(batch, folders):
            result = measure(folder, corner, half)
            if result is None:
                retry[corner] = half * GROWTH
            else:
                found[corner.name] = result
        pending = retry
        if not pending:
            break
    if pending:
        names = ", ".join(f"{corner.name} ({half / GROWTH * 1e6:g} us)" for corner, half in pending.items())
        raise runs.DesignError(f"PD does not settle within the longest half period at {names}")

    rows = csv_rows(found, runs.fingerprint(blocks))
    return runs.write_result(
        "tdelay", report(found, blocks, gain), {CSV_NAME: runs.csv_text("tdelay", rows)}, summary(found)
    )


def summary(found):
    """One row a corner. A corner that gets this far has PD following both MULB edges, so the block works."""
    rows = []
    for corner in runs.CORNERS:
        result = found[corner.name]
        figures = (
            f"t_D {runs.engineering(result['td_pd_rise'], 's')} (PD rising), "
            f"{runs.engineering(result['td_pd_fall'], 's')} (PD falling)"
        )
        rows.append((corner.name, figures, "met"))
    return rows


def csv_rows(found, netlist):
    levels = [f"ion_{kind}_{level}" for kind in DEVICES for level in LEVELS]
    header = ["blocks", "corner", "td_pd_rise_s", "td_pd_fall_s", "eq_width_pd_rise_s", "eq_width_pd_fall_s",
              "ion_p_a", "ion_n_a"] + [f"{key}_a" for key in levels]
    keys = ["td_pd_rise", "td_pd_fall", "eq_after_rise", "eq_after_fall", "ion_p", "ion_n"] + levels
    rows = [header]
    for corner in runs.CORNERS:
        result = found[corner.name]
        rows.append([netlist, corner.name] + [f"{result[key]:.6g}" for key in keys])
    return rows


def report(found, blocks, gain):
    rows = []
    for corner in runs.CORNERS:
        result = found[corner.name]
        rows.append(
            [
                f"{corner.name} ({corner.vdd:g} V, {corner.temp:g} C)",
                runs.engineering(result["td_pd_rise"], "s"),
                runs.engineering(result["td_pd_fall"], "s"),
                runs.engineering(result["eq_after_rise"], "s"),
                runs.engineering(result["eq_after_fall"], "s"),
                runs.engineering(result["ion_p"], "A"),
                runs.engineering(result["ion_n"], "A"),
            ]
        )
    header = ["Corner", "t_D, PD rising", "t_D, PD falling", "EQ width, PD rising", "EQ width, PD falling",
              "I_ON MPO", "I_ON MNO"]

    text = [
        "# mcswap_driver delay",
        "",
        "The mcswap_driver runs with EN high. Its MULBP and MULBN come from two trip_inverters on one input "
        "pulse and are loaded by the state_decoder. PD is loaded by two c_elements and EQ by an equaliser, with "
        "the layout's wiring of rotor_ota. t_D runs from the later of the two MULB crossings of VDD/2 to PD crossing "
        "VDD/2, on the second of two periods. PD rises after both MULB fall (MUL has risen) and falls after "
        "both MULB rise. The EQ width is taken between its crossings of VDD/2 in the same swap.",
        "",
        "I_ON is the full drive of the output_stage devices, with UPB at VSS, DN at VDD and OUT held at VDD/2.",
        "",
        runs.markdown_table(header, rows),
        "",
    ]

    level_rows = [
        [f"{corner.name} ({corner.vdd:g} V, {corner.temp:g} C)"]
        + [runs.engineering(found[corner.name][f"ion_{kind}_{level}"], "A") for kind in DEVICES for level in LEVELS]
        for corner in runs.CORNERS
    ]
    level_header = ["Corner"] + [f"{DEVICES[kind]}, OUT {level}%" for kind in DEVICES for level in LEVELS]
    text += [
        "The same full drive with OUT held at 10, 50 and 90% of the supply, each level on its own output_stage. "
        "MPO weakens as OUT nears VDD and MNO as OUT nears VSS, so the weak ends are MPO at 90% and MNO at 10%.",
        "",
        runs.markdown_table(level_header, level_rows),
        "",
    ]

    if FLOOR_CORNER in found:
        floors = drive_floors(found[FLOOR_CORNER], gain)
        judged = [row[3] for row in floors]
        if "missed" in judged:
            verdict = f"The output stage misses {judged.count('missed')} of the {len(floors)} floors at ss."
        elif "not judged" in judged:
            verdict = "I_ON x G could not be judged, so the floors at ss are not all met."
        else:
            verdict = "The output stage meets every floor at ss."
        text += [
            f"At ss each device must give at least {runs.engineering(FLOOR_ION, 'A')} at its weak end, and the "
            "weaker device at mid-supply times the input-stage gain G must reach "
            f"{runs.engineering(FLOOR_ION_G, 'A/V')}. G is the lower of the two phases at ss and 50% in gain.md, "
            f"which must be for the same blocks. {verdict}",
            "",
            runs.markdown_table(["Floor at ss", "Value", "Floor", "Judged"], floors),
            "",
        ]

    # the spread needs both extremes, which a crossing set leaves out
    if "ss" in found and "ff" in found:
        slow, fast = found["ss"], found["ff"]
        spread = [
            ["t_D, PD rising", f"{slow['td_pd_rise'] / fast['td_pd_rise']:.3g}"],
            ["t_D, PD falling", f"{slow['td_pd_fall'] / fast['td_pd_fall']:.3g}"],
            ["1 / I_ON MPO", f"{fast['ion_p'] / slow['ion_p']:.3g}"],
            ["1 / I_ON MNO", f"{fast['ion_n'] / slow['ion_n']:.3g}"],
        ]
        text += [
            "t_D is meant to track I_ON over corners, so the ss to ff spread of t_D should match that of 1 / I_ON.",
            "",
            runs.markdown_table(["Quantity", "ss / ff"], spread),
            "",
        ]

    text += [runs.netlist_note(blocks), ""]
    return "\n".join(text)


if __name__ == "__main__":
    runs.main("tdelay", body)
