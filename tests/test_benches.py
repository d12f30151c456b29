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


def square_clock(t, period, high=0.5, edge=0.02e-6):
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


# picking the worse of the two steps

def test_step_takes_lower_gbw_and_larger_overshoot():
    slow = {"gbw_hz": 3e3, "overshoot_pct": 4.0}
    fast = {"gbw_hz": 5e3, "overshoot_pct": 12.0}
    assert step_post.combine([slow, fast]) == {"gbw_khz": 3.0, "overshoot_pct": 12.0}
    assert step_post.combine([fast, slow]) == {"gbw_khz": 3.0, "overshoot_pct": 12.0}


def test_step_picks_each_figure_on_its_own():
    first = {"gbw_hz": 2e3, "overshoot_pct": 1.0}
    second = {"gbw_hz": 8e3, "overshoot_pct": 9.0}
    assert step_post.combine([second, first]) == {"gbw_khz": 2.0, "overshoot_pct": 9.0}


def test_step_input_edges_in_order():
    t = np.linspace(0, 400e-6, 4001)
    source = 0.25 + 0.01 * np.interp(t, [0, 100e-6, 101e-6, 300e-6, 301e-6, 400e-6], [0, 0, 1, 1, 0, 0])
    up, down = step_post.input_edges(t, source)
    assert up == pytest.approx(100.5e-6, abs=1e-9)
    assert down == pytest.approx(300.5e-6, abs=1e-9)
    with pytest.raises(ValueError):
        step_post.input_edges(t, 0.51 - source)
    with pytest.raises(ValueError):
        step_post.input_edges(t, np.full_like(t, 0.25))


def test_step_figures_from_a_known_response(tmp_path):
    # single pole of 10 us on a 2 us clock, so 0.35 / (2.2 tau) with period averaging
    period, tau = 2e-6, 10e-6
    t = clocked_time(500e-6, period)
    source = 0.25 + 0.01 * np.interp(t, [0, 100e-6, 101e-6, 300e-6, 301e-6, 500e-6], [0, 0, 1, 1, 0, 0])
    out = 0.25 + 0.01 * np.where(t < 100e-6, 0, 1 - np.exp(-(t - 100e-6) / tau))
    out = np.where(t < 300e-6, out, out[np.searchsorted(t, 300e-6)] - 0.01 * (1 - np.exp(-(t - 300e-6) / tau)))
    columns = {"time": t, "v(out)": out, "v(src)": source, "v(xdut.xota.pd)": square_clock(t, period), "v(vdd)": 0.5 + 0 * t}
    write_wrdata(tmp_path / "step.dat", columns)
    result = run_post("step", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["gbw_khz"]) == pytest.approx(0.35 / (math.log(9) * tau) / 1e3, rel=0.15)
    assert float(figures["overshoot_pct"]) < 1.0


def test_step_fails_when_not_settled(tmp_path):
    period, tau = 2e-6, 150e-6
    t = clocked_time(500e-6, period)
    source = 0.25 + 0.01 * np.interp(t, [0, 100e-6, 101e-6, 300e-6, 301e-6, 500e-6], [0, 0, 1, 1, 0, 0])
    out = 0.25 + 0.01 * np.where(t < 100e-6, 0, 1 - np.exp(-(t - 100e-6) / tau))
    columns = {"time": t, "v(out)": out, "v(src)": source, "v(xdut.xota.pd)": square_clock(t, period), "v(vdd)": 0.5 + 0 * t}
    write_wrdata(tmp_path / "step.dat", columns)
    result = run_post("step", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# settling and period means

def test_settled_mean_of_a_flat_signal():
    period = 2e-6
    t = clocked_time(100e-6, period)
    clock = square_clock(t, period)
    mean, (start, stop), drift = common.settled_mean(t, 0.3 + 0 * t, clock, 0.25, t[-1], 20e-6, 1e-4)
    assert mean == pytest.approx(0.3)
    assert drift == pytest.approx(0.0, abs=1e-12)
    assert 80e-6 <= start < stop <= 100e-6


def test_settled_mean_rejects_a_ramp():
    period = 2e-6
    t = clocked_time(100e-6, period)
    with pytest.raises(ValueError, match="not settled"):
        common.settled_mean(t, 0.3 + 100 * t, square_clock(t, period), 0.25, t[-1], 20e-6, 1e-4)


def test_settled_mean_needs_clock_edges():
    t = np.linspace(0, 100e-6, 1001)
    with pytest.raises(ValueError):
        common.settled_mean(t, 0.3 + 0 * t, 0 * t, 0.25, t[-1], 20e-6, 1e-4)


# static error

def test_static_spread_takes_the_larger_side():
    assert static_post.spread({"10": 1e-3, "50": 0.0, "90": -2e-3}) == pytest.approx(2e-3)
    assert static_post.spread({"10": -2e-3, "50": 0.0, "90": 1e-3}) == pytest.approx(2e-3)


def test_static_spread_removes_the_mid_supply_offset():
    assert static_post.spread({"10": 6e-3, "50": 5e-3, "90": 5e-3}) == pytest.approx(1e-3)
    assert static_post.spread({"10": 5e-3, "50": 5e-3, "90": 5e-3}) == 0.0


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


def test_supply_step_is_found():
    t = np.linspace(0, 400e-6, 4001)
    supply = 0.5 + 0.02 * np.interp(t, [0, 200e-6, 201e-6, 400e-6], [0, 0, 1, 1])
    nominal, t_step = supply_post.supply_step(t, supply)
    assert nominal == pytest.approx(0.5)
    assert t_step == pytest.approx(200.5e-6, abs=1e-9)
    with pytest.raises(ValueError):
        supply_post.supply_step(t, 0.5 + 0 * t)


# aggressor toggling

def test_toggles_at_100_khz_pass():
    t = np.linspace(0, 150e-6, 150001)
    ripple_post.check_toggles(t, square_clock(t, 10e-6, edge=5e-9), 0.25, 110e-6, 150e-6)


@pytest.mark.parametrize("period", [20e-6, 5e-6])
def test_toggles_at_the_wrong_rate_fail(period):
    t = np.linspace(0, 150e-6, 150001)
    with pytest.raises(ValueError):
        ripple_post.check_toggles(t, square_clock(t, period, edge=5e-9), 0.25, 110e-6, 150e-6)


def test_stuck_or_weak_inverter_fails():
    t = np.linspace(0, 150e-6, 150001)
    with pytest.raises(ValueError):
        ripple_post.check_toggles(t, 0.5 + 0 * t, 0.25, 110e-6, 150e-6)
    with pytest.raises(ValueError):
        ripple_post.check_toggles(t, 0.1 * square_clock(t, 10e-6, edge=5e-9), 0.25, 110e-6, 150e-6)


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
    assert startup_post.start_time(20e-6, t_mid, late, 0.25) == pytest.approx(31e-6, abs=2e-6)
    assert startup_post.start_time(20e-6, t_mid, early, 0.25) == 20e-6


# missing or broken inputs

@pytest.mark.parametrize("name", POSTS)
def test_missing_data_file_fails(name, tmp_path):
    result = run_post(name, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not found" in result.stderr


@pytest.mark.parametrize("name", POSTS)
def test_missing_run_folder_fails(name):
    result = run_post(name, None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_ragged_data_file_fails(tmp_path):
    shutil.copy(CASES / "ragged_step.dat", tmp_path / "step.dat")
    result = run_post("step", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# end to end on synthetic records

def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_level_error_and_power(tmp_path):
    period = 2e-6
    t = clocked_time(500e-6, period)
    columns = {
        "time": t,
        "v(out)": 0.048 + 0 * t,
        "v(src)": 0.05 + 0 * t,
        "v(xdut.xota.pd)": square_clock(t, period),
        "v(vdd)": 0.5 + 0 * t,
        "i(vdd)": -50e-9 + 0 * t,
    }
    write_wrdata(tmp_path / "level.dat", columns)
    figures = figures_of(run_post("level", tmp_path))
    assert figures["error_mv"] == pytest.approx(2.0, rel=1e-6)
    assert figures["power_nw"] == pytest.approx(25.0, rel=1e-6)


def test_level_fails_while_the_output_moves(tmp_path):
    period = 2e-6
    t = clocked_time(500e-6, period)
    columns = {
        "time": t,
        "v(out)": 0.25 - 100 * t,
        "v(src)": 0.05 + 0 * t,
        "v(xdut.xota.pd)": square_clock(t, period),
        "v(vdd)": 0.5 + 0 * t,
        "i(vdd)": -50e-9 + 0 * t,
    }
    write_wrdata(tmp_path / "level.dat", columns)
    result = run_post("level", tmp_path)
    assert result.returncode != 0
    assert "not settled" in result.stderr


def test_offset_keeps_its_sign(tmp_path):
    period = 2e-6
    t = clocked_time(150e-6, period)
    columns = {
        "time": t,
        "v(out)": 0.247 + 0 * t,
        "v(src)": 0.25 + 0 * t,
        "v(xdut.xota.pd)": square_clock(t, period),
        "v(vdd)": 0.5 + 0 * t,
    }
    write_wrdata(tmp_path / "offset.dat", columns)
    assert figures_of(run_post("offset", tmp_path))["offset_mv"] == pytest.approx(-3.0, rel=1e-6)
