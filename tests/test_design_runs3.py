import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "design2"
sys.path.insert(0, str(ROOT / "design"))

import carried  # noqa: E402
import chain  # noqa: E402
import core  # noqa: E402
import runs  # noqa: E402
import slopes  # noqa: E402
import tdelay  # noqa: E402

NETLIST = "0123456789ab"
VDD = 0.5


def steps(time, start, changes):
    wave = np.full_like(time, start)
    for at, level in changes:
        wave[time >= at] = level
    return wave


# phases of the free-running core

def test_phases_alternate_and_skip():
    time = np.linspace(0, 10e-6, 10001)
    pd = steps(time, 0.0, [(1e-6, VDD), (3e-6, 0.0), (4e-6, VDD), (7e-6, 0.0)])
    found = core.phases(time, pd, VDD, 0)
    assert [phase[0] for phase in found] == ["down", "up", "down"]
    assert found[0][1:] == pytest.approx((1e-6, 3e-6), abs=2e-9)
    assert found[1][1:] == pytest.approx((3e-6, 4e-6), abs=2e-9)
    skipped = core.phases(time, pd, VDD, 2)
    assert len(skipped) == 1
    assert skipped[0][0] == "down"
    assert skipped[0][1:] == pytest.approx((4e-6, 7e-6), abs=2e-9)


def test_phase_mulb_and_trip_crossing():
    time = np.linspace(0, 4e-6, 40001)
    phase = ("up", 1e-6, 3e-6)
    # MUL is kicked below the trip point at the PD edge, crosses it at 1.2 us, and again for good at 2.0 us
    mul = np.interp(time, [0, 1.0e-6, 1.2e-6, 1.3e-6, 1.4e-6, 2.0e-6, 3e-6, 4e-6],
                    [0.35, 0.25, 0.30, 0.35, 0.25, 0.30, 0.45, 0.45])
    mulbp = steps(time, VDD, [(2.3e-6, 0.0)])
    mulbn = steps(time, VDD, [(2.1e-6, 0.0)])
    data = {"p": mulbp, "n": mulbn}
    plus, minus = core.phase_mulb(time, data, VDD, phase, ("p", "n"))
    assert plus == pytest.approx(2.3e-6, abs=1e-9)
    assert minus == pytest.approx(2.1e-6, abs=1e-9)
    assert core.trip_crossing(time, mul, 0.3, phase, plus) == pytest.approx(2.0e-6, abs=1e-9)
    assert chain.chain_delay(time, mul, mulbp, 0.3, VDD, phase) == pytest.approx(0.3e-6, abs=2e-9)
    with pytest.raises(runs.DesignError, match="does not cross"):
        core.trip_crossing(time, mul, 0.3, ("down", 1e-6, 3e-6), 1.25e-6)


def test_phase_mulb_refuses_a_missing_edge():
    time = np.linspace(0, 4e-6, 4001)
    data = {"p": steps(time, VDD, [(2.3e-6, 0.0)]), "n": np.full_like(time, VDD)}
    with pytest.raises(runs.DesignError, match="MULBN"):
        core.phase_mulb(time, data, VDD, ("up", 1e-6, 3e-6), ("p", "n"))


def test_phase_slope_reads_inside_its_phase():
    # 100 mV/us rising in the pull-up, 50 mV/us falling in the pull-down after it
    time = np.linspace(0, 8e-6, 8001)
    mul = np.interp(time, [0, 1e-6, 5e-6, 8e-6], [0.1, 0.1, 0.5, 0.35])
    assert core.phase_slope(time, mul, 0.3, 0.01, ("up", 1e-6, 5e-6)) == pytest.approx(0.1e6, rel=1e-6)
    assert core.phase_slope(time, mul, 0.4, 0.01, ("down", 5e-6, 8e-6)) == pytest.approx(0.05e6, rel=1e-6)
    with pytest.raises(runs.DesignError, match="pull-down"):
        core.phase_slope(time, mul, 0.3, 0.01, ("down", 5e-6, 8e-6))


def test_by_kind_averages_and_needs_both():
    assert core.by_kind([("up", 1.0), ("down", 4.0), ("up", 3.0)]) == pytest.approx({"up": 2.0, "down": 4.0})
    with pytest.raises(runs.DesignError, match="pull-down"):
        core.by_kind([("up", 1.0)])


def test_follower_run_names_the_follower(tmp_path):
    run = slopes.follower_run(runs.CORNERS[1], 0.9, 1e-4, tmp_path, "ss_90")
    text = run.top_deck(tmp_path / "nokit.lib")
    assert f".include {tmp_path / 'rotor_follower.spice'}\n" in text
    assert "rotor_ota.spice" not in text
    assert ".param vdd=0.45 level=0.9 cload=1.5e-11\n" in text


# gain and slope ratio

def test_gain_of_known_skews():
    # G = 20 /V on a 300 ns ramp turns +-4 mV into +-24 ns
    assert slopes.gain(24e-9, -24e-9, 300e-9, 4e-3) == pytest.approx(20.0, rel=1e-9)
    assert slopes.gain(-24e-9, 24e-9, 300e-9, 4e-3) == pytest.approx(-20.0, rel=1e-9)
    # an offset common to both runs drops out
    assert slopes.gain(30e-9, -18e-9, 300e-9, 4e-3) == pytest.approx(20.0, rel=1e-9)
    with pytest.raises(runs.DesignError):
        slopes.gain(1e-9, 0.0, 0.0, 4e-3)


@pytest.mark.parametrize("ramps, kind", [({"up": 3e-7, "down": 2e-7}, "up"), ({"up": 2e-7, "down": 3e-7}, "down")])
def test_slower_phase_in_both_orders(ramps, kind):
    found, ratio = slopes.slower(ramps)
    assert found == kind
    assert ratio == pytest.approx(1.5)


def test_read_slopes():
    found = slopes.read_slopes(NETLIST, CASES / "slopes_good.csv")
    assert found[("ss", 0.9)]["ramp"] == pytest.approx({"up": 5e-6, "down": 15e-6})
    assert found[("tt", 0.5)]["gain"] == pytest.approx({"up": 12.0, "down": 11.0})
    assert found[("ff", 0.9)]["gain"]["down"] == pytest.approx(-2.0)


@pytest.mark.parametrize("name", ["slopes_missing_level.csv", "slopes_not_a_number.csv", "no_such_file.csv"])
def test_bad_slopes_csv_raises(name):
    with pytest.raises(runs.DesignError):
        slopes.read_slopes(NETLIST, CASES / name)


def test_slopes_csv_of_other_blocks_raises():
    with pytest.raises(runs.DesignError, match="make -C design slopes"):
        slopes.read_slopes("ba9876543210", CASES / "slopes_good.csv")


# output drive

def test_on_currents_of_a_known_sweep():
    currents = tdelay.on_currents(CASES / "ion_good.txt", VDD)
    assert currents[("p_small", 0.1)] == pytest.approx(4.7e-7)
    assert currents[("p_large", 0.9)] == pytest.approx(9.5e-7)
    assert currents[("n_small", 0.5)] == pytest.approx(6.7e-7)
    assert currents[("n_large", 0.9)] == pytest.approx(3.8e-6)


@pytest.mark.parametrize(
    "name, message",
    [("ion_unbalanced.txt", "held OUT sees"), ("ion_two_levels.txt", "held at"), ("ion_garbled.txt", "line 3"),
     ("no_such_file.txt", "not found")],
)
def test_bad_on_currents_raise(name, message):
    with pytest.raises(runs.DesignError, match=message):
        tdelay.on_currents(CASES / name, VDD)


def test_strongest_current_on_either_side():
    drive = tdelay.read_csv(NETLIST, CASES / "tdelay_good.csv")
    current, side, level = tdelay.strongest(drive["tt"]["ion"])
    assert (side, level) == ("n", 0.9)
    assert current == pytest.approx(7.1e-7 + 3.8e-6)
    current, side, level = tdelay.strongest(drive["ss"]["ion"])
    assert (side, level) == ("p", 0.1)
    assert current == pytest.approx(6e-8 + 5e-7)
    with pytest.raises(runs.DesignError):
        tdelay.strongest({("p_small", 0.1): 1e-6})


def test_read_tdelay_csv():
    drive = tdelay.read_csv(NETLIST, CASES / "tdelay_good.csv")
    assert drive["ss"]["td_pd_rise"] == pytest.approx(7.5e-7)
    assert drive["ff"]["td_pd_fall"] == pytest.approx(2.4e-8)
    assert drive["tt"]["ion"][("p_small", 0.5)] == pytest.approx(4.1e-7)


@pytest.mark.parametrize("name", ["tdelay_missing_corner.csv", "tdelay_not_a_number.csv", "no_such_file.csv"])
def test_bad_tdelay_csv_raises(name):
    with pytest.raises(runs.DesignError):
        tdelay.read_csv(NETLIST, CASES / name)


def test_tdelay_csv_of_other_blocks_raises():
    with pytest.raises(runs.DesignError, match="not the present"):
        tdelay.read_csv("ba9876543210", CASES / "tdelay_good.csv")


def test_old_tdelay_csv_without_the_devices_raises():
    with pytest.raises(runs.DesignError, match="lacks"):
        tdelay.read_csv(NETLIST, ROOT / "tests" / "cases" / "design" / "tdelay_good.csv")


# carried fraction

def test_fractions_of_the_following_phases():
    # +vD moves the first phase by +50 ns and -vD by -50 ns; 10 ns, -5 ns and 30 ns carry on
    plus = [60e-9, 12e-9, -4e-9, 33e-9]
    minus = [-40e-9, -8e-9, 6e-9, -27e-9]
    assert carried.fractions(plus, minus) == pytest.approx([0.2, -0.1, 0.6])
    with pytest.raises(runs.DesignError):
        carried.fractions(plus, minus[:3])
    with pytest.raises(runs.DesignError, match="no crossing"):
        carried.fractions([1e-9, 2e-9], [1e-9, 0.0])


def test_phase_under_test_needs_following_phases():
    found = [("up", 0, 1), ("down", 1, 2), ("up", 2, 3), ("down", 3, 4), ("up", 4, 5)]
    assert carried.phase_under_test(found, "up") == 0
    assert carried.phase_under_test(found, "down") == 1
    assert carried.phase_under_test(found[:4], "down") is None


def test_locate_the_phase_by_its_start():
    found = [("up", 0.0, 1.0), ("down", 1.0, 2.0), ("up", 2.0, 3.0)]
    assert carried.locate(found, 2.0005, 1e-3) == 2
    with pytest.raises(runs.DesignError, match="no phase"):
        carried.locate(found, 1.5, 1e-3)


def test_slopes_show_in_millivolts_per_microsecond():
    assert slopes.per_microsecond(87.7e3) == "87.7"
    assert slopes.per_microsecond(1.0234e6) == "1023"
    assert slopes.per_microsecond(40e3) == "40"
