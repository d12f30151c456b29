#!/usr/bin/env python3
"""Input-stage gain G = d ln(I_P/I_N)/dvD of the free-running core, one phase at a time."""

import carried
import freerun
import runs

VD = 5e-3
GAIN_BUDGET = 15.0
ELEMENT_CEILING = 30.0  # 1/(n x UT), /V, nfet at 0 C; about 22 for the pfets
MATCH = 0.01  # of the phase, for the vD run's phase to start where the baseline's does


def ramp_times(data, trip, vdd, phase):
    """PD edge to MULB crossing VDD/2 and PD edge to MUL crossing the trip point, each the mean of both sides."""
    time = data["time"]
    _, start, _ = phase
    to_mulb, to_trip = [], []
    for mul, mulb in freerun.SIDES.values():
        mulb_at = freerun.mulb_crossing(time, data[mulb], vdd, phase)
        to_mulb.append(mulb_at - start)
        to_trip.append(freerun.trip_crossing(time, data[mul], trip, phase, mulb_at) - start)
    return {"mulb": sum(to_mulb) / len(to_mulb), "trip": sum(to_trip) / len(to_trip)}


def matching_phase(found_phases, kind, start, length):
    """The phase of this kind that starts within MATCH of the phase length from start."""
    matches = [phase for phase in found_phases if phase[0] == kind and abs(phase[1] - start) <= MATCH * length]
    if len(matches) != 1:
        raise runs.DesignError(
            f"{len(matches)} pull-{kind} phases start near {start * 1e6:.6g} us, expected exactly one"
        )
    return matches[0]


def phase_skew(data, vdd, phase):
    """MULBP to MULBN crossing-time difference in one phase, counted positive when it acts like INP above INN."""
    time = data["time"]
    plus = freerun.mulb_crossing(time, data["v(xota.mulbp)"], vdd, phase)
    minus = freerun.mulb_crossing(time, data["v(xota.mulbn)"], vdd, phase)
    return carried.input_sense(plus, minus, freerun.MUL_DIRECTION[phase[0]])


def gain(skew_plus, skew_minus, ramp, vd):
    """G from the skews at +vd and -vd and the ramp time: a phase turns vD into a skew of G x t_ramp x vD."""
    values = [float(skew_plus), float(skew_minus), float(ramp), float(vd)]
    if not all(value == value and abs(value) != float("inf") for value in values):
        raise runs.DesignError(f"gain needs finite skews, ramp and vD, got {values}")
    if not (ramp > 0 and vd > 0):
        raise runs.DesignError(f"gain needs a positive ramp and vD, got {ramp!r} and {vd!r}")
    return (skew_plus - skew_minus) / (2 * vd * ramp)


def lowest(values):
    """The smallest of (value, label) pairs and its label; there must be at least one."""
    value, label = freerun.worst((-value, label) for value, label in values)
    return -value, label


def phase_runs(corner, level, phase, stop_after, blocks, tag):
    """The +vD and -vD runs on one phase of the baseline, vD on from its start to its end."""
    kind, start, end = phase
    stop = end + stop_after * (end - start)
    return [
        freerun.make_run(corner, level, stop, blocks, f"{tag}_{kind}_{sign}", vd=value, window=(start, end))
        for sign, value in (("plus", VD), ("minus", -VD))
    ]


def first_of_kind(found_phases, kind):
    for phase in found_phases:
        if phase[0] == kind:
            return phase
    raise runs.DesignError(f"no pull-{kind} phase in the baseline")


def body(library, run_dir, blocks):
    trips = freerun.trip_points(library, run_dir, blocks)
    points, baselines = freerun.baselines(library, run_dir, blocks, "gain")

    # one phase of each kind, vD in that phase only
    batch = []
    for corner, level in points:
        baseline = baselines[(corner, level)]
        for kind in freerun.KINDS:
            phase = first_of_kind(baseline["phases"], kind)
            tag = f"{corner.name}_{round(level * 100)}"
            batch.append(((corner, level, phase), phase_runs(corner, level, phase, 0.5, blocks, tag)))
    folders = runs.run_all([run for _, pair in batch for run in pair], library, run_dir)

    found = {}
    for index, ((corner, level, phase), _) in enumerate(batch):
        kind, start, end = phase
        baseline = baselines[(corner, level)]
        skews = []
        for folder in folders[2 * index: 2 * index + 2]:
            data = freerun.load(folder)
            found_phases = freerun.phases(data["time"], data["v(xota.pd)"], corner.vdd, 0)
            skews.append(phase_skew(data, corner.vdd, matching_phase(found_phases, kind, start, end - start)))
        ramps = ramp_times(baseline["data"], trips[corner.name], corner.vdd, phase)
        found[(corner, level, kind)] = {
            "gain": gain(*skews, ramps["mulb"], VD),
            "bound": gain(*skews, ramps["trip"], VD),
            "ramp": ramps["mulb"],
            "period": period(baseline["phases"]),
        }
    return runs.write_result("gain", report(points, found, trips, blocks))


def period(found_phases):
    """Mean length of a pull-up and a pull-down over the phases read."""
    lengths = {kind: [end - start for other, start, end in found_phases if other == kind] for kind in freerun.KINDS}
    if not all(lengths.values()):
        raise runs.DesignError("the phases read lack a pull-up or a pull-down")
    return sum(sum(values) / len(values) for values in lengths.values())


def report(points, found, trips, blocks):
    rows = []
    missed = 0
    for corner, level in points:
        up, down = found[(corner, level, "up")], found[(corner, level, "down")]
        value, kind = lowest((found[(corner, level, kind)]["gain"], kind) for kind in freerun.KINDS)
        met = value >= GAIN_BUDGET
        missed += sum(found[(corner, level, kind)]["gain"] < GAIN_BUDGET for kind in freerun.KINDS)
        rows.append([
            corner.name,
            f"{level:.0%}",
            runs.engineering(up["period"], "s"),
            runs.engineering(up["ramp"], "s"),
            f"{up['gain']:.3g}",
            runs.engineering(down["ramp"], "s"),
            f"{down['gain']:.3g}",
            f"{value:.3g} ({kind})",
            "met" if met else "missed",
            f"{up['bound']:.3g}",
            f"{down['bound']:.3g}",
        ])
    header = ["Corner", "Level", "Period", "t_ramp up", "G up (/V)", "t_ramp down", "G down (/V)", "Lower",
              f"G >= {GAIN_BUDGET:g} /V", "Bound up (/V)", "Bound down (/V)"]
    highest, (corner_name, level, kind) = freerun.worst(
        (found[(corner, level, kind)]["bound"], (corner.name, level, kind))
        for corner, level in points for kind in freerun.KINDS
    )
    bound_note = f"It reaches {highest:.3g} /V (pull-{kind} at {corner_name}, {level:.0%})"
    if highest > ELEMENT_CEILING:
        bound_note += (
            f", above the 1/(n x UT) of about {ELEMENT_CEILING:g} /V that a subthreshold input device can give, "
            "so the time to the trip point leaves out part of the integration."
        )
    else:
        bound_note += "."
    verdict = (
        f"G reaches {GAIN_BUDGET:g} /V in both phases at every corner and level."
        if not missed
        else f"G is below {GAIN_BUDGET:g} /V in {missed} of {2 * len(points)} phases."
    )
    text = [
        "# Input-stage gain",
        "",
        "G = d ln(I_P/I_N)/dvD is the gain of the input stage. A phase turns a differential input vD into a MULBP "
        "to MULBN skew of G x t_ramp x vD, and G must be at least "
        f"{GAIN_BUDGET:g} /V at every level. {verdict}",
        "",
        "rotor_ota runs free as in the chain run, with INP and INN from sources at the level and OUT held there. A "
        f"first run with vD = 0 gives the PD edges, and the first whole pull-up and pull-down after {freerun.SETTLE} "
        f"PD edges are used. Each of them is then run again twice, with vD = +{VD * 1e3:g} and -{VD * 1e3:g} mV "
        "applied from the PD edge that starts the phase to the one that ends it, and zero before. The skew is the "
        "MULBP crossing of VDD/2 less the MULBN crossing in that phase, counted positive when it acts like INP "
        "above INN (MULN first going up, MULP first going down), so a negative G means the phase corrects the "
        f"wrong way. G is the skew at +{VD * 1e3:g} mV less that at -{VD * 1e3:g} mV, over {2 * VD * 1e3:g} mV and "
        "t_ramp.",
        "",
        "t_ramp is the time from the PD edge to the MULB crossing of VDD/2 in the first run, the mean of both "
        "sides, so it holds the trip chain's delay (chain.md). In this core the chain is slow against the MUL ramp, "
        "and its first stage switches only once MUL has run well past the DC trip point, so both MUL keep "
        "integrating the input difference through part of the chain delay. The bound is G taken over the time "
        f"from the PD edge to MUL crossing the trip point alone. {bound_note} G is judged over the whole t_ramp, "
        "which gives the lower figure of the two. The vD "
        "step falls while EQ is high, so its coupling into MUL through the input devices is equalised away, and "
        "a skew made during the EQ pulse is lost as it is in the loop.",
        "",
        "We apply vD in one phase rather than through the whole run, because this core carries part of a phase's "
        "MUL difference into the next (carried.md). A steady vD would add that part back each "
        "phase and raise the apparent G by 1/(1 - carried fraction).",
        "",
        runs.markdown_table(header, rows),
        "",
        runs.netlist_note(blocks),
        "",
    ]
    return "\n".join(text)


if __name__ == "__main__":
    runs.main("gain", body)
