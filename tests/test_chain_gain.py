import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "chain_gain"
sys.path.insert(0, str(ROOT / "design"))

import chain  # noqa: E402
import freerun  # noqa: E402
import gain  # noqa: E402
import runs  # noqa: E402

VDD = 0.5
TRIP = 0.25
US = 1e-6
NS = 1e-9

# phase timing of the synthetic core
RAMP = {"up": 400 * NS, "down": 600 * NS}  # PD edge to MUL at the trip point
CHAIN = {("up", "p"): 100 * NS, ("up", "n"): 140 * NS, ("down", "p"): 300 * NS, ("down", "n"): 250 * NS}
SKEW_NS = {"up": 30, "down": -20}  # extra delay of MULP's crossings over MULN's


def synthetic_core(phase_count=6, skew=None, chains=None):
    """A free-running record with PD rising at 1 us and swapping every 1 us, MUL and MULB built around known times.

    Each phase starts with a 10 ns kick that carries MUL across the trip point, as the PD edge does in the core.
    """
    skew = skew or {"up": 0.0, "down": 0.0}
    chains = chains or CHAIN
    points = {name: [(0.0, value)] for name, value in
              (("pd", 0.0), ("mulp", 0.1), ("muln", 0.1), ("mulbp", VDD), ("mulbn", VDD))}
    for index in range(phase_count):
        start = (1 + index) * US
        kind = "down" if index % 2 == 0 else "up"
        pd_level = VDD if kind == "down" else 0.0
        points["pd"] += [(start - 1 * NS, VDD - pd_level), (start + 1 * NS, pd_level)]
        for side in ("p", "n"):
            extra = skew[kind] * NS if side == "p" else 0.0
            trip_at = start + RAMP[kind] + extra
            mulb_at = trip_at + chains[(kind, side)]
            if kind == "up":
                mul = [(start, 0.4), (start + 5 * NS, 0.3), (start + 10 * NS, 0.1), (trip_at, TRIP), (start + 990 * NS, 0.4)]
                mulb = [(mulb_at - 1 * NS, VDD), (mulb_at + 1 * NS, 0.0)]
            else:
                mul = [(start, 0.1), (start + 5 * NS, 0.2), (start + 10 * NS, 0.4), (trip_at, TRIP), (start + 990 * NS, 0.1)]
                mulb = [(mulb_at - 1 * NS, 0.0), (mulb_at + 1 * NS, VDD)]
            points[f"mul{side}"] += mul
            points[f"mulb{side}"] += mulb
    time = np.arange(0, (phase_count + 1.5) * US, 0.5 * NS)
    data = {"time": time}
    for name, pairs in points.items():
        at, value = zip(*pairs)
        data[f"v(xota.{name})"] = np.interp(time, at, value)
    return data


@pytest.fixture(scope="module")
def core():
    data = synthetic_core()
    return data, freerun.phases(data["time"], data["v(xota.pd)"], VDD, 0)


# phases

def test_phases_alternate_from_the_first_pd_edge(core):
    _, found = core
    assert [kind for kind, _, _ in found] == ["down", "up", "down", "up", "down"]
    assert found[0][1] == pytest.approx(1 * US)
    assert found[1][1] == pytest.approx(2 * US)
    assert found[-1][2] == pytest.approx(6 * US)


def test_phases_skip_the_settling_edges(core):
    data, _ = core
    found = freerun.phases(data["time"], data["v(xota.pd)"], VDD, 2)
    assert found[0][:2] == ("down", pytest.approx(3 * US))


def test_trip_crossing_is_the_last_before_mulb_not_the_kick(core):
    data, found = core
    _, start, _ = found[1]
    at = freerun.trip_crossing(data["time"], data["v(xota.mulp)"], TRIP, found[1], start + 900 * NS)
    assert at - start == pytest.approx(RAMP["up"], abs=1 * NS)


def test_trip_crossing_missing_raises(core):
    data, found = core
    with pytest.raises(runs.DesignError, match="does not cross"):
        freerun.trip_crossing(data["time"], data["v(xota.mulp)"], 0.45, found[1], found[1][2])


# chain delay

def test_chain_delays_of_known_record(core):
    data, found = core
    delays = chain.chain_delays(data, TRIP, VDD, found)
    assert len(delays["up"]) == 4 and len(delays["down"]) == 6
    assert max(delays["up"]) == pytest.approx(CHAIN[("up", "n")], abs=1 * NS)
    assert min(delays["up"]) == pytest.approx(CHAIN[("up", "p")], abs=1 * NS)
    assert max(delays["down"]) == pytest.approx(CHAIN[("down", "p")], abs=1 * NS)
    assert np.mean(delays["down"]) == pytest.approx(275 * NS, abs=1 * NS)


def test_chain_needs_both_phase_kinds(core):
    data, found = core
    with pytest.raises(runs.DesignError, match="no pull-up"):
        chain.chain_delays(data, TRIP, VDD, [phase for phase in found if phase[0] == "down"])


def test_chain_with_mulb_missing_in_a_phase_raises(core):
    data, found = core
    flat = dict(data, **{"v(xota.mulbn)": np.full_like(data["time"], VDD)})
    with pytest.raises(runs.DesignError, match="MULB"):
        chain.chain_delays(flat, TRIP, VDD, found)


def test_budget_pairs_pull_up_with_pd_rising():
    # tdelay.csv gives (t_D of PD rising, t_D of PD falling)
    assert chain.budget((300 * NS, 900 * NS)) == {"up": pytest.approx(100 * NS), "down": pytest.approx(300 * NS)}


@pytest.mark.parametrize("first, second", [(0.5, 2.0), (2.0, 0.5)])
def test_worst_share_picks_the_largest_in_both_orders(first, second):
    limits = {"up": 100 * NS, "down": 100 * NS}
    found = {0.1: {"up": [first * 100 * NS], "down": [10 * NS]}, 0.9: {"up": [20 * NS], "down": [second * 100 * NS]}}
    share, level, kind = chain.worst_share(found, limits)
    assert share == pytest.approx(2.0)
    assert (level, kind) == ((0.9, "down") if second > first else (0.1, "up"))


def test_worst_share_refuses_a_missing_kind_or_budget():
    with pytest.raises(runs.DesignError):
        chain.worst_share({0.5: {"up": [1e-9], "down": []}}, {"up": 1e-9, "down": 1e-9})
    with pytest.raises(runs.DesignError):
        chain.worst_share({0.5: {"up": [1e-9], "down": [1e-9]}}, {"up": 0.0, "down": 1e-9})


@pytest.fixture
def typical_only(monkeypatch):
    monkeypatch.setattr(runs, "CORNERS", runs.MAIN[:1])
    return runs.MAIN[0]


@pytest.mark.parametrize("longest, status", [(90 * NS, "met"), (110 * NS, "missed")])
def test_chain_summary_judges_the_longest(typical_only, longest, status):
    found = {(typical_only, level): {"chain": {"up": [50 * NS], "down": [50 * NS, 60 * NS]}} for level in freerun.LEVELS}
    found[(typical_only, 0.1)]["chain"]["down"] = [40 * NS, longest]
    [(name, figures, judged)] = chain.summary(found, {"tt": (600 * NS, 300 * NS)})
    assert (name, judged) == ("tt", status)
    assert "pull-down at 10%" in figures


# gain

@pytest.mark.parametrize("kind", ["up", "down"])
def test_phase_skew_counts_like_inp_above_inn(kind):
    data = synthetic_core(skew=SKEW_NS, chains=dict.fromkeys(CHAIN, 200 * NS))
    found = freerun.phases(data["time"], data["v(xota.pd)"], VDD, 0)
    phase = next(phase for phase in found if phase[0] == kind)
    # MULP late going up and early going down both act like INP above INN
    expected = {"up": 30 * NS, "down": 20 * NS}[kind]
    assert gain.phase_skew(data, VDD, phase) == pytest.approx(expected, abs=0.5 * NS)


def test_ramp_times_to_mulb_and_to_the_trip_point():
    data = synthetic_core(skew=SKEW_NS)
    found = freerun.phases(data["time"], data["v(xota.pd)"], VDD, 0)
    up = next(phase for phase in found if phase[0] == "up")
    down = next(phase for phase in found if phase[0] == "down")
    # MULP's ramp is 30 ns longer going up and 20 ns shorter going down
    assert gain.ramp_times(data, TRIP, VDD, up) == {
        "mulb": pytest.approx(535 * NS, abs=1 * NS), "trip": pytest.approx(415 * NS, abs=1 * NS)}
    assert gain.ramp_times(data, TRIP, VDD, down) == {
        "mulb": pytest.approx(865 * NS, abs=1 * NS), "trip": pytest.approx(590 * NS, abs=1 * NS)}


def test_gain_of_known_skews():
    # 80 ns of skew change over 10 mV and a 400 ns ramp
    assert gain.gain(40 * NS, -40 * NS, 400 * NS, 5e-3) == pytest.approx(20.0)
    assert gain.gain(-40 * NS, 40 * NS, 400 * NS, 5e-3) == pytest.approx(-20.0)


@pytest.mark.parametrize("ramp, vd", [(0.0, 5e-3), (-1e-6, 5e-3), (1e-6, 0.0), (float("nan"), 5e-3)])
def test_gain_refuses_bad_ramp_or_vd(ramp, vd):
    with pytest.raises(runs.DesignError):
        gain.gain(1e-9, -1e-9, ramp, vd)


@pytest.mark.parametrize("values, expected", [([(12.0, "up"), (18.0, "down")], (12.0, "up")),
                                              ([(18.0, "up"), (12.0, "down")], (12.0, "down"))])
def test_lowest_gain_in_both_orders(values, expected):
    assert gain.lowest(values) == expected


def test_lowest_of_nothing_or_nan_raises():
    with pytest.raises(runs.DesignError):
        gain.lowest([])
    with pytest.raises(runs.DesignError):
        gain.lowest([(float("nan"), "up")])


def test_matching_phase_finds_the_baseline_phase(core):
    _, found = core
    assert gain.matching_phase(found, "up", 2 * US + 3 * NS, 1 * US) == found[1]
    with pytest.raises(runs.DesignError, match="0 pull-up"):
        gain.matching_phase(found, "up", 2.5 * US, 1 * US)
    with pytest.raises(runs.DesignError, match="0 pull-down"):
        gain.matching_phase(found, "down", 2 * US, 1 * US)


def test_period_is_one_pull_up_and_one_pull_down(core):
    _, found = core
    assert gain.period(found) == pytest.approx(2 * US)
    with pytest.raises(runs.DesignError):
        gain.period(found[:1])


# run files

@pytest.mark.parametrize("name", ["missing_column.txt", "garbled.txt"])
def test_bad_freerun_record_raises(tmp_path, name):
    shutil.copy(CASES / name, tmp_path / "freerun.txt")
    with pytest.raises(ValueError):
        freerun.load(tmp_path)


def test_missing_freerun_record_raises(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        freerun.load(tmp_path)


def test_vd_window_goes_into_the_deck(tmp_path):
    corner = runs.MAIN[1]
    run = freerun.make_run(corner, 0.1, 1e-3, tmp_path, "ss_10_up_plus", vd=5e-3, window=(200e-6, 220e-6))
    assert run.params == {"level": 0.1, "vd": 5e-3, "ton": 200e-6, "toff": 220e-6, "edge": pytest.approx(40e-9)}
    assert run.controls == {"tstop": 1e-3, "tmax": freerun.STEP["ss"]}
    baseline = freerun.make_run(corner, 0.1, 1e-3, tmp_path, "ss_10")
    assert baseline.params["vd"] == 0 and baseline.params["ton"] > baseline.controls["tstop"]
