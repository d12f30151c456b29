import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "droop_logs"
sys.path.insert(0, str(ROOT / "design"))

import droop  # noqa: E402
import runs  # noqa: E402


def test_measures_read_from_a_good_log():
    values = droop.read_measures((CASES / "good.log").read_text(), "good")
    assert values == {"out_start": pytest.approx(0.275), "out_stop": pytest.approx(0.276),
                      "supply_current": pytest.approx(-2e-8)}


def test_a_rising_output_droops_upward_and_the_supply_delivers_power():
    # 1 mV over the 200 us window is 5 V/s, and the source's branch current reads negative
    rate, current = droop.droop({"out_start": 0.275, "out_stop": 0.276, "supply_current": -2e-8})
    assert rate == pytest.approx(1e-3 / (droop.STOP - droop.START))
    assert rate == pytest.approx(5.0)
    assert current == pytest.approx(2e-8)


def test_a_falling_output_gives_a_negative_droop():
    rate, _ = droop.droop({"out_start": 0.276, "out_stop": 0.275, "supply_current": -2e-8})
    assert rate == pytest.approx(-5.0)


@pytest.mark.parametrize("case", ["failed_measure.log", "garbled.log"])
def test_a_failed_or_garbled_measure_fails(case):
    with pytest.raises(runs.DesignError):
        droop.read_measures((CASES / case).read_text(), case)


def test_an_empty_log_fails():
    with pytest.raises(runs.DesignError):
        droop.read_measures("", "empty")
