"""Follower runs of the averaged model and of the transistors: step, sine and slow ramp."""

import math
import pathlib
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import measure  # noqa: E402
from model import characterise  # noqa: E402

DECKS = ROOT / "model" / "decks"
STEP = 10e-3
STEP_AT = 189e-6
CLOAD = 150e-12

# the model's step runs for this many time constants C/gm after the input step
MODEL_TAUS = 40
MODEL_STEPS_PER_TAU = 200

THD_FREQUENCY = 20.0
THD_CYCLES = 4
THD_MEASURED_CYCLES = 2


class FollowerError(RuntimeError):
    pass


def model_device(card):
    """run.spice lines that put the averaged model between vdd, en, inp and out."""
    return card + "ndut vdd 0 en inp out out rotor_ota_avg\nvpd pd 0 0\n"


def transistor_device(header, netlist):
    """run.spice lines that put rotor_ota from signoff's netlist between the same nodes."""
    return (f".include {header}\n.include {netlist}\n"
            "xdut vdd 0 en inp out out rotor_ota\n"
            "* the loop clock copied out for the averaging, with no load on PD\n"
            "epd pd 0 xdut.pd 0 1\n")


def run(folder, deck, run_text, osdi, columns, output):
    """Run one deck in its own folder and read its wrdata file."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.spice").write_text(run_text)
    shutil.copyfile(DECKS / deck, folder / deck)
    shutil.copyfile(osdi, folder / "rotor_ota_avg.osdi")
    characterise.run_deck(folder, deck, f"{folder.name}/{deck}")
    return measure.load_wrdata(folder / output, columns)


def step_timing(parameters):
    """Run length and time step of the model's step run, from the slower branch at mid-supply."""
    tau = CLOAD / min(parameters["gmp_mid"], parameters["gmn_mid"])
    return STEP_AT + MODEL_TAUS * tau, tau / MODEL_STEPS_PER_TAU


def transistor_step(folder, header, netlist, osdi, step):
    """gbw in Hz of the transistors' rising 10 mV step at the given maximum time step, measured as the step bench measures it."""
    import step_post

    text = transistor_device(header, netlist) + f".csparam tstop=500u\n.csparam tstep={float(step):.9g}\n"
    data = run(folder, "follower_step.sp", text, osdi, ["v(out)", "v(src)", "v(pd)", "v(vdd)"], "step.dat")
    return step_post.one_step(data, "rise", clock_name="v(pd)")["gbw_hz"]


def model_step_gbw(t, out, step_at=STEP_AT, step=STEP):
    """gbw in Hz from the 10-90% rise of a smooth model record that has settled at both ends."""
    t, out = measure.waveform.check_trace(t, out)
    before = t <= step_at - 1e-6
    if before.sum() < 2:
        raise ValueError(f"the record starts after the step at {1e6 * step_at:.4g} us")
    y_start = float(out[before][-1])
    y_final = float(out[-1])
    moved = y_final - y_start
    if not 0.5 * step < moved < 1.5 * step:
        raise ValueError(f"the output moves by {1e3 * moved:+.4g} mV for a {1e3 * step:+.3g} mV step")
    # settled: the last tenth of the record moves by under 0.1% of the step
    tail = t >= t[0] + 0.9 * (t[-1] - t[0])
    if abs(out[tail][-1] - out[tail][0]) > 1e-3 * step:
        raise ValueError("the output is still moving at the end of the record")
    rise = measure.rise_time(t, out, y_start, y_final)
    return measure.gbw_from_rise(rise)


def model_step(folder, card, osdi, parameters, vdd):
    tstop, tstep = step_timing(parameters)
    rest = -min(max(0.0, parameters["vn_mid"]), parameters["vp_mid"])
    text = (model_device(card) + f".param vdd={float(vdd):.9g} start_offset={float(rest):.9g}\n"
            f".csparam tstop={float(tstop):.9g}\n.csparam tstep={float(tstep):.9g}\n")
    data = run(folder, "follower_step.sp", text, osdi, ["v(out)"], "step.dat")
    return model_step_gbw(data["time"], data["v(out)"])


def thd(folder, card, osdi, vdd):
    """THD in percent of the model following a 20 Hz sine over 80% of the supply, and the record."""
    tstop = THD_CYCLES / THD_FREQUENCY
    text = (model_device(card) + f".param vdd={float(vdd):.9g}\n"
            f".csparam tstop={float(tstop):.9g}\n.csparam tstep={1 / (THD_FREQUENCY * 10000):.9g}\n")
    data = run(folder, "thd.sp", text, osdi, ["v(out)", "v(src)"], "thd.dat")
    return measure.thd_pct(data["time"], data["v(out)"], THD_FREQUENCY, THD_MEASURED_CYCLES), data


def linearity(folder, card, osdi, vdd):
    """Follower error (V) against input (V) from 5% to 95% of supply on the slow ramp up and down.

    The ramp runs from 2% to 98%, so that at 5% and 95% the output has left the turning point.
    """
    text = model_device(card) + f".param vdd={float(vdd):.9g}\n"
    data = run(folder, "linearity.sp", text, osdi, ["v(out)", "v(src)"], "linearity.dat")
    t, out, source = data["time"], data["v(out)"], data["v(src)"]
    if t[-1] < 2.2 - 1e-6:
        raise FollowerError(f"the ramp record ends at {t[-1]:.4g} s")
    inside = (source >= 0.05 * vdd - 1e-9) & (source <= 0.95 * vdd + 1e-9)
    up = (t >= 0.1) & (t <= 1.1) & inside
    down = (t >= 1.2) & (t <= 2.2) & inside
    return (source[up], out[up] - source[up]), (source[down], out[down] - source[down])


def gbw_error_pct(model_hz, transistor_hz):
    if not (math.isfinite(model_hz) and math.isfinite(transistor_hz) and transistor_hz > 0):
        raise ValueError(f"no comparison of {model_hz!r} with {transistor_hz!r} Hz")
    return 100.0 * abs(model_hz - transistor_hz) / transistor_hz
