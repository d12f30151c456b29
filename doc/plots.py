#!/usr/bin/env python3
"""Datasheet plots from the waveforms of the last `signoff run` (make plots)."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "rotor_follower" / "spec"
PD = "v(xdut.xota.pd)"


def averaged(path, names, clock=PD):
    data = measure.load_wrdata(path, ["v(out)", clock, *names])
    t = data["time"]
    edges = measure.crossings(t, data[clock], 0.5 * max(data[clock]), "rise")
    t_mid, out = measure.period_average(t, data["v(out)"], edges)
    return data, t_mid, out


def finish(figure, axis, ylabel, title, name):
    axis.set_xlabel("time (us)")
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=80)


def follow_plot(corner):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for level in ("0.1", "0.5", "0.9"):
        path = RUNS / "level" / f"{corner}_cload_150p_level_{level}" / "level.dat"
        data, t_mid, out = averaged(path, ["v(src)"])
        line, = axis.plot(t_mid * 1e6, out, label=f"input at {float(level) * 100:.0f}%")
        axis.plot(data["time"] * 1e6, data["v(src)"], ":", color=line.get_color())
    finish(figure, axis, "OUT, period average (V)", f"Follower from mid-supply, 150 pF, {corner}", f"follow_{corner}.png")


def step_plot(corner):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for cload in ("15p", "150p"):
        for direction, style in (("rise", "-"), ("fall", "--")):
            path = RUNS / "step" / f"{corner}_cload_{cload}" / f"step_{direction}.dat"
            _, t_mid, out = averaged(path, [])
            axis.plot(t_mid * 1e6, (out - out[0]) * 1e3, style, label=f"{cload}F, {direction}")
    finish(figure, axis, "OUT change, period average (mV)", f"10 mV steps up and down at mid-supply, {corner}",
           f"step_{corner}.png")


def supply_plot(corner):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    data, t_mid, out = averaged(RUNS / "supply" / f"{corner}_cload_150p" / "supply.dat", ["v(vdd)"])
    axis.plot(t_mid * 1e6, (out - out[0]) * 1e3, label="OUT change, period average")
    axis.plot(data["time"] * 1e6, (data["v(vdd)"] - data["v(vdd)"][0]) * 1e3 / 100, ":", label="VDD change / 100")
    finish(figure, axis, "change (mV)", f"20 mV supply step, input at mid-supply, 150 pF, {corner}, extracted",
           f"supply_{corner}.png")


def ripple_plot(corner):
    data = measure.load_wrdata(RUNS / "ripple" / f"{corner}_cload_150p" / "ripple.dat", ["v(out)", "v(a8)"])
    t = data["time"]
    last = t >= t[-1] - 40e-6
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(t[last] * 1e6, (data["v(out)"][last] - data["v(out)"][last].mean()) * 1e3, label="OUT, raw")
    second = axis.twinx()
    second.plot(t[last] * 1e6, data["v(a8)"][last], color="tab:gray", alpha=0.5, label="aggressor output")
    second.set_ylabel("aggressor (V)")
    finish(figure, axis, "OUT less its mean (mV)", f"Hold node with the 100 kHz aggressor, 150 pF, {corner}, extracted",
           f"ripple_{corner}.png")


def startup_plot(corner):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, height_ratios=(2, 1))
    for preset, name in (("0", "VSS"), ("1", "VDD")):
        path = RUNS / "startup" / f"{corner}_cload_150p_preset_{preset}" / "startup.dat"
        data, t_mid, out = averaged(path, [])
        early = data["time"] <= 60e-6
        line, = top.plot(t_mid[t_mid <= 60e-6] * 1e6, (out[t_mid <= 60e-6] - data["v(out)"][0]) * 1e3, "o-", ms=2,
                         label=f"inner nodes preset to {name}")
        bottom.plot(data["time"][early] * 1e6, data[PD][early], lw=0.6, color=line.get_color())
    top.set_ylabel("OUT change, period average (mV)")
    top.set_title(f"Start-up with inner nodes preset, 150 pF, {corner}, extracted")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.set_ylabel("PD (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / f"startup_{corner}.png", dpi=80)


def model_step_plot(corner):
    folder = RUNS / "model" / corner
    transistors, t_mid, out = averaged(folder / "step_transistors" / "step.dat", [], clock="v(pd)")
    model = measure.load_wrdata(folder / "step_model" / "step.dat", ["v(out)"])
    shown = model["time"] <= transistors["time"][-1]
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(t_mid * 1e6, out * 1e3, "o-", ms=2, label="transistors (extracted), period average")
    axis.plot(model["time"][shown] * 1e6, model["v(out)"][shown] * 1e3, label="averaged model")
    finish(figure, axis, "OUT (mV)", f"10 mV step at mid-supply, 150 pF, {corner}: model against transistors",
           f"model_step_{corner}.png")


def thd_plot(corner):
    data = measure.load_wrdata(RUNS / "thd" / corner / "thd" / "thd.dat", ["v(out)"])
    amplitudes = measure.harmonics(data["time"], data["v(out)"], 20.0, 2)
    level = 20 * np.log10(amplitudes / amplitudes[0])
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.bar(np.arange(1, len(level) + 1), level, bottom=0)
    axis.set_xlabel("harmonic of 20 Hz")
    axis.set_ylabel("dB below the fundamental")
    axis.set_title(f"OUT spectrum, 20 Hz sine over 80% of the supply, 150 pF, {corner}, model")
    axis.set_xticks(np.arange(1, len(level) + 1))
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / f"thd_{corner}.png", dpi=80)


def offset_histogram():
    rows = list(csv.DictReader(line for line in (ROOT / "design" / "results" / "mismatch_200.csv").open()
                               if not line.startswith("#")))
    offsets = [float(row["offset_mv"]) for row in rows if row.get("offset_mv") not in (None, "")]
    if not offsets:
        raise ValueError("design/results/mismatch_200.csv holds no offset")
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.hist(offsets, bins=25)
    axis.set_xlabel("offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Offset at tt, 15 pF, {len(offsets)} of {len(rows)} mismatch samples with a figure, extracted")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "offset_histogram.png", dpi=80)


if __name__ == "__main__":
    try:
        follow_plot("tt")
        step_plot("tt")
        supply_plot("tt")
        ripple_plot("tt")
        startup_plot("tt")
        model_step_plot("tt")
        thd_plot("tt")
        offset_histogram()
    except (ValueError, OSError, KeyError) as error:
        print(f"plots: {error} (run signoff first)", file=sys.stderr)
        sys.exit(1)
