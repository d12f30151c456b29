import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "benches"
sys.path.insert(0, str(ROOT / "benches"))

import common  # noqa: E402
import ripple_post  # noqa: E402
import startup_post  # noqa: E402
import static_post  # noqa: E402
import step_post  # noqa: E402
import supply_post  # noqa: E402

POSTS = ["step", "static", "offset", "supply", "ripple", "level", "startup"]
SS_PERIOD = 6e-6
STEP_AT = 188.5e-6


def square_clock(t, period, high=0.5, edge=None):
    # edges of a tenth of a period span four samples of clocked_time, so crossings are exact
    edge = 0.1 * period if edge is None else edge
    phase = np.mod(t, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (rise - fall)


def clocked_time(stop, period, points_per_period=40):
    return np.linspace(0.0, stop, int(round(stop / period)) * points_per_period + 1)


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_post(name, folder):
    environment = dict(os.environ)
    if folder is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, f"benches/{name}_post.py"], cwd=ROOT, env=environment, capture_output=True, text=True
    )


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def failure_of(result):
    assert result.returncode != 0
    assert result.stdout == ""
    return result.stderr


# step records

def exponential(t, t_step, tau):
    return np.where(t < t_step, 0.0, 1 - np.exp(-np.clip(t - t_step, 0, None) / tau))


def damped(t, t_step, zeta=0.5, ringing=100e-6):
    omega_d = 2 * math.pi / ringing
    omega = omega_d / math.sqrt(1 - zeta**2)
    x = np.clip(t - t_step, 0, None)
    unit = 1 - np.exp(-zeta * omega * x) * (np.cos(omega_d * x) + zeta / math.sqrt(1 - zeta**2) * np.sin(omega_d * x))
    return np.where(t < t_step, 0.0, unit)


def step_record(path, direction, shape, period=SS_PERIOD, t_step=STEP_AT, size=0.01, base=0.25):
    """A 500 us step record in the deck's form; shape(t) is the unit response of the output."""
    t = clocked_time(500e-6, period)
    sign = 1.0 if direction == "rise" else -1.0
    start = base if direction == "rise" else base + 0.01
    source = start + sign * 0.01 * np.interp(t, [0, t_step - 0.5e-6, t_step + 0.5e-6, 500e-6], [0, 0, 1, 1])
    columns = {
        "time": t,
        "v(out)": start + sign * size * shape(t),
        "v(src)": source,
        "v(xdut.xota.pd)": square_clock(t, period),
        "v(vdd)": 0.5 + 0 * t,
    }
    write_wrdata(path / f"step_{direction}.dat", columns)


def expected_gbw_khz(tau):
    return 0.35 / (math.log(9) * tau) / 1e3


def test_step_takes_lower_gbw_and_larger_overshoot():
    slow = {"gbw_hz": 3e3, "overshoot_pct": 4.0}
    fast = {"gbw_hz": 5e3, "overshoot_pct": 12.0}
    assert step_post.combine([slow, fast]) == {"gbw_khz": 3.0, "overshoot_pct": 12.0}
    assert step_post.combine([fast, slow]) == {"gbw_khz": 3.0, "overshoot_pct": 12.0}


def test_step_picks_each_figure_on_its_own():
    first = {"gbw_hz": 2e3, "overshoot_pct": 1.0}
    second = {"gbw_hz": 8e3, "overshoot_pct": 9.0}
    assert step_post.combine([second, first]) == {"gbw_khz": 2.0, "overshoot_pct": 9.0}


def test_step_input_edge_in_its_direction():
    t = np.linspace(0, 500e-6, 5001)
    rising = 0.25 + 0.01 * np.interp(t, [0, 188e-6, 189e-6, 500e-6], [0, 0, 1, 1])
    assert step_post.input_edge(t, rising, "rise") == pytest.approx(188.5e-6, abs=1e-9)
    assert step_post.input_edge(t, 0.51 - rising, "fall") == pytest.approx(188.5e-6, abs=1e-9)
    with pytest.raises(ValueError, match="expected one input fall"):
        step_post.input_edge(t, rising, "fall")
    with pytest.raises(ValueError, match="expected one input rise"):
        step_post.input_edge(t, 0.51 - rising, "rise")
    back = 0.25 + 0.01 * np.interp(t, [0, 100e-6, 101e-6, 300e-6, 301e-6, 500e-6], [0, 0, 1, 1, 0, 0])
    with pytest.raises(ValueError, match="and no fall"):
        step_post.input_edge(t, back, "rise")
    with pytest.raises(ValueError, match="expected a 10 mV step"):
        step_post.input_edge(t, np.full_like(t, 0.25), "rise")
    with pytest.raises(ValueError, match="expected a 10 mV step"):
        step_post.input_edge(t, 0.25 + 2 * (rising - 0.25), "rise")


@pytest.mark.parametrize("tau", [20e-6, 40e-6, 80e-6])
def test_step_figures_from_a_known_response(tmp_path, tau):
    # single pole on the slowest loop's 6 us clock; 80 us is a 2 kHz loop, three time
    # constants short of final at the last window, which would read 13% high
    for direction in ("rise", "fall"):
        step_record(tmp_path, direction, lambda t: exponential(t, STEP_AT, tau))
    figures = figures_of(run_post("step", tmp_path))
    assert figures["gbw_khz"] == pytest.approx(expected_gbw_khz(tau), rel=0.03)
    # the 2 kHz pole is still rising past its window's mean, which reads as 1.1% overshoot
    assert figures["overshoot_pct"] < (1.5 if tau > 50e-6 else 0.5)


@pytest.mark.parametrize("ringing_direction", ["rise", "fall"])
def test_step_takes_the_slower_and_the_more_ringing_direction(tmp_path, ringing_direction):
    # one direction rings (16.3% at zeta 0.5) and is fast, the other is a slow single pole
    tau, zeta = 40e-6, 0.5
    for direction in ("rise", "fall"):
        if direction == ringing_direction:
            step_record(tmp_path, direction, lambda t: damped(t, STEP_AT, zeta), period=2e-6)
        else:
            step_record(tmp_path, direction, lambda t: exponential(t, STEP_AT, tau), period=2e-6)
    figures = figures_of(run_post("step", tmp_path))
    assert figures["gbw_khz"] == pytest.approx(expected_gbw_khz(tau), rel=0.03)
    assert figures["overshoot_pct"] == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2)), abs=0.5)


def test_step_fails_when_not_settled(tmp_path):
    for direction in ("rise", "fall"):
        step_record(tmp_path, direction, lambda t: exponential(t, STEP_AT, 150e-6))
    assert "settle" in failure_of(run_post("step", tmp_path))


def test_step_fails_when_not_settled_before_the_step(tmp_path):
    for direction in ("rise", "fall"):
        step_record(tmp_path, direction, lambda t: exponential(t, STEP_AT, 40e-6) + 0.6 * np.exp(-t / 60e-6))
    assert "before the" in failure_of(run_post("step", tmp_path))


def test_step_needs_ten_periods_in_each_window(tmp_path):
    for direction in ("rise", "fall"):
        step_record(tmp_path, direction, lambda t: exponential(t, STEP_AT, 40e-6), period=8e-6)
    assert "need at least 10" in failure_of(run_post("step", tmp_path))


def test_step_needs_three_time_constants_after_the_step(tmp_path):
    for direction in ("rise", "fall"):
        step_record(tmp_path, direction, lambda t: exponential(t, 300e-6, 10e-6), t_step=300e-6)
    assert "need 240 us" in failure_of(run_post("step", tmp_path))


@pytest.mark.parametrize("size", [-0.01, 0.004])
def test_step_fails_when_the_output_does_not_follow(tmp_path, size):
    step_record(tmp_path, "rise", lambda t: exponential(t, STEP_AT, 40e-6), size=size)
    step_record(tmp_path, "fall", lambda t: exponential(t, STEP_AT, 40e-6))
    assert "the output moves by" in failure_of(run_post("step", tmp_path))


def test_step_needs_both_records(tmp_path):
    step_record(tmp_path, "rise", lambda t: exponential(t, STEP_AT, 40e-6))
    assert "step_fall.dat: file not found" in failure_of(run_post("step", tmp_path))


# settling and period means

def test_settled_mean_of_a_flat_signal():
    t = clocked_time(100e-6, SS_PERIOD)
    clock = square_clock(t, SS_PERIOD)
    mean, (start, stop), drift = common.settled_mean(t, 0.3 + 0 * t, clock, 0.25, t[-1], 1e-4)
    assert mean == pytest.approx(0.3)
    assert drift == pytest.approx(0.0, abs=1e-12)
    assert 100e-6 - common.WINDOW <= start < stop <= 100e-6
    assert stop - start == pytest.approx(11 * SS_PERIOD)


def test_settled_mean_drift_is_between_the_halves():
    # window 30 to 100 us holds edges 30.3 to 96.3 us; halves split at 60.3 us
    t = clocked_time(100e-6, SS_PERIOD)
    clock = square_clock(t, SS_PERIOD)
    slope = 1.0
    mean, _, drift = common.settled_mean(t, slope * t, clock, 0.25, t[-1], 1e-4)
    assert drift == pytest.approx(slope * 33e-6, rel=1e-6)
    assert mean == pytest.approx(slope * 63.3e-6, rel=1e-6)
    with pytest.raises(ValueError, match="not settled"):
        common.settled_mean(t, slope * t, clock, 0.25, t[-1], 30e-6)

    # a unit step at 50 us (smeared over one sample): the first half holds it for 10.3 of its
    # 30 us, the second throughout
    _, _, drift = common.settled_mean(t, np.where(t < 50e-6, 0.0, 1.0), clock, 0.25, t[-1], 1.0)
    assert drift == pytest.approx(1 - 10.3 / 30, abs=5e-3)


def test_settled_mean_rejects_a_ramp():
    t = clocked_time(100e-6, SS_PERIOD)
    with pytest.raises(ValueError, match="not settled"):
        common.settled_mean(t, 0.3 + 100 * t, square_clock(t, SS_PERIOD), 0.25, t[-1], 1e-4)


def test_settled_mean_needs_ten_periods():
    t = clocked_time(100e-6, 8e-6)
    with pytest.raises(ValueError, match="need at least 10"):
        common.settled_mean(t, 0.3 + 0 * t, square_clock(t, 8e-6), 0.25, t[-1], 1e-4)
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(ValueError, match="need at least 10"):
        common.settled_mean(t, 0.3 + 0 * t, 0 * t, 0.25, t[-1], 1e-4)


def test_settled_mean_needs_a_tolerance():
    t = clocked_time(100e-6, SS_PERIOD)
    with pytest.raises(ValueError, match="positive tolerance"):
        common.settled_mean(t, 0.3 + 0 * t, square_clock(t, SS_PERIOD), 0.25, t[-1], 0.0)


# static error

def test_static_spread_takes_the_larger_side():
    assert static_post.spread({"10": 1e-3, "50": 0.0, "90": -2e-3}) == pytest.approx(2e-3)
    assert static_post.spread({"10": -2e-3, "50": 0.0, "90": 1e-3}) == pytest.approx(2e-3)


def test_static_spread_removes_the_mid_supply_offset():
    assert static_post.spread({"10": 6e-3, "50": 5e-3, "90": 5e-3}) == pytest.approx(1e-3)
    assert static_post.spread({"10": 5e-3, "50": 5e-3, "90": 5e-3}) == 0.0


def static_record(path, errors, levels=(0.5, 0.1, 0.9), tau=8e-6):
    """Input through the three segments of static.sp; the output settles to input plus each error."""
    t = clocked_time(500e-6, SS_PERIOD)
    times = [0, 180e-6, 181e-6, 335e-6, 336e-6, 500e-6]
    shares = [levels[0], levels[0], levels[1], levels[1], levels[2], levels[2]]
    source = 0.5 * np.interp(t, times, shares)
    error = np.interp(t, [0, 181e-6, 181.001e-6, 336e-6, 336.001e-6, 500e-6], [errors[0], errors[0], errors[1], errors[1], errors[2], errors[2]])
    # output lags the input by a single pole
    out = np.empty_like(t)
    out[0] = source[0] + error[0]
    for index in range(1, len(t)):
        weight = 1 - math.exp(-(t[index] - t[index - 1]) / tau)
        out[index] = out[index - 1] + weight * (source[index] + error[index] - out[index - 1])
    columns = {"time": t, "v(vdd)": 0.5 + 0 * t, "v(src)": source, "v(out)": out, "v(xdut.xota.pd)": square_clock(t, SS_PERIOD)}
    write_wrdata(path / "static.dat", columns)


@pytest.mark.parametrize("errors", [(1e-3, 4e-3, -1e-3), (1e-3, -1e-3, 4e-3)])
def test_static_error_from_a_known_record(tmp_path, errors):
    static_record(tmp_path, errors)
    assert figures_of(run_post("static", tmp_path))["error_mv"] == pytest.approx(3.0, abs=0.01)


def test_static_fails_while_a_segment_settles(tmp_path):
    static_record(tmp_path, (1e-3, 4e-3, -1e-3), tau=40e-6)
    assert "not settled" in failure_of(run_post("static", tmp_path))


def test_static_fails_on_levels_out_of_order(tmp_path):
    static_record(tmp_path, (1e-3, 4e-3, -1e-3), levels=(0.5, 0.9, 0.1))
    assert "sits at 90%" in failure_of(run_post("static", tmp_path))


# supply rejection

def test_rejection_of_a_resolved_shift():
    assert supply_post.rejection_db(0.2e-3, 0.0) == pytest.approx(40.0)
    assert supply_post.rejection_db(-0.2e-3, 0.0) == pytest.approx(40.0)
    assert supply_post.rejection_db(2e-3, 0.0) == pytest.approx(20.0)


def test_rejection_counts_the_drift_against_the_design():
    # 0.17 mV shift plus three times 0.01 mV of drift bounds the shift at 0.2 mV
    assert supply_post.rejection_db(0.17e-3, 0.01e-3) == pytest.approx(40.0)
    assert supply_post.rejection_db(-0.17e-3, 0.01e-3) == pytest.approx(40.0)
    assert supply_post.rejection_db(0.0, 0.2e-3 / 3) == pytest.approx(40.0)


def test_rejection_fails_with_nothing_to_measure():
    with pytest.raises(ValueError, match="not resolved"):
        supply_post.rejection_db(0.0, 0.0)


def test_drift_scales_from_half_window_to_separation():
    # halves 35 us apart, windows 300 us apart
    assert supply_post.drift_between(1e-6, (100e-6, 170e-6), (400e-6, 470e-6)) == pytest.approx(300 / 35 * 1e-6)


def test_supply_step_is_found():
    t = np.linspace(0, 500e-6, 5001)
    supply = 0.5 + 0.02 * np.interp(t, [0, 188e-6, 189e-6, 500e-6], [0, 0, 1, 1])
    nominal, t_step = supply_post.supply_step(t, supply)
    assert nominal == pytest.approx(0.5)
    assert t_step == pytest.approx(188.5e-6, abs=1e-9)
    with pytest.raises(ValueError):
        supply_post.supply_step(t, 0.5 + 0 * t)
    with pytest.raises(ValueError):
        supply_post.supply_step(t, 1.0 - supply)


def supply_record(path, shift, t_step=STEP_AT, tau=20e-6, before=0.0):
    t = clocked_time(500e-6, SS_PERIOD)
    supply = 0.5 + 0.02 * np.interp(t, [0, t_step - 0.5e-6, t_step + 0.5e-6, 500e-6], [0, 0, 1, 1])
    out = 0.25 + shift * exponential(t, t_step, tau) + before * np.exp(-t / 60e-6)
    columns = {"time": t, "v(out)": out, "v(xdut.xota.pd)": square_clock(t, SS_PERIOD), "v(vdd)": supply}
    write_wrdata(path / "supply.dat", columns)


@pytest.mark.parametrize("shift", [0.2e-3, -0.2e-3])
def test_supply_rejection_of_a_known_shift(tmp_path, shift):
    supply_record(tmp_path, shift)
    assert figures_of(run_post("supply", tmp_path))["psrr_db"] == pytest.approx(40.0, abs=0.05)


@pytest.mark.parametrize("slopes", [(0.3, 0.1), (0.1, 0.3)])
def test_supply_counts_the_larger_drift(tmp_path, slopes):
    # windows centred on 153.3 and 465.3 us, halves 33 us apart, so the larger slope
    # (0.3 V/s) drifts 9.9 uV between halves and 93.6 uV over the 312 us between windows
    t = clocked_time(500e-6, SS_PERIOD)
    supply = 0.5 + 0.02 * np.interp(t, [0, 188e-6, 189e-6, 500e-6], [0, 0, 1, 1])
    before, after = slopes
    out = np.where(t < 188.75e-6, 0.25 + before * (t - 153.3e-6), 0.25 + 0.2e-3 + after * (t - 465.3e-6))
    columns = {"time": t, "v(out)": out, "v(xdut.xota.pd)": square_clock(t, SS_PERIOD), "v(vdd)": supply}
    write_wrdata(tmp_path / "supply.dat", columns)
    expected = 20 * math.log10(0.02 / (0.2e-3 + 3 * 0.3 * 33e-6 * 312 / 33))
    assert figures_of(run_post("supply", tmp_path))["psrr_db"] == pytest.approx(expected, abs=0.02)


def test_supply_fails_while_settling_before_the_step(tmp_path):
    supply_record(tmp_path, 0.2e-3, before=3e-3)
    assert "before the supply step: not settled" in failure_of(run_post("supply", tmp_path))


def test_supply_needs_three_time_constants_after_the_step(tmp_path):
    supply_record(tmp_path, 0.2e-3, t_step=300e-6, tau=5e-6)
    assert "need 240 us" in failure_of(run_post("supply", tmp_path))


# aggressor toggling and ripple

def test_toggles_at_100_khz_pass():
    t = np.linspace(0, 150e-6, 150001)
    ripple_post.check_toggles(t, square_clock(t, 10e-6, edge=5e-9), 0.25, 80e-6, 150e-6)


@pytest.mark.parametrize("period", [20e-6, 5e-6])
def test_toggles_at_the_wrong_rate_fail(period):
    t = np.linspace(0, 150e-6, 150001)
    with pytest.raises(ValueError):
        ripple_post.check_toggles(t, square_clock(t, period, edge=5e-9), 0.25, 80e-6, 150e-6)


def test_stuck_or_weak_inverter_fails():
    t = np.linspace(0, 150e-6, 150001)
    with pytest.raises(ValueError):
        ripple_post.check_toggles(t, 0.5 + 0 * t, 0.25, 80e-6, 150e-6)
    with pytest.raises(ValueError):
        ripple_post.check_toggles(t, 0.1 * square_clock(t, 10e-6, edge=5e-9), 0.25, 80e-6, 150e-6)


def ripple_record(path, toggling=True, stages=8, pulse=(1e-6, 100e-9), ripple=1e-3, half_ripple=1e-3):
    # triangle at 100 kHz on a 1 us loop clock, 1 mV peak to peak unless told; the chain draws one square current
    # pulse a period; the half-step record carries its own ripple
    t = np.linspace(0, 300e-6, 300001)
    phase = np.mod(t, 10e-6) / 10e-6
    out = 0.25 + ripple * (np.abs(2 * phase - 1) - 0.5)
    if half_ripple is not None:
        half_out = 0.25 + half_ripple * (np.abs(2 * phase - 1) - 0.5)
        write_wrdata(path / "ripple_half.dat", {"time": t, "v(out)": half_out, "v(xdut.xota.pd)": square_clock(t, 1e-6),
                                                 "v(vdd)": 0.5 + 0 * t})
    clock = square_clock(t, 10e-6, edge=5e-9) if toggling else 0.5 + 0 * t
    height, width = pulse
    columns = {"time": t, "v(out)": out, "v(xdut.xota.pd)": square_clock(t, 1e-6), "v(vdd)": 0.5 + 0 * t, "v(a0)": clock}
    for index in range(1, 9):
        columns[f"v(a{index})"] = clock if index <= stages else 0.5 + 0 * t
    columns["i(vaggressor)"] = np.where((phase > 0.1) & (phase < 0.1 + width / 10e-6), height, 0.0)
    write_wrdata(path / "ripple.dat", columns)


def test_ripple_of_a_known_record(tmp_path):
    ripple_record(tmp_path)
    found = figures_of(run_post("ripple", tmp_path))
    assert found["ripple_mv"] == pytest.approx(1.0, rel=1e-3)
    assert found["aggressor_stages"] == 8


@pytest.mark.parametrize("ripple, half_ripple", [(1e-3, 0.4e-3), (0.4e-3, 1e-3)])
def test_halving_change_is_the_ripple_difference_in_either_order(tmp_path, ripple, half_ripple):
    ripple_record(tmp_path, ripple=ripple, half_ripple=half_ripple)
    found = figures_of(run_post("ripple", tmp_path))
    assert found["ripple_mv"] == pytest.approx(1e3 * ripple, rel=1e-3)
    assert found["halving_change_mv"] == pytest.approx(0.6, rel=1e-2)


def test_halving_change_of_equal_runs_is_zero(tmp_path):
    ripple_record(tmp_path)
    assert figures_of(run_post("ripple", tmp_path))["halving_change_mv"] == pytest.approx(0.0, abs=1e-6)


def test_missing_half_step_run_leaves_out_only_the_halving_change(tmp_path):
    ripple_record(tmp_path, half_ripple=None)
    result = run_post("ripple", tmp_path)
    found = figures_of(result)
    assert "halving_change_mv" not in found
    assert found["ripple_mv"] == pytest.approx(1.0, rel=1e-3)
    assert "no halving_change_mv" in result.stderr


def test_garbled_half_step_run_gives_no_halving_change(tmp_path):
    ripple_record(tmp_path)
    (tmp_path / "ripple_half.dat").write_text("time v(out) v(xdut.xota.pd) v(vdd)\n0 0.25 x 0.5\n")
    result = run_post("ripple", tmp_path)
    assert "halving_change_mv" not in figures_of(result)
    assert "no halving_change_mv" in result.stderr


def test_unsettled_half_step_run_gives_no_halving_change(tmp_path):
    ripple_record(tmp_path)
    t = np.linspace(0, 300e-6, 300001)
    write_wrdata(tmp_path / "ripple_half.dat", {"time": t, "v(out)": 0.25 + 20 * t, "v(xdut.xota.pd)": square_clock(t, 1e-6),
                                                "v(vdd)": 0.5 + 0 * t})
    result = run_post("ripple", tmp_path)
    assert "halving_change_mv" not in figures_of(result)
    assert "not settled" in result.stderr


def test_ripple_counts_the_stages_that_toggle(tmp_path):
    ripple_record(tmp_path, stages=3)
    assert figures_of(run_post("ripple", tmp_path))["aggressor_stages"] == 3


@pytest.mark.parametrize("height, width", [(1e-6, 100e-9), (2e-6, 50e-9)])
def test_aggressor_charge_and_peak_of_known_pulses(tmp_path, height, width):
    ripple_record(tmp_path, pulse=(height, width))
    found = figures_of(run_post("ripple", tmp_path))
    assert found["aggressor_charge_fc"] == pytest.approx(100.0, rel=0.02)
    assert found["aggressor_peak_ua"] == pytest.approx(height * 1e6, rel=1e-3)


def test_ripple_fails_when_the_source_does_not_reach_the_chain(tmp_path):
    ripple_record(tmp_path, toggling=False)
    assert "crossings" in failure_of(run_post("ripple", tmp_path))


# start-up

def test_initial_solution_is_read():
    nodes = common.initial_solution(CASES / "startup_run.log")
    assert nodes["out"] == 0.25
    assert nodes["xdut.xota.xcep.up"] == pytest.approx(1.2e-7)
    assert "vdd#branch" in nodes
    assert len(nodes) == 11


def test_initial_solution_missing_fails(tmp_path):
    with pytest.raises(ValueError, match="no initial transient solution"):
        common.initial_solution(CASES / "no_solution.log")
    with pytest.raises(ValueError, match="not found"):
        common.initial_solution(tmp_path / "run.log")


def test_presets_checked_on_every_inner_node():
    assert startup_post.check_presets(common.initial_solution(CASES / "startup_run.log"), 0.0) == 4
    with pytest.raises(ValueError, match="xdut.xota.mulp"):
        startup_post.check_presets(common.initial_solution(CASES / "startup_missed.log"), 0.0)
    with pytest.raises(ValueError):
        startup_post.check_presets(common.initial_solution(CASES / "startup_run.log"), 0.5)


def test_start_time_is_the_later_event():
    t_mid = np.arange(20) * 2e-6 + 1e-6
    late = np.where(t_mid < 30e-6, 0.27, 0.25)
    early = np.where(t_mid < 6e-6, 0.27, 0.25)
    assert startup_post.start_time(20e-6, t_mid, late, 0.25, 35e-6) == pytest.approx(31e-6, abs=2e-6)
    assert startup_post.start_time(20e-6, t_mid, early, 0.25, 35e-6) == 20e-6


def test_start_inside_the_final_window_fails():
    t_mid = np.arange(20) * 2e-6 + 1e-6
    late = np.where(t_mid < 30e-6, 0.27, 0.25)
    with pytest.raises(ValueError, match="inside the window"):
        startup_post.start_time(20e-6, t_mid, late, 0.25, 25e-6)
    with pytest.raises(ValueError, match="inside the window"):
        startup_post.start_time(30e-6, t_mid, late * 0 + 0.25, 0.25, 25e-6)


def startup_record(path, offset):
    shutil.copy(CASES / "startup_run.log", path / "run.log")
    t = clocked_time(350e-6, SS_PERIOD)
    out = 0.25 + offset * np.exp(-t / 40e-6)
    columns = {"time": t, "v(out)": out, "v(xdut.xota.pd)": square_clock(t, SS_PERIOD), "v(vdd)": 0.5 + 0 * t}
    write_wrdata(path / "startup.dat", columns)


def test_start_at_the_tenth_edge(tmp_path):
    startup_record(tmp_path, 1e-3)
    assert figures_of(run_post("startup", tmp_path))["start_us"] == pytest.approx(54.3, abs=0.01)


def test_start_when_the_output_settles(tmp_path):
    # 20 mV off with 40 us: within one LSB after 40 ln(20 / 3.906) = 65.3 us, to a period
    startup_record(tmp_path, 20e-3)
    assert figures_of(run_post("startup", tmp_path))["start_us"] == pytest.approx(65.3, abs=3.5)


def test_start_fails_with_too_few_periods(tmp_path):
    shutil.copy(CASES / "startup_run.log", tmp_path / "run.log")
    t = clocked_time(350e-6, 50e-6)
    columns = {"time": t, "v(out)": 0.25 + 0 * t, "v(xdut.xota.pd)": square_clock(t, 50e-6), "v(vdd)": 0.5 + 0 * t}
    write_wrdata(tmp_path / "startup.dat", columns)
    assert "need ten" in failure_of(run_post("startup", tmp_path))


# missing or broken inputs

@pytest.mark.parametrize("name", POSTS)
def test_missing_data_file_fails(name, tmp_path):
    assert "not found" in failure_of(run_post(name, tmp_path))


@pytest.mark.parametrize("name", POSTS)
def test_missing_run_folder_fails(name):
    result = run_post(name, None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_ragged_data_file_fails(tmp_path):
    shutil.copy(CASES / "ragged_step_rise.dat", tmp_path / "step_rise.dat")
    assert "line 3 has 4 fields" in failure_of(run_post("step", tmp_path))


# level and offset

def level_record(path, out, current=50e-9):
    t = clocked_time(500e-6, SS_PERIOD)
    columns = {
        "time": t,
        "v(out)": out(t),
        "v(src)": 0.05 + 0 * t,
        "v(xdut.xota.pd)": square_clock(t, SS_PERIOD),
        "v(vdd)": 0.5 + 0 * t,
        "i(vcore)": current + 0 * t,
    }
    write_wrdata(path / "level.dat", columns)


def test_level_error_and_power(tmp_path):
    level_record(tmp_path, lambda t: 0.048 + 0 * t)
    figures = figures_of(run_post("level", tmp_path))
    assert figures["error_mv"] == pytest.approx(2.0, rel=1e-6)
    assert figures["power_nw"] == pytest.approx(25.0, rel=1e-6)


def test_level_error_is_a_magnitude(tmp_path):
    level_record(tmp_path, lambda t: 0.053 + 0 * t, current=30e-9)
    figures = figures_of(run_post("level", tmp_path))
    assert figures["error_mv"] == pytest.approx(3.0, rel=1e-6)
    assert figures["power_nw"] == pytest.approx(15.0, rel=1e-6)


def test_level_fails_on_a_reversed_current(tmp_path):
    level_record(tmp_path, lambda t: 0.048 + 0 * t, current=-50e-9)
    assert "draws" in failure_of(run_post("level", tmp_path))


def test_level_fails_while_the_output_moves(tmp_path):
    level_record(tmp_path, lambda t: 0.25 - 100 * t)
    assert "not settled" in failure_of(run_post("level", tmp_path))


def offset_record(path, out, period=SS_PERIOD):
    t = clocked_time(200e-6, period)
    columns = {
        "time": t,
        "v(out)": out + 0 * t,
        "v(src)": 0.25 + 0 * t,
        "v(xdut.xota.pd)": square_clock(t, period),
        "v(vdd)": 0.5 + 0 * t,
    }
    write_wrdata(path / "offset.dat", columns)


@pytest.mark.parametrize("out, expected", [(0.247, -3.0), (0.2515, 1.5)])
def test_offset_keeps_its_sign(tmp_path, out, expected):
    offset_record(tmp_path, out)
    assert figures_of(run_post("offset", tmp_path))["offset_mv"] == pytest.approx(expected, rel=1e-6)


def test_offset_needs_ten_periods(tmp_path):
    offset_record(tmp_path, 0.247, period=10e-6)
    assert "need at least 10" in failure_of(run_post("offset", tmp_path))
