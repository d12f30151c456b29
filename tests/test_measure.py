import math
from pathlib import Path

import numpy as np
import pytest

import measure

CASES = Path(__file__).parent / "cases" / "measure"
TAU = 1e-6


def exponential_step(y_start, y_final, t_step=0.0, points=40001):
    t = np.linspace(0.0, t_step + 12 * TAU, points)
    y = np.where(t < t_step, y_start, y_final + (y_start - y_final) * np.exp(-(t - t_step) / TAU))
    return t, y


def damped_step(y_start, y_final, zeta=0.5, points=40001):
    omega = 2 * math.pi * 1e5
    omega_d = omega * math.sqrt(1 - zeta**2)
    t = np.linspace(0.0, 20 / (zeta * omega), points)
    unit = 1 - np.exp(-zeta * omega * t) / math.sqrt(1 - zeta**2) * np.sin(omega_d * t + math.acos(zeta))
    return t, y_start + (y_final - y_start) * unit


def trapezoid_clock(periods=4, high=0.5):
    # one period of 1 us: 10 ns edges, 250 ns high, so the exact mean is 0.26 * high
    shape = [(0.0, 0.0), (0.01, high), (0.26, high), (0.27, 0.0)]
    t = [start + offset * 1e-6 for start in np.arange(periods) * 1e-6 for offset, _ in shape]
    y = [value for _ in range(periods) for _, value in shape]
    return np.array(t + [periods * 1e-6]), np.array(y + [0.0])


# load_wrdata

def test_load_good_file():
    data = measure.load_wrdata(CASES / "good.wrdata")
    assert set(data) == {"time", "v(out)", "v(xdut.pd)", "v(xdut.mul-p)"}
    assert np.allclose(data["time"], [0, 1e-6, 2e-6, 3e-6, 4e-6])
    # the repeated breakpoint keeps its later row
    assert data["v(out)"][2] == pytest.approx(0.253)
    assert data["v(xdut.mul-p)"][-1] == pytest.approx(-0.1)


def test_load_selected_names():
    data = measure.load_wrdata(CASES / "good.wrdata", names=["v(xdut.pd)"])
    assert set(data) == {"time", "v(xdut.pd)"}
    assert np.allclose(data["v(xdut.pd)"], [0, 0.5, 0, 0, 0.5])


@pytest.mark.parametrize(
    "case, reason",
    [
        ("garbled.wrdata", "non-numeric"),
        ("ragged.wrdata", "line 3 has 2 fields"),
        ("missing_column.wrdata", "has 2 fields, header has 3"),
        ("backwards.wrdata", "backwards"),
        ("no_header.wrdata", "header"),
        ("absent.wrdata", "not found"),
    ],
)
def test_load_bad_files(case, reason):
    with pytest.raises(ValueError, match=reason) as error:
        measure.load_wrdata(CASES / case)
    assert case in str(error.value)


def test_load_missing_name():
    with pytest.raises(ValueError, match=r"no column v\(nope\)"):
        measure.load_wrdata(CASES / "good.wrdata", names=["v(out)", "v(nope)"])


def test_load_empty_and_short(tmp_path):
    empty = tmp_path / "empty.wrdata"
    empty.write_text("\n")
    with pytest.raises(ValueError, match="empty"):
        measure.load_wrdata(empty)
    short = tmp_path / "short.wrdata"
    short.write_text(" time v(out)\n 0.0 0.25\n")
    with pytest.raises(ValueError, match="only 1 data rows"):
        measure.load_wrdata(short)
    infinite = tmp_path / "infinite.wrdata"
    infinite.write_text(" time v(out)\n 0.0 0.25\n 1e-6 inf\n")
    with pytest.raises(ValueError, match="non-finite"):
        measure.load_wrdata(infinite)


# crossings

def test_crossings_triangle():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert np.allclose(measure.crossings(t, v, 0.5, "rise"), [0.25, 2.25])
    assert np.allclose(measure.crossings(t, v, 0.5, "fall"), [1.75, 3.75])
    assert len(measure.crossings(t, v, 3.0, "rise")) == 0


def test_crossings_sample_on_level():
    t = np.arange(5.0)
    v = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert np.allclose(measure.crossings(t, v, 1.0, "rise"), [1.0])
    assert np.allclose(measure.crossings(t, v, 1.0, "fall"), [3.0])


def test_crossings_bad_direction():
    with pytest.raises(ValueError, match="direction"):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


# period_average and friends

def test_period_average_clock():
    t, y = trapezoid_clock()
    t_mid, mean = measure.period_average(t, y, [0, 1e-6, 2e-6, 3e-6])
    assert np.allclose(mean, 0.13, rtol=1e-9)
    assert np.allclose(t_mid, [0.5e-6, 1.5e-6, 2.5e-6])

    # edges between samples use interpolated end points
    _, shifted = measure.period_average(t, y, [0.5e-6, 1.5e-6, 2.5e-6])
    assert np.allclose(shifted, 0.13, rtol=1e-9)


def test_period_average_ramp():
    t = np.arange(11.0)
    t_mid, mean = measure.period_average(t, 2 * t + 1, [2.0, 4.0, 8.0])
    assert np.allclose(mean, [7.0, 13.0])
    assert np.allclose(t_mid, [3.0, 6.0])


@pytest.mark.parametrize("edges", [[1.0], [3.0, 2.0], [-1.0, 2.0], [2.0, 11.0]])
def test_period_average_bad_edges(edges):
    t = np.arange(11.0)
    with pytest.raises(ValueError):
        measure.period_average(t, t, edges)


def test_whole_periods():
    t, pd = trapezoid_clock(periods=4)
    edges = measure.whole_periods(t, pd, 0.25)
    assert np.allclose(edges, np.arange(4) * 1e-6 + 0.005e-6)
    inside = measure.whole_periods(t, pd, 0.25, t_start=0.5e-6, t_stop=3.5e-6)
    assert np.allclose(inside, np.array([1, 2, 3]) * 1e-6 + 0.005e-6)
    with pytest.raises(ValueError, match="need at least 1"):
        measure.whole_periods(t, pd, 0.25, t_start=0.5e-6, t_stop=1.5e-6)
    with pytest.raises(ValueError, match="need at least 1"):
        measure.whole_periods(t, pd, 0.9)


def test_whole_periods_counts_periods_not_edges():
    t, pd = trapezoid_clock(periods=12)
    assert len(measure.whole_periods(t, pd, 0.25, least=11)) == 12
    with pytest.raises(ValueError, match="11 whole periods .* need at least 12"):
        measure.whole_periods(t, pd, 0.25, least=12)
    # ten periods in a window that holds eleven edges, nine in one a little shorter
    assert len(measure.whole_periods(t, pd, 0.25, 0.0, 10.01e-6, least=10)) == 11
    with pytest.raises(ValueError, match="9 whole periods"):
        measure.whole_periods(t, pd, 0.25, 0.0, 9.99e-6, least=10)
    for bad in (0, 2.5, -1):
        with pytest.raises(ValueError, match="least"):
            measure.whole_periods(t, pd, 0.25, least=bad)


def test_window_mean_and_peak_to_peak():
    t = np.arange(11.0)
    assert measure.window_mean(t, 2 * t + 1, 2.5, 7.5) == pytest.approx(11.0)
    assert measure.peak_to_peak(t, 2 * t + 1, 2.5, 7.5) == pytest.approx(10.0)

    clock_t, clock = trapezoid_clock()
    assert measure.window_mean(clock_t, clock, 1e-6, 3e-6) == pytest.approx(0.13)
    assert measure.peak_to_peak(clock_t, clock, 0.1e-6, 3.9e-6) == pytest.approx(0.5)


def test_window_errors():
    t = np.arange(3.0)
    with pytest.raises(ValueError, match="holds 0 samples"):
        measure.peak_to_peak(t, t, 0.2, 0.8)
    with pytest.raises(ValueError, match="outside"):
        measure.peak_to_peak(t, t, 1.0, 3.0)
    with pytest.raises(ValueError, match="outside"):
        measure.window_mean(t, t, -1.0, 1.0)
    with pytest.raises(ValueError, match="before it starts"):
        measure.window_mean(t, t, 1.5, 0.5)


# step figures

@pytest.mark.parametrize("y_start, y_final", [(0.25, 0.26), (0.26, 0.25)])
def test_rise_time_exponential(y_start, y_final):
    t, y = exponential_step(y_start, y_final, t_step=2e-6)
    assert measure.rise_time(t, y, y_start, y_final) == pytest.approx(TAU * math.log(9), rel=1e-4)


def test_rise_time_errors():
    t, y = exponential_step(0.25, 0.26)
    with pytest.raises(ValueError, match="no size"):
        measure.rise_time(t, y, 0.25, 0.25)
    with pytest.raises(ValueError, match="90% point"):
        measure.rise_time(t, y, 0.25, 0.27)
    with pytest.raises(ValueError, match="10% point"):
        measure.rise_time(t, y, 0.27, 0.25)


@pytest.mark.parametrize("y_start, y_final", [(0.25, 0.26), (0.26, 0.25), (0.0, 1.0)])
def test_overshoot_damped(y_start, y_final):
    zeta = 0.5
    t, y = damped_step(y_start, y_final, zeta)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    assert measure.overshoot_pct(t, y, y_start, y_final) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("y_start, y_final", [(0.25, 0.26), (0.26, 0.25)])
def test_overshoot_none(y_start, y_final):
    t, y = exponential_step(y_start, y_final, t_step=1e-6)
    assert measure.overshoot_pct(t, y, y_start, y_final) == 0.0


@pytest.mark.parametrize("y_start, y_final", [(0.25, 0.26), (0.26, 0.25)])
def test_settling_exponential(y_start, y_final):
    t, y = exponential_step(y_start, y_final, t_step=1e-6)
    band = 0.02 * abs(y_final - y_start)
    assert measure.settling_time(t, y, y_final, band, 1e-6) == pytest.approx(TAU * math.log(50), rel=1e-4)


def test_settling_last_entry():
    t = np.arange(6.0)
    y = np.array([0.0, 1.2, 0.7, 1.1, 1.0, 1.0])
    assert measure.settling_time(t, y, 1.0, 0.05, 0.5) == pytest.approx(3.0)
    assert measure.settling_time(t, 2 - y, 1.0, 0.05, 0.0) == pytest.approx(3.5)
    assert measure.settling_time(t, y, 1.0, 0.05, 4.0) == 0.0


def test_settling_not_settled():
    t = np.arange(4.0)
    with pytest.raises(ValueError, match="not settled"):
        measure.settling_time(t, np.array([0.0, 1.0, 1.0, 1.2]), 1.0, 0.05, 0.0)


@pytest.mark.parametrize("tau", [20e-6, 80e-6, 300e-6])
def test_window_shortfall_of_a_single_pole(tau):
    # halves of 35 us after three time constants, means taken exactly
    t = np.linspace(0.0, 500e-6, 50001)
    y = 1.0 - np.exp(-t / tau)
    start, middle, stop = 430e-6, 465e-6, 500e-6
    first = measure.window_mean(t, y, start, middle)
    second = measure.window_mean(t, y, middle, stop)
    whole = measure.window_mean(t, y, start, stop)
    assert measure.window_shortfall(second - first, 35e-6, tau) == pytest.approx(1.0 - whole, rel=1e-6)
    assert measure.window_shortfall(first - second, 35e-6, tau) == pytest.approx(whole - 1.0, rel=1e-6)


def test_window_shortfall_errors():
    assert measure.window_shortfall(0.0, 35e-6, 80e-6) == 0.0
    for bad in ((1e-4, 0.0, 80e-6), (1e-4, 35e-6, -80e-6), (float("nan"), 35e-6, 80e-6)):
        with pytest.raises(ValueError):
            measure.window_shortfall(*bad)


def test_gbw_from_rise():
    assert measure.gbw_from_rise(100e-6) == pytest.approx(3500.0)
    for bad in (0.0, -1e-6, float("nan")):
        with pytest.raises(ValueError):
            measure.gbw_from_rise(bad)


# worst and figures

def test_worst_both_orders():
    assert measure.worst([1.0, -3.0, 2.0]) == -3.0
    assert measure.worst([2.0, -3.0, 1.0][::-1]) == -3.0
    assert measure.worst([1.0, -3.0, 2.0], key=lambda value: value) == 2.0
    assert measure.worst([2.0, 1.0, -3.0], key=lambda value: value) == 2.0
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([1.0, float("nan")])


def test_worst_by_both_orders():
    assert measure.worst_by({"ss": 1.5, "ff": -2.5}) == ("ff", -2.5)
    assert measure.worst_by({"ff": -2.5, "ss": 1.5}) == ("ff", -2.5)
    with pytest.raises(ValueError):
        measure.worst_by({})


def test_figure_line():
    assert measure.figure_line("step.gbw_khz", 3.316271) == "step.gbw_khz = 3.316"
    assert measure.figure_line("static.error_mv", -0.0123456, digits=3) == "static.error_mv = -0.0123"
    for bad in (None, float("nan"), float("inf"), -float("inf"), "3.2"):
        with pytest.raises(ValueError):
            measure.figure_line("step.gbw_khz", bad)


# ngspice run checks

def test_trip_point_of_a_falling_transfer_curve():
    from measure import ngspice
    vin = np.linspace(0.0, 0.5, 11)
    vout = np.clip(0.5 - 5.0 * (vin - 0.2), 0.0, 0.5)
    assert ngspice.trip_point(vin, vout, 0.5) == pytest.approx(0.25, abs=1e-12)
    with pytest.raises(ValueError, match="expected one fall"):
        ngspice.trip_point(vin, 0.5 - vout, 0.5)


def test_check_log_needs_the_end_marker_and_no_error():
    from measure import ngspice
    ngspice.check_log("No. of Data Rows : 21\nrun done\n", "deck", "run done")
    with pytest.raises(ValueError, match="before the end"):
        ngspice.check_log("No. of Data Rows : 21\n", "deck", "run done")
    with pytest.raises(ValueError, match="could not find"):
        ngspice.check_log("could not find a valid modelname\nrun done\n", "deck", "run done")


def test_model_library_of_a_missing_kit_fails(monkeypatch, tmp_path):
    from measure import ngspice
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ValueError, match="not found"):
        ngspice.model_library()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(ValueError, match="not set"):
        ngspice.model_library()
