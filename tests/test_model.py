import math
import shutil
import subprocess

import numpy as np
import pytest

import measure
from model import characterise, collect, equations, fit, follower

# a known core, close to the drawn one at tt
KNOWN = {
    "vdd0": 0.5,
    "vp_lo": 0.5e-3, "vp_mid": 1.7e-3, "vp_hi": 2.7e-3,
    "vn_lo": -4.2e-3, "vn_mid": 0.1e-3, "vn_hi": -0.3e-3,
    "gmp_lo": 4.7e-6, "gmp_mid": 11.6e-6, "gmp_hi": 4.4e-6,
    "gmn_lo": 2.8e-6, "gmn_mid": 10.5e-6, "gmn_hi": 8.8e-6,
    "ion_p": 720e-9, "ion_n": 760e-9,
    "ks": -4e-3, "go": 46e-9,
}


class KnownBench:
    """Stands in for the ngspice runs: every point's current comes from the model's own equations."""

    def __init__(self, parameters, vdd=0.5, scale=1.0, leakage=0.0):
        self.parameters = parameters
        self.vdd = vdd
        self.scale = scale
        self.leakage = leakage
        self.jobs = 2
        self.points = []

    def loop_period(self):
        self.period = 4.5e-6
        return self.period

    def current(self, point):
        self.points.append(point)
        held = point.level * self.vdd
        value = equations.output_current(self.parameters, held + point.difference, held,
                                         held + point.out_shift, self.vdd + point.supply_shift)
        return self.scale * value + self.leakage

    def all(self, points):
        return [self.current(point) for point in points]


def relative(found, known):
    return abs(found - known) / abs(known)


# fitting

def test_known_core_is_recovered():
    found, notes = characterise.characterise(KnownBench(KNOWN))
    assert notes == []
    for name in ("gmp_lo", "gmp_mid", "gmp_hi", "gmn_lo", "gmn_mid", "gmn_hi", "ion_p", "ion_n", "go"):
        assert relative(found[name], KNOWN[name]) < 0.03, name
    for name in ("vp_lo", "vp_mid", "vp_hi", "vn_lo", "vn_mid", "vn_hi"):
        assert abs(found[name] - KNOWN[name]) < 0.05e-3, name
    assert abs(found["ks"] - KNOWN["ks"]) < 0.5e-3
    assert found["vdd0"] == 0.5


def test_doubled_currents_double_gm_and_limit():
    found, _ = characterise.characterise(KnownBench(KNOWN, scale=2.0))
    assert relative(found["gmp_mid"], 2 * KNOWN["gmp_mid"]) < 0.03
    assert relative(found["ion_n"], 2 * KNOWN["ion_n"]) < 0.03
    assert relative(found["gmp_mid"], KNOWN["gmp_mid"]) > 0.5


def test_offset_sign_is_kept():
    shifted = dict(KNOWN, vp_mid=KNOWN["vp_mid"] + 3e-3, vn_mid=KNOWN["vn_mid"] + 3e-3)
    found, _ = characterise.characterise(KnownBench(shifted))
    centre = 0.5 * (found["vp_mid"] + found["vn_mid"])
    assert abs(centre - 0.5 * (KNOWN["vp_mid"] + KNOWN["vn_mid"]) - 3e-3) < 0.05e-3


def test_swapped_current_sign_fails():
    with pytest.raises(characterise.CharacterisationError):
        characterise.characterise(KnownBench(KNOWN, scale=-1.0))


def test_branch_out_of_range_is_noted():
    # no pull-down at 10% within the input range
    weak = dict(KNOWN, vn_lo=-0.2)
    found, notes = characterise.characterise(KnownBench(weak))
    assert any("down at 10%" in note for note in notes)
    low, _ = characterise.difference_range(0.1, 0.5)
    assert found["vn_lo"] == pytest.approx(low)
    assert found["gmn_lo"] == pytest.approx(found["gmn_mid"])


def test_flat_leakage_is_not_a_branch():
    # the output pfet's leakage at ff: 2.5 nA whatever the input, and a lower branch far out at 10%
    leaky = dict(KNOWN, vn_lo=-30e-3)
    found, notes = characterise.characterise(KnownBench(leaky, leakage=2.5e-9))
    assert notes == []
    # the fitted edge is where the branch's current cancels the leakage
    assert abs(found["vn_lo"] - (leaky["vn_lo"] - 2.5e-9 / leaky["gmn_lo"])) < 0.1e-3
    assert relative(found["gmn_lo"], leaky["gmn_lo"]) < 0.05


def test_weak_branch_is_found():
    # a 0.1 uS pull-up at 90%, as at ss
    weak = dict(KNOWN, gmp_hi=0.1e-6, vp_hi=3e-3)
    found, notes = characterise.characterise(KnownBench(weak))
    assert notes == []
    assert relative(found["gmp_hi"], 0.1e-6) < 0.05
    assert abs(found["vp_hi"] - 3e-3) < 0.5e-3


def test_branch_line_both_sides():
    edge, gm = fit.branch((4e-3, 23e-9), (8e-3, 63e-9))
    assert gm == pytest.approx(10e-6)
    assert edge == pytest.approx(1.7e-3)
    edge, gm = fit.branch((-4e-3, -23e-9), (-8e-3, -63e-9))
    assert gm == pytest.approx(10e-6)
    assert edge == pytest.approx(-1.7e-3)


@pytest.mark.parametrize("first, second", [
    ((4e-3, 23e-9), (8e-3, -63e-9)),
    ((8e-3, 63e-9), (4e-3, 23e-9)),
    ((4e-3, 63e-9), (8e-3, 23e-9)),
    ((4e-3, float("nan")), (8e-3, 63e-9)),
    ((4e-3, "x"), (8e-3, 63e-9)),
])
def test_branch_refuses_bad_points(first, second):
    with pytest.raises(fit.FitError):
        fit.branch(first, second)


def test_limit_from_point():
    ion = 700e-9
    edge, gm = 1e-3, 10e-6
    current = ion * math.tanh(gm * (0.15 - edge) / ion)
    assert fit.limit_from_point((0.15, current), edge, gm) == pytest.approx(ion, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.limit_from_point((0.15, 2e-6), edge, gm)


def test_output_conductance_sign():
    assert fit.output_conductance(73e-9, 72e-9, 20e-3) == pytest.approx(50e-9)
    assert fit.output_conductance(72e-9, 73e-9, 20e-3) == pytest.approx(-50e-9)
    with pytest.raises(fit.FitError):
        fit.output_conductance(72e-9, 73e-9, 0)


# averaging over loop periods

def square_clock(periods, period=1e-6, high=0.5, points_per_period=200):
    t = np.linspace(0, periods * period, periods * points_per_period + 1)
    phase = (t / period) % 1.0
    pd = np.where((phase > 0.05) & (phase < 0.55), high, 0.0)
    return t, pd, phase


def test_averaged_current_known_mean():
    t, pd, phase = square_clock(8)
    current = np.where(pd > 0, 5e-9, -1e-9)
    mean, periods, period = characterise.averaged_current(t, pd, current, 0.5)
    assert mean == pytest.approx(2e-9, rel=0.02)
    assert period == pytest.approx(1e-6, rel=1e-3)
    assert periods >= 3


def test_averaged_current_drops_the_first_period():
    t, pd, phase = square_clock(8)
    current = np.where(t < 1.04e-6, 1e-6, 1e-9)
    mean, _, _ = characterise.averaged_current(t, pd, current, 0.5)
    assert mean == pytest.approx(1e-9, rel=1e-3)


def test_averaged_current_needs_periods():
    t, pd, _ = square_clock(3)
    with pytest.raises(ValueError):
        characterise.averaged_current(t, pd, np.zeros_like(t), 0.5)


def test_longer_run_follows_the_stretched_period():
    # edges every 20 us from 5 us on, in a 60 us run sized for a 4.5 us period
    t = np.linspace(0, 60e-6, 6001)
    pd = np.where(((t - 5e-6) % 20e-6 < 10e-6) & (t > 5e-6), 0.5, 0.0)
    length = characterise.longer_run(t, pd, 0.5, 60e-6)
    assert length >= 1.3 * 5 * 20e-6
    assert characterise.longer_run(t[:100], pd[:100], 0.5, 60e-6) == pytest.approx(150e-6)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "hold.dat"
    path.write_text(" time v(xdut.pd) i(vout)\n 0 0 1e-9\n 1e-6 zero 1e-9\n")
    with pytest.raises(ValueError):
        measure.load_wrdata(path, ["v(xdut.pd)", "i(vout)"])
    with pytest.raises(ValueError):
        measure.load_wrdata(tmp_path / "missing.dat", ["v(xdut.pd)", "i(vout)"])


def test_bench_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(characterise.CharacterisationError):
        characterise.Bench.from_environment()


# step and comparison

def single_pole(tau, step=10e-3, start=0.25):
    t = np.linspace(0, follower.STEP_AT + 40 * tau, 200001)
    y = np.where(t < follower.STEP_AT, start, start + step * (1 - np.exp(-(t - follower.STEP_AT) / tau)))
    return t, y


def test_model_step_gbw_single_pole():
    tau = 13e-6
    assert follower.model_step_gbw(*single_pole(tau)) == pytest.approx(1 / (2 * math.pi * tau), rel=0.01)
    assert follower.model_step_gbw(*single_pole(2 * tau)) == pytest.approx(1 / (4 * math.pi * tau), rel=0.01)


def test_model_step_gbw_refuses_wrong_or_unsettled_steps():
    with pytest.raises(ValueError):
        follower.model_step_gbw(*single_pole(13e-6, step=-10e-3))
    t, y = single_pole(13e-6)
    with pytest.raises(ValueError):
        follower.model_step_gbw(t[: len(t) // 20], y[: len(t) // 20])


def test_gbw_error_both_orders():
    assert follower.gbw_error_pct(12e3, 10e3) == pytest.approx(20)
    assert follower.gbw_error_pct(8e3, 10e3) == pytest.approx(20)
    assert follower.gbw_error_pct(10e3, 8e3) == pytest.approx(25)
    with pytest.raises(ValueError):
        follower.gbw_error_pct(10e3, 0)


# THD

def test_thd_known_harmonics():
    frequency = 20.0
    t = np.linspace(0, 4 / frequency, 80001)
    fundamental = 0.2 * np.sin(2 * math.pi * frequency * t)
    assert measure.thd_pct(t, 0.25 + fundamental, frequency, 2) < 1e-4
    third = 0.002 * np.sin(2 * math.pi * 3 * frequency * t + 0.3)
    assert measure.thd_pct(t, 0.25 + fundamental + third, frequency, 2) == pytest.approx(1.0, rel=1e-3)
    second = 0.001 * np.cos(2 * math.pi * 2 * frequency * t)
    both = 0.25 + fundamental + second + 0.6 * third
    assert measure.thd_pct(t, both, frequency, 2) == pytest.approx(math.hypot(0.5, 0.6), rel=1e-3)


def test_thd_refuses_short_or_garbled_records():
    t = np.linspace(0, 0.05, 1001)
    y = np.sin(2 * math.pi * 20 * t)
    with pytest.raises(ValueError):
        measure.thd_pct(t, y, 20.0, 2)
    with pytest.raises(ValueError):
        measure.thd_pct(t, y, 20.0, 1.5)
    y[10] = float("nan")
    with pytest.raises(ValueError):
        measure.thd_pct(t, y, 20.0, 1)


# the Verilog-A file against its Python equations

@pytest.mark.skipif(shutil.which("openvaf") is None or shutil.which("ngspice") is None,
                    reason="openvaf or ngspice is missing")
def test_verilog_a_matches_equations(tmp_path):
    osdi = characterise.compile_model(tmp_path)
    card = characterise.model_card(KNOWN)
    cases = [(0.25, 0.25 + d, 0.25, 0.5) for d in (-20e-3, -3e-3, 0.05e-3, 1e-3, 5e-3, 200e-3)]
    cases += [(0.05, 0.05 + 8e-3, 0.06, 0.5), (0.45, 0.45 - 8e-3, 0.45, 0.52)]
    lines = ["* model against its equations", card]
    for index, (vinn, vinp, vout, vdd) in enumerate(cases):
        lines += [f"vdd{index} dd{index} 0 {vdd}", f"vp{index} p{index} 0 {vinp}", f"vn{index} n{index} 0 {vinn}",
                  f"vo{index} o{index} 0 {vout}", f"n{index} dd{index} 0 dd{index} p{index} n{index} o{index} rotor_ota_avg"]
    lines += [".control", f"pre_osdi {osdi}", "op"]
    lines += [f"print i(vo{index})" for index in range(len(cases))]
    lines += ["echo equations deck finished", "quit", ".endc", ".end"]
    deck = tmp_path / "check.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert "equations deck finished" in done.stdout
    for index, (vinn, vinp, vout, vdd) in enumerate(cases):
        line = next(line for line in done.stdout.splitlines() if line.startswith(f"i(vo{index})"))
        # the source's current flows from the node into it, so it is the current the model sources
        simulated = float(line.split("=")[1])
        expected = equations.output_current(KNOWN, vinp, vinn, vout, vdd, enable=vdd)
        assert simulated == pytest.approx(expected, rel=1e-3, abs=1e-13), (index, simulated, expected)


# committed parameters

def test_change_against_committed_both_orders():
    changed = dict(KNOWN, gmn_mid=2 * KNOWN["gmn_mid"])
    assert collect.change_pct(changed, KNOWN) == pytest.approx(100)
    assert collect.change_pct(KNOWN, changed) == pytest.approx(50)
    assert collect.change_pct(KNOWN, KNOWN) == 0
    # edges, ks and go are left out
    assert collect.change_pct(dict(KNOWN, vp_mid=5e-3, ks=1.0), KNOWN) == 0


def test_change_refuses_missing_or_bad_parameters():
    with pytest.raises(ValueError):
        collect.change_pct({k: v for k, v in KNOWN.items() if k != "ion_p"}, KNOWN)
    with pytest.raises(ValueError):
        collect.change_pct(dict(KNOWN, gmp_lo=0.0), KNOWN)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.csv"
    names = ["corner"] + list(equations.PARAMETERS)
    path.write_text("# generated\n" + ",".join(names) + "\n" + ",".join(["tt"] + [repr(KNOWN[n]) for n in names[1:]]) + "\n")
    assert collect.read_parameters(path)["tt"] == pytest.approx(KNOWN)
    path.write_text(",".join(names) + "\n" + ",".join(["tt"] + ["x"] * (len(names) - 1)) + "\n")
    with pytest.raises(ValueError):
        collect.read_parameters(path)
    with pytest.raises(ValueError):
        collect.read_parameters(tmp_path / "none.csv")


# maximum time step of the transistor runs

@pytest.mark.parametrize("text, value", [("1.25n", 1.25e-9), ("10ns", 10e-9), ("2e-9", 2e-9), ("0.5u", 0.5e-6)])
def test_spice_times_are_read_with_their_prefix(text, value):
    assert characterise.seconds(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1.25x", "-1n", "0", "1..5n"])
def test_garbled_times_are_refused(text):
    with pytest.raises(characterise.CharacterisationError):
        characterise.seconds(text)


def test_maximum_step_follows_the_corner():
    for corner, step in characterise.MAX_STEP.items():
        assert characterise.max_step({"SIGNOFF_CORNER": corner}) == step


def test_maxstep_parameter_replaces_the_corner_step():
    assert characterise.max_step({"SIGNOFF_CORNER": "ff", "SIGNOFF_MAXSTEP": "0.3125n"}) == pytest.approx(0.3125e-9)


def test_unknown_corner_has_no_maximum_step():
    with pytest.raises(characterise.CharacterisationError, match="no maximum time step"):
        characterise.max_step({"SIGNOFF_CORNER": "nokit_corner"})
    with pytest.raises(characterise.CharacterisationError):
        characterise.max_step({})
