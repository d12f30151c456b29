#!/usr/bin/env python3
"""Each block's shortest design run and the follower's level bench, once at every crossing corner."""

import csv
import dataclasses
import os
import re
import shutil
import subprocess
import sys
import tomllib

import carried
import pulse_loss
import runs
import signoff_points
import slopes

CONFIG = "design/crossings.toml"
ROW = "follow"
LEVEL_BENCH = "level"
CORES = 2
STATUSES = ("met", "missed", "could not run")

# block, deck, design script, when it is met, the runs whose results it reads at the same corner
BLOCK_RUNS = (
    ("mcswap_driver", "design/decks/tdelay.sp", "tdelay", "PD follows both MULB edges and t_D is found", ()),
    ("c_element, trip_inverter", "design/decks/slopes.sp", "slopes",
     f"slope ratio at most {slopes.RATIO_BUDGET:g} at every level", ("tdelay",)),
    ("state_decoder, output_stage", "design/decks/pulse_loss.sp", "pulse_loss",
     f"dead zone found and at most {pulse_loss.DEAD_ZONE_BUDGET * 1e3:g} mV on both paths", ("tdelay",)),
    ("equaliser", "design/decks/carried.sp", "carried",
     f"carried fraction at most {carried.CARRIED_BUDGET:g} in magnitude with the equaliser, both signs of vD", ()),
)
FOLLOWER = ("rotor_follower", "benches/level.sp", LEVEL_BENCH)


@dataclasses.dataclass
class Outcome:
    block: str
    bench: str
    corner: str
    figures: str
    status: str


# configuration

def read_config(path=runs.ROOT / CONFIG):
    try:
        return tomllib.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise runs.DesignError(f"{path}: {error}") from None


def config_corners(config, path=runs.ROOT / CONFIG):
    """The configuration's corners as (name, process, vdd, temp, res, cap); raises on a garbled entry."""
    try:
        return [
            (entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
             entry.get("res", "typ"), entry.get("cap", "typ"))
            for entry in config["corner"]
        ]
    except (ValueError, KeyError, TypeError) as error:
        raise runs.DesignError(f"{path}: corners not understood ({error})") from None


def row_limit(config, path=runs.ROOT / CONFIG):
    try:
        row = next(row for row in config["spec"] if row.get("name") == ROW)
        return float(row["max"]), row["unit"]
    except (KeyError, StopIteration, TypeError, ValueError):
        raise runs.DesignError(f"{path}: no row {ROW} with a max and a unit") from None


def check_config(config, corners, path=runs.ROOT / CONFIG):
    """The configuration's corners must be exactly the crossings of runs.py, so both halves run the same corners."""
    wanted = [(corner.name, corner.process, corner.vdd, corner.temp, corner.res, corner.cap) for corner in runs.CROSSINGS]
    found = config_corners(config, path)
    if found != wanted:
        raise runs.DesignError(f"{path}: its corners {found} are not the CROSSINGS of design/runs.py {wanted}")
    unknown = [corner.name for corner in corners if corner not in runs.CROSSINGS]
    if unknown:
        raise runs.DesignError(f"{', '.join(unknown)} are not crossing corners")


# block design runs

def failure_reason(output, script, code):
    """The error that runs.main printed, or the last line of the output, with paths inside the project made relative."""
    lines = [line.strip().replace(f"{runs.ROOT}/", "") for line in output.splitlines() if line.strip()]
    errors = [line for line in lines if line.startswith(f"{script}: ") and "run folder kept" not in line]
    if errors:
        return errors[-1][len(script) + 2:]
    return lines[-1] if lines else f"exited with {code} and printed nothing"


def read_summary(path, corner):
    """(figures, status) of one corner from a design run's summary CSV; raises on a missing or garbled file."""
    if not path.is_file():
        raise runs.DesignError(f"{path}: file not found")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated"):
        raise runs.DesignError(f"{path}: no generated line at the top")
    rows = list(csv.reader(lines[1:]))
    if not rows or rows[0] != ["corner", "figures", "status"]:
        raise runs.DesignError(f"{path}: header is not corner, figures, status")
    found = [row for row in rows[1:] if row and row[0] == corner]
    if len(rows) - 1 != len(found) or len(found) != 1:
        raise runs.DesignError(f"{path}: expected one row, for {corner}, got {len(rows) - 1}")
    row = found[0]
    if len(row) != 3 or row[2] not in STATUSES or not row[1].strip():
        raise runs.DesignError(f"{path}: row not understood: {','.join(row)}")
    return row[1], row[2]


def run_block(block, deck, script, corner, work):
    environment = os.environ | {"CORNERS": corner.name, "TMPDIR": str(work / "runs")}
    (work / "runs").mkdir(parents=True, exist_ok=True)
    done = subprocess.run(
        [sys.executable, f"{script}.py"], cwd=runs.HERE, env=environment,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    (work / "logs" / f"{script}_{corner.name}.log").write_text(done.stdout)
    if done.returncode != 0:
        return Outcome(block, deck, corner.name, failure_reason(done.stdout, script, done.returncode), "could not run")
    figures, status = read_summary(runs.results_folder(corner.name) / f"{script}_summary.csv", corner.name)
    return Outcome(block, deck, corner.name, figures, status)


def block_outcomes(corner, work, run=run_block):
    """Every block run at one corner, in order.

    A run that reads another's result is left out when that one could not run, since it would only fail on the
    missing file.
    """
    outcomes, done = [], {}
    for block, deck, script, _, needs in BLOCK_RUNS:
        lacking = [need for need in needs if done.get(need) == "could not run"]
        if lacking:
            reason = f"not run, as it reads the {' and '.join(lacking)} run, which could not run here"
            outcome = Outcome(block, deck, corner.name, reason, "could not run")
        else:
            outcome = run(block, deck, script, corner, work)
        done[script] = outcome.status
        outcomes.append(outcome)
        print(f"crossings: {script} at {corner.name}: {outcome.status}", flush=True)
    return outcomes


# level bench through signoff

def row_verdict(output, row=ROW):
    """signoff's own verdict on the row as met, missed or could not run, with its words."""
    found = re.findall(rf"^row {re.escape(row)}, ([^:]+): (.*)$", output, re.MULTILINE)
    if len(found) != 1:
        return "could not run", f"signoff printed {len(found)} verdicts on row {row}"
    status, detail = found[0]
    if status.startswith("met"):
        return "met", detail
    if status.startswith("missed"):
        return "missed", detail
    return "could not run", detail


def level_figures(points):
    parts = []
    for point in sorted(points, key=lambda point: float(point.parameters.get("level", "nan"))):
        try:
            level = f"{float(point.parameters['level']):.0%}"
        except (KeyError, ValueError):
            raise runs.DesignError(f"{point.folder}: the deck sets no numeric level") from None
        error, reason = signoff_points.figure_of(point, "error_mv")
        power, _ = signoff_points.figure_of(point, "power_nw")
        if error is None:
            parts.append(f"{level}: no figure ({reason})")
        else:
            parts.append(f"{level}: {error:.4g} mV" + (f", {power:.4g} nW" if power is not None else ""))
    return "; ".join(parts)


def run_level(corner, work):
    block, deck, bench = FOLLOWER
    out = (work / "level" / corner.name).relative_to(runs.ROOT)
    arguments = [CONFIG, bench, "--corner", corner.name, "-j", str(CORES), "--out", str(out)]
    try:
        output = signoff_points.simulate(arguments, runs.ROOT, work / "logs" / f"level_{corner.name}.log")
        points = signoff_points.read_points(runs.ROOT / out, bench)
    except signoff_points.PointError as error:
        return Outcome(block, deck, corner.name, str(error).replace(f"{runs.ROOT}/", ""), "could not run")
    status, detail = row_verdict(output)
    figures = level_figures(points)

    # the levels' own reasons say why, unless every level gave a figure and signoff still found fault
    if status == "could not run" and "no figure" not in figures:
        figures += f" (signoff: {detail})"
    return Outcome(block, deck, corner.name, figures, status)


# result

def report(corners, outcomes, limit, blocks_note):
    corner_rows = [
        [corner.name, corner.process, f"{corner.vdd:g} V", f"{corner.temp:g} C",
         "typical" if corner.res == "typ" else f"res {corner.res}, cap {corner.cap}"]
        for corner in corners
    ]
    criteria = [[block, deck, met] for block, deck, _, met, _ in BLOCK_RUNS]
    criteria.append([FOLLOWER[0], FOLLOWER[1],
                     f"error at most {limit[0]:g} {limit[1]} at every level, as signoff judges row {ROW} of {CONFIG}"])
    rows = [[outcome.block, outcome.bench, outcome.corner, outcome.figures.replace("|", "/"), outcome.status]
            for outcome in outcomes]
    counts = {status: sum(outcome.status == status for outcome in outcomes) for status in STATUSES}

    text = [
        "# Crossings",
        "",
        "The signoff corners pair the slow process with low supply and cold (ss, 0.45 V, 0 C) and the fast "
        "process with high supply and hot (ff, 0.55 V, 70 C). The corners below cross those pairings within the "
        "supply and temperature ranges, skew the two devices, and set the kit's res and cap against the devices. "
        "Each block's shortest design run and the follower's level bench ran once at each of them.",
        "",
        runs.markdown_table(["Crossing", "Process", "VDD", "Temperature", "Passives"], corner_rows),
        "",
        "A block run is `CORNERS=NAME python3 design/SCRIPT.py`, whose own result and logs are in "
        "build/design/NAME/ and build/design/crossings/. The level bench ran through "
        f"`signoff sim {CONFIG} {LEVEL_BENCH} --corner NAME -j {CORES}` and its status is signoff's verdict on "
        f"the row. A crossing that could not run gave no figure, and the reason is given in its place.",
        "",
        runs.markdown_table(["Block", "Bench", "Met when"], criteria),
        "",
        "## Results",
        "",
        runs.markdown_table(["Block", "Bench", "Crossing", "Figures", "Status"], rows),
        "",
        f"Of {len(outcomes)} runs, {counts['met']} met, {counts['missed']} missed and {counts['could not run']} "
        "could not run.",
        "",
        blocks_note,
        "",
    ]
    return "\n".join(text)


def main():
    try:
        text = os.environ.get("CORNERS", "crossings")
        corners = runs.corner_set(text)
        config = read_config()
        check_config(config, corners)
        limit = row_limit(config)
        whole = set(corners) == set(runs.CROSSINGS)
        folder = runs.HERE / "results" if whole else runs.results_folder(text)
        command = "make -C design crossings" if whole else f"CORNERS={text} make -C design crossings"
        work = runs.ROOT / "build" / "design" / "crossings"
        shutil.rmtree(work, ignore_errors=True)
        (work / "logs").mkdir(parents=True)

        before = runs.fingerprint(runs.BLOCKS)
        outcomes = []
        for corner in corners:
            shutil.rmtree(runs.results_folder(corner.name), ignore_errors=True)
            outcomes += block_outcomes(corner, work)
            outcomes.append(run_level(corner, work))
            print(f"crossings: {LEVEL_BENCH} at {corner.name}: {outcomes[-1].status}", flush=True)
        if runs.fingerprint(runs.BLOCKS) != before:
            raise runs.DesignError("blocks/ changed during the run, so the crossings may mix two netlists")

        target = runs.write_result(
            "crossings", report(corners, outcomes, limit, runs.netlist_note(runs.BLOCKS)), folder=folder, command=command
        )
    except (runs.DesignError, signoff_points.PointError, OSError) as error:
        sys.exit(f"crossings: {error}")

    print(f"crossings: wrote {target.relative_to(runs.ROOT)}")
    short = [outcome for outcome in outcomes if outcome.status != "met"]
    if short:
        sys.exit(f"crossings: {len(short)} of {len(outcomes)} runs not met")


if __name__ == "__main__":
    main()
