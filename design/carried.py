#!/usr/bin/env python3
"""MUL difference carried from one phase into the next three, on the free-running core with its equaliser."""

import math

import core
import runs
from measure import load_wrdata, worst

LEVELS = (0.1, 0.5, 0.9)
VD = 10e-3
CARRIED_TARGET = 0.2
SETTLE = 8  # PD edges before the phase under test may start
FOLLOWING = 3

# A baseline with too few phases is rerun twice as long, at most three runs in all.
FIRST_STOP = {"tt": 10e-6, "ss": 160e-6, "ff": 2.5e-6}
STEP = {"tt": 0.8e-9, "ss": 12e-9, "ff": 0.18e-9}
GROWTH = 2
ATTEMPTS = 3
EDGE = 1 / 200  # of the phase, input step edge
ALIGN = 1e-3  # of the phase, how far the phase under test may start from the baseline's

NAMES = ["v(xota.pd)", "v(xota.mulbp)", "v(xota.mulbn)"]
KINDS = ("up", "down")


def carried_fraction(dt_this, dt_next):
    """dt in a later phase over dt in the phase with the input, sign kept."""
    dt_this, dt_next = float(dt_this), float(dt_next)
    if not (math.isfinite(dt_this) and math.isfinite(dt_next)):
        raise runs.DesignError(f"crossing-time differences must be finite, got {dt_this} and {dt_next}")
    if dt_this == 0:
        raise runs.DesignError("the input moved no crossing in its own phase")
    return dt_next / dt_this


def phase_under_test(found, kind):
    """Index of the first phase of this kind with FOLLOWING whole phases after it, or None."""
    for index, phase in enumerate(found):
        if phase[0] == kind and index + FOLLOWING < len(found):
            return index
    return None


def locate(found, start, tolerance):
    """Index of the phase that starts within tolerance of start."""
    for index, phase in enumerate(found):
        if abs(phase[1] - start) <= tolerance:
            return index
    raise runs.DesignError(f"no phase starts within {tolerance:.3g} s of {start * 1e6:.6g} us")


def skews(time, data, vdd, found):
    """Input-sense MULBP to MULBN skew of each phase."""
    values = []
    for phase in found:
        plus, minus = core.phase_mulb(time, data, vdd, phase, ("v(xota.mulbp)", "v(xota.mulbn)"))
        values.append(core.input_sense(plus, minus, core.MUL_DIRECTION[phase[0]]))
    return values


def fractions(plus, minus):
    """Carried fractions of the following phases from the skews with +vD and -vD, the phase with vD first."""
    if len(plus) != len(minus) or len(plus) < 2:
        raise runs.DesignError(f"need two equal lists of at least 2 skews, got {len(plus)} and {len(minus)}")
    moved = [high - low for high, low in zip(plus, minus)]
    return [carried_fraction(moved[0], later) for later in moved[1:]]


def make_run(corner, level, vd, ton, toff, stop, blocks, name):
    return runs.Run(
        name=name,
        deck="carried",
        corner=corner,
        params={"level": level, "vd": vd, "ton": ton, "toff": toff, "edge": EDGE * (toff - ton)},
        controls={"tstop": stop, "tmax": STEP[corner.name]},
        blocks=blocks,
    )


def read_phases(folder, corner, skip):
    data = load_wrdata(folder / "carried.txt", NAMES)
    return data, core.phases(data["time"], data["v(xota.pd)"], corner.vdd, skip)


def body(library, run_dir, blocks):
    points = [(corner, level) for corner in runs.CORNERS for level in LEVELS]

    # baselines, vD = 0
    baselines = {}
    pending = {point: FIRST_STOP[point[0].name] for point in points}
    for attempt in range(ATTEMPTS):
        batch = [
            (point, make_run(*point, 0.0, 2 * stop, 3 * stop, stop, blocks,
                             f"{point[0].name}_{round(point[1] * 100)}_baseline_{attempt}"))
            for point, stop in pending.items()
        ]
        folders = runs.run_all([run for _, run in batch], library, run_dir)
        retry = {}
        for (point, run), folder in zip(batch, folders):
            _, found = read_phases(folder, point[0], SETTLE)
            chosen = {kind: phase_under_test(found, kind) for kind in KINDS}
            if None in chosen.values():
                retry[point] = run.controls["tstop"] * GROWTH
            else:
                baselines[point] = {kind: found[index:index + FOLLOWING + 1] for kind, index in chosen.items()}
        pending = retry
        if not pending:
            break
    if pending:
        names = ", ".join(f"{corner.name} at {level:.0%}" for corner, level in pending)
        raise runs.DesignError(f"too few PD phases in the longest baseline runs at {names}")

    # vD during one phase of each kind
    batch = []
    for point, chosen in baselines.items():
        corner, level = point
        for kind, found in chosen.items():
            _, start, end = found[0]
            stop = found[-1][2] + (found[-1][2] - found[-1][1])
            for sign, vd in (("plus", VD), ("minus", -VD)):
                name = f"{corner.name}_{round(level * 100)}_{kind}_{sign}"
                batch.append(((point, kind, sign), make_run(corner, level, vd, start, end, stop, blocks, name)))
    folders = runs.run_all([run for _, run in batch], library, run_dir)

    measured = {}
    for (key, run), folder in zip(batch, folders):
        point, kind, sign = key
        data, found = read_phases(folder, point[0], 0)
        start, end = baselines[point][kind][0][1:]
        index = locate(found, start, ALIGN * (end - start))
        under_test = found[index:index + FOLLOWING + 1]
        if len(under_test) < FOLLOWING + 1:
            raise runs.DesignError(f"{folder}: fewer than {FOLLOWING} whole phases after the one with vD")
        measured[key] = skews(data["time"], data, point[0].vdd, under_test)

    found = {}
    for point, chosen in baselines.items():
        for kind in chosen:
            plus, minus = measured[(point, kind, "plus")], measured[(point, kind, "minus")]
            found[(point, kind)] = {
                "moved": plus[0] - minus[0],
                "fractions": fractions(plus, minus),
                "period": chosen[kind][2][1] - chosen[kind][0][1],
            }
    return runs.write_result("carried", report(points, found, blocks))


def report(points, found, blocks):
    rows = []
    missed = 0
    for corner, level in points:
        for kind in KINDS:
            result = found[((corner, level), kind)]
            largest = worst(result["fractions"])
            met = abs(largest) <= CARRIED_TARGET
            missed += not met
            rows.append(
                [corner.name, f"{level:.0%}", f"pull-{kind}", runs.engineering(result["period"], "s"),
                 runs.engineering(result["moved"], "s")]
                + [f"{value:+.3f}" for value in result["fractions"]]
                + [f"{largest:+.3f}", "met" if met else "missed"]
            )
    header = ["Corner", "Level", "Phase with vD", "Period", "dt with vD", "Next", "Second", "Third", "Worst",
              f"abs(Worst) <= {CARRIED_TARGET:g}"]
    verdict = (
        "The carried fraction meets the target in every case."
        if not missed
        else f"The carried fraction misses the target in {missed} of {len(rows)} cases."
    )
    text = [
        "# Carried MUL difference",
        "",
        "rotor_ota runs free with its equaliser, INP and INN from sources at the level, OUT held at the level and "
        "EN from a sky130_fd_sc_hd__clkinv_16 through 10 kohm. A first run with no input finds the PD edges. Then "
        f"a differential input vD = INP - INN of +{VD * 1e3:g} mV and, in a second run, -{VD * 1e3:g} mV is "
        "switched on at the PD edge that starts a phase and off at the edge that ends it, once in a pull-up "
        f"phase and once in a pull-down phase, each after at least {SETTLE} PD edges.",
        "",
        "dt is the MULBP to MULBN skew of a phase with +vD less that with -vD, so whatever the core does with no "
        "input drops out. It counts positive when it acts like a positive vD (MULN first going up, MULP first "
        f"going down). The carried fraction of each of the next {FOLLOWING} phases is its dt over the dt of the "
        "phase with vD, sign kept, and a positive fraction means that phase integrates the old input again. The "
        "second phase is of the same kind as the one with vD, where a mirror gate held between its phases would "
        f"show. The target is a magnitude of {CARRIED_TARGET:g} for the worst of the three. {verdict}",
        "",
        "The step that removes vD couples into MUL through the input devices' gate capacitance and is part of dt "
        "in the next phase.",
        "",
        runs.markdown_table(header, rows),
        "",
        runs.netlist_note(blocks),
        "",
    ]
    return "\n".join(text)


if __name__ == "__main__":
    runs.main("carried", body)
