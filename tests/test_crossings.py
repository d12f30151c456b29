import pathlib
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "design"))

import crossings  # noqa: E402
import runs  # noqa: E402


# configuration

def test_configuration_holds_the_crossings_of_runs():
    config = crossings.read_config()
    crossings.check_config(config, runs.CROSSINGS)
    assert crossings.row_limit(config)[1] == "mV"


def test_configuration_with_other_corners_fails(tmp_path):
    text = (ROOT / crossings.CONFIG).read_text().replace('name = "sf"', 'name = "nokit"', 1)
    path = tmp_path / "crossings.toml"
    path.write_text(text)
    with pytest.raises(runs.DesignError, match="not the CROSSINGS"):
        crossings.check_config(tomllib.loads(text), runs.CROSSINGS, path)
    with pytest.raises(runs.DesignError, match="not crossing corners"):
        crossings.check_config(crossings.read_config(), runs.MAIN[:1])


# summaries

def test_summary_text_round_trip(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "CORNERS", runs.CROSSINGS)
    path = tmp_path / "slopes_summary.csv"
    path.write_text(runs.summary_text("slopes", [("sf", "ratio 1.2, 3.4 at 10%, 90%", "missed")]))
    assert crossings.read_summary(path, "sf") == ("ratio 1.2, 3.4 at 10%, 90%", "missed")


def test_read_summary():
    figures, status = crossings.read_summary(CASES / "design_summaries" / "tdelay_summary.csv", "sf")
    assert figures == "t_D 102 ns (PD rising), 136 ns (PD falling)"
    assert status == "met"


@pytest.mark.parametrize("name", ["no_generated_line.csv", "unknown_status.csv", "other_corner.csv", "short_row.csv",
                                  "missing.csv"])
def test_garbled_or_missing_summary_fails(name):
    with pytest.raises(runs.DesignError):
        crossings.read_summary(CASES / "design_summaries" / name, "sf")


# outcomes

def test_failure_reason_is_the_error_of_runs_main():
    output = "tdelay: PD does not settle within the longest half period at sf (8 us)\n" \
             "tdelay: ngspice run folder kept in /tmp/rotor-design-tdelay-x\n"
    assert crossings.failure_reason(output, "tdelay", 1) == "PD does not settle within the longest half period at sf (8 us)"
    assert crossings.failure_reason("Traceback\nKeyError: 'sf'\n", "tdelay", 1) == "KeyError: 'sf'"
    assert crossings.failure_reason("", "tdelay", 3) == "exited with 3 and printed nothing"


@pytest.mark.parametrize(
    "line, status",
    [
        ("row follow, met on the schematic: 3.181 mV (at most 20) at sf", "met"),
        ("row follow, missed on the schematic: 52.26 mV (at most 20) at ff_low_hot", "missed"),
        ("row follow, not measured: 1 of 3 runs gave no value", "could not run"),
    ],
)
def test_row_verdict_follows_signoff(line, status):
    output = f"level sf cload=150p level=0.1: error_mv=3.2\n{line}\nNot a sign-off.\n"
    assert crossings.row_verdict(output)[0] == status


def test_missing_verdict_could_not_run():
    assert crossings.row_verdict("level sf: error_mv=3.2\n")[0] == "could not run"
    assert crossings.row_verdict("row follow, met: 1\nrow follow, met: 2\n")[0] == "could not run"


def test_a_run_that_reads_a_failed_one_is_left_out(capsys):
    called = []

    def fake(block, deck, script, corner, work):
        called.append(script)
        status = "could not run" if script == "tdelay" else "met"
        return crossings.Outcome(block, deck, corner.name, "figures", status)

    outcomes = crossings.block_outcomes(runs.CROSSINGS[3], None, run=fake)
    assert called == ["tdelay", "carried"]
    assert [outcome.status for outcome in outcomes] == ["could not run"] * 3 + ["met"]
    assert "reads the tdelay run" in outcomes[1].figures


def test_failure_reason_drops_the_project_root():
    output = f"slopes: {runs.ROOT}/build/design/sf/tdelay.csv not found\n"
    assert crossings.failure_reason(output, "slopes", 1) == "build/design/sf/tdelay.csv not found"
