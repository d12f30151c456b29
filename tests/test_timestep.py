import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))

import runs  # noqa: E402
import timestep  # noqa: E402

NS = 1e-9
ROWS = [
    {"name": "follow", "figure": "level.error_mv", "max": 20, "at": {"cload": "150p", "level": [0.1, 0.5, 0.9]}},
    {"name": "follow_tt", "figure": "level.error_mv", "max": 20, "corners": ["tt"],
     "at": {"cload": "150p", "level": [0.1, 0.5, 0.9]}},
    {"name": "power", "figure": "level.power_nw", "max": 300, "corners": ["tt"],
     "at": {"cload": "150p", "level": [0.1, 0.5, 0.9]}},
    {"name": "offset", "figure": "offset.offset_mv", "min": -20, "max": 20, "samples": 20, "corners": ["tt"],
     "at": {"cload": "15p"}},
    {"name": "gbw", "figure": "step.gbw_khz", "min": 2, "at": {"cload": "150p"}},
    {"name": "overshoot", "figure": "step.overshoot_pct", "max": 15, "at": {"cload": ["15p", "150p"]}},
    {"name": "stability", "figure": "step.overshoot_pct", "max": 15, "at": {"cload": "15p", "level": [0.1, 0.9]}},
    {"name": "ripple", "figure": "ripple.ripple_mv", "max": 2, "at": {"cload": "150p"}},
    {"name": "ripple_step", "figure": "ripple.halving_change_mv", "max": 0.2, "at": {"cload": "150p"}},
    {"name": "static_error", "figure": "static.error_mv", "max": 3, "at": {"cload": "15p"}},
    {"name": "static_error_mismatch", "figure": "static.error_mv", "max": 3, "samples": 5, "corners": ["tt"],
     "at": {"cload": "15p"}},
]
DECK_LINE = ".param maxstep={vdd < 0.475 ? 5n : (vdd < 0.525 ? 2.5n : 1.25n)}\n"
CORNER_VDD = {"tt": 0.5, "ss": 0.45, "ff": 0.55}


DEFAULTS = {"vdd": "0.5", "cload": "150p", "level": "0.5"}


def outcome(bench, step, figures=None, reason="", stand_in=None):
    job = timestep.Job(bench, "tt", (("cload", "150p"),), step, 0)
    return timestep.Outcome(job, 0, figures or {}, reason, stand_in or {})


def tolerance_at(bench, point):
    return timestep.judged(ROWS, bench, DEFAULTS)[point]


LEVEL_10 = (("cload", "150p"), ("level", "0.1"))
RIPPLE = (("cload", "150p"),)


# configuration

def test_tolerance_is_a_tenth_of_the_row_limit():
    assert tolerance_at("level", LEVEL_10) == {"error_mv": pytest.approx(2.0), "power_nw": pytest.approx(30.0)}
    assert tolerance_at("offset", (("cload", "15p"),)) == {"offset_mv": pytest.approx(2.0)}
    assert tolerance_at("ripple", RIPPLE) == {"ripple_mv": pytest.approx(0.2)}


def test_figure_is_judged_only_where_its_row_runs():
    found = timestep.judged(ROWS, "step", DEFAULTS)
    assert found[(("cload", "150p"), ("level", "0.5"))] == {"gbw_khz": pytest.approx(0.2), "overshoot_pct": pytest.approx(1.5)}
    assert found[(("cload", "15p"), ("level", "0.1"))] == {"overshoot_pct": pytest.approx(1.5)}


def test_figure_is_judged_only_at_the_corners_of_its_rows():
    assert timestep.judged(ROWS, "level", DEFAULTS, "ff")[LEVEL_10] == {"error_mv": pytest.approx(2.0)}
    assert timestep.judged(ROWS, "level", DEFAULTS, "tt")[LEVEL_10] == {"error_mv": pytest.approx(2.0),
                                                                       "power_nw": pytest.approx(30.0)}
    with pytest.raises(runs.DesignError, match="at ss"):
        timestep.judged(ROWS, "offset", DEFAULTS, "ss")


def test_bench_runs_only_where_a_row_reads_it():
    assert timestep.bench_corners(ROWS, "offset") == ["tt"]
    assert timestep.bench_corners(ROWS, "level") == ["tt", "ss", "ff"]
    assert timestep.bench_corners(ROWS, "supply") == []


def test_figure_of_two_rows_takes_the_tighter_tolerance_in_either_order():
    loose = {"name": "a", "figure": "b.x", "max": 30}
    tight = {"name": "c", "figure": "b.x", "max": 3}
    assert timestep.judged([loose, tight], "b", {})[()]["x"] == pytest.approx(0.3)
    assert timestep.judged([tight, loose], "b", {})[()]["x"] == pytest.approx(0.3)


@pytest.mark.parametrize("row", [{"name": "a", "figure": "b.x"}, {"name": "a", "figure": "b.x", "max": 0}])
def test_row_without_limit_is_refused(row):
    with pytest.raises(runs.DesignError):
        timestep.judged([row], "b", {})


def test_points_are_every_distinct_combination():
    assert list(timestep.judged(ROWS, "level", DEFAULTS)) == [
        (("cload", "150p"), ("level", "0.1")), (("cload", "150p"), ("level", "0.5")), (("cload", "150p"), ("level", "0.9"))]
    assert list(timestep.judged(ROWS, "static", DEFAULTS)) == [(("cload", "15p"),)]
    with pytest.raises(runs.DesignError):
        timestep.judged(ROWS, "supply", DEFAULTS)


def test_point_names_the_deck_default_where_its_row_is_silent():
    # signoff's --at cload=15p alone would also run the stability row's levels at 15 pF
    found = list(timestep.judged(ROWS, "step", {"cload": "150p", "level": "0.5"}))
    assert found == [(("cload", "150p"), ("level", "0.5")), (("cload", "15p"), ("level", "0.5")),
                     (("cload", "15p"), ("level", "0.1")), (("cload", "15p"), ("level", "0.9"))]
    with pytest.raises(runs.DesignError, match="no default for level"):
        timestep.judged(ROWS, "step", {"cload": "150p"})


def test_own_halving_row_adds_its_point_but_no_figure():
    rows = [row for row in ROWS if row["name"] == "ripple_step"]
    assert timestep.judged(rows, "ripple", DEFAULTS) == {RIPPLE: {}}


def test_deck_defaults_are_the_last_param_values():
    assert timestep.deck_defaults("step")["level"] == "0.5"
    assert timestep.deck_defaults("model") == {}


def test_sampled_bench_runs_two_samples():
    assert timestep.samples_for(ROWS, "offset") == 2
    assert timestep.samples_for(ROWS, "static") == 0
    assert timestep.samples_for(ROWS, "level") == 0


def test_deck_step_follows_the_corner_supply():
    steps = timestep.deck_steps("* deck\n" + DECK_LINE, CORNER_VDD, "deck")
    assert steps == {"tt": pytest.approx(2.5 * NS), "ss": pytest.approx(5 * NS), "ff": pytest.approx(1.25 * NS)}


@pytest.mark.parametrize("text", ["* no step\n", DECK_LINE + DECK_LINE, DECK_LINE.replace("2.5n", "fast"),
                                  ".param maxstep=2n\n"])
def test_missing_repeated_or_garbled_deck_step_is_refused(text):
    with pytest.raises(runs.DesignError):
        timestep.deck_steps(text, CORNER_VDD, "deck")


def test_every_bench_deck_has_a_step_at_every_corner():
    for bench in timestep.DECK_BENCHES:
        steps = timestep.bench_steps(bench, CORNER_VDD)
        assert sorted(steps) == sorted(CORNER_VDD)


def test_finished_folder_needs_the_signoff_log(tmp_path, monkeypatch):
    monkeypatch.setattr(timestep, "WORK", tmp_path)
    job = timestep.Job("level", "tt", (("cload", "150p"),), 2.5 * NS, 0)
    assert not timestep.finished(job)
    job.folder.mkdir(parents=True)
    assert not timestep.finished(job)
    (job.folder / "signoff.log").write_text("")
    assert not timestep.finished(job)
    (job.folder / "signoff.log").write_text("level tt cload=150p: error_mv=0.8\n")
    assert not timestep.finished(job)
    (job.folder / "signoff.log").write_text("level tt: error_mv=0.8\nNot a sign-off. Schematic of rotor_ota; runs in x\n")
    assert timestep.finished(job)


def test_job_passes_the_step_and_the_point():
    job = timestep.Job("step", "ff", (("cload", "15p"), ("level", "0.1")), 1.25 * NS, 0)
    arguments = job.arguments()
    assert arguments[:4] == [timestep.CONFIG, "step", "--corner", "ff"]
    assert "maxstep=1.25n" in arguments
    assert arguments[-4:] == ["--at", "cload=15p", "--at", "level=0.1"]


# comparison

def test_moves_within_a_tenth_pass_and_beyond_fail():
    tolerance = tolerance_at("ripple", RIPPLE)
    assert timestep.compare(outcome("ripple", 2.5 * NS, {"ripple_mv": 0.62}),
                            outcome("ripple", 1.25 * NS, {"ripple_mv": 0.49}), tolerance).verdict == "pass"
    assert timestep.compare(outcome("ripple", 5 * NS, {"ripple_mv": 1.95}),
                            outcome("ripple", 2.5 * NS, {"ripple_mv": 0.62}), tolerance).verdict == "fail"
    assert timestep.compare(outcome("ripple", 5 * NS, {"ripple_mv": 0.62}),
                            outcome("ripple", 2.5 * NS, {"ripple_mv": 1.95}), tolerance).verdict == "fail"


def test_unjudged_and_own_figures_are_not_compared():
    tolerance = tolerance_at("ripple", RIPPLE)
    coarse = outcome("ripple", 2 * NS, {"ripple_mv": 0.5, "aggressor_stages": 8, "halving_change_mv": 0.9})
    fine = outcome("ripple", NS, {"ripple_mv": 0.5, "aggressor_stages": 3, "halving_change_mv": 0.0})
    assert timestep.compare(coarse, fine, tolerance).verdict == "pass"


def test_figure_at_one_step_only_fails_in_either_order():
    tolerance = tolerance_at("level", LEVEL_10)
    some = outcome("level", 2 * NS, {"error_mv": 1.0, "power_nw": 130.0})
    none = outcome("level", NS, reason="not settled")
    assert timestep.compare(some, none, tolerance).verdict == "fail"
    assert timestep.compare(none, some, tolerance).verdict == "fail"


def test_stand_in_decides_where_no_figure_is_printed():
    tolerance = tolerance_at("level", LEVEL_10)
    near = timestep.compare(outcome("level", 2 * NS, stand_in={"level.dat": 0.2500}),
                            outcome("level", NS, stand_in={"level.dat": 0.2501}), tolerance)
    far = timestep.compare(outcome("level", 2 * NS, stand_in={"level.dat": 0.2500}),
                           outcome("level", NS, stand_in={"level.dat": 0.2503}), tolerance)
    assert near.verdict == "pass"
    assert far.verdict == "fail"


def test_nothing_to_compare_is_undecided_not_a_pass():
    tolerance = tolerance_at("level", LEVEL_10)
    found = timestep.compare(outcome("level", 2 * NS, reason="x"), outcome("level", NS, reason="y"), tolerance)
    assert found.verdict == "undecided"
    half = timestep.compare(outcome("level", 2 * NS, stand_in={"level.dat": 0.25}), outcome("level", NS), tolerance)
    assert half.verdict == "undecided"


def test_ladders_take_the_bench_entry_over_the_corner():
    given = dict(timestep.parse_ladder(text) for text in ["ff=2n,1n", "step@ff=1n,0.5n,0.25n"])
    found = timestep.ladders(["level", "step"], ["ff", "tt"], CORNER_VDD, given)
    assert found[("level", "ff")] == [2 * NS, 1 * NS]
    assert found[("step", "ff")] == pytest.approx([1 * NS, 0.5 * NS, 0.25 * NS])
    own = timestep.bench_steps("level", CORNER_VDD)["tt"]
    assert found[("level", "tt")] == [own, own / 2]


def test_own_halving_bench_runs_its_own_step_alone():
    found = timestep.ladders(["ripple", "level"], ["tt"], CORNER_VDD, {})
    assert found[("ripple", "tt")] == [pytest.approx(2.5 * NS)]
    assert found[("level", "tt")] == [pytest.approx(2.5 * NS), pytest.approx(1.25 * NS)]


@pytest.mark.parametrize("text", ["nokit=1n", "ff", "ff=", "ff=fast", "nobench@ff=1n", "a@b@ff=1n"])
def test_garbled_ladders_are_refused(text):
    with pytest.raises(runs.DesignError):
        timestep.parse_ladder(text)


def test_halvings_pair_only_exact_halves():
    assert timestep.halvings([10 * NS, 5 * NS, 2.5 * NS, 1 * NS]) == [(10 * NS, 5 * NS), (5 * NS, 2.5 * NS)]
    assert timestep.halvings([1.25 * NS, 2.5 * NS]) == [(2.5 * NS, 1.25 * NS)]


@pytest.mark.parametrize("verdicts, chosen", [
    ({(4, 2): "fail", (2, 1): "pass", (1, 0.5): "pass"}, 2),
    ({(4, 2): "pass", (2, 1): "fail", (1, 0.5): "pass"}, 1),
    ({(4, 2): "pass", (2, 1): "pass", (1, 0.5): "fail"}, None),
    ({(4, 2): "pass", (2, 1): "undecided", (1, 0.5): "pass"}, 1),
    ({(4, 2): "pass", (2, 1): "pass", (1, 0.5): "pass"}, 4),
    ({}, None),
])
def test_chosen_step_passes_every_halving_below_it(verdicts, chosen):
    assert timestep.chosen_step(verdicts) == chosen


def test_pair_verdict_over_points():
    assert timestep.pair_verdict(["pass", "pass"]) == "pass"
    assert timestep.pair_verdict(["pass", "undecided"]) == "undecided"
    assert timestep.pair_verdict(["undecided", "fail"]) == "fail"
    assert timestep.pair_verdict([]) == "undecided"


# stand-in

def write_record(path, t, out, clock, supply=0.5):
    table = np.column_stack([t, out, clock, supply + 0 * t])
    lines = ["time v(out) v(xdut.xota.pd) v(vdd)"] + [" ".join(f"{value:.12e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def test_stand_in_is_the_mean_over_whole_periods(tmp_path):
    t = np.linspace(0, 300e-6, 300001)
    clock = 0.5 * (np.mod(t, 10e-6) < 5e-6)
    out = 0.2 + 1e-3 * np.sin(2 * math.pi * t / 10e-6)
    write_record(tmp_path / "level.dat", t, out, clock)
    found = timestep.stand_in(tmp_path, ["level.dat", "absent.dat"])
    assert list(found) == ["level.dat"]
    assert found["level.dat"] == pytest.approx(0.2, abs=1e-6)


def test_stand_in_needs_a_whole_period(tmp_path):
    t = np.linspace(0, 300e-6, 30001)
    write_record(tmp_path / "level.dat", t, 0.2 + 0 * t, 0 * t)
    assert timestep.stand_in(tmp_path, ["level.dat"]) == {}


def test_garbled_record_fails(tmp_path):
    (tmp_path / "level.dat").write_text("time v(out) v(xdut.xota.pd) v(vdd)\n0 0.2 x 0.5\n")
    with pytest.raises(ValueError):
        timestep.stand_in(tmp_path, ["level.dat"])


# report

def ripple_outcome(step, ripple, seed=0, change=None, stand_in=None):
    job = timestep.Job("ripple", "ff", RIPPLE, step, 0)
    figures = {"ripple_mv": ripple} if ripple is not None else {}
    if change is not None:
        figures["halving_change_mv"] = change
    return timestep.Outcome(job, seed, figures, "", stand_in or {})


def level_outcome(step, error, seed=0):
    job = timestep.Job("level", "ff", LEVEL_10, step, 0)
    return timestep.Outcome(job, seed, {"error_mv": error}, "", {})


# the ff level bench judged at 10% of supply alone; its rows judge 50% and 90% too
LEVEL_TOLERANCE = {("level", "ff"): {LEVEL_10: timestep.judged(ROWS, "level", DEFAULTS, "ff")[LEVEL_10]}}
RIPPLE_TOLERANCE = {("ripple", "ff"): timestep.judged(ROWS, "ripple", DEFAULTS, "ff")}


def test_report_chooses_the_step_whose_halvings_all_pass():
    # ff follower error at 10% of supply: 5.41, 10.01 and 10.12 mV against a 2 mV tolerance
    outcomes = [level_outcome(2.5 * NS, 5.41), level_outcome(1.25 * NS, 10.01), level_outcome(0.625 * NS, 10.12)]
    text, rows = timestep.report(outcomes, LEVEL_TOLERANCE, "make -C design timestep", "note")
    assert rows == [["level", "ff", "2.5n, 1.25n, 0.625n", "1.25n"]]
    assert "2.5n to 1.25n" in text and "| fail |" in text


def test_report_pairs_runs_by_seed():
    outcomes = [level_outcome(2 * NS, 5.0, seed=1), level_outcome(1 * NS, 5.0, seed=1),
                level_outcome(2 * NS, 9.0, seed=2), level_outcome(1 * NS, 4.0, seed=2)]
    _, rows = timestep.report(outcomes, LEVEL_TOLERANCE, "make -C design timestep", "note")
    assert rows[0][3].startswith("none (fail")


def test_report_with_a_missing_run_is_undecided():
    outcomes = [level_outcome(2 * NS, 5.0), level_outcome(1 * NS, 5.0), level_outcome(2 * NS, 5.0, seed=3)]
    _, rows = timestep.report(outcomes, LEVEL_TOLERANCE, "make -C design timestep", "note")
    assert rows[0][3] == "none (undecided at the finest halving)"


# the ripple bench's own halving: ff ripple 0.527 mV at 1.25 ns, 0.502 mV at 0.625 ns

@pytest.mark.parametrize("change, verdict", [(0.025, "pass"), (0.2, "pass"), (0.21, "fail"), (7.9, "fail")])
def test_own_halving_is_judged_by_its_change(change, verdict):
    tolerance = RIPPLE_TOLERANCE[("ripple", "ff")][RIPPLE]
    assert timestep.own_compare(ripple_outcome(1.25 * NS, 0.527, change=change), tolerance).verdict == verdict


def test_own_halving_with_a_ripple_but_no_change_fails():
    tolerance = RIPPLE_TOLERANCE[("ripple", "ff")][RIPPLE]
    assert timestep.own_compare(ripple_outcome(1.25 * NS, 0.527), tolerance).verdict == "fail"


@pytest.mark.parametrize("means, verdict", [((0.2500, 0.2501), "pass"), ((0.2500, 0.2505), "fail"),
                                            ((0.2505, 0.2500), "fail"), ((0.25, None), "undecided")])
def test_own_halving_without_figures_takes_the_stand_in(means, verdict):
    tolerance = RIPPLE_TOLERANCE[("ripple", "ff")][RIPPLE]
    stand_in = {name: value for name, value in zip(("ripple.dat", "ripple_half.dat"), means) if value is not None}
    found = timestep.own_compare(ripple_outcome(5 * NS, None, stand_in=stand_in), tolerance)
    assert found.verdict == verdict


def test_report_chooses_the_own_step_when_its_halving_passes():
    _, rows = timestep.report([ripple_outcome(1.25 * NS, 0.527, change=0.025)], RIPPLE_TOLERANCE, "m", "note")
    assert rows == [["ripple", "ff", "1.25n", "1.25n"]]
    text, rows = timestep.report([ripple_outcome(10 * NS, 9.81, change=7.9)], RIPPLE_TOLERANCE, "m", "note")
    assert rows == [["ripple", "ff", "10n", "none (fail at the finest halving)"]]
    assert "10n to 5n, the bench's own second run" in text


# runs read back from a signoff run

def test_parameter_values_compare_as_numbers():
    assert timestep.same_value("150p", "1.5e-10")
    assert timestep.same_value("0.1", "0.10")
    assert not timestep.same_value("15p", "150p")
    assert not timestep.same_value("0.9", "0.1")


@pytest.mark.parametrize("vdd, step", [(0.45, 5), (0.5, 2.5), (0.55, 1.25)])
def test_run_step_is_the_deck_line_at_the_run_supply(vdd, step):
    assert timestep.deck_run_step(DECK_LINE, vdd, "run.sp") == pytest.approx(step * NS)


def test_run_step_takes_the_last_maxstep_line():
    assert timestep.deck_run_step(DECK_LINE + ".param maxstep=0.625n\n", 0.5, "run.sp") == pytest.approx(0.625 * NS)
    with pytest.raises(runs.DesignError):
        timestep.deck_run_step("* none\n", 0.5, "run.sp")


def signoff_run_folder(root, name, vdd, level, seed=1, mismatch=0, step_line=DECK_LINE, post="error_mv = 10.01\n"):
    folder = root / "spec" / "level" / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run\n.option seed={seed}\n.param vdd={vdd}\n.param cload=150p level=0.5\n"
                                   f"{step_line}.param level={level}\n.param MC_MM_SWITCH={mismatch}\n")
    (folder / "post.log").write_text(post)
    return folder


def test_signoff_run_gives_the_point_at_its_corner(tmp_path):
    signoff_run_folder(tmp_path, "ff_cload_150p_level_0.1", 0.55, 0.1)
    signoff_run_folder(tmp_path, "ff_cload_150p_level_0.9", 0.55, 0.9, post="error_mv = 0.68\n")
    signoff_run_folder(tmp_path, "tt_cload_150p_level_0.1", 0.5, 0.1, post="error_mv = 0.78\n")
    [found] = timestep.signoff_run_outcome(timestep.Job("level", "ff", LEVEL_10, 1.25 * NS, 0), tmp_path)
    assert found.figures == {"error_mv": 10.01}
    [found] = timestep.signoff_run_outcome(timestep.Job("level", "tt", LEVEL_10, 2.5 * NS, 0), tmp_path)
    assert found.figures == {"error_mv": 0.78}


def test_signoff_run_at_another_step_or_without_the_point_fails(tmp_path):
    signoff_run_folder(tmp_path, "ff_cload_150p_level_0.1", 0.55, 0.1)
    with pytest.raises(runs.DesignError, match="not 0.625n"):
        timestep.signoff_run_outcome(timestep.Job("level", "ff", LEVEL_10, 0.625 * NS, 0), tmp_path)
    with pytest.raises(runs.DesignError, match="0 runs"):
        timestep.signoff_run_outcome(timestep.Job("level", "ss", LEVEL_10, 5 * NS, 0), tmp_path)
    with pytest.raises(runs.DesignError, match="no run folders"):
        timestep.signoff_run_outcome(timestep.Job("step", "ff", LEVEL_10, 1.25 * NS, 0), tmp_path)


def test_signoff_run_samples_are_the_first_ones(tmp_path):
    signoff_run_folder(tmp_path, "tt_cload_150p_level_0.1", 0.5, 0.1, seed=1, mismatch=0)
    for index in (3, 1, 2):
        signoff_run_folder(tmp_path, f"tt_cload_150p_level_0.1_sample_{index}", 0.5, 0.1, seed=index, mismatch=1)
    found = timestep.signoff_run_outcome(timestep.Job("level", "tt", LEVEL_10, 2.5 * NS, 2), tmp_path)
    assert [outcome.seed for outcome in found] == [1, 2]
    [found] = timestep.signoff_run_outcome(timestep.Job("level", "tt", LEVEL_10, 2.5 * NS, 0), tmp_path)
    assert found.seed == 0


def command_folder(root, text):
    job = timestep.Job("model", "tt", (), 2.5 * NS, 0)
    folder = job.folder / "spec" / "model" / "tt_maxstep_2.5n"
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "command.log").write_text(text)
    return job


def test_command_bench_figures_come_from_its_log(tmp_path, monkeypatch):
    monkeypatch.setattr(timestep, "WORK", tmp_path)
    job = command_folder(tmp_path, "note: transistor runs at 2.5 ns\ngbw_error_pct = 22.66\nparameter_change_pct = 298.4\n")
    [found] = timestep.read_outcome(job)
    assert found.figures == {"gbw_error_pct": 22.66, "parameter_change_pct": 298.4}


def test_command_bench_without_figures_keeps_its_reason(tmp_path, monkeypatch):
    monkeypatch.setattr(timestep, "WORK", tmp_path)
    job = command_folder(tmp_path, "note: x\nmodel: the far point carries 8268 nA\n")
    [found] = timestep.read_outcome(job)
    assert found.figures == {}
    assert "far point" in found.reason


@pytest.mark.parametrize("text", [None, "gbw_error_pct = fast\n"])
def test_command_bench_missing_or_garbled_log_fails(tmp_path, monkeypatch, text):
    monkeypatch.setattr(timestep, "WORK", tmp_path)
    job = command_folder(tmp_path, text)
    with pytest.raises((runs.DesignError, timestep.signoff_points.PointError)):
        timestep.read_outcome(job)


def test_coarse_runs_must_come_from_the_same_blocks_and_benches(tmp_path):
    project = tmp_path / "clone"
    for folder in ("blocks", "benches", "model"):
        (project / folder).mkdir(parents=True)
        for path in (timestep.runs.ROOT / folder).iterdir():
            if path.is_file():
                (project / folder / path.name).write_bytes(path.read_bytes())
    out = project / "build" / "signoff" / "rotor_follower"
    out.mkdir(parents=True)
    assert timestep.coarse_source(out)[0] == project.resolve()
    deck = project / "benches" / "level.sp"
    deck.write_text(deck.read_text().replace("2.5n", "10n"))
    with pytest.raises(runs.DesignError, match="level.sp differs"):
        timestep.coarse_source(out)
    with pytest.raises(runs.DesignError, match="not a PROJECT"):
        timestep.coarse_source(tmp_path)


def test_written_again_only_from_finished_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(timestep, "WORK", tmp_path)
    job = command_folder(tmp_path, "gbw_error_pct = 22.66\n")
    with pytest.raises(runs.DesignError, match="no finished"):
        timestep.read_finished(job)
    (job.folder / "signoff.log").write_text("model tt: gbw_error_pct=22.66\nNot a sign-off. Schematic of rotor_ota\n")
    [found] = timestep.read_finished(job)
    assert found.figures == {"gbw_error_pct": 22.66}


def test_report_rows_do_not_follow_the_order_of_the_runs():
    first = [level_outcome(2 * NS, 5.0, seed=2), level_outcome(1 * NS, 5.1, seed=2),
             level_outcome(2 * NS, 9.0, seed=1), level_outcome(1 * NS, 9.1, seed=1)]
    texts = [timestep.report(order, LEVEL_TOLERANCE, "m", "note")[0] for order in (first, first[::-1])]
    assert texts[0] == texts[1]
    assert texts[0].index("seed 1 |") < texts[0].index("seed 2 |")


def test_report_from_runs_names_the_way_it_was_written_again():
    outcomes = [level_outcome(2 * NS, 5.0), level_outcome(1 * NS, 5.0)]
    made = timestep.report(outcomes, LEVEL_TOLERANCE, "make -C design timestep", "note", from_runs=True)[0]
    assert "`make -C design timestep FROM_RUNS=1`" in made
    python = timestep.report(outcomes, LEVEL_TOLERANCE, "python3 design/timestep.py --bench level", "note",
                             from_runs=True)[0]
    assert "`python3 design/timestep.py --bench level --from-runs`" in python and "FROM_RUNS" not in python


@pytest.mark.parametrize("name", ["../timestep", "results", "timestep", "timestep_", "timestep/x", ""])
def test_a_record_name_outside_the_results_pattern_fails_before_any_run(name, tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "design" / "timestep.py"), "--bench", "nobench", "--record", name],
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode != 0
    assert "--record" in done.stderr and "nobench" not in done.stderr


def test_a_judged_point_with_no_run_at_any_step_leaves_the_halving_undecided():
    tolerance = {("level", "ff"): timestep.judged(ROWS, "level", DEFAULTS, "ff")}
    assert len(tolerance[("level", "ff")]) == 3
    text, rows = timestep.report([level_outcome(2 * NS, 5.0), level_outcome(1 * NS, 5.0)], tolerance, "m", "note")
    assert rows == [["level", "ff", "2n, 1n", "none (undecided at the finest halving)"]]
    assert text.count("a run is missing") == 2
