#!/usr/bin/env python3
"""Ramp times, slope ratio, MUL slope and input-stage gain of the free-running core."""

import csv

import core
import runs
from measure import load_wrdata

LEVELS = (0.1, 0.5, 0.9)
VD = 4e-3
CLOAD = 15e-12
HALF_WINDOW = 0.02  # of VDD, each side of the trip point
TRIP_STEP = 0.0005  # of VDD

RATIO_TARGET = 1.5
GAIN_TARGET = 15.0
SLOPE_TARGET_SS = 40e-3 / 1e-6

# A run with too few whole phases after the settling edges is rerun twice as long, at most three runs in all.
SETTLE = 4
PHASES = 10
FIRST_STOP = {"tt": 12e-6, "ss": 160e-6, "ff": 2.5e-6}
STEP = {"tt": 0.8e-9, "ss": 12e-9, "ff": 0.18e-9}
GROWTH = 2
ATTEMPTS = 3

FOLLOWER_NAMES = ["v(xdut.xota.pd)", "v(xdut.xota.mulp)", "v(xdut.xota.muln)", "v(xdut.xota.mulbp)",
                  "v(xdut.xota.mulbn)"]
GAIN_NAMES = ["v(xota.pd)", "v(xota.mulbp)", "v(xota.mulbn)"]

CSV_NAME = "slopes.csv"
CSV_COLUMNS = ("blocks", "corner", "level", "ramp_up_s", "ramp_down_s", "gain_up_per_v", "gain_down_per_v")
SLOPES_CSV = runs.RESULTS / CSV_NAME
TDELAY_CSV = runs.RESULTS / "tdelay.csv"


# t_D from the tdelay run

def read_tdelay(netlist, path=TDELAY_CSV):
    """t_D by corner as {corner: (t_D after MUL rising, t_D after MUL falling)} from the tdelay run's CSV.

    netlist is the fingerprint of the blocks that the caller runs on, and the CSV must be for the same ones.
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


# our own CSV, read by pulse_loss

def read_slopes(netlist, path=SLOPES_CSV):
    """{(corner, level): {"ramp": {kind: s}, "gain": {kind: /V}}} from the slopes run's CSV, for these blocks."""
    if not path.is_file():
        raise runs.DesignError(f"{path} not found; run make -C design slopes first")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    found = {}
    for row in csv.DictReader(lines):
        if any(row.get(key) in (None, "") for key in CSV_COLUMNS):
            raise runs.DesignError(f"{path}: row {row} lacks one of {', '.join(CSV_COLUMNS)}")
        if row["blocks"] != netlist:
            raise runs.DesignError(
                f"{path} is for blocks {row['blocks']}, not the present {netlist}; run make -C design slopes"
            )
        try:
            level = float(row["level"])
            ramp = {"up": float(row["ramp_up_s"]), "down": float(row["ramp_down_s"])}
            gain = {"up": float(row["gain_up_per_v"]), "down": float(row["gain_down_per_v"])}
        except ValueError:
            raise runs.DesignError(f"{path}: row for {row['corner']} holds a non-number") from None
        if not all(value > 0 for value in ramp.values()):
            raise runs.DesignError(f"{path}: t_ramp of {row['corner']} at {level:g} is not positive")
        found[(row["corner"], level)] = {"ramp": ramp, "gain": gain}
    missing = [f"{corner.name} at {level:g}" for corner in runs.CORNERS for level in LEVELS
               if (corner.name, level) not in found]
    if missing:
        raise runs.DesignError(f"{path}: no row for {', '.join(missing)}")
    return found


# arithmetic

def gain(skew_plus, skew_minus, ramp, vd):
    """G = d ln(I_P/I_N)/dvD from the input-sense skews at +vd and -vd and the ramp time."""
    if not (ramp > 0 and vd > 0):
        raise runs.DesignError(f"gain needs a positive ramp and vD, got {ramp!r} and {vd!r}")
    return (skew_plus - skew_minus) / (2 * vd * ramp)


def slower(ramps):
    """The kind of the slower phase and its ratio to the faster."""
    kind = max(ramps, key=ramps.get)
    return kind, runs.slope_ratio(ramps["up"], ramps["down"])


# runs

def trip_run(corner, blocks):
    return runs.Run(name=f"{corner.name}_trip", deck="trip", corner=corner, params={},
                    controls={"step": TRIP_STEP}, blocks=blocks)


def read_trip(folder, corner):
    sweep = runs.load_sweep(folder / "trip.txt", ["v(tin)", "v(tout)"])
    return runs.trip_point(sweep["v(tin)"], sweep["v(tout)"], corner.vdd)


def follower_run(corner, level, stop, blocks, name):
    return core.FollowerRun(
        name=name, deck="slopes", corner=corner, params={"level": level, "cload": CLOAD},
        controls={"tstop": stop, "tmax": STEP[corner.name]}, blocks=blocks,
    )


def make_runs(corner, level, stop, blocks, attempt):
    controls = {"tstop": stop, "tmax": STEP[corner.name]}
    tag = f"{corner.name}_{round(level * 100)}_{attempt}"
    follower = follower_run(corner, level, stop, blocks, f"{tag}_follower")
    gains = [
        runs.Run(
            name=f"{tag}_{sign}", deck="gain", corner=corner,
            params={"level": level, "vd": value}, controls=controls, blocks=blocks,
        )
        for sign, value in (("plus", VD), ("minus", -VD))
    ]
    return [follower] + gains


def measure_follower(folder, corner, trip):
    """Ramp, slope and MUL range by phase kind, or None with too few phases."""
    half = HALF_WINDOW * corner.vdd
    data = load_wrdata(folder / "follower.txt", FOLLOWER_NAMES)
    time = data["time"]
    found = core.phases(time, data["v(xdut.xota.pd)"], corner.vdd, SETTLE)
    if len(found) < PHASES:
        return None

    ramps, slopes, durations = [], [], []
    names = ("v(xdut.xota.mulbp)", "v(xdut.xota.mulbn)")
    for phase in found:
        kind, start, end = phase
        crossings = core.phase_mulb(time, data, corner.vdd, phase, names)
        ramps += [(kind, at - start) for at in crossings]
        for mul in ("v(xdut.xota.mulp)", "v(xdut.xota.muln)"):
            slopes.append((kind, core.phase_slope(time, data[mul], trip, half, phase)))
        durations.append((kind, end - start))

    inside = time >= found[0][1]
    mul_values = [data[name][inside] for name in ("v(xdut.xota.mulp)", "v(xdut.xota.muln)")]
    durations = core.by_kind(durations)
    return {
        "trip": trip,
        "ramp": core.by_kind(ramps),
        "slope": core.by_kind(slopes),
        "period": durations["up"] + durations["down"],
        "mul_range": (min(float(values.min()) for values in mul_values),
                      max(float(values.max()) for values in mul_values)),
    }


def measure_gain(folder, corner):
    """Input-sense skew and ramp by phase kind, or None with too few phases."""
    data = load_wrdata(folder / "gain.txt", GAIN_NAMES)
    time = data["time"]
    found = core.phases(time, data["v(xota.pd)"], corner.vdd, SETTLE)
    if len(found) < PHASES:
        return None
    skews, ramps = [], []
    for phase in found:
        kind, start, _ = phase
        plus, minus = core.phase_mulb(time, data, corner.vdd, phase, ("v(xota.mulbp)", "v(xota.mulbn)"))
        skews.append((kind, core.input_sense(plus, minus, core.MUL_DIRECTION[kind])))
        ramps.append((kind, (plus + minus) / 2 - start))
    return {"skew": core.by_kind(skews), "ramp": core.by_kind(ramps)}


def body(library, run_dir, blocks):
    folders = runs.run_all([trip_run(corner, blocks) for corner in runs.CORNERS], library, run_dir)
    trips = {corner.name: read_trip(folder, corner) for corner, folder in zip(runs.CORNERS, folders)}

    points = [(corner, level) for corner in runs.CORNERS for level in LEVELS]
    found = {}
    pending = {point: FIRST_STOP[point[0].name] for point in points}
    for attempt in range(ATTEMPTS):
        batch = [(point, make_runs(*point, stop, blocks, attempt)) for point, stop in pending.items()]
        folders = runs.run_all([run for _, group in batch for run in group], library, run_dir)
        retry = {}
        for index, (point, group) in enumerate(batch):
            follower_folder, plus_folder, minus_folder = folders[3 * index: 3 * index + 3]
            result = {
                "follower": measure_follower(follower_folder, point[0], trips[point[0].name]),
                "plus": measure_gain(plus_folder, point[0]),
                "minus": measure_gain(minus_folder, point[0]),
                "stop": group[0].controls["tstop"],
            }
            if None in result.values():
                retry[point] = result["stop"] * GROWTH
            found[point] = result
        pending = retry
        if not pending:
            break
    if pending:
        names = ", ".join(f"{corner.name} at {level:.0%}" for corner, level in pending)
        raise runs.DesignError(f"fewer than {PHASES} whole phases after {SETTLE} PD edges in the longest runs at {names}")

    for result in found.values():
        plus, minus = result["plus"], result["minus"]
        ramp = {kind: (plus["ramp"][kind] + minus["ramp"][kind]) / 2 for kind in ("up", "down")}
        result["gain"] = {kind: gain(plus["skew"][kind], minus["skew"][kind], ramp[kind], VD) for kind in ramp}

    netlist = runs.fingerprint(blocks)
    rows = [list(CSV_COLUMNS)]
    for corner, level in points:
        result = found[(corner, level)]
        ramp, value = result["follower"]["ramp"], result["gain"]
        rows.append([netlist, corner.name, f"{level:g}", f"{ramp['up']:.6g}", f"{ramp['down']:.6g}",
                     f"{value['up']:.6g}", f"{value['down']:.6g}"])
    return runs.write_result("slopes", report(points, found, blocks),
                             {CSV_NAME: runs.csv_text("slopes", rows)})


def per_microsecond(slope):
    """A slope in V/s shown in mV/us, whole numbers from 100 up."""
    value = slope * 1e-3
    return f"{value:.0f}" if value >= 100 else f"{value:.3g}"


def report(points, found, blocks):
    rows = []
    missed = {"ratio": 0, "gain": 0, "slope": 0}
    for corner, level in points:
        result = found[(corner, level)]
        follower = result["follower"]
        ramp, slope, value = follower["ramp"], follower["slope"], result["gain"]
        kind, ratio = slower(ramp)
        missed["ratio"] += ratio > RATIO_TARGET
        missed["gain"] += sum(value[side] < GAIN_TARGET for side in value)
        if corner.name == "ss":
            missed["slope"] += sum(slope[side] < SLOPE_TARGET_SS for side in slope)
        low, high = follower["mul_range"]
        rows.append([
            corner.name,
            f"{level:.0%}",
            runs.engineering(follower["period"], "s"),
            runs.engineering(ramp["up"], "s"),
            runs.engineering(ramp["down"], "s"),
            f"{ratio:.3g} ({kind})",
            per_microsecond(slope["up"]),
            per_microsecond(slope["down"]),
            f"{value['up']:.3g}",
            f"{value['down']:.3g}",
            f"{follower['trip'] * 1e3:.0f} mV",
            f"{low * 1e3:.0f} to {high * 1e3:.0f} mV",
        ])
    header = ["Corner", "Level", "Period", "t_ramp up", "t_ramp down", "rho (slower)", "Slope up (mV/us)",
              "Slope down (mV/us)", "G up (/V)", "G down (/V)", "Trip point", "MUL range"]

    verdicts = []
    verdicts.append(
        f"rho is within {RATIO_TARGET:g} at every point." if not missed["ratio"]
        else f"rho exceeds {RATIO_TARGET:g} at {missed['ratio']} of {len(points)} points."
    )
    verdicts.append(
        f"G reaches {GAIN_TARGET:g} /V in every phase." if not missed["gain"]
        else f"G is below {GAIN_TARGET:g} /V in {missed['gain']} of {2 * len(points)} phases."
    )
    verdicts.append(
        f"At ss the MUL slope reaches {SLOPE_TARGET_SS * 1e-3:g} mV/us in every phase." if not missed["slope"]
        else f"At ss the MUL slope is below {SLOPE_TARGET_SS * 1e-3:g} mV/us in {missed['slope']} of "
        f"{2 * len(LEVELS)} phases."
    )

    text = [
        "# Ramps, slopes and gain of the free-running core",
        "",
        f"rotor_follower runs free with OUT on {CLOAD * 1e12:g} pF started at the input, INP through 100 kohm from "
        "a source at the level, and EN from a sky130_fd_sc_hd__clkinv_16 through 10 kohm, as in the benches. Both "
        f"MUL start a pull-up from VSS. The first {SETTLE} PD edges are skipped and every whole phase after them "
        f"is read, at least {PHASES}. The pull-up runs while PD is low and the pull-down while it is high.",
        "",
        "t_ramp is the time from the PD edge that starts a phase to the MULB crossing of VDD/2, the mean of MULBP "
        "and MULBN over every phase read, so it holds the trip chain's delay (chain.md has it apart). rho is the "
        "slower phase's t_ramp over the faster one's. The slope is the MUL secant between the trip point minus and "
        f"plus {HALF_WINDOW:.0%} of VDD inside each phase, the mean of both MUL. The trip point is that of a lone "
        "trip_inverter, where its output crosses VDD/2 in a DC sweep. The MUL range is the lowest and highest "
        "MUL over the phases read.",
        "",
        f"G = d ln(I_P/I_N)/dvD comes from two more transients of rotor_ota with vD = +{VD * 1e3:g} and "
        f"-{VD * 1e3:g} mV, INP through 100 kohm at the level plus vD/2, INN at the level minus vD/2 and OUT "
        "held at the level by sources. A phase turns vD into a MULBP to MULBN skew of G x t_ramp x vD, so G is "
        f"the change of the mean skew between the two runs over {2 * VD * 1e3:g} mV and the two runs' mean t_ramp. "
        "The skew counts positive when it acts like INP above INN (MULN first going up, MULP first going down), "
        "so a negative G means the phase corrects the wrong way.",
        "",
        f"The targets are rho <= {RATIO_TARGET:g}, G >= {GAIN_TARGET:g} /V in each phase and a MUL slope of at "
        f"least {SLOPE_TARGET_SS * 1e-3:g} mV/us at ss. " + " ".join(verdicts),
        "",
        runs.markdown_table(header, rows),
        "",
        runs.netlist_note(blocks),
        "",
    ]
    return "\n".join(text)


if __name__ == "__main__":
    runs.main("slopes", body)
