#!/usr/bin/env python3
"""t_D of the mcswap_driver and the EQ pulse at each corner, and I_ON of every output device."""

import csv

import numpy as np

import runs
from measure import load_wrdata

# A half period too short for PD to follow is rerun four times longer, at most three runs in all.
FIRST_HALF = {"tt": 2e-6, "ss": 20e-6, "ff": 0.5e-6}
GROWTH = 4
ATTEMPTS = 3
STEPS_PER_HALF = 4000
SETTLED = 0.05  # of VDD from the rail at the end of each half period

CSV_NAME = "tdelay.csv"
CSV_PATH = runs.RESULTS / CSV_NAME

LEVELS = (0.1, 0.5, 0.9)
DEVICES = {
    "p_small": ("small_p", "MPOS"),
    "p_large": ("large_p", "MPOB"),
    "n_small": ("small_n", "MNOS"),
    "n_large": ("large_n", "MNOB"),
}
TOTALS = {"p": "i(vsourcing)", "n": "i(vsinking)"}
SIDE_NAMES = {"p": "pull-up", "n": "pull-down"}
SUM_TOLERANCE = 0.02  # the two devices against the held source, off-side leakage included


def make_run(corner, half, loads, blocks, attempt):
    return runs.Run(
        name=f"{corner.name}_{attempt}",
        deck="tdelay",
        corner=corner,
        params={"half": half, "cmulb": loads["mulbp"], "cpd": loads["pd"], "cpdb": loads["pdb"], "ceq": loads["eq"]},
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


def on_currents(path, vdd):
    """Drain current magnitude of every output device by (device, level), with OUT held at each level."""
    names = [name for name, _ in DEVICES.values()] + list(TOTALS.values())
    sweep = runs.load_sweep(path, names)
    if len(sweep["sweep"]) != len(LEVELS) or not np.allclose(sweep["sweep"], LEVELS, atol=1e-9):
        raise runs.DesignError(f"{path}: OUT is held at {sweep['sweep']} of VDD, not at {LEVELS}")
    currents = {}
    for device, (name, _) in DEVICES.items():
        for index, level in enumerate(LEVELS):
            value = abs(float(sweep[name][index]))
            if not value > 0:
                raise runs.DesignError(f"{path}: {device} carries no current at {level:.0%}")
            currents[(device, level)] = value
    for polarity, name in TOTALS.items():
        for index, level in enumerate(LEVELS):
            total = abs(float(sweep[name][index]))
            parts = currents[(f"{polarity}_small", level)] + currents[(f"{polarity}_large", level)]
            if abs(parts - total) > SUM_TOLERANCE * total:
                raise runs.DesignError(
                    f"{path}: the {polarity} devices carry {parts:.4g} A at {level:.0%} but the held OUT sees {total:.4g} A"
                )
    return currents


def measure(folder, corner, half):
    """t_D after both MULB fall (PD rising) and after both rise (PD falling), and the EQ widths."""
    data = load_wrdata(folder / "tdelay.txt", ["v(mulbp)", "v(mulbn)", "v(pd)", "v(equalise)"])
    time = data["time"]
    vdd = corner.vdd
    traces = (data["v(mulbp)"], data["v(mulbn)"], data["v(pd)"], data["v(equalise)"])

    # second period: MUL rises at 2.5 half, falls at 3.5 half
    rising_start, falling_start, stop = 2.5 * half, 3.5 * half, 4.5 * half
    if not (settled(time, traces[2], vdd, falling_start, True) and settled(time, traces[2], vdd, stop, False)):
        return None
    td_rise, eq_rise = edge_delay(time, *traces, vdd, rising_start, falling_start, "fall")
    td_fall, eq_fall = edge_delay(time, *traces, vdd, falling_start, stop, "rise")
    return {
        "td_pd_rise": td_rise,
        "td_pd_fall": td_fall,
        "eq_after_rise": eq_rise,
        "eq_after_fall": eq_fall,
        "ion": on_currents(folder / "ion.txt", vdd),
    }


def body(library, run_dir, blocks):
    loads = runs.rotor_wire_loads(blocks, ["mulbp", "pd", "pdb", "eq"])
    found = {}
    pending = {corner: FIRST_HALF[corner.name] for corner in runs.CORNERS}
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
    return runs.write_result("tdelay", report(found, blocks), {CSV_NAME: runs.csv_text("tdelay", rows)})


def strongest(ion):
    """I_max over both sides and every level, small and large device together, as (current, side, level)."""
    found = []
    for polarity in TOTALS:
        for level in LEVELS:
            try:
                found.append((ion[(f"{polarity}_small", level)] + ion[(f"{polarity}_large", level)], polarity, level))
            except KeyError:
                raise runs.DesignError(f"no I_ON of the {polarity} side at {level:.0%}") from None
    return max(found)


def read_csv(netlist, path):
    """Rows of the tdelay CSV by corner, with t_D, EQ widths and I_ON by (device, level); for these blocks only."""
    if not path.is_file():
        raise runs.DesignError(f"{path} not found; run make -C design tdelay first")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    timing = {"td_pd_rise": "td_pd_rise_s", "td_pd_fall": "td_pd_fall_s"}
    found = {}
    for row in csv.DictReader(lines):
        columns = ["blocks", "corner", *timing.values()]
        columns += [ion_column(device, level) for device in DEVICES for level in LEVELS]
        if any(row.get(key) in (None, "") for key in columns):
            raise runs.DesignError(f"{path}: row {row} lacks one of {', '.join(columns)}")
        if row["blocks"] != netlist:
            raise runs.DesignError(
                f"{path} is for blocks {row['blocks']}, not the present {netlist}; run make -C design tdelay"
            )
        try:
            result = {key: float(row[column]) for key, column in timing.items()}
            result["ion"] = {(device, level): float(row[ion_column(device, level)])
                             for device in DEVICES for level in LEVELS}
        except ValueError:
            raise runs.DesignError(f"{path}: row for {row['corner']} holds a non-number") from None
        values = [result["td_pd_rise"], result["td_pd_fall"], *result["ion"].values()]
        if not all(np.isfinite(value) and value > 0 for value in values):
            raise runs.DesignError(f"{path}: row for {row['corner']} holds a value that is not positive")
        found[row["corner"]] = result
    missing = [corner.name for corner in runs.CORNERS if corner.name not in found]
    if missing:
        raise runs.DesignError(f"{path}: no row for {', '.join(missing)}")
    return found


def ion_column(device, level):
    return f"ion_{device}_{round(level * 100)}_a"


def csv_rows(found, netlist):
    timing = ("td_pd_rise", "td_pd_fall", "eq_after_rise", "eq_after_fall")
    header = ["blocks", "corner", "td_pd_rise_s", "td_pd_fall_s", "eq_width_pd_rise_s", "eq_width_pd_fall_s"]
    header += [ion_column(device, level) for device in DEVICES for level in LEVELS]
    rows = [header]
    for corner in runs.CORNERS:
        result = found[corner.name]
        rows.append(
            [netlist, corner.name]
            + [f"{result[key]:.6g}" for key in timing]
            + [f"{result['ion'][(device, level)]:.6g}" for device in DEVICES for level in LEVELS]
        )
    return rows


def report(found, blocks):
    timing_rows, ion_rows, max_rows = [], [], []
    for corner in runs.CORNERS:
        result = found[corner.name]
        label = f"{corner.name} ({corner.vdd:g} V, {corner.temp:g} C)"
        timing_rows.append(
            [label]
            + [runs.engineering(result[key], "s") for key in ("td_pd_rise", "td_pd_fall", "eq_after_rise",
                                                               "eq_after_fall")]
        )
        for device, (_, instance) in DEVICES.items():
            ion_rows.append(
                [label, instance] + [runs.engineering(result["ion"][(device, level)], "A") for level in LEVELS]
            )
        current, polarity, level = strongest(result["ion"])
        max_rows.append([label, runs.engineering(current, "A"), f"{SIDE_NAMES[polarity]} at {level:.0%}"])

    slow, fast = found["ss"], found["ff"]
    spread = [
        ["t_D, PD rising", f"{slow['td_pd_rise'] / fast['td_pd_rise']:.3g}"],
        ["t_D, PD falling", f"{slow['td_pd_fall'] / fast['td_pd_fall']:.3g}"],
    ]
    for device, (_, instance) in DEVICES.items():
        ratio = fast["ion"][(device, 0.5)] / slow["ion"][(device, 0.5)]
        spread.append([f"1 / I_ON {instance} at 50%", f"{ratio:.3g}"])

    text = [
        "# mcswap_driver delay and output drive",
        "",
        "The mcswap_driver runs with EN high. Its MULBP and MULBN come from two trip_inverters on one input "
        "pulse and are loaded by the state_decoder. PD and PDB are loaded by two c_elements and the c_tail (MUL "
        "held at mid-supply) and EQ by an equaliser, with the wire loads of rotor_ota. t_D runs from the later "
        "of the two MULB crossings of VDD/2 to PD crossing VDD/2, on the second of two periods. PD rises after "
        "both MULB fall (MUL has risen, the end of a pull-up) and falls after both MULB rise. The EQ width is "
        "taken between its crossings of VDD/2 in the same swap.",
        "",
        runs.markdown_table(["Corner", "t_D, PD rising", "t_D, PD falling", "EQ width, PD rising",
                             "EQ width, PD falling"], timing_rows),
        "",
        "I_ON is the drain current of each output_stage device in a DC run with its gates fully on (UPB and DN "
        "at VSS for the pull-up, both at VDD for the pull-down) and OUT held at 10%, 50% and 90% of VDD. The two "
        "devices of each side add up to the current into the held OUT within "
        f"{SUM_TOLERANCE:.0%}. I_max is the strongest side, small and large device together, over both sides "
        "and the three levels.",
        "",
        runs.markdown_table(["Corner", "Device", "OUT at 10%", "OUT at 50%", "OUT at 90%"], ion_rows),
        "",
        runs.markdown_table(["Corner", "I_max", "Side and OUT"], max_rows),
        "",
        "t_D is meant to track I_ON over corners, so the ss to ff spread of t_D should match that of 1 / I_ON.",
        "",
        runs.markdown_table(["Quantity", "ss / ff"], spread),
        "",
        runs.netlist_note(blocks),
        "",
    ]
    return "\n".join(text)


if __name__ == "__main__":
    runs.main("tdelay", body)
