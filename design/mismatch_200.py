#!/usr/bin/env python3
"""Offset of the follower over 200 fixed-seed mismatch samples at tt."""

import csv
import io
import os
import re
import sys
import tomllib

import runs
import sampling
import signoff_points

FULL_COUNT = 200
CONFIG = "signoff/rotor_follower.toml"
LIMITS = runs.ROOT / "signoff" / "rotor_follower.limits.toml"
BENCH = "offset"
FIGURE = "offset_mv"
CORNER = "tt"
ROW = "offset"

# two ngspice runs at once at most, as the machine is shared
CORES = 2


def sample_count(text):
    try:
        count = int(text)
    except ValueError:
        raise runs.DesignError(f"SAMPLES={text!r} is not a whole number") from None
    if count < 2:
        raise runs.DesignError(f"SAMPLES={count}: statistics need at least 2 samples")
    return count


def folders(count):
    """Where signoff runs and where the result goes; a check with fewer samples stays out of design/results."""
    work = runs.ROOT / "build" / "design" / f"mismatch_{count}"
    results = runs.HERE / "results" if count == FULL_COUNT else work
    return work, results


def samples_of(points, count):
    """One Sample a point, after checking that the points are count distinct mismatch draws of one load."""
    if len(points) != count:
        raise runs.DesignError(f"signoff left {len(points)} run folders of bench {BENCH}, expected {count}")
    loads = {point.parameters.get("cload") for point in points}
    if len(loads) != 1 or None in loads:
        raise runs.DesignError(f"the samples do not share one cload: {sorted(map(str, loads))}")
    flat = [point.folder.name for point in points if not point.mismatch]
    if flat:
        raise runs.DesignError(f"{len(flat)} runs without mismatch models, the first in {flat[0]}")

    found = []
    for point in points:
        value, reason = signoff_points.figure_of(point, FIGURE)
        found.append(sampling.Sample(point.seed, value, reason))
    return found, loads.pop()


def offset_limits():
    try:
        rows = tomllib.loads(LIMITS.read_text())["spec"]
        row = next(row for row in rows if row.get("name") == ROW)
        return row["min"], row["max"], row["samples"]
    except (OSError, ValueError, KeyError, StopIteration) as error:
        raise runs.DesignError(f"{LIMITS}: no {ROW} row with min, max and samples ({error})") from None


def capacitance(text):
    match = re.fullmatch(r"([0-9.]+)([fpnu]?)", text.strip().lower())
    return f"{match.group(1)} {match.group(2)}F" if match else text


def millivolts(value):
    return f"{value:.3f} mV"


def report(samples, load, command, blocks_note):
    values, failed = sampling.split(samples)
    stats = sampling.summary(values)
    low, high, row_samples = offset_limits()
    seeds = sampling.seed_text([sample.seed for sample in samples])

    statistics = [
        ["Samples", len(samples)],
        ["With a figure", stats["count"]],
        ["Failed (no figure)", len(failed)],
        ["Mean", millivolts(stats["mean"])],
        ["Sigma", millivolts(stats["sigma"])],
        ["Mean - 3 sigma", millivolts(stats["low"])],
        ["Mean + 3 sigma", millivolts(stats["high"])],
        ["Least", millivolts(stats["min"])],
        ["Greatest", millivolts(stats["max"])],
    ]
    bins = [[f"{start:.2f}", f"{stop:.2f}", count] for start, stop, count in sampling.histogram(values)]

    text = [
        f"# Offset over {len(samples)} mismatch samples",
        "",
        f"The follower runs the offset bench (benches/offset.sp, figure from benches/offset_post.py) at {CORNER} "
        f"with a {capacitance(load)} hold node, once for each mismatch sample that signoff draws. The samples use the seeds "
        f"{seeds}, which signoff fixes, and the seed of each sample is in the CSV beside this file with its figure. "
        "Sigma is the sample standard deviation (n - 1), taken over the samples that gave a figure. A sample that "
        "gave none is counted as failed and listed below with the reason from its run. signoff simulates the "
        "cells as the configuration lists them, so rotor_ota is its extracted layout with capacitance only.",
        "",
        f"The run was `{command}`.",
        "",
        runs.markdown_table(["Statistic", "Value"], statistics),
        "",
        f"The offset row holds mean +/- 3 sigma of {row_samples} samples within {low:g} to {high:g} mV. Over "
        f"these {stats['count']} figures mean +/- 3 sigma spans {stats['low']:.2f} to {stats['high']:.2f} mV.",
        "",
        "## Histogram",
        "",
        runs.markdown_table(["From (mV)", "To (mV)", "Samples"], bins),
        "",
        "## Failed samples",
        "",
    ]
    if failed:
        text += [runs.markdown_table(["Seed", "Reason"], [[sample.seed, sample.reason] for sample in failed])]
    else:
        text += ["Every sample gave a figure."]
    text += ["", blocks_note, ""]
    return "\n".join(text)


def csv_file(samples, command):
    stream = io.StringIO()
    table = csv.writer(stream, lineterminator="\n")
    table.writerow(["seed", FIGURE, "status", "reason"])
    for sample in sorted(samples, key=lambda sample: sample.seed):
        if sample.value is None:
            table.writerow([sample.seed, "", "failed", sample.reason])
        else:
            table.writerow([sample.seed, f"{sample.value:.6g}", "figure", ""])
    return f"# {runs.generated_line('mismatch_200', command)}\n" + stream.getvalue()


def main():
    try:
        count = sample_count(os.environ.get("SAMPLES", str(FULL_COUNT)))
        work, results = folders(count)
        make = "make -C design mismatch_200" if count == FULL_COUNT else f"SAMPLES={count} make -C design mismatch_200"
        out = (work / "signoff").relative_to(runs.ROOT)
        arguments = [CONFIG, BENCH, "--corner", CORNER, "--samples", str(count), "-j", str(CORES), "--out", str(out)]
        command = "signoff sim " + " ".join(arguments)

        before = runs.fingerprint(runs.BLOCKS)
        signoff_points.simulate(arguments, runs.ROOT, work / "signoff.log")
        if runs.fingerprint(runs.BLOCKS) != before:
            raise runs.DesignError("blocks/ changed during the run, so the samples may mix two netlists")

        samples, load = samples_of(signoff_points.read_points(runs.ROOT / out, BENCH), count)
        text = report(samples, load, command, runs.netlist_note(runs.BLOCKS))
        target = runs.write_result(
            "mismatch_200", text, {"mismatch_200.csv": csv_file(samples, make)}, folder=results, command=make
        )
    except (runs.DesignError, sampling.SampleError, signoff_points.PointError, OSError) as error:
        sys.exit(f"mismatch_200: {error}")
    print(f"mismatch_200: wrote {target.relative_to(runs.ROOT)}")


if __name__ == "__main__":
    main()
