#!/usr/bin/env python3
"""Hold-node droop and supply current of the follower with EN low."""

import runs
from kickback import FollowerRun

LEVELS = (0.1, 0.5, 0.9)
CLOAD = 150e-12
START = 50e-6
STOP = 250e-6
MEASURES = ("out_start", "out_stop", "supply_current")


def make_run(corner, level, blocks):
    return FollowerRun(
        name=f"{corner.name}_{level:g}",
        deck="droop",
        corner=corner,
        params={"level": level, "cload": CLOAD},
        controls={"tstart": START, "tstop": STOP, "tmax": STOP / 2000},
        blocks=blocks,
    )


def read_measures(log_text, where):
    return runs.log_values(log_text, where, MEASURES)


def droop(values):
    """Droop rate in V/s (positive when OUT rises) and the current drawn from the supply in A."""
    rate = (values["out_stop"] - values["out_start"]) / (STOP - START)
    return rate, -values["supply_current"]


def body(library, run_dir, blocks):
    batch = [(corner, level, make_run(corner, level, blocks)) for corner in runs.CORNERS for level in LEVELS]
    folders = runs.run_all([run for _, _, run in batch], library, run_dir)

    rows = []
    for (corner, level, _), folder in zip(batch, folders):
        values = read_measures((folder / "ngspice.log").read_text(errors="replace"), folder.name)
        rate, current = droop(values)
        rows.append([
            f"{corner.name} ({corner.vdd:g} V, {corner.temp:g} C)",
            f"{level:.0%}",
            # V/s and mV/ms are the same number
            f"{rate:+.3g} mV/ms",
            runs.engineering(current, "A"),
            runs.engineering(current * corner.vdd, "W"),
        ])

    text = [
        "# Droop with EN low",
        "",
        "rotor_follower runs with EN held low through 10 kohm from the start, its input through 100 kohm at 10%, "
        f"50% and 90% of supply and a {CLOAD * 1e12:g} pF hold node started at the input. With EN low the loop never "
        "starts, both MUL nodes park at VDD and OUT is left to the output devices' leakage. The droop is the change "
        f"of OUT from {START * 1e6:g} to {STOP * 1e6:g} us over that time (positive when OUT rises), and the supply "
        "current is its mean over the same time.",
        "",
        runs.markdown_table(["Corner", "Level", "Droop", "Supply current", "Supply power"], rows),
        "",
        runs.netlist_note(blocks),
        "",
    ]
    return runs.write_result("droop", "\n".join(text))


if __name__ == "__main__":
    runs.main("droop", body)
