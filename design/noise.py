#!/usr/bin/env python3
"""Input-referred noise of the input stage held at its trip point, from ngspice .noise."""

import csv
import math
import pathlib
import re

import numpy as np

import freerun
import runs
from budget import budget

LEVELS = (0.1, 0.5, 0.9)
PHASES = {"up": 0, "down": 1}
SOURCE_RESISTANCE = 100e3
CLOAD = budget.C_LOAD_LARGE_F

# frequency grid of every .noise
POINTS_PER_DECADE = 20
FSTART = 0.01
FSTOP = 1e6

# band
BAND_LOW = 1.0
WIDE_LOW = FSTART
REPORT_FREQUENCIES = (1.0, 100.0, 1e3, 10e3)

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
RESISTOR_TOLERANCE = 0.01
SUM_TOLERANCE = 0.01
GAIN_TOLERANCE = 0.01
AC_FREQUENCY = 1.0  # of the deck's .ac

# noise generators by subcircuit instance or element of the deck
GROUPS = {
    "xcep": "Xcep",
    "xcen": "Xcen",
    "xtip": "trip through MUL",
    "xtin": "trip through MUL",
    "xeq": "equaliser",
    "rsource": "source resistor",
}
GROUP_ORDER = ("Xcep", "Xcen", "trip inverters", "trip through MUL", "equaliser", "source resistor")
LOG_VALUES = ("hold_p", "hold_n", "gain_real", "gain_imag")

TDELAY_CSV = runs.RESULTS / "tdelay.csv"
GAIN_MD = runs.HERE / "results" / "gain.md"
SLOPES_MD = runs.HERE / "results" / "slopes.md"


# band integration

def band_rms(frequency, density, low, high):
    """rms in volts of a density in V/sqrt(Hz) over [low, high].

    The power density is integrated in ln f, where a 1/f density is flat, and interpolated linearly there at the
    band edges.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise runs.DesignError("band_rms needs two equal one-dimensional arrays of at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise runs.DesignError("band_rms needs finite frequencies and densities")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise runs.DesignError("frequencies must be positive and strictly increasing")
    if np.any(density < 0):
        raise runs.DesignError("a noise density is negative")
    if not (frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9)):
        raise runs.DesignError(
            f"band {low:.4g} to {high:.4g} Hz is empty or leaves the simulated {frequency[0]:.4g} to "
            f"{frequency[-1]:.4g} Hz"
        )

    log_f = np.log(frequency)
    power = density**2
    inside = (frequency > low) & (frequency < high)
    edges = np.log([low, high])
    grid = np.concatenate(([edges[0]], log_f[inside], [edges[1]]))
    values = np.interp(grid, log_f, power) * np.exp(grid)
    return float(np.sqrt(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2))


def density_at(frequency, density, at):
    """A density read at one frequency, interpolated in log f and log density."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise runs.DesignError(f"{at:g} Hz is outside the simulated {frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.any(density <= 0):
        raise runs.DesignError("a density to read in log scale is not positive")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def noise_bandwidth(drive):
    """(closed-loop bandwidth, noise bandwidth) in Hz of the follower at 150 pF for an output drive I_ON."""
    if not (np.isfinite(drive) and drive > 0):
        raise runs.DesignError(f"output drive {drive!r} A is not positive")
    closed = budget.gbw_hz(drive, CLOAD)
    return closed, math.pi / 2 * closed


# ngspice output

def read_spectra(path, needed=("inoise_spectrum", "onoise_spectrum")):
    """The vectors of a wrdata file of a .noise plot, keyed by name, with the frequency scale first."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise runs.DesignError(f"{path}: file not found")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise runs.DesignError(f"{path}: fewer than 2 data rows")
    header = lines[0]
    if header[0] != "frequency":
        raise runs.DesignError(f"{path}: first column is {header[0]!r}, expected the frequency scale")
    missing = [name for name in needed if name not in header]
    if missing:
        raise runs.DesignError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise runs.DesignError(f"{path}: line {number} has {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise runs.DesignError(f"{path}: line {number} has a non-numeric field") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise runs.DesignError(f"{path}: non-finite value")
    if data[0, 0] <= 0 or np.any(np.diff(data[:, 0]) <= 0):
        raise runs.DesignError(f"{path}: frequency is not positive and strictly increasing")

    # a plot written with all repeats its scale as a vector
    spectra = {}
    for index, name in enumerate(header):
        if name in spectra:
            if not np.array_equal(spectra[name], data[:, index]):
                raise runs.DesignError(f"{path}: two different columns named {name}")
            continue
        spectra[name] = data[:, index]
    negative = [name for name in spectra if name != "frequency" and np.any(spectra[name] < 0)]
    if negative:
        raise runs.DesignError(f"{path}: negative noise density in {negative[0]}")
    return spectra


def read_values(log_text, where, names=LOG_VALUES):
    return runs.log_values(log_text, where, names)


def generators(spectra):
    """The output density of each noise generator, leaving out its parts (id, 1overf, thermal and so on).

    ngspice names a generator's parts after it, with a dot or an underscore in between.
    """
    names = [name for name in spectra if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if not any(other != name and name.startswith(other) and name[len(other)] in "._" for other in names):
            totals[name] = spectra[name]
    if not totals:
        raise runs.DesignError("the .noise output lists no noise generator")
    return totals


def group_of(name):
    """The group of a generator named onoise.m.INSTANCE.DEVICE... or onoise_ELEMENT."""
    if name.startswith("onoise.m."):
        key = name.split(".")[2]
    elif name.startswith("onoise_"):
        key = name[len("onoise_"):]
    else:
        key = None
    if key not in GROUPS:
        raise runs.DesignError(f"noise generator {name} belongs to no known part of the deck")
    return GROUPS[key]


def device_of(name):
    """A short label for a generator. A c_element device names both twins, as XMPI, since the pair is symmetric."""
    if name.startswith("onoise.m."):
        fields = name.split(".")
        if fields[2] in ("xcep", "xcen"):
            return fields[3].upper()
        return f"{fields[2].capitalize()}.{fields[3].upper()}"
    return name[len("onoise_"):]


def split(spectra):
    """Input-referred density of each group and of each device; the groups must add up to ngspice's own inoise."""
    gain = spectra["onoise_spectrum"] / spectra["inoise_spectrum"]
    power, devices = {}, {}
    for name, density in generators(spectra).items():
        group, device = group_of(name), device_of(name)
        power[group] = power.get(group, 0.0) + (density / gain) ** 2
        devices[device] = devices.get(device, 0.0) + (density / gain) ** 2
    total = sum(power.values())
    error = np.max(np.abs(total / spectra["inoise_spectrum"] ** 2 - 1))
    if error > SUM_TOLERANCE:
        raise runs.DesignError(f"the generators add up to the total noise power only within {error:.1%}")
    root = {group: np.sqrt(value) for group, value in power.items()}
    return root, {device: np.sqrt(value) for device, value in devices.items()}, gain


def thermal_density(resistance, temp_c):
    return math.sqrt(4 * BOLTZMANN * (temp_c + KELVIN) * resistance)


def check_resistor(density, resistance, temp_c):
    """The source resistor's input-referred density must be its thermal 4kTR, so .noise did count it."""
    expected = thermal_density(resistance, temp_c)
    error = float(np.max(np.abs(np.asarray(density) / expected - 1)))
    if error > RESISTOR_TOLERANCE:
        raise runs.DesignError(
            f"the source resistor gives {np.median(density) * 1e9:.4g} nV/sqrt(Hz) against the "
            f"{expected * 1e9:.4g} of 4kTR"
        )
    return expected


# other design results

def read_drive(netlist, path=TDELAY_CSV):
    """The stronger output device's full drive at mid-supply by corner, from the tdelay run's CSV."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise runs.DesignError(f"{path} not found; run make -C design tdelay first")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    drive = {}
    for row in csv.DictReader(lines):
        if any(row.get(key) in (None, "") for key in ("blocks", "corner", "ion_p_a", "ion_n_a")):
            raise runs.DesignError(f"{path}: row {row} lacks the blocks, corner or I_ON")
        if row["blocks"] != netlist:
            raise runs.DesignError(f"{path} is for blocks {row['blocks']}, not the present {netlist}; run make -C design tdelay")
        try:
            drive[row["corner"]] = max(float(row["ion_p_a"]), float(row["ion_n_a"]))
        except ValueError:
            raise runs.DesignError(f"{path}: I_ON of {row['corner']} is not a number") from None
    missing = [corner.name for corner in runs.CORNERS if corner.name not in drive]
    if missing:
        raise runs.DesignError(f"{path}: no I_ON for {', '.join(missing)}")
    return drive


def seconds(text):
    """A time such as '602 ns' or '1.46 us' in seconds."""
    prefixes = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?) ([munpfa]?)s", text.strip())
    if not match:
        raise runs.DesignError(f"{text!r} is not a time")
    return float(match.group(1)) * prefixes[match.group(2)]


def number(text, what):
    try:
        value = float(text.split()[0])
    except (ValueError, IndexError):
        raise runs.DesignError(f"{what} {text!r} is not a number") from None
    if not np.isfinite(value):
        raise runs.DesignError(f"{what} {text!r} is not finite")
    return value


def trip_factors(netlist, gain_path=GAIN_MD, slopes_path=SLOPES_MD):
    """MULB skew per volt of trip-point shift over that per volt of input, S x G x t_ramp, by (corner, level, phase).

    A trip-point shift v delays one MULB by v/S, and the running core turns an input vD into a skew of
    G x t_ramp x vD (gain.md), so v reads as an input of v/(S G t_ramp). S is the MUL slope at the trip point
    (slopes.md).
    """
    gains = runs.result_table(gain_path, netlist, ("Corner", "Level", "t_ramp up", "G up (/V)", "t_ramp down", "G down (/V)"))
    slopes = runs.result_table(slopes_path, netlist, ("Corner", "Level", "Pull-up (V/us)", "Pull-down (V/us)"))
    slope_by = {(row["Corner"], row["Level"]): row for row in slopes}
    factors = {}
    for row in gains:
        key = (row["Corner"], row["Level"])
        if key not in slope_by:
            raise runs.DesignError(f"{slopes_path} has no row for {key[0]} at {key[1]}")
        for kind, column in (("up", "Pull-up (V/us)"), ("down", "Pull-down (V/us)")):
            slope = number(slope_by[key][column], f"{slopes_path}: {column} of {key}") * 1e6
            gain = number(row[f"G {kind} (/V)"], f"{gain_path}: G {kind} of {key}")
            ramp = seconds(row[f"t_ramp {kind}"])
            factor = slope * gain * ramp
            if not factor > 0:
                raise runs.DesignError(f"S x G x t_ramp of {key[0]} at {key[1]}, pull-{kind}, is {factor:g}, not positive")
            factors[(key[0], key[1], kind)] = factor
    wanted = [(corner.name, f"{level:.0%}", kind) for corner in runs.CORNERS for level in LEVELS for kind in PHASES]
    missing = [key for key in wanted if key not in factors]
    if missing:
        raise runs.DesignError(f"no S x G x t_ramp for {', '.join(' '.join(key) for key in missing)}")
    return factors


# runs

def make_run(corner, level, kind, trip, loads, blocks):
    return runs.Run(
        name=f"{corner.name}_{round(level * 100)}_{kind}",
        deck="noise",
        corner=corner,
        params={"level": level, "phase": PHASES[kind], "trip": trip, "rsource": SOURCE_RESISTANCE,
                "cmulbp": loads["mulbp"], "cmulbn": loads["mulbn"]},
        controls={"points": POINTS_PER_DECADE, "fstart": FSTART, "fstop": FSTOP},
        blocks=blocks,
    )


def measure(folder, corner, factor):
    """Input-referred densities of one held phase: the element's, each group's, the trip inverters' and the total."""
    log_text = (folder / "ngspice.log").read_text(errors="replace")
    if re.search(r"\bKLU\b", log_text):
        raise runs.DesignError(f"{folder}: ngspice ran KLU, which breaks .noise")
    values = read_values(log_text, folder.name)
    spectra = read_spectra(folder / "decision.txt")
    trip = read_spectra(folder / "trip.txt")
    frequency = spectra["frequency"]
    if not np.array_equal(frequency, trip["frequency"]):
        raise runs.DesignError(f"{folder}: the two .noise runs have different frequencies")
    if np.any(spectra["inoise_spectrum"] <= 0) or np.any(trip["inoise_spectrum"] <= 0):
        raise runs.DesignError(f"{folder}: an input-referred density is not positive")

    groups, devices, gain = split(spectra)
    check_resistor(groups["source resistor"], SOURCE_RESISTANCE, corner.temp)
    resistor = float(np.median(groups["source resistor"]))

    # the .ac gain gives the sign that .noise leaves out
    ac_gain = math.hypot(values["gain_real"], values["gain_imag"])
    noise_gain = float(np.interp(math.log(AC_FREQUENCY), np.log(frequency), gain))
    if values["gain_real"] <= 0:
        raise runs.DesignError(f"{folder}: INP rising lowers I(MULN) - I(MULP), so the held phase corrects the wrong way")
    if abs(noise_gain / ac_gain - 1) > GAIN_TOLERANCE:
        raise runs.DesignError(f"{folder}: .noise gain {noise_gain:.4g} and .ac gain {ac_gain:.4g} A/V disagree at {AC_FREQUENCY:g} Hz")

    # both trip inverters, each read at its input through the running core's S x G x t_ramp
    groups["trip inverters"] = math.sqrt(2) * trip["inoise_spectrum"] / factor
    total = np.sqrt(spectra["inoise_spectrum"] ** 2 + groups["trip inverters"] ** 2)
    hold = (abs(values["hold_p"]) + abs(values["hold_n"])) / 2
    return {
        "frequency": frequency,
        "total": total,
        "groups": groups,
        "devices": devices,
        "resistor_density": resistor,
        "hold": hold,
        "gain": ac_gain,
        "stage_gain": float(trip["onoise_spectrum"][0] / trip["inoise_spectrum"][0]),
        "factor": factor,
    }


def figures(result, high):
    """Band rms, wide rms, densities and power shares of one measured phase."""
    frequency, total = result["frequency"], result["total"]
    rms = band_rms(frequency, total, BAND_LOW, high)
    shares = {group: (band_rms(frequency, density, BAND_LOW, high) / rms) ** 2
              for group, density in result["groups"].items()}
    largest = max((band_rms(frequency, density, BAND_LOW, high), device)
                  for device, density in result["devices"].items())
    return {
        "largest": (largest[1], (largest[0] / rms) ** 2),
        "rms": rms,
        "wide": band_rms(frequency, total, WIDE_LOW, high),
        "density": [density_at(frequency, total, at) for at in REPORT_FREQUENCIES],
        "shares": shares,
        "resistor": band_rms(frequency, result["groups"]["source resistor"], BAND_LOW, high),
    }


def body(library, run_dir, blocks):
    netlist = runs.fingerprint(blocks)
    loads = runs.rotor_wire_loads(blocks, ["mulbp", "mulbn"])
    drive = read_drive(netlist)
    factors = trip_factors(netlist)
    bands = {corner.name: noise_bandwidth(drive[corner.name]) for corner in runs.CORNERS}
    wide = [name for name, (_, high) in bands.items() if high > FSTOP]
    if wide:
        raise runs.DesignError(f"the noise bandwidth at {', '.join(wide)} is above the simulated {FSTOP:g} Hz")

    trips = freerun.trip_points(library, run_dir, blocks)
    batch = [(corner, level, kind) for corner in runs.CORNERS for level in LEVELS for kind in PHASES]
    folders = runs.run_all([make_run(corner, level, kind, trips[corner.name], loads, blocks)
                            for corner, level, kind in batch], library, run_dir)

    found = {}
    for (corner, level, kind), folder in zip(batch, folders):
        result = measure(folder, corner, factors[(corner.name, f"{level:.0%}", kind)])
        result.update(figures(result, bands[corner.name][1]))
        found[(corner.name, level, kind)] = result

    rows = csv_rows(found, trips, bands, netlist)
    return runs.write_result("noise", report(found, trips, bands, blocks), {"noise.csv": runs.csv_text("noise", rows)})


# results

def percent(share):
    return "under 0.01%" if share < 1e-4 else f"{100 * share:.2g}%"


def millivolts(value):
    return f"{value * 1e3:.3g} mV"


def hertz(value):
    return f"{value / 1e3:.3g} kHz" if value >= 1e3 else f"{value:.3g} Hz"


def csv_rows(found, trips, bands, netlist):
    header = ["blocks", "corner", "level", "phase", "trip_v", "band_low_hz", "band_high_hz", "rms_v",
              f"rms_from_{WIDE_LOW:g}_hz_v"]
    header += [f"density_{at:g}_hz_v_rthz" for at in REPORT_FREQUENCIES]
    header += [f"share_{group.replace(' ', '_').lower()}" for group in GROUP_ORDER]
    header += ["hold_current_a", "gain_a_per_v", "trip_stage_gain", "trip_factor"]
    rows = [header]
    for (corner, level, kind), result in found.items():
        rows.append(
            [netlist, corner, f"{level:g}", kind, f"{trips[corner]:.6g}", f"{BAND_LOW:g}", f"{bands[corner][1]:.6g}",
             f"{result['rms']:.6g}", f"{result['wide']:.6g}"]
            + [f"{value:.6g}" for value in result["density"]]
            + [f"{result['shares'].get(group, 0.0):.4g}" for group in GROUP_ORDER]
            + [f"{result['hold']:.6g}", f"{result['gain']:.6g}", f"{result['stage_gain']:.4g}", f"{result['factor']:.4g}"]
        )
    return rows


def report(found, trips, bands, blocks):
    allotment = budget.NOISE_RMS_MV * 1e-3
    summary_rows, density_rows, split_rows, point_rows = [], [], [], []
    over = 0
    worst = (0.0, "")
    for corner in runs.CORNERS:
        closed, high = bands[corner.name]
        for level in LEVELS:
            phases = {kind: found[(corner.name, level, kind)] for kind in PHASES}
            kind = max(phases, key=lambda name: phases[name]["rms"])
            estimate = phases[kind]["rms"]
            over += estimate > allotment
            if estimate > worst[0]:
                worst = (estimate, f"{corner.name} at {level:.0%}, pull-{kind}")
            summary_rows.append([
                corner.name, f"{level:.0%}", f"{hertz(BAND_LOW)} to {hertz(high)}",
                millivolts(phases["up"]["rms"]), millivolts(phases["down"]["rms"]),
                f"{millivolts(estimate)} ({kind})", millivolts(budget.NOISE_SIGMAS * estimate),
                "within" if estimate <= allotment else "over",
            ])
            for kind, result in phases.items():
                density_rows.append([corner.name, f"{level:.0%}", kind]
                                    + [f"{value * 1e6:.3g}" for value in result["density"]]
                                    + [millivolts(result["wide"])])
                split_rows.append([corner.name, f"{level:.0%}", kind]
                                  + [percent(result["shares"].get(group, 0.0)) for group in GROUP_ORDER]
                                  + [f"{result['resistor'] * 1e6:.3g} uV",
                                     f"{result['largest'][0]} ({percent(result['largest'][1])})"])
                point_rows.append([corner.name, f"{trips[corner.name] * 1e3:.1f} mV", f"{level:.0%}", kind,
                                   runs.engineering(result["hold"], "A"), runs.engineering(result["gain"], "A/V"),
                                   f"{result['gain'] / result['hold']:.3g}", f"{result['stage_gain']:.3g}",
                                   f"{result['factor']:.3g}",
                                   f"{result['resistor_density'] * 1e9:.4g} "
                                   f"({thermal_density(SOURCE_RESISTANCE, corner.temp) * 1e9:.4g})"])

    points = len(runs.CORNERS) * len(LEVELS)
    verdict = (f"The estimate is within the allotment at every corner and level, at most {millivolts(worst[0])} "
               f"({worst[1]})." if not over else
               f"The estimate is over the allotment at {over} of {points} points, at most {millivolts(worst[0])} "
               f"({worst[1]}).")
    band_notes = ", ".join(f"{hertz(bands[corner.name][0])} at {corner.name}" for corner in runs.CORNERS)
    resistor = thermal_density(SOURCE_RESISTANCE, 27.0)

    text = [
        "# Input noise estimate",
        "",
        "This is an estimate. ngspice has no periodic noise analysis and its devices are silent in a transient, so "
        "we stop the loop and take .noise of the input stage held where it decides. Both c_elements run with "
        "INP and INN at the level, PD held at VSS (pull-up) or VDD (pull-down), the equaliser open and both MUL "
        "held by sources at the trip point of a lone trip_inverter. A held node has no voltage noise, so the deck "
        "reads the short-circuit noise current I(MULN) - I(MULP) in the two holding sources through CCVSs, the "
        "current difference that decides which side trips first. .noise refers it to the source of INP, which "
        f"drives INP through a plain {SOURCE_RESISTANCE / 1e3:g} kohm R as in the benches. The gain is checked "
        "against an .ac run at 1 Hz, which also gives its sign.",
        "",
        "The trip inverters add their own noise at MUL. A second .noise takes the first stage of the trip_inverter "
        "on MULP (output n1) with its input held at the trip point, which gives its noise v_t at MUL. The later "
        "stages are left out, because their noise is divided by the first stage's gain. A shift v_t of the trip "
        "point delays that MULB by v_t/S, and the running core turns an input vD into a skew of G x t_ramp x vD, "
        "so v_t reads as an input of v_t/(S G t_ramp), with S from slopes.md and G and t_ramp from gain.md. Both "
        "trip inverters count, so this density is sqrt(2) v_t/(S G t_ramp), and it is added in power to the "
        ".noise inoise of the c_elements.",
        "",
        "The follower passes input noise to the hold node up to its closed-loop bandwidth, so the band ends at the "
        "noise bandwidth of a one-pole loop, pi/2 times the closed-loop bandwidth at 150 pF. That bandwidth comes "
        "from the loop budget, 0.5 I_ON/(2 pi n UT C) with the stronger output device's I_ON at mid-supply from "
        f"tdelay.csv, which gives {band_notes}. At tt this is close to the gain-bandwidth that the step bench "
        "measures on the drawn core, and at ss and ff, where the input stage has less gain than the formula "
        "assumes, we take it as an upper limit. No project figure sets how long a reading takes or "
        f"how often the node is calibrated, so the band starts at {BAND_LOW:g} Hz, and the density table also gives "
        f"the rms from {WIDE_LOW:g} Hz to show how much the slow 1/f noise adds.",
        "",
        f"The noise allotment of the error budget is {budget.NOISE_RMS_MV:g} mV rms "
        f"({budget.NOISE_SIGMAS * budget.NOISE_RMS_MV:g} mV at {budget.NOISE_SIGMAS:g} sigma). The estimate at each "
        "corner and level is the larger of the two phases, which is pessimistic as long as the loop averages its "
        f"correction over both. {verdict}",
        "",
        runs.markdown_table(["Corner", "Level", "Band", "Pull-up rms", "Pull-down rms", "Estimate",
                             f"{budget.NOISE_SIGMAS:g} sigma", f"Against {budget.NOISE_RMS_MV:g} mV"], summary_rows),
        "",
        "Total input-referred density in uV/sqrt(Hz), c_elements, trip inverters and source resistor together.",
        "",
        runs.markdown_table(["Corner", "Level", "Phase"] + [hertz(at) for at in REPORT_FREQUENCIES]
                            + [f"rms from {WIDE_LOW:g} Hz"], density_rows),
        "",
        "Share of the noise power in the band. Xcep and Xcen are the six devices of each c_element, the trip "
        "inverters are their own noise at MUL as above, and trip through MUL is the trip inverters' noise that "
        "reaches the held MUL nodes through their gate capacitance. The largest device is named as in "
        "c_element.spice and counts both twins, one in each c_element. The source resistor gives "
        f"{resistor * 1e9:.1f} nV/sqrt(Hz) at 27 C, and every run checks that .noise reports it within "
        f"{RESISTOR_TOLERANCE:.0%} of 4kTR at the corner's temperature, so the resistor does make noise here.",
        "",
        runs.markdown_table(["Corner", "Level", "Phase"] + list(GROUP_ORDER) + ["Source resistor rms", "Largest device"],
                            split_rows),
        "",
        "The held operating points. g is d(I(MULN) - I(MULP))/dINP and g/I its ratio to the mean holding current, "
        "which compares with G of gain.md. The stage gain is that of the trip inverter's first stage at the trip "
        "point, and S G t_ramp is the factor by which the trip noise is divided. The last column is the source "
        "resistor's density as .noise reports it at the input, with 4kTR at the corner's temperature beside it.",
        "",
        runs.markdown_table(["Corner", "Trip point", "Level", "Phase", "Holding current", "g", "g/I (/V)",
                             "Stage gain", "S G t_ramp", "Source resistor (4kTR), nV/sqrt(Hz)"], point_rows),
        "",
        "Left out of the estimate: the decoder, the MCswap driver, the output stage and the hold node, the folding "
        "of noise by the loop's own sampling at its oscillation frequency, and mismatch.",
        "",
        runs.netlist_note(blocks),
        "",
    ]
    return "\n".join(text)


if __name__ == "__main__":
    runs.main("noise", body)
