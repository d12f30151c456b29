import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NOKIT = CASES / "model_library" / "nokit.lib.spice"
sys.path.insert(0, str(ROOT / "design"))

import carried  # noqa: E402
import pulse_loss  # noqa: E402
import runs  # noqa: E402
import slopes  # noqa: E402
import tdelay  # noqa: E402


def corner(name, process="ff", res="typ", cap="typ"):
    return runs.Corner(name, process, 0.55, 70.0, res, cap, "ff")


# corner sets

def test_corner_sets():
    assert [corner.name for corner in runs.corner_set("main")] == ["tt", "ss", "ff"]
    assert runs.corner_set("crossings") == runs.CROSSINGS
    assert [corner.name for corner in runs.corner_set("sf, ff_low_hot")] == ["sf", "ff_low_hot"]


@pytest.mark.parametrize("text", ["", "nokit", "sf,sf", "sf,"])
def test_unknown_or_repeated_corners_fail(text):
    with pytest.raises(runs.DesignError):
        runs.corner_set(text)


def test_main_corners_are_unchanged():
    assert [(c.name, c.process, c.vdd, c.temp, c.res, c.cap) for c in runs.MAIN] == [
        ("tt", "tt", 0.5, 27.0, "typ", "typ"),
        ("ss", "ss", 0.45, 0.0, "typ", "typ"),
        ("ff", "ff", 0.55, 70.0, "typ", "typ"),
    ]


def test_every_corner_borrows_main_run_lengths():
    assert {corner.run_lengths for corner in runs.MAIN + runs.CROSSINGS} <= {"tt", "ss", "ff"}


def test_only_main_writes_design_results():
    assert runs.results_folder("main") == runs.HERE / "results"
    assert runs.results_folder("sf,fs") == ROOT / "build" / "design" / "sf+fs"


# model lines

def test_typical_passives_keep_the_library_section():
    assert runs.model_lines(NOKIT, runs.MAIN[0]) == [f".lib {NOKIT} tt"]
    assert runs.model_lines(NOKIT, corner("ff")) == [f".lib {NOKIT} ff"]


def test_passive_corner_writes_the_section_out_with_its_files_swapped():
    lines = runs.model_lines(NOKIT, corner("ff_rc_high", res="high", cap="high"))
    folder = NOKIT.parent
    assert lines == [
        ".param mc_mm_switch=0",
        f".include {folder / 'continuous/parameters_fet_ff.spice'}",
        f".include {folder / 'continuous/parameters_res_high.spice'}",
        f".include {folder / 'continuous/parameters_cap_high.spice'}",
        f".include {folder / 'rescap/res_high__cap_high.spice'}",
        f".include {folder / 'rescap/res_high__cap_high__lin.spice'}",
    ]


def test_low_passives_on_tt_with_a_quoted_include():
    lines = runs.model_lines(NOKIT, runs.Corner("tt_low", "tt", 0.5, 27.0, "low", "low", "tt"))
    assert f".include {NOKIT.parent / 'continuous/parameters_fet_tt.spice'}" in lines
    assert any(line.endswith("res_low__cap_low.spice") for line in lines)
    assert not any("nom" in line or "typical" in line for line in lines)


@pytest.mark.parametrize(
    "case, match",
    [
        (corner("fs", process="fs", res="high", cap="high"), "no section fs"),
        (corner("ss", process="ss", res="low", cap="low"), "no parameters_res_nom"),
        (corner("ff", res="high", cap="typ"), "must both be"),
        (corner("ff", res="hot", cap="hot"), "must both be"),
    ],
)
def test_bad_passive_corners_fail(case, match):
    with pytest.raises(runs.DesignError, match=match):
        runs.model_lines(NOKIT, case)


def test_missing_library_fails(tmp_path):
    with pytest.raises(runs.DesignError):
        runs.model_lines(tmp_path / "nokit.lib.spice", corner("ff", res="low", cap="low"))


def test_main_deck_header_keeps_its_form():
    run = runs.Run("tt_0", "tdelay", runs.MAIN[0], {}, {"tstop": 1e-6}, pathlib.Path("/blocks"))
    lines = run.top_deck(NOKIT).splitlines()
    assert lines[:3] == ["* tdelay at tt, 0.5 V, 27 C", f".lib {NOKIT} tt", ".temp 27"]


def test_crossing_deck_header_names_its_passives():
    run = runs.Run("x", "tdelay", corner("ff_rc_high", res="high", cap="high"), {}, {"tstop": 1e-6}, pathlib.Path("/b"))
    text = run.top_deck(NOKIT)
    assert text.startswith("* tdelay at ff_rc_high, 0.55 V, 70 C, res high, cap high\n")
    assert ".lib " not in text


# summaries

@pytest.mark.parametrize(
    "row",
    [("nokit", "ratio 1.2", "met"), ("sf", "", "met"), ("sf", "ratio 1.2", "passed")],
)
def test_summary_text_refuses_bad_rows(row, monkeypatch):
    monkeypatch.setattr(runs, "CORNERS", runs.CROSSINGS)
    with pytest.raises(runs.DesignError):
        runs.summary_text("slopes", [row])


@pytest.fixture
def typical_only(monkeypatch):
    monkeypatch.setattr(runs, "CORNERS", runs.MAIN[:1])
    return runs.MAIN[0]


@pytest.mark.parametrize("up, down, status", [(1.0, 1.4, "met"), (1.4, 1.0, "met"), (1.0, 1.6, "missed"), (1.6, 1.0, "missed")])
def test_slopes_summary_judges_the_worst_level(typical_only, up, down, status):
    found = {(typical_only, level): {"slopes": {"up": 1.0, "down": 1.2}} for level in slopes.LEVELS}
    found[(typical_only, 0.9)] = {"slopes": {"up": up, "down": down}}
    [(name, figures, judged)] = slopes.summary(found)
    assert (name, judged) == ("tt", status)
    assert figures.startswith("ratio 1.2, 1.2, ")


def test_pulse_loss_summary(typical_only):
    ramps = {"tt": 100e-9}
    small = {"raise": 1e-9, "lower": 1.2e-9}  # 0.4 and 0.48 mV at 40 mV over 100 ns
    large = {"raise": 1e-9, "lower": 2e-9}
    lost = {"raise": 1e-9, "lower": "the charge stays below 50% of I_ON x dt"}
    for widths, status in ((small, "met"), (large, "missed"), (lost, "could not run")):
        [(_, figures, judged)] = pulse_loss.summary({typical_only: {"coarse": widths, "widths": widths}}, ramps)
        assert judged == status
        assert figures.startswith("dead zone 0.4 mV (raise), ")


@pytest.mark.parametrize("fractions, status", [((0.1, -0.15), "met"), ((0.1, -0.25), "missed"), ((0.25, 0.1), "missed")])
def test_carried_summary_takes_the_equaliser_rows(typical_only, fractions, status):
    found = {(typical_only, "equaliser", vd): {"carried": fraction} for vd, fraction in zip(carried.VD, fractions)}
    found.update({(typical_only, "no equaliser", vd): {"carried": 0.9} for vd in carried.VD})
    assert carried.summary(found)[0][2] == status


def test_tdelay_summary(typical_only):
    [(name, figures, status)] = tdelay.summary({"tt": {"td_pd_rise": 102e-9, "td_pd_fall": 1.36e-6}})
    assert (name, status) == ("tt", "met")
    assert figures == "t_D 102 ns (PD rising), 1.36 us (PD falling)"
