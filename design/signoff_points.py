"""Points of a signoff sim run, read back from the deck, ngspice log and post log that it leaves in each run folder."""

import dataclasses
import math
import pathlib
import re
import subprocess

from measure import ngspice

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
PARAMETER = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\S+)")
SEED = re.compile(r"^\.option\s+seed\s*=\s*(\d+)\b", re.IGNORECASE | re.MULTILINE)

# signoff sim exits 1 when a row is missed or a run fails, which the points themselves then show
SIGNOFF_OK = (0, 1)


class PointError(ValueError):
    pass


@dataclasses.dataclass
class Point:
    """One run: the deck's parameters (the last value of each, as ngspice takes it), seed, figures or reason."""

    folder: pathlib.Path
    parameters: dict
    seed: int
    mismatch: bool
    figures: dict
    reason: str


def deck_parameters(text):
    """Every .param of a deck by lower-case name, the last value of each winning."""
    found = {}
    for line in text.splitlines():
        if line[:6].lower() == ".param":
            for name, value in PARAMETER.findall(line[6:]):
                found[name.lower()] = value
    return found


def post_figures(text, path):
    """'name = number' lines of a post log; a line of that shape whose value is no finite number is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise PointError(f"{path}: figure line not understood: {line.strip()}") from None
        if not math.isfinite(value):
            raise PointError(f"{path}: figure {match.group(1)} is {match.group(2)}")
        figures[match.group(1)] = value
    return figures


def ngspice_reason(path):
    """The first line of an ngspice log that says what went wrong, or a pointer to the log."""
    if not path.is_file():
        return "ngspice never ran (no run.log)"
    lines = path.read_text(errors="replace").splitlines()
    for pattern in ngspice.FATAL_PATTERNS:
        for line in lines:
            if re.search(pattern, line, re.IGNORECASE):
                return f"ngspice: {line.strip()}"
    return f"the run gave no figure; see {path}"


def read_point(folder):
    folder = pathlib.Path(folder)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise PointError(f"{folder}: no run.sp")
    text = deck.read_text(errors="replace")
    seeds = SEED.findall(text)
    if len(seeds) != 1:
        raise PointError(f"{deck}: {len(seeds)} seed options, expected one")
    parameters = deck_parameters(text)

    post = folder / "post.log"
    figures, reason = {}, ""
    if post.is_file():
        post_text = post.read_text(errors="replace")
        figures = post_figures(post_text, post)
        if not figures:
            lines = [line.strip() for line in post_text.splitlines() if line.strip()]
            reason = lines[-1] if lines else "the post printed nothing"
    else:
        reason = ngspice_reason(folder / "run.log")
    return Point(folder, parameters, int(seeds[0]), parameters.get("mc_mm_switch") == "1", figures, reason)


def read_points(out, bench):
    """Every run folder of one bench under a signoff sim --out folder, in name order."""
    folder = pathlib.Path(out) / "spec" / bench
    if not folder.is_dir():
        raise PointError(f"{folder}: no run folders of bench {bench}")
    points = [read_point(path) for path in sorted(folder.iterdir()) if path.is_dir()]
    if not points:
        raise PointError(f"{folder}: no run folders of bench {bench}")
    return points


def figure_of(point, name):
    """(value, "") or (None, reason) for one figure of a point."""
    if name in point.figures:
        return point.figures[name], ""
    if point.figures:
        return None, f"no {name} among {', '.join(point.figures)}"
    return None, point.reason


def simulate(arguments, root, log):
    """Run signoff sim with its output in log; returns the output and raises if signoff itself could not run."""
    log = pathlib.Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", *arguments]
    try:
        result = subprocess.run(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise PointError(f"signoff did not start: {error}") from None
    log.write_text(result.stdout)
    if result.returncode not in SIGNOFF_OK:
        lines = [line for line in result.stdout.splitlines() if line.strip()]
        raise PointError(f"{' '.join(command)} exited with {result.returncode}: {lines[-1] if lines else 'no output'}")
    return result.stdout
