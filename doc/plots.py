#!/usr/bin/env python3
"""Datasheet plots from the waveforms of the last `signoff run` (make plots)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "rotor_follower" / "spec"
PD = "v(xdut.xota.pd)"


def averaged(path, names):
    data = measure.load_wrdata(path, ["v(out)", PD, *names])
    t = data["time"]
    edges = measure.crossings(t, data[PD], 0.5 * max(data[PD]), "rise")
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


if __name__ == "__main__":
    try:
        follow_plot("tt")
        step_plot("tt")
    except (ValueError, OSError) as error:
        print(f"plots: {error} (run signoff first)", file=sys.stderr)
        sys.exit(1)
