import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "design2"
sys.path.insert(0, str(ROOT / "design"))

import kickback  # noqa: E402
import pulse_loss  # noqa: E402
import runs  # noqa: E402

NETLIST = "0123456789ab"


# charge of one pulse

def test_charge_of_a_known_pulse_less_its_baseline():
    # 2 nA of leakage, then 1 uA for 10 ns with 1 ns edges: 10 fC on top of the leakage
    time = np.array([0.0, 10e-9, 11e-9, 20e-9, 21e-9, 40e-9])
    current = np.array([2e-9, 2e-9, 1e-6 + 2e-9, 1e-6 + 2e-9, 2e-9, 2e-9])
    assert pulse_loss.pulse_charge(time, current, 5e-9, 35e-9, 2e-9) == pytest.approx(10e-15, rel=1e-9)


def test_slot_pulse_reads_the_rising_pair_of_a_slot():
    slot = 800e-9
    time = np.linspace(0, slot, 8001)
    lead = np.interp(time, [0, 300e-9, 302e-9, slot], [0, 0, 0.5, 0.5])
    lag = np.interp(time, [0, 330e-9, 332e-9, slot], [0, 0, 0.5, 0.5])
    # 1 uA from 310 to 340 ns, 1 nA of leakage throughout
    current = 1e-9 + np.interp(time, [0, 310e-9, 310.1e-9, 340e-9, 340.1e-9, slot], [0, 0, 1e-6, 1e-6, 0, 0])
    dt, charge, tail = pulse_loss.slot_pulse(time, lead, lag, current, 0.25, 0.0, slot, "rise")
    assert dt == pytest.approx(30e-9, rel=1e-6)
    assert charge == pytest.approx(30e-15, rel=1e-3)
    assert tail == pytest.approx(0.0, abs=1e-15)


def test_slot_pulse_reads_the_falling_pair_in_the_second_window():
    # one slot from 800 ns: rising pair at 150 and 160 ns into it, falling pair at 540 and 560 ns
    slot, start = 800e-9, 800e-9
    time = np.linspace(0, 2 * slot, 16001)
    times = [0, start + 150e-9, start + 151e-9, start + 540e-9, start + 541e-9, 2 * slot]
    lead = np.interp(time, times, [0, 0, 0.5, 0.5, 0, 0])
    lag = np.interp(time, [value + (10e-9 if 0 < index < 3 else 20e-9 if index in (3, 4) else 0)
                           for index, value in enumerate(times)], [0, 0, 0.5, 0.5, 0, 0])
    # a pulse in the rising window that the falling window must leave out, and 2 uA for 20 ns after the fall
    current = (np.interp(time, [0, start + 150e-9, start + 150.1e-9, start + 160e-9, start + 160.1e-9, 2 * slot],
                         [0, 0, 5e-6, 5e-6, 0, 0])
               + np.interp(time, [0, start + 541e-9, start + 541.1e-9, start + 561e-9, start + 561.1e-9, 2 * slot],
                           [0, 0, 2e-6, 2e-6, 0, 0]))
    dt, charge, _ = pulse_loss.slot_pulse(time, lead, lag, current, 0.25, start, slot, "fall")
    assert dt == pytest.approx(20e-9, rel=1e-6)
    assert charge == pytest.approx(40e-15, rel=1e-3)
    dt, charge, _ = pulse_loss.slot_pulse(time, lead, lag, current, 0.25, start, slot, "rise")
    assert dt == pytest.approx(10e-9, rel=1e-6)
    assert charge == pytest.approx(50e-15, rel=1e-3)


def test_slot_pulse_refuses_a_mulb_that_turns_back_inside_the_window():
    slot = 800e-9
    time = np.linspace(0, slot, 8001)
    lead = np.interp(time, [0, 300e-9, 302e-9, 400e-9, 402e-9, slot], [0, 0, 0.5, 0.5, 0, 0])
    lag = np.interp(time, [0, 330e-9, 332e-9, slot], [0, 0, 0.5, 0.5])
    with pytest.raises(runs.DesignError, match="other way"):
        pulse_loss.slot_pulse(time, lead, lag, np.zeros_like(time), 0.25, 0.0, slot, "rise")


# pulse-loss width

def lost_charge(dt, current, lost):
    """Charge of a pulse whose first `lost` seconds never reach the output."""
    return current * np.clip(np.asarray(dt) - lost, 0, None)


def test_loss_width_of_a_known_curve_in_both_orders():
    # half of I_ON x dt is reached at exactly twice the lost time
    dt = np.linspace(1e-9, 40e-9, 14)
    charge = lost_charge(dt, 1e-6, 8e-9)
    assert pulse_loss.loss_width(dt, charge, 1e-6) == pytest.approx(16e-9, rel=1e-9)
    assert pulse_loss.loss_width(dt[::-1], charge[::-1], 1e-6) == pytest.approx(16e-9, rel=1e-9)
    order = np.random.default_rng(7).permutation(len(dt))
    assert pulse_loss.loss_width(dt[order], charge[order], 1e-6) == pytest.approx(16e-9, rel=1e-9)


def test_loss_width_ignores_points_at_or_below_zero_dt():
    dt = np.array([-4e-9, 0.0, 4e-9, 12e-9, 20e-9, 28e-9])
    charge = lost_charge(dt, 2e-6, 8e-9)
    charge[0] = -5e-15  # the other path's pulse
    assert pulse_loss.loss_width(dt, charge, 2e-6) == pytest.approx(16e-9, rel=1e-9)


def test_loss_width_takes_the_last_rise_through_half():
    dt = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    charge = np.array([0.0, 1.5, 0.5, 1.0, 4.0, 6.0])  # above half at 2, below at 3 and 4
    assert pulse_loss.loss_width(dt, charge, 1.0) == pytest.approx(4.4)


def test_loss_width_not_bracketed_is_not_found():
    dt = np.linspace(1e-9, 10e-9, 10)
    with pytest.raises(pulse_loss.NotFound, match="stays below"):
        pulse_loss.loss_width(dt, lost_charge(dt, 1e-6, 8e-9), 1e-6)
    with pytest.raises(pulse_loss.NotFound, match="already"):
        pulse_loss.loss_width(dt, lost_charge(dt, 1e-6, 0.0), 1e-6)


@pytest.mark.parametrize(
    "dt, charge, current",
    [
        ([1.0, 2.0], [1.0], 1.0),
        ([1.0, float("nan")], [1.0, 1.0], 1.0),
        ([1.0, 2.0], [1.0, 1.0], 0.0),
        ([0.0, 2.0], [0.0, 1.0], 1.0),
        ([2.0, 2.0], [0.0, 1.0], 1.0),
    ],
)
def test_loss_width_refuses_bad_input(dt, charge, current):
    with pytest.raises(runs.DesignError):
        pulse_loss.loss_width(dt, charge, current)


def test_ramp_window_of_known_numbers():
    # 2 ns at G = 20 /V: 2e-9 / (20 x 0.5 mV) = 200 ns, and 0.8 x 15 pF / (20 x 1 uA) = 600 ns
    low, high = pulse_loss.ramp_window(2e-9, 20.0, 1e-6)
    assert low == pytest.approx(200e-9, rel=1e-9)
    assert high == pytest.approx(600e-9, rel=1e-9)
    assert pulse_loss.ramp_window(2e-9, -3.0, 1e-6) is None
    assert pulse_loss.ramp_window(2e-9, 0.0, 1e-6) is None
    with pytest.raises(runs.DesignError):
        pulse_loss.ramp_window(0.0, 20.0, 1e-6)


def test_q_target_is_six_femtocoulomb():
    assert pulse_loss.Q_TARGET == pytest.approx(6e-15, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_width_takes_the_widest_in_either_order(order):
    cases = [(("raise", "pull-up"), 3e-9), (("lower", "pull-down"), 7e-9), (("raise", "pull-down"), 5e-9)]
    width, case = pulse_loss.worst_width(dict(cases[::order]))
    assert width == pytest.approx(7e-9)
    assert case == ("lower", "pull-down")


def test_worst_width_with_a_missing_case_is_not_found():
    with pytest.raises(pulse_loss.NotFound, match="lower pull-up"):
        pulse_loss.worst_width({("raise", "pull-up"): 3e-9, ("lower", "pull-up"): "the charge stays below"})


# kickback

def follower_record(error, periods=40, period=1e-6, samples=40):
    """A PD square wave and an output that sits `error` plus a zero-mean ripple above a 0.25 V source."""
    time = np.linspace(0, periods * period, periods * samples + 1)
    phase = (time / period) % 1
    clock = np.where(phase < 0.5, 0.0, 0.5)
    ripple = 1e-3 * np.sin(2 * np.pi * time / period)
    return {
        "time": time,
        "v(src)": np.full_like(time, 0.25),
        "v(inp)": 0.25 + 0.5 * ripple,
        "v(out)": 0.25 + error(time) + ripple,
        "v(xdut.xota.pd)": clock,
    }


def test_window_errors_average_whole_periods():
    data = follower_record(lambda time: np.full_like(time, 0.2e-3))
    errors = kickback.window_errors(data, 0.5, 40e-6, 10e-6)
    assert errors["last"] == pytest.approx(0.2e-3, abs=1e-7)
    assert errors["previous"] == pytest.approx(0.2e-3, abs=1e-7)
    assert errors["inp_p2p"] == pytest.approx(1e-3, rel=1e-2)


def test_shift_is_loaded_less_ideal_and_must_hold_still():
    drift = 2.0  # V/s, the same in both runs
    loaded = kickback.window_errors(follower_record(lambda time: 0.5e-3 + drift * time), 0.5, 40e-6, 10e-6)
    ideal = kickback.window_errors(follower_record(lambda time: 0.1e-3 + drift * time), 0.5, 40e-6, 10e-6)
    assert loaded["last"] - loaded["previous"] == pytest.approx(drift * 10e-6, rel=0.1)
    assert kickback.settled_shift(loaded, ideal, 0.03e-3) == pytest.approx(0.4e-3, abs=1e-7)
    assert kickback.settled_shift(ideal, loaded, 0.03e-3) == pytest.approx(-0.4e-3, abs=1e-7)

    moving = {"previous": 0.3e-3, "last": 0.4e-3}
    still = {"previous": 0.0, "last": 0.0}
    with pytest.raises(kickback.NotFound, match="not settled"):
        kickback.settled_shift(moving, still, 0.03e-3)


def test_window_without_a_whole_period_is_not_found():
    data = follower_record(lambda time: np.zeros_like(time), periods=4, period=10e-6)
    with pytest.raises(kickback.NotFound, match="whole PD period"):
        kickback.window_errors(data, 0.5, 40e-6, 5e-6)


def test_short_record_is_a_failure():
    data = follower_record(lambda time: np.zeros_like(time))
    with pytest.raises(runs.DesignError, match="record ends"):
        kickback.window_errors(data, 0.5, 50e-6, 10e-6)


def test_garbled_kickback_file_raises(tmp_path):
    for source in kickback.SOURCES:
        (tmp_path / source).mkdir()
        shutil.copy(CASES / "kickback_garbled.txt", tmp_path / source / "kickback.txt")
    folders = {source: tmp_path / source for source in kickback.SOURCES}
    with pytest.raises(ValueError, match="line 3"):
        kickback.measure(folders, runs.CORNERS[0])


def test_follower_run_includes_the_follower_once(tmp_path):
    run = kickback.make_run(runs.CORNERS[0], "100k", tmp_path)
    text = run.top_deck(tmp_path / "nokit.lib")
    assert f".include {tmp_path / 'rotor_follower.spice'}\n" in text
    assert "rotor_ota.spice" not in text
    assert ".param vdd=0.5 rsource=100000 cload=1.5e-11\n" in text


def test_curve_point_keeps_the_sign_but_not_a_negative_zero():
    assert pulse_loss.curve_point(10e-9, -1e-18, 1e-6) == "10 ns: 0.00"
    assert pulse_loss.curve_point(10e-9, -3e-15, 1e-6) == "10 ns: -0.30"
    assert pulse_loss.curve_point(10e-9, 5e-15, 1e-6) == "10 ns: 0.50"
    assert pulse_loss.curve_point(-1e-9, 0.0, 1e-6) == "-1 ns: -"


def test_coarse_sweep_spans_a_thousand_to_one_in_equal_ratios():
    values = pulse_loss.geometric_sweep(2e-7)
    assert len(values) == pulse_loss.SLOTS
    assert values[-1] == pytest.approx(2e-7, rel=1e-12)
    assert values[0] == pytest.approx(2e-10, rel=1e-12)
    assert np.diff(np.log(values)) == pytest.approx(np.full(len(values) - 1, np.log(1e3) / 15), rel=1e-9)
