#!/usr/bin/env python3
"""MUL difference carried from one phase into the next, with the equaliser and with it held off."""

import math
import re
import shutil

import runs
from measure import crossings, load_wrdata

VD = (0.01, -0.01)
CARRIED_BUDGET = 0.2
SETTLE = 4  # whole periods before the phase under test

# A baseline with too few periods is rerun four times longer, at most three runs in all.
FIRST_STOP = {"tt": 20e-6, "ss": 2e-3, "ff": 3e-6}
GROWTH = 4
ATTEMPTS = 3
STEPS = 50000

NAMES = ["v(xota.pd)", "v(xota.mulbp)", "v(xota.mulbn)"]


def input_sense(t_plus, t_minus, mul_direction):
    """Crossing-time difference counted positive when it acts like INP above INN.

    A positive vD slows MULP going up and speeds it going down, so MULN crosses first in the pull-up
    and MULP first in the pull-down.
    """
    if mul_direction == "rise":
        return t_plus - t_minus
    if mul_direction == "fall":
        return t_minus - t_plus
    raise runs.DesignError(f"direction must be 'rise' or 'fall', got {mul_direction!r}")


def carried_fraction(dt_this, dt_next):
    """dt in the phase after the input, over dt in the phase with it, sign kept."""
    dt_this, dt_next = float(dt_this), float(dt_next)
    if not (math.isfinite(dt_this) and math.isfinite(dt_next)):
        raise runs.DesignError(f"crossing-time differences must be finite, got {dt_this} and {dt_next}")
    if dt_this == 0:
        raise runs.DesignError("the input moved no crossing in its own phase")
    return dt_next / dt_this


def phase_edges(time, pd, vdd, index):
    """PD falling at the start of pull-up phase number index, rising after it, and falling again."""
    falls = crossings(time, pd, vdd / 2, "fall")
    rises = crossings(time, pd, vdd / 2, "rise")
    if len(falls) < index + 2:
        return None
    start = falls[index]
    off = rises[rises > start]
    if len(off) == 0 or off[0] > falls[index + 1]:
        raise runs.DesignError(f"PD does not rise between its falls at {start:.4g} s and {falls[index + 1]:.4g} s")
    return float(start), float(off[0]), float(falls[index + 1])


def phase_differences(time, data, vdd, edges):
    """Input-sense crossing-time differences of MULBP and MULBN in the pull-up phase and in the pull-down after it."""
    start, off, end = edges
    level = vdd / 2
    plus, minus = data["v(xota.mulbp)"], data["v(xota.mulbn)"]

    # MUL rising shows as MULB falling, through the inverting trip_inverter
    up = input_sense(
        runs.only_crossing(time, plus, level, "fall", start, off, "MULBP in the pull-up"),
        runs.only_crossing(time, minus, level, "fall", start, off, "MULBN in the pull-up"),
        "rise",
    )
    down = input_sense(
        runs.only_crossing(time, plus, level, "rise", off, end, "MULBP in the pull-down"),
        runs.only_crossing(time, minus, level, "rise", off, end, "MULBN in the pull-down"),
        "fall",
    )
    return up, down


def measure(folder, corner):
    data = load_wrdata(folder / "carried.txt", NAMES)
    edges = phase_edges(data["time"], data["v(xota.pd)"], corner.vdd, SETTLE)
    if edges is None:
        return None
    return {"edges": edges, "dt": phase_differences(data["time"], data, corner.vdd, edges)}


def blocks_without_equaliser(blocks, run_dir):
    """A copy of the blocks with the equaliser's EQ input tied to VSS inside rotor_ota."""
    folder = run_dir / "blocks_no_equaliser"
    shutil.copytree(blocks, folder)
    path = folder / "rotor_ota.spice"
    text, count = tie_equaliser_low(path.read_text())
    if count != 1:
        raise runs.DesignError(f"expected one equaliser instance in rotor_ota, found {count}")
    path.write_text(text)
    return folder


def tie_equaliser_low(text):
    """Netlist text with the EQ pin of every equaliser instance moved to that instance's VSS pin, and the count."""
    pattern = re.compile(
        r"^([ \t]*x\S+[ \t]+)(\S+)([ \t]+)(\S+)([ \t]+)(\S+)([ \t]+\S+[ \t]+\S+[ \t]+equaliser[ \t]*)$",
        re.IGNORECASE | re.MULTILINE,
    )
    return pattern.subn(lambda match: "".join(match.group(1, 2, 3, 4, 5)) + match.group(4) + match.group(7), text)


def body(library, run_dir, blocks):
    variants = {"equaliser": blocks, "no equaliser": blocks_without_equaliser(blocks, run_dir)}

    # baselines, vD = 0
    baselines = {}
    pending = {(corner, variant): FIRST_STOP[corner.run_lengths] for corner in runs.CORNERS for variant in variants}
    for attempt in range(ATTEMPTS):
        batch = []
        for (corner, variant), stop in pending.items():
            run = runs.Run(
                name=f"{corner.name}_{variant.replace(' ', '_')}_baseline_{attempt}",
                deck="carried",
                corner=corner,
                params={"vd": 0.0, "ton": 2 * stop, "toff": 3 * stop, "edge": stop / STEPS},
                controls={"tstop": stop, "tmax": stop / STEPS},
                blocks=variants[variant],
            )
            batch.append(((corner, variant), run))
        folders = runs.run_all([run for _, run in batch], library, run_dir)
        retry = {}
        for (key, run), folder in zip(batch, folders):
            result = measure(folder, key[0])
            if result is None:
                retry[key] = run.controls["tstop"] * GROWTH
            else:
                baselines[key] = {**result, "tmax": run.controls["tmax"]}
        pending = retry
        if not pending:
            break
    if pending:
        names = ", ".join(f"{corner.name} {variant}" for corner, variant in pending)
        raise runs.DesignError(f"fewer than {SETTLE + 2} PD periods in the longest baseline run at {names}")

    # one phase with vD
    batch = []
    for (corner, variant), baseline in baselines.items():
        start, off, end = baseline["edges"]
        for vd in VD:
            run = runs.Run(
                name=f"{corner.name}_{variant.replace(' ', '_')}_{vd * 1e3:+.0f}mV",
                deck="carried",
                corner=corner,
                params={"vd": vd, "ton": start, "toff": off, "edge": (off - start) / 200},
                controls={"tstop": end + (end - start), "tmax": baseline["tmax"]},
                blocks=variants[variant],
            )
            batch.append(((corner, variant, vd), run))
    folders = runs.run_all([run for _, run in batch], library, run_dir)

    found = {}
    for (key, run), folder in zip(batch, folders):
        result = measure(folder, key[0])
        if result is None:
            raise runs.DesignError(f"{folder}: too few PD periods with the input applied")
        baseline = baselines[key[:2]]
        if abs(result["edges"][0] - baseline["edges"][0]) > 1e-3 * (baseline["edges"][2] - baseline["edges"][0]):
            raise runs.DesignError(f"{folder}: the phase under test starts away from the baseline's")
        dt_this = result["dt"][0] - baseline["dt"][0]
        dt_next = result["dt"][1] - baseline["dt"][1]
        found[key] = {"this": dt_this, "next": dt_next, "carried": carried_fraction(dt_this, dt_next)}

    return runs.write_result("carried", report(baselines, found, variants, blocks), summary=summary(found))


def summary(found):
    """The carried fraction with the equaliser for both signs of vD, met when both are within the budget."""
    rows = []
    for corner in runs.CORNERS:
        fractions = [found[(corner, "equaliser", vd)]["carried"] for vd in VD]
        figures = "carried " + ", ".join(f"{fraction:+.3f}" for fraction in fractions) + " at vD "
        figures += ", ".join(f"{vd * 1e3:+.0f} mV" for vd in VD)
        met = max(abs(fraction) for fraction in fractions) <= CARRIED_BUDGET
        rows.append((corner.name, figures, "met" if met else "missed"))
    return rows


def report(baselines, found, variants, blocks):
    rows = []
    missed = 0
    for corner in runs.CORNERS:
        for variant in variants:
            baseline = baselines[(corner, variant)]
            start, off, end = baseline["edges"]
            for vd in VD:
                result = found[(corner, variant, vd)]
                met = abs(result["carried"]) <= CARRIED_BUDGET
                if variant == "equaliser":
                    missed += not met
                rows.append(
                    [
                        corner.name,
                        variant,
                        f"{vd * 1e3:+.0f} mV",
                        runs.engineering(end - start, "s"),
                        runs.engineering(result["this"], "s"),
                        runs.engineering(result["next"], "s"),
                        f"{result['carried']:+.3f}",
                        "met" if met else "missed",
                    ]
                )
    header = ["Corner", "Core", "vD", "Period", "dt this phase", "dt next phase", "Carried",
              f"abs(Carried) <= {CARRIED_BUDGET:g}"]
    verdict = (
        "With the equaliser the carried fraction meets the budget at every corner."
        if not missed
        else f"With the equaliser the carried fraction misses the budget in {missed} of "
        f"{len(runs.CORNERS) * len(VD)} runs."
    )
    text = [
        "# Carried MUL difference",
        "",
        "rotor_ota runs open loop with INP and INN from sources at VDD/2 and OUT free. After "
        f"{SETTLE} whole periods a differential input vD = INP - INN is switched on at the PD fall that starts a "
        "pull-up phase and off at the PD rise that ends it. The PD edges come from a first run with vD = 0, and "
        "dt is the difference of the MULBP and MULBN crossings of VDD/2 less that of the first run. dt is counted "
        "positive when it acts like a positive vD (MULN first going up, MULP first going down). The carried "
        "fraction is dt in the next phase, where vD is zero again, over dt in the phase with vD, sign kept. A "
        "positive fraction means the next phase integrates the old input a second time. The budget is a "
        f"magnitude of {CARRIED_BUDGET:g}. {verdict}",
        "",
        "The no equaliser rows use a copy of the netlist with the equaliser's EQ input tied to VSS. The step that "
        "removes vD couples into MUL through the input devices' gate capacitance and is part of dt in the next "
        "phase.",
        "",
        runs.markdown_table(header, rows),
        "",
        runs.netlist_note(blocks),
        "",
    ]
    return "\n".join(text)


if __name__ == "__main__":
    runs.main("carried", body)
