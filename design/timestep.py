#!/usr/bin/env python3
"""Maximum time step of each signoff bench, checked at every corner by halving it."""

import argparse
import concurrent.futures
import csv
import dataclasses
import io
import itertools
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import runs
import signoff_points

from measure import edges, waveform
from model import characterise

CONFIG = "signoff/rotor_follower.toml"
CONFIG_FILES = (runs.ROOT / "signoff" / "rotor_follower.limits.toml", runs.ROOT / CONFIG)
CORNERS = ("tt", "ss", "ff")
DECK_BENCHES = ("level", "step", "static", "offset", "supply", "ripple", "startup")
COMMAND_BENCHES = ("model", "thd")
BENCHES = DECK_BENCHES + COMMAND_BENCHES
WORK = runs.ROOT / "build" / "design" / "timestep"

# a figure may move by this share of its row's limit when the step is halved
SHARE = 0.1
# the ripple bench's own halving figure is a row of its own, not a figure to compare
OWN_FIGURES = {"ripple.halving_change_mv"}
# A bench that runs itself again at half its step prints the change as a figure of its own. Such a bench
# runs once a step: (its change figure, the figure changed, the records of its two runs for the stand-in).
OWN_HALVING = {"ripple": ("halving_change_mv", "ripple_mv", ("ripple.dat", "ripple_half.dat"))}

# Where neither step gives a figure, the mean of OUT over the whole loop periods of the last
# window stands in, within a tenth of the tightest millivolt limit (ripple, 2 mV).
STAND_IN_TOLERANCE = 0.2e-3
STAND_IN_WINDOW = 70e-6
STAND_IN_FILES = {
    "level": ("level.dat",), "step": ("step_rise.dat", "step_fall.dat"), "static": ("static.dat",),
    "offset": ("offset.dat",), "supply": ("supply.dat",), "ripple": ("ripple.dat", "ripple_half.dat"), "startup": ("startup.dat",),
}
CLOCK = "v(xdut.xota.pd)"

MAXSTEP_PARAMETER = re.compile(
    r"^\.param\s+maxstep\s*=\s*\{\s*vdd\s*<\s*([0-9.]+)\s*\?\s*(\S+)\s*:\s*\(\s*vdd\s*<\s*([0-9.]+)\s*\?\s*(\S+)\s*:\s*(\S+?)\s*\)\s*\}\s*$",
    re.MULTILINE,
)
# signoff sim takes no single sample, so a bench whose rows all take mismatch samples runs two
SAMPLED = 2

PASS, FAIL, UNDECIDED = "pass", "fail", "undecided"


# configuration

def seconds(text):
    """A positive SPICE time such as '1.25n' in seconds, read as the model's characterisation reads it."""
    try:
        return characterise.seconds(text)
    except characterise.CharacterisationError as error:
        raise runs.DesignError(str(error)) from None


def step_text(step):
    """A step in seconds as signoff's --at takes it, in nanoseconds."""
    return f"{step * 1e9:.6g}n"


def read_config(paths=CONFIG_FILES):
    """Rows and corners of the configuration and its locked limits."""
    rows, corners = [], {}
    for path in paths:
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise runs.DesignError(f"{path}: {error}") from None
        rows += data.get("spec", [])
        for corner in data.get("corner", []):
            corners[corner["name"]] = float(corner["vdd"])
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise runs.DesignError(f"the configuration has no corner {', '.join(missing)}")
    return rows, corners


def row_tolerance(row):
    """A tenth of the row's limit; the smaller bound for a row with both."""
    figure = row.get("figure", "")
    bounds = [abs(float(row[key])) for key in ("min", "max") if key in row and float(row[key]) != 0]
    if "." not in figure or not bounds:
        raise runs.DesignError(f"row {row.get('name')!r} has no figure 'bench.name' or no nonzero limit")
    return SHARE * min(bounds)


def runs_at(row, corner):
    """Whether a row runs at a corner: at every corner unless it names its own."""
    return corner is None or corner in row.get("corners", CORNERS)


def bench_corners(rows, bench):
    """The corners at which some row reads the bench."""
    return [corner for corner in CORNERS
            if any(row.get("figure", "").split(".")[0] == bench and runs_at(row, corner) for row in rows)]


def judged(rows, bench, defaults, corner=None):
    """Tolerance of each judged figure at each parameter point of a bench, as {point: {figure name: tolerance}}.

    With a corner, only the rows that run at that corner count.

    A point is a sorted tuple of (name, value) pairs. It names every parameter that any of the bench's rows sets,
    taking the deck's default where its own row is silent, because signoff's --at replaces a parameter in every
    row and leaves the others' own sweeps. A figure is judged at a point only by the rows that run there, and a
    figure of several rows takes the smallest tolerance.
    """
    own = [row for row in rows if row.get("figure", "").split(".")[0] == bench and runs_at(row, corner)]
    if not own:
        raise runs.DesignError(f"no row reads bench {bench}" + (f" at {corner}" if corner else ""))
    names = sorted({name for row in own for name in row.get("at", {})})
    missing = [name for name in names if any(name not in row.get("at", {}) for row in own) and name not in defaults]
    if missing:
        raise runs.DesignError(f"bench {bench}: no default for {', '.join(missing)}")
    found = {}
    for row in own:
        tolerance = row_tolerance(row)
        figure = row["figure"]
        at = {name: defaults.get(name) for name in names} | row.get("at", {})
        values = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
        for combination in itertools.product(*values):
            point = tuple((name, str(value)) for name, value in zip(names, combination))
            figures = found.setdefault(point, {})
            if figure in OWN_FIGURES:
                continue
            name = figure.split(".", 1)[1]
            figures[name] = min(tolerance, figures.get(name, tolerance))
    return found


def deck_defaults(bench):
    """The deck's own parameter values; a command bench has none."""
    if bench in COMMAND_BENCHES:
        return {}
    return signoff_points.deck_parameters((runs.ROOT / "benches" / f"{bench}.sp").read_text())


def samples_for(rows, bench):
    """0, or SAMPLED where every row of the bench takes mismatch samples (signoff leaves such rows out at 0)."""
    own = [row for row in rows if row["figure"].split(".")[0] == bench]
    return SAMPLED if own and all(row.get("samples") for row in own) else 0


def point_label(point):
    return "_".join(f"{name}_{value}" for name, value in point) or "nominal"


def deck_steps(text, corner_vdd, where):
    """Maximum step at each corner from a deck's '.param maxstep={vdd < a ? x : (vdd < b ? y : z)}'."""
    found = MAXSTEP_PARAMETER.findall(text)
    if len(found) != 1:
        raise runs.DesignError(f"{where}: expected one '.param maxstep={{vdd < a ? x : (vdd < b ? y : z)}}' line, "
                               f"found {len(found)}")
    low, first, high, second, third = found[0]
    steps = {}
    for corner, vdd in corner_vdd.items():
        steps[corner] = seconds(first if vdd < float(low) else second if vdd < float(high) else third)
    return steps


def bench_steps(bench, corner_vdd):
    """The bench's own maximum step at each corner: its deck's, or the model's table for the command benches."""
    if bench in COMMAND_BENCHES:
        return {corner: characterise.MAX_STEP[corner] for corner in corner_vdd if corner in characterise.MAX_STEP}
    path = runs.ROOT / "benches" / f"{bench}.sp"
    return deck_steps(path.read_text(), corner_vdd, path.relative_to(runs.ROOT))


# runs

@dataclasses.dataclass(frozen=True)
class Job:
    bench: str
    corner: str
    point: tuple
    step: float
    samples: int

    @property
    def folder(self):
        return WORK / "runs" / self.bench / self.corner / point_label(self.point) / step_text(self.step)

    def arguments(self):
        out = self.folder.relative_to(runs.ROOT)
        found = [CONFIG, self.bench, "--corner", self.corner, "--samples", str(self.samples), "-j", "1",
                 "--out", str(out), "--at", f"maxstep={step_text(self.step)}"]
        for name, value in self.point:
            found += ["--at", f"{name}={value}"]
        return found


@dataclasses.dataclass
class Outcome:
    """One run folder of a job; seed is 0 for a run without mismatch."""

    job: Job
    seed: int
    figures: dict
    reason: str
    stand_in: dict


def stand_in(folder, names):
    """Mean of OUT in volts over the whole loop periods of the last window of each record, by file name."""
    found = {}
    for name in names:
        path = folder / name
        if not path.is_file():
            continue
        data = waveform.load_wrdata(path, ["v(out)", CLOCK, "v(vdd)"])
        t = data["time"]
        level = 0.5 * float(data["v(vdd)"][0])
        stop = float(t[-1])
        try:
            clock_edges = edges.whole_periods(t, data[CLOCK], level, stop - STAND_IN_WINDOW, stop, 1)
        except ValueError:
            continue
        found[name] = edges.window_mean(t, data["v(out)"], clock_edges[0], clock_edges[-1])
    return found


def run_job(job):
    signoff_points.simulate(job.arguments(), runs.ROOT, job.folder / "signoff.log")
    return read_outcome(job)


def finished(job):
    """A run folder that signoff sim left whole: its log ends with signoff's closing line."""
    log = job.folder / "signoff.log"
    if not log.is_file():
        return False
    lines = [line for line in log.read_text(errors="replace").splitlines() if line.strip()]
    return bool(lines) and lines[-1].startswith("Not a sign-off.")


def read_finished(job):
    """read_outcome of a run folder that signoff sim finished; a run that is missing or still going fails."""
    if not finished(job):
        raise runs.DesignError(f"{job.folder}: no finished signoff sim run")
    return read_outcome(job)


def command_outcome(job):
    """The Outcome of a command bench, whose figures and reasons are in the command.log of its one run folder."""
    folders = sorted(path for path in (job.folder / "spec" / job.bench).glob("*") if path.is_dir())
    if len(folders) != 1:
        raise runs.DesignError(f"{job.folder}: {len(folders)} run folders of bench {job.bench}, expected one")
    return command_outcome_of(job, folders[0] / "command.log")


def command_outcome_of(job, log):
    if not log.is_file():
        raise runs.DesignError(f"{log}: file not found")
    text = log.read_text(errors="replace")
    figures = signoff_points.post_figures(text, log)
    others = [line.strip() for line in text.splitlines() if line.strip() and not signoff_points.FIGURE.match(line)]
    reason = "" if figures and not others else (others[-1] if others else "the command printed nothing")
    return [Outcome(job, 0, figures, reason, {})]


def read_outcome(job):
    """One Outcome a run folder: one for a nominal run, one a sample for a sampled one."""
    if job.bench in COMMAND_BENCHES:
        return command_outcome(job)
    found = signoff_points.read_points(job.folder, job.bench)
    expected = job.samples or 1
    if len(found) != expected:
        raise runs.DesignError(f"{job.folder}: {len(found)} run folders, expected {expected}")
    if any(point.mismatch != bool(job.samples) for point in found):
        raise runs.DesignError(f"{job.folder}: the runs' mismatch models do not follow --samples {job.samples}")
    names = STAND_IN_FILES.get(job.bench, ())
    return [Outcome(job, point.seed if point.mismatch else 0, point.figures, point.reason, stand_in(point.folder, names))
            for point in found]


SAMPLE_FOLDER = re.compile(r"_sample_(\d+)$")
MAXSTEP_LINE = re.compile(r"^\.param\s+maxstep\s*=\s*(.+?)\s*$", re.IGNORECASE | re.MULTILINE)
STEP_NOTE = re.compile(r"transistor runs at a maximum time step of ([0-9.eE+-]+) ns")


def same_value(first, second):
    """Two parameter values as numbers where both read as one (150p, 1.5e-10), else as text."""
    try:
        return math.isclose(seconds(first), seconds(second), rel_tol=1e-9)
    except runs.DesignError:
        return str(first).strip().lower() == str(second).strip().lower()


def deck_run_step(text, vdd, where):
    """The maximum step of a run's deck: its last '.param maxstep', taken at the run's supply."""
    lines = MAXSTEP_LINE.findall(text)
    if not lines:
        raise runs.DesignError(f"{where}: no '.param maxstep' line")
    last = ".param maxstep=" + lines[-1]
    if MAXSTEP_PARAMETER.fullmatch(last):
        return deck_steps(last, {"run": vdd}, where)["run"]
    return seconds(lines[-1])


def check_run_step(path, step, job):
    if not math.isclose(step, job.step, rel_tol=1e-6):
        raise runs.DesignError(f"{path}: ran at {step_text(step)}, not {step_text(job.step)}")


def signoff_run_outcome(job, out):
    """The Outcomes of a job read from a signoff run's folder (out holds spec/BENCH/CORNER_...), which must
    have run at the job's step: its nominal run, or its samples 1 to job.samples, as signoff sim numbers them."""
    folder = out / "spec" / job.bench
    if not folder.is_dir():
        raise runs.DesignError(f"{folder}: no run folders of bench {job.bench}")
    found = []
    for path in sorted(folder.iterdir()):
        if not path.is_dir() or (path.name != job.corner and not path.name.startswith(job.corner + "_")):
            continue
        match = SAMPLE_FOLDER.search(path.name)
        index = int(match.group(1)) if match else 0
        if job.bench in COMMAND_BENCHES:
            log = path / "command.log"
            if not log.is_file():
                raise runs.DesignError(f"{log}: file not found")
            notes = STEP_NOTE.findall(log.read_text(errors="replace"))
            if len(notes) != 1:
                raise runs.DesignError(f"{log}: {len(notes)} notes of the maximum time step, expected one")
            check_run_step(path, float(notes[0]) * 1e-9, job)
            if index == 0:
                found += command_outcome_of(job, log)
            continue
        point = signoff_points.read_point(path)
        if any(not same_value(point.parameters.get(name, ""), value) for name, value in job.point):
            continue
        if point.mismatch != bool(job.samples) or (job.samples and not 1 <= index <= job.samples):
            continue
        check_run_step(path, deck_run_step((path / "run.sp").read_text(errors="replace"),
                                           float(point.parameters["vdd"]), path), job)
        found.append(Outcome(job, point.seed if point.mismatch else 0, point.figures, point.reason,
                             stand_in(path, STAND_IN_FILES.get(job.bench, ()))))
    expected = max(job.samples, 1)
    if len(found) != expected:
        raise runs.DesignError(f"{folder}: {len(found)} runs of {job.corner} {point_label(job.point)}, expected {expected}")
    return found


def coarse_source(out):
    """The project that made a signoff run folder (PROJECT/build/signoff/NAME), which must simulate the same
    blocks and benches as this one, and its commit where it is a git work tree."""
    out = pathlib.Path(out).resolve()
    if len(out.parents) < 3 or not (out.parents[2] / "blocks").is_dir():
        raise runs.DesignError(f"{out} is not a PROJECT/build/signoff/NAME folder")
    project = out.parents[2]
    if runs.fingerprint(project / "blocks") != runs.fingerprint(runs.BLOCKS):
        raise runs.DesignError(f"{project}/blocks differs from {runs.BLOCKS}")
    for path in sorted((runs.ROOT / "benches").iterdir()):
        other = project / "benches" / path.name
        if path.is_file() and (not other.is_file() or other.read_bytes() != path.read_bytes()):
            raise runs.DesignError(f"{other} differs from benches/{path.name}")
    for name in ("characterise.py", "bench.py", "follower.py"):
        if (project / "model" / name).read_bytes() != (runs.ROOT / "model" / name).read_bytes():
            raise runs.DesignError(f"{project}/model/{name} differs from model/{name}")
    try:
        commit = subprocess.run(["git", "-C", str(project), "rev-parse", "--short", "HEAD"], check=True,
                                stdout=subprocess.PIPE, stderr=subprocess.DEVNULL, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = ""
    return project, commit


def cost(job):
    """Rough relative CPU time, so the longest runs start first."""
    return (2.0 if job.bench == "step" else 1.0) * (3.0 if job.corner == "ff" else 1.0) / job.step


# comparison

@dataclasses.dataclass
class Comparison:
    verdict: str
    worst: str
    notes: list


def compare(coarse, fine, tolerance):
    """Verdict of one halving at one point: every judged figure within its tolerance, or the stand-in where none is.

    tolerance maps the figure names that rows judge at this point to their tolerance.
    """
    failures, passes, notes = [], [], []
    for name in sorted(tolerance):
        first, second = coarse.figures.get(name), fine.figures.get(name)
        if first is None and second is None:
            notes.append(f"{name}: no figure at either step")
            continue
        if first is None or second is None:
            failures.append((float("inf"), f"{name}: a figure at one step only"))
            continue
        move = abs(second - first)
        entry = (move / tolerance[name], f"{name} {first:.4g} to {second:.4g}, moves {move:.3g} of {tolerance[name]:.3g}")
        (failures if move > tolerance[name] else passes).append(entry)

    if not failures and not passes:
        files = sorted(set(coarse.stand_in) | set(fine.stand_in))
        for name in files:
            first, second = coarse.stand_in.get(name), fine.stand_in.get(name)
            if first is None or second is None:
                notes.append(f"{name}: no whole period in the last window at one step")
                continue
            move = abs(second - first)
            entry = (move / STAND_IN_TOLERANCE,
                     f"mean OUT of {name} {1e3 * first:.4f} to {1e3 * second:.4f} mV, moves {1e3 * move:.3g} of "
                     f"{1e3 * STAND_IN_TOLERANCE:.3g} mV")
            (failures if move > STAND_IN_TOLERANCE else passes).append(entry)

    if failures:
        return Comparison(FAIL, max(failures)[1], notes)
    if passes:
        return Comparison(PASS, max(passes)[1], notes)
    return Comparison(UNDECIDED, "nothing to compare", notes)


def own_compare(outcome, tolerance):
    """Verdict of a bench's own halving, from its change figure, or from the stand-ins of its two records."""
    change, figure, (first_file, second_file) = OWN_HALVING[outcome.job.bench]
    if figure not in tolerance:
        raise runs.DesignError(f"no row judges {outcome.job.bench}.{figure}")
    if change in outcome.figures:
        move = outcome.figures[change]
        text = (f"{figure} {outcome.figures.get(figure, float('nan')):.4g} at the step, moves {move:.3g} of "
                f"{tolerance[figure]:.3g} at half of it")
        return Comparison(PASS if move <= tolerance[figure] else FAIL, text, [])
    if figure in outcome.figures:
        return Comparison(FAIL, f"{figure}: a figure at one step only", [])
    first, second = outcome.stand_in.get(first_file), outcome.stand_in.get(second_file)
    notes = [f"{figure}: no figure at either step"]
    if first is None or second is None:
        return Comparison(UNDECIDED, "nothing to compare", notes + ["no whole period in the last window of a record"])
    move = abs(second - first)
    text = (f"mean OUT of {first_file} {1e3 * first:.4f} to {second_file} {1e3 * second:.4f} mV, moves "
            f"{1e3 * move:.3g} of {1e3 * STAND_IN_TOLERANCE:.3g} mV")
    return Comparison(PASS if move <= STAND_IN_TOLERANCE else FAIL, text, notes)


def halvings(steps):
    """Consecutive (coarse, fine) pairs of a ladder, largest first, where fine is half of coarse."""
    ladder = sorted(set(steps), reverse=True)
    return [(first, second) for first, second in zip(ladder, ladder[1:]) if abs(first - 2 * second) < 1e-6 * first]


def halving_pairs(bench, steps):
    """(coarse, fine) pairs to judge; a bench that halves itself pairs each of its steps with its own second run."""
    if bench in OWN_HALVING:
        return [(step, step / 2) for step in sorted(set(steps), reverse=True)]
    return halvings(steps)


def chosen_step(verdicts):
    """Largest coarse step from which every halving down the ladder passes, or None.

    verdicts maps (coarse, fine) to the verdict over every point of a bench at one corner.
    """
    chosen = None
    for coarse, fine in sorted(verdicts, reverse=False):
        if verdicts[(coarse, fine)] != PASS:
            break
        chosen = coarse
    return chosen


def pair_verdict(verdicts):
    if FAIL in verdicts:
        return FAIL
    if UNDECIDED in verdicts or not verdicts:
        return UNDECIDED
    return PASS


# report

def ladder_text(steps):
    return ", ".join(step_text(step) for step in sorted(steps, reverse=True))


def report(outcomes, tolerance, command, note, from_runs=False, coarse_note=""):
    """The result's text and its chosen-step rows; tolerance is judged()'s for each (bench, corner)."""
    by_key = {(o.job.bench, o.job.corner, o.job.point, o.seed, o.job.step): o for o in outcomes}
    benches = [bench for bench in BENCHES if any(o.job.bench == bench for o in outcomes)]
    corners = [corner for corner in CORNERS if any(o.job.corner == corner for o in outcomes)]

    pair_rows, choice = [], {}
    for bench in benches:
        for corner in corners:
            own = [o for o in outcomes if o.job.bench == bench and o.job.corner == corner]
            if not own:
                continue
            # every judged point, so that one whose runs all failed is undecided and not left out
            found_units = {(o.job.point, o.seed) for o in own}
            found_units |= {(point, 0) for point in tolerance.get((bench, corner), {})
                            if not any(unit[0] == point for unit in found_units)}
            units = sorted(found_units, key=lambda unit: (point_label(unit[0]), unit[1]))
            verdicts = {}
            own_run = bench in OWN_HALVING
            for coarse, fine in halving_pairs(bench, [o.job.step for o in own]):
                halving = f"{step_text(coarse)} to {step_text(fine)}" + (", the bench's own second run" if own_run else "")
                found = []
                for point, seed in units:
                    label = point_label(point) + (f", seed {seed}" if seed else "")
                    first = by_key.get((bench, corner, point, seed, coarse))
                    second = first if own_run else by_key.get((bench, corner, point, seed, fine))
                    if first is None or second is None:
                        found.append(UNDECIDED)
                        pair_rows.append([bench, corner, label, halving, "a run is missing", UNDECIDED])
                        continue
                    judged_here = tolerance[(bench, corner)].get(point, {})
                    comparison = own_compare(first, judged_here) if own_run else compare(first, second, judged_here)
                    found.append(comparison.verdict)
                    detail = comparison.worst + "".join(f"; {text}" for text in comparison.notes)
                    pair_rows.append([bench, corner, label, halving, detail, comparison.verdict])
                verdicts[(coarse, fine)] = pair_verdict(found)
            choice[(bench, corner)] = (chosen_step(verdicts), sorted({o.job.step for o in own}, reverse=True), verdicts)

    choice_rows = []
    for (bench, corner), (step, ladder, verdicts) in choice.items():
        if step is None:
            found = [verdicts[pair] for pair in sorted(verdicts)[:1]] or [UNDECIDED]
            chosen = f"none ({found[0]} at the finest halving)"
        else:
            chosen = step_text(step)
        choice_rows.append([bench, corner, ladder_text(ladder), chosen])

    text = [
        "# Maximum time step of the benches",
        "",
        "Each bench ran through `signoff sim` at every corner once for each maximum time step of its ladder, with "
        "the deck's `maxstep` parameter (or, for the model and thd benches, SIGNOFF_MAXSTEP) set by `--at`, one "
        "ngspice run a point. A halving passes at a point when every figure that a row judges moves by at most a "
        f"tenth of that row's limit. Where neither step gives such a figure, the mean of OUT over the whole loop "
        f"periods of the last {STAND_IN_WINDOW * 1e6:g} us of each record stands in, within "
        f"{STAND_IN_TOLERANCE * 1e3:g} mV, and where that is missing too the halving is undecided. The chosen step "
        "is the largest one from which every halving down the ladder passes at every point. The ripple bench runs "
        "itself again at half its step, so it runs once a step, and the change that it prints (row ripple_step) "
        "or else the stand-in of its two records judges that halving. A bench runs only at the corners where one "
        "of its rows runs.",
        "",
        (f"This file was written by `{command}{' FROM_RUNS=1' if command.startswith('make ') else ' --from-runs'}`, "
         "which simulates nothing, from the run folders of earlier "
         "runs of design/timestep.py with the same steps, which may each have run some of the benches and corners."
         if from_runs else f"The run was `{command}`.") + coarse_note,
        "",
        "## Chosen steps",
        "",
        runs.markdown_table(["Bench", "Corner", "Ladder", "Chosen"], choice_rows),
        "",
        "## Halvings",
        "",
        runs.markdown_table(["Bench", "Corner", "Point", "Halving", "Largest move", "Verdict"], pair_rows),
        "",
        note,
        "",
    ]
    return "\n".join(text), choice_rows


def csv_file(outcomes, command):
    stream = io.StringIO()
    table = csv.writer(stream, lineterminator="\n")
    table.writerow(["bench", "corner", "point", "seed", "step", "figures", "reason", "stand_in_mv"])
    for outcome in sorted(outcomes, key=lambda o: (o.job.bench, o.job.corner, point_label(o.job.point), o.seed,
                                                   -o.job.step)):
        figures = ";".join(f"{name}={value:.6g}" for name, value in outcome.figures.items())
        means = ";".join(f"{name}={1e3 * value:.6f}" for name, value in outcome.stand_in.items())
        table.writerow([outcome.job.bench, outcome.job.corner, point_label(outcome.job.point), outcome.seed,
                        step_text(outcome.job.step), figures, outcome.reason, means])
    return f"# {runs.generated_line('timestep', command)}\n" + stream.getvalue()


def choice_csv(choice_rows, command):
    stream = io.StringIO()
    table = csv.writer(stream, lineterminator="\n")
    table.writerow(["bench", "corner", "ladder", "chosen"])
    table.writerows(choice_rows)
    return f"# {runs.generated_line('timestep', command)}\n" + stream.getvalue()


# command line

def ladders(benches, corners, corner_vdd, given):
    """Steps to run for each (bench, corner).

    given maps a corner, or (bench, corner), to a ladder; a bench's own entry wins over its corner's, and with
    neither the bench runs its own step and half of it, or its own step alone where it halves it itself.
    """
    found = {}
    for bench in benches:
        own = bench_steps(bench, corner_vdd)
        for corner in corners:
            if (bench, corner) in given:
                found[(bench, corner)] = given[(bench, corner)]
            elif corner in given:
                found[(bench, corner)] = given[corner]
            elif corner in own:
                found[(bench, corner)] = [own[corner]] if bench in OWN_HALVING else [own[corner], own[corner] / 2]
            else:
                raise runs.DesignError(f"bench {bench} has no maximum step at {corner}")
    return found


def parse_ladder(text):
    """'CORNER=STEP,...' or 'BENCH@CORNER=STEP,...' as (key, steps from the largest down)."""
    key, _, steps = text.partition("=")
    bench, _, corner = key.rpartition("@")
    if corner not in CORNERS or not steps or (bench and bench not in BENCHES) or "@" in bench:
        raise runs.DesignError(f"--steps {text!r} is not CORNER=STEP,STEP,... or BENCH@CORNER=STEP,STEP,...")
    return ((bench, corner) if bench else corner), sorted({seconds(step) for step in steps.split(",")}, reverse=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", default=",".join(BENCHES), help="benches, with commas between them")
    parser.add_argument("--corner", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--steps", action="append", default=[], help="CORNER=STEP,STEP,... in place of the own steps")
    parser.add_argument("--from-runs", action="store_true",
                        help="write the result again from the run folders of an earlier run with the same arguments")
    parser.add_argument("--resume", action="store_true",
                        help="simulate only the points whose run folder holds no finished run")
    parser.add_argument("--coarse-from", type=pathlib.Path,
                        help="read each bench's runs at its own step from this signoff run's folder "
                             "(build/signoff/rotor_follower) instead of simulating them")
    parser.add_argument("--record", metavar="NAME",
                        help="write the result to design/results/NAME.md, NAME.csv and NAME_choice.csv, also for a "
                             "run of some benches or corners")
    arguments = parser.parse_args()
    jobs_at_once = runs.MAX_PARALLEL
    # the pool counts a model or thd bench as one run, so it characterises on one core
    os.environ["MODEL_JOBS"] = "1"
    try:
        if arguments.record is not None and not re.fullmatch(r"timestep(_[a-z0-9]+)+", arguments.record):
            raise runs.DesignError(f"--record {arguments.record!r} is not timestep_NAME, "
                                   "so it would not stand beside the whole record")
        benches = [name for name in arguments.bench.split(",") if name]
        corners = [name for name in arguments.corner.split(",") if name]
        unknown = [name for name in benches if name not in BENCHES] + [name for name in corners if name not in CORNERS]
        if unknown:
            raise runs.DesignError(f"unknown bench or corner: {', '.join(unknown)}")
        given = dict(parse_ladder(text) for text in arguments.steps)
        rows, corner_vdd = read_config()
        tolerance = {(bench, corner): judged(rows, bench, deck_defaults(bench), corner)
                     for bench in benches for corner in bench_corners(rows, bench) if corner in corners}
        steps = {key: ladder for key, ladder in ladders(benches, corners, corner_vdd, given).items()
                 if key in tolerance}
        own = {bench: bench_steps(bench, corner_vdd) for bench in benches}
        coarse_commit = coarse_source(arguments.coarse_from)[1] if arguments.coarse_from else ""

        jobs = []
        for (bench, corner), ladder in steps.items():
            for point in tolerance[(bench, corner)]:
                jobs += [Job(bench, corner, point, step, samples_for(rows, bench)) for step in ladder]
        jobs.sort(key=cost, reverse=True)

        def action(job):
            if arguments.coarse_from and math.isclose(job.step, own[job.bench][job.corner], rel_tol=1e-9):
                return lambda found: signoff_run_outcome(found, arguments.coarse_from.resolve())
            if arguments.from_runs:
                return read_finished
            if arguments.resume and finished(job):
                return read_outcome
            return run_job

        before = runs.fingerprint(runs.BLOCKS)
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs_at_once) as pool:
            futures = {pool.submit(action(job), job): job for job in jobs}
            outcomes, failed = [], []
            for future in concurrent.futures.as_completed(futures):
                job = futures[future]
                try:
                    found = future.result()
                except (runs.DesignError, signoff_points.PointError, OSError, ValueError) as error:
                    failed.append(f"{job.folder.relative_to(runs.ROOT)}: {error}")
                    print(f"timestep: {job.bench} {job.corner} {point_label(job.point)} {step_text(job.step)}: "
                          f"could not run: {error}", flush=True)
                    continue
                outcomes += found
                for outcome in found:
                    print(f"timestep: {job.bench} {job.corner} {point_label(job.point)} {step_text(job.step)}: "
                          f"{', '.join(f'{k}={v:.4g}' for k, v in outcome.figures.items()) or outcome.reason}",
                          flush=True)
        if runs.fingerprint(runs.BLOCKS) != before:
            raise runs.DesignError("blocks/ changed during the run, so the runs may mix two netlists")

        whole = set(benches) == set(BENCHES) and set(corners) == set(CORNERS)
        simulated = [text for text in sys.argv[1:] if text not in ("--from-runs", "--resume")]
        command = "make -C design timestep" + (f" STEPS=\"{' '.join(arguments.steps)}\"" if arguments.steps else "")
        coarse_note = ""
        if arguments.coarse_from:
            command += f" COARSE={arguments.coarse_from}"
            coarse_note = (f" The runs at each bench's own step are those of the signoff run in {arguments.coarse_from}"
                           + (f", a checkout of commit {coarse_commit}" if coarse_commit else "")
                           + " with the same blocks, benches and model code, read and not simulated again; only the "
                           "halved steps were simulated for this record.")
        if not whole or arguments.record:
            command = "python3 design/timestep.py " + " ".join(simulated)
        text, choice_rows = report(outcomes, tolerance, command, runs.netlist_note(runs.BLOCKS), arguments.from_runs,
                                   coarse_note)
        folder = runs.HERE / "results" if whole or arguments.record else WORK
        name = arguments.record or "timestep"
        target = runs.write_result(name, text, {f"{name}.csv": csv_file(outcomes, command),
                                                f"{name}_choice.csv": choice_csv(choice_rows, command)},
                                   folder=folder, command=command, script="timestep")
    except (runs.DesignError, signoff_points.PointError, OSError, ValueError) as error:
        sys.exit(f"timestep: {error}")
    print(f"timestep: wrote {target.relative_to(runs.ROOT)}")
    if failed:
        sys.exit("timestep: these runs could not run, and their halvings are undecided:\n  " + "\n  ".join(failed))


if __name__ == "__main__":
    main()
