"""Shared helpers for the bench post scripts."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import measure  # noqa: E402

# An averaging window holds ten whole periods of the slowest loop (6 us at ss)
# and one spare, so a window that starts just after an edge still counts ten.
WINDOW = 70e-6
MIN_PERIODS = 10

# three time constants of a 2 kHz loop
SETTLE = 240e-6


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        raise ValueError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder)


def load(name, columns):
    return measure.load_wrdata(run_folder() / name, columns)


def supply_level(data, name="v(vdd)"):
    """Nominal supply from the first sample of the supply node."""
    level = float(data[name][0])
    if not 0.1 < level < 2.0:
        raise ValueError(f"{name} starts at {level:.6g} V, not a plausible supply")
    return level


def periods_in(t, clock, level, t_start, t_stop, least=1):
    """Rising clock edges inside the window; raises unless they bound at least `least` whole periods."""
    return measure.whole_periods(t, clock, level, t_start, t_stop, least)


def settled_mean(t, y, clock, level, t_stop, tolerance, length=WINDOW):
    """Mean of y over the whole clock periods of the window of the given length that ends at t_stop.

    The window must hold MIN_PERIODS whole periods, and the means of its first and
    second halves (split at a clock edge) must agree within tolerance, or the signal
    is still moving and a ValueError is raised. Returns the mean, the window's first
    and last edge, and the difference between the halves.
    """
    if not tolerance > 0:
        raise ValueError(f"a settled mean needs a positive tolerance, got {tolerance!r}")
    edges = periods_in(t, clock, level, t_stop - length, t_stop, MIN_PERIODS)
    middle = edges[(len(edges) - 1) // 2]
    first = measure.window_mean(t, y, edges[0], middle)
    second = measure.window_mean(t, y, middle, edges[-1])
    if abs(second - first) > tolerance:
        raise ValueError(
            f"not settled: mean {first:.6g} then {second:.6g} over the two halves of the {length * 1e6:.4g} us window "
            f"before {t_stop * 1e6:.4g} us (tolerance {tolerance:.3g})"
        )
    return measure.window_mean(t, y, edges[0], edges[-1]), (float(edges[0]), float(edges[-1])), abs(second - first)


def lowest(values):
    return measure.worst(values, key=lambda value: -value)


def highest(values):
    return measure.worst(values, key=lambda value: value)


def initial_solution(path):
    """Node voltages of the 'Initial Transient Solution' table in an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: file not found")
    lines = path.read_text(errors="replace").splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == "Initial Transient Solution")
    except StopIteration:
        raise ValueError(f"{path}: no initial transient solution") from None

    nodes = {}
    row = re.compile(r"^(\S+)\s+(\S+)$")
    for line in lines[start + 1:]:
        text = line.strip()
        if not text or set(text) <= set("- ") or text.split() == ["Node", "Voltage"]:
            if nodes and not text:
                break
            continue
        match = row.match(text)
        if not match:
            break
        name, value = match.groups()
        try:
            nodes[name] = float(value)
        except ValueError:
            raise ValueError(f"{path}: unreadable value {value!r} for node {name}") from None
    if not nodes:
        raise ValueError(f"{path}: the initial transient solution is empty")
    return nodes


def report(figures):
    """Print 'name = value' lines, or explain on stderr and exit non-zero."""
    try:
        lines = [measure.figure_line(name, value) for name, value in figures().items()]
    except (ValueError, OSError) as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        sys.exit(1)
    for line in lines:
        print(line)
