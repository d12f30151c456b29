import pytest

from budget import budget


def test_lsb():
    assert budget.lsb_mv() == pytest.approx(3.90625)


def test_error_rss_fits_one_lsb():
    check = budget.check_error(budget.error_terms())
    assert check.value == pytest.approx(3.2, abs=0.05)
    assert check.ok


def test_error_overflow_fails():
    terms = dict(budget.error_terms(), ripple=2.5)
    assert not budget.check_error(terms).ok


def test_supply_term():
    assert budget.supply_error_mv(20.0, 34.0) == pytest.approx(0.399, abs=0.001)


def test_required_i_on():
    assert budget.required_i_on_a(3000.0, 150e-12) == pytest.approx(0.2262e-6, rel=1e-3)
    assert budget.gbw_hz(0.2262e-6, 150e-12) == pytest.approx(3000.0, rel=1e-3)
    assert budget.max_t_ramp_s(0.25e-6) == pytest.approx(1.92e-6, rel=1e-3)
    assert budget.max_dt_min_s(1.92e-6) == pytest.approx(24e-9, rel=1e-3)


def test_power_split():
    assert all(check.ok for check in budget.check_power(budget.POWER_SPLIT_NW))
    over = dict(budget.POWER_SPLIT_NW, decoder=35.0)
    assert not all(check.ok for check in budget.check_power(over))
    assert not all(check.ok for check in budget.check_power(budget.POWER_SPLIT_NW, 150.0, 120.0))


def test_trip_offset_and_level_shift():
    assert budget.trip_offset_mv(150.0, 10.0) == pytest.approx(3.771, abs=0.001)
    shifts = budget.level_offset_shift_mv({10: 150.0, 50: 150.0, 90: 75.0}, 10.0)
    assert shifts[90] == pytest.approx(3.771, abs=0.001)
    assert shifts[10] == 0.0


def test_offset_monte_carlo():
    assert budget.offset_fail_probability(3.0, 5.5) == pytest.approx(0.40, abs=0.03)
    assert budget.offset_fail_probability(3.0, 4.2) < 0.05


def test_main_reports_failure(monkeypatch, capsys):
    monkeypatch.setattr(budget, "POWER_SPLIT_NW", dict(budget.POWER_SPLIT_NW, leakage=40.0))
    assert budget.main() == 1
    assert "power split sum" in capsys.readouterr().out.splitlines()[-1]
