import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "output_drive"
sys.path.insert(0, str(ROOT / "design"))

import pulse_loss  # noqa: E402
import runs  # noqa: E402
import tdelay  # noqa: E402

NETLIST = "0123456789ab"


# strongest drive and charge packet

def test_drives_read_by_device_and_level():
    drives = pulse_loss.read_drives(NETLIST, CASES / "tdelay_levels_good.csv")
    assert set(drives) == {"tt", "ss", "ff"}
    assert drives["ss"] == pytest.approx({
        ("MPO", 10): 3.1e-08, ("MPO", 50): 2.7e-08, ("MPO", 90): 1.7e-08,
        ("MNO", 10): 5.8e-08, ("MNO", 50): 7.3e-08, ("MNO", 90): 7.9e-08,
    })


@pytest.mark.parametrize("name", ["tdelay_mid_only.csv", "tdelay_levels_garbled.csv",
                                  "tdelay_levels_negative.csv", "no_such_file.csv"])
def test_bad_drive_columns_raise(name):
    with pytest.raises(runs.DesignError):
        pulse_loss.read_drives(NETLIST, CASES / name)


def test_drives_of_other_blocks_raise():
    with pytest.raises(runs.DesignError, match="not the present"):
        pulse_loss.read_drives("ba9876543210", CASES / "tdelay_levels_good.csv")


def test_strongest_of_the_case_file():
    drives = pulse_loss.read_drives(NETLIST, CASES / "tdelay_levels_good.csv")
    assert pulse_loss.strongest(drives["tt"]) == ("MPO", 10, pytest.approx(9.7e-7))
    assert pulse_loss.strongest(drives["ss"]) == ("MNO", 90, pytest.approx(7.9e-8))


@pytest.mark.parametrize("order", [1, -1])
def test_strongest_in_both_orders(order):
    for first, second, winner in ((2e-6, 1e-6, ("MPO", 10)), (1e-6, 2e-6, ("MNO", 90))):
        items = [(("MPO", 10), first), (("MPO", 50), 0.5e-6), (("MNO", 50), 0.7e-6), (("MNO", 90), second)]
        device, level, current = pulse_loss.strongest(dict(items[::order]))
        assert (device, level) == winner
        assert current == pytest.approx(2e-6)


def test_strongest_of_nothing_raises():
    with pytest.raises(runs.DesignError):
        pulse_loss.strongest({})


def test_charge_packet_and_its_verdict():
    assert pulse_loss.charge_packet(2e-6, 3e-9) == pytest.approx(6e-15, rel=1e-12)
    assert pulse_loss.charge_verdict(6e-15) == "met"
    assert pulse_loss.charge_verdict(6.1e-15) == "missed, within 12 fC"
    assert pulse_loss.charge_verdict(12e-15) == "missed, within 12 fC"
    assert pulse_loss.charge_verdict(12.1e-15) == "missed"


@pytest.mark.parametrize("current, width", [(0.0, 1e-9), (1e-6, -1e-9), (float("nan"), 1e-9), (1e-6, float("inf"))])
def test_charge_packet_refuses_bad_input(current, width):
    with pytest.raises(runs.DesignError):
        pulse_loss.charge_packet(current, width)


def test_report_gives_q_max_of_each_path(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "CORNERS", runs.MAIN[:1])
    corner = runs.MAIN[0]
    (tmp_path / "rotor_ota.spice").write_text(".subckt rotor_ota\n.ends rotor_ota\n")
    points = [(index * 1e-9, 0.0) for index in range(1, 4)]
    fine = {path: {"points": points, "ion": 1e-6} for path in pulse_loss.PATHS}
    results = {corner: {"coarse": {}, "fine": fine, "widths": {"raise": 1.5e-9, "lower": 5e-9}}}
    drives = {"tt": {("MPO", 10): 3e-6, ("MPO", 90): 1e-6, ("MNO", 10): 0.5e-6, ("MNO", 90): 2e-6}}
    text = pulse_loss.report(results, {"tt": 100e-9}, drives, tmp_path)
    assert "| tt (0.5 V, 27 C) | raise | 3 uA (MPO, OUT 10%) | 1.5 ns | 4.5 fC | met |" in text
    assert "| tt (0.5 V, 27 C) | lower | 3 uA (MPO, OUT 10%) | 5 ns | 15 fC | missed |" in text
    assert "Q_max misses its budget in 1 of 2 cases." in text


def test_report_marks_a_lost_width_not_found(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "CORNERS", runs.MAIN[:1])
    corner = runs.MAIN[0]
    (tmp_path / "rotor_ota.spice").write_text(".subckt rotor_ota\n.ends rotor_ota\n")
    results = {corner: {"coarse": {"raise": "the charge stays below 50% of I_ON x dt", "lower": 1e-9}}}
    drives = {"tt": {("MPO", 10): 1e-6, ("MNO", 90): 2e-6}}
    text = pulse_loss.report(results, {"tt": 100e-9}, drives, tmp_path)
    assert "| tt (0.5 V, 27 C) | raise | 2 uA (MNO, OUT 90%) | not found | not found | not found |" in text
    assert "Q_max was not found in 1 of 2 cases." in text


def test_csv_keeps_the_mid_supply_columns_and_reads_back(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "CORNERS", runs.MAIN[:1])
    result = {"td_pd_rise": 1e-7, "td_pd_fall": 2e-7, "eq_after_rise": 3e-8, "eq_after_fall": 4e-8,
              "ion_p": 0.9e-6, "ion_n": 0.84e-6,
              "ion_p_10": 0.97e-6, "ion_p_50": 0.9e-6, "ion_p_90": 0.48e-6,
              "ion_n_10": 0.65e-6, "ion_n_50": 0.84e-6, "ion_n_90": 0.91e-6}
    rows = tdelay.csv_rows({"tt": result}, NETLIST)
    assert rows[0][:8] == ["blocks", "corner", "td_pd_rise_s", "td_pd_fall_s", "eq_width_pd_rise_s",
                           "eq_width_pd_fall_s", "ion_p_a", "ion_n_a"]
    path = tmp_path / "tdelay.csv"
    path.write_text(runs.csv_text("tdelay", rows))
    drives = pulse_loss.read_drives(NETLIST, path)
    assert drives["tt"][("MPO", 90)] == pytest.approx(0.48e-6)
    assert drives["tt"][("MNO", 10)] == pytest.approx(0.65e-6)
    assert pulse_loss.read_ramps(NETLIST, path) == {"tt": pytest.approx(1e-7)}
