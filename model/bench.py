#!/usr/bin/env python3
"""Command benches model and thd: characterise rotor_ota at the corner, then run the averaged model."""

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from model import characterise, collect, follower  # noqa: E402


def characterised(bench):
    """Parameters of the corner, written beside the runs, and the compiled model."""
    print(f"note: transistor runs at a maximum time step of {bench.step * 1e9:.6g} ns", file=sys.stderr)
    parameters, notes = characterise.characterise(bench)
    folder = bench.folder
    bench.write_points(folder / "points.csv")
    characterise.write_parameters(parameters, folder / "parameters.csv", os.environ.get("SIGNOFF_CORNER", ""))
    card = characterise.model_card(parameters)
    (folder / "parameters.spice").write_text(card)
    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    return parameters, card, characterise.compile_model(folder)


def print_figures(figures):
    for name, value in figures.items():
        print(measure.figure_line(name, value))
    sys.stdout.flush()


def model_bench(bench):
    parameters, card, osdi = characterised(bench)
    print_figures(characterise.parameter_figures(parameters))

    # the fitted parameters against the committed model of this corner
    corner = os.environ.get("SIGNOFF_CORNER", "")
    committed = collect.read_parameters()
    if corner not in committed:
        raise ValueError(f"model/parameters.csv holds no parameters for the corner {corner!r}")
    print_figures({"parameter_change_pct": collect.change_pct(parameters, committed[corner])})

    # Both steps run even when one of them gives no figure. A step that ran but could not be
    # measured leaves gbw_error_pct unprinted, so its row is not measured at this corner, and the
    # reason goes to the log; a simulation that failed stops the bench.
    failures = []
    try:
        model_hz = follower.model_step(bench.folder / "step_model", card, osdi, parameters, bench.vdd)
        print_figures({"model_gbw_khz": model_hz / 1e3})
    except ValueError as error:
        failures.append(f"model step: {error}")
    try:
        transistor_hz = follower.transistor_step(bench.folder / "step_transistors", bench.header, bench.netlist, osdi,
                                                 bench.step)
        print_figures({"transistor_gbw_khz": transistor_hz / 1e3})
    except ValueError as error:
        failures.append(f"transistor step: {error}")
    if failures:
        print(f"model: no gbw_error_pct: {'; '.join(failures)}", file=sys.stderr)
        return
    print_figures({"gbw_error_pct": follower.gbw_error_pct(model_hz, transistor_hz)})


def thd_bench(bench):
    parameters, card, osdi = characterised(bench)
    thd, _ = follower.thd(bench.folder / "thd", card, osdi, bench.vdd)
    print_figures({"thd_pct": thd})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("model", "thd"))
    arguments = parser.parse_args()
    try:
        bench = characterise.Bench.from_environment()
        {"model": model_bench, "thd": thd_bench}[arguments.bench](bench)
    except (ValueError, OSError, RuntimeError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
