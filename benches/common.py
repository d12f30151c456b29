"""Shared helpers for the bench post scripts."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import measure  # noqa: E402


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


def periods_in(t, clock, level, t_start, t_stop):
    """Rising clock edges inside the window; raises if it holds no whole period."""
    return measure.whole_periods(t, clock, level, t_start, t_stop)


def settled_mean(t, y, clock, level, t_stop, length, tolerance):
    """Mean of y over the whole clock periods of the last window before t_stop.

    The window before it must give the same mean within tolerance, or the signal
    is still moving and a ValueError is raised.
    """
    last_edges = periods_in(t, clock, level, t_stop - length, t_stop)
    last = measure.window_mean(t, y, last_edges[0], last_edges[-1])
    previous_edges = periods_in(t, clock, level, t_stop - 2 * length, last_edges[0])
    previous = measure.window_mean(t, y, previous_edges[0], previous_edges[-1])
    if abs(last - previous) > tolerance:
        raise ValueError(
            f"not settled: mean {previous:.6g} then {last:.6g} over consecutive {length * 1e6:.4g} us windows "
            f"before {t_stop * 1e6:.4g} us (tolerance {tolerance:.3g})"
        )
    return last, (last_edges[0], last_edges[-1]), abs(last - previous)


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
