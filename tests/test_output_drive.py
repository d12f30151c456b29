import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "output_drive"
sys.path.insert(0, str(ROOT / "design"))

import runs  # noqa: E402
import tdelay  # noqa: E402

NETLIST = "0123456789ab"


def drive_record(pull, push, samples=11):
    """A tdelay record whose vpull and vpush sources carry fixed currents, keyed by OUT level."""
    time = np.linspace(0, 1e-6, samples)
    data = {"time": time}
    for level in tdelay.LEVELS:
        data[f"i(vpull{level})"] = np.full_like(time, pull[level])
        data[f"i(vpush{level})"] = np.full_like(time, push[level])
    return data


# full drive at three levels

def test_full_drive_reads_each_device_at_each_level():
    # every current differs, so a swapped device, level or a factor of 2 shows
    pull = {10: -0.97e-6, 50: -0.90e-6, 90: -0.48e-6}
    push = {10: 0.65e-6, 50: 0.84e-6, 90: 0.91e-6}
    data = drive_record(pull, push)
    currents = tdelay.full_drive(data["time"], data, 0, 1e-6)
    expected = {"ion_p_10": 0.97e-6, "ion_p_50": 0.90e-6, "ion_p_90": 0.48e-6,
                "ion_n_10": 0.65e-6, "ion_n_50": 0.84e-6, "ion_n_90": 0.91e-6}
    assert currents.keys() == expected.keys()
    for key, value in expected.items():
        assert currents[key] == pytest.approx(value, rel=1e-9), key


def test_full_drive_averages_over_the_window_only():
    pull = {level: -1e-6 for level in tdelay.LEVELS}
    push = {level: 1e-6 for level in tdelay.LEVELS}
    data = drive_record(pull, push)
    data["i(vpush10)"] = np.where(data["time"] < 0.45e-6, 5e-6, 2e-6)
    currents = tdelay.full_drive(data["time"], data, 0.5e-6, 1e-6)
    assert currents["ion_n_10"] == pytest.approx(2e-6, rel=1e-9)


@pytest.mark.parametrize("source, value", [("i(vpull90)", 0.4e-6), ("i(vpush10)", -0.6e-6), ("i(vpush50)", 0.0)])
def test_full_drive_with_the_wrong_sign_raises(source, value):
    data = drive_record({level: -1e-6 for level in tdelay.LEVELS}, {level: 1e-6 for level in tdelay.LEVELS})
    data[source] = np.full_like(data["time"], value)
    with pytest.raises(runs.DesignError, match="wrong sign"):
        tdelay.full_drive(data["time"], data, 0, 1e-6)


def test_full_drive_without_a_trace_raises():
    data = drive_record({level: -1e-6 for level in tdelay.LEVELS}, {level: 1e-6 for level in tdelay.LEVELS})
    del data["i(vpull90)"]
    with pytest.raises(runs.DesignError, match="vpull90"):
        tdelay.full_drive(data["time"], data, 0, 1e-6)


def test_garbled_tdelay_record_raises(tmp_path):
    (tmp_path / "tdelay.txt").write_text((CASES / "tdelay_garbled.txt").read_text())
    with pytest.raises(ValueError, match="line 3"):
        tdelay.measure(tmp_path, runs.MAIN[0], 0.5e-9)


# floors at ss

def test_gain_is_the_lower_phase_at_ss_and_mid_supply():
    assert tdelay.read_gain(NETLIST, CASES / "gain_good.md") == pytest.approx(20.8)
    assert tdelay.read_gain(NETLIST, CASES / "gain_good.md", level="90%") == pytest.approx(3.12)


@pytest.mark.parametrize("name, message", [
    ("gain_garbled.md", "not a number"),
    ("gain_no_row.md", "0 rows"),
    ("gain_no_fingerprint.md", "fingerprint"),
    ("no_such_file.md", "not found"),
])
def test_bad_gain_file_raises(name, message):
    with pytest.raises(runs.DesignError, match=message):
        tdelay.read_gain(NETLIST, CASES / name)


def test_gain_of_other_blocks_raises():
    with pytest.raises(runs.DesignError, match="not the present"):
        tdelay.read_gain("ba9876543210", CASES / "gain_good.md")


def levels(p, n):
    return {**{f"ion_p_{level}": value for level, value in zip(tdelay.LEVELS, p)},
            **{f"ion_n_{level}": value for level, value in zip(tdelay.LEVELS, n)}}


@pytest.mark.parametrize("p50, n50, device, current", [(27e-9, 73e-9, "MPO", 27e-9), (73e-9, 27e-9, "MNO", 27e-9)])
def test_weaker_device_at_mid_supply_in_both_orders(p50, n50, device, current):
    assert tdelay.weaker_at_mid(levels((1.0, p50, 1.0), (1.0, n50, 1.0))) == (device, current)


def test_floors_judged_at_the_weak_ends():
    # MPO is strong at 10% and weak at 90%, MNO the other way round
    result = levels((0.9e-6, 0.5e-6, 0.2e-6), (0.25e-6, 0.6e-6, 0.9e-6))
    rows = tdelay.drive_floors(result, 12.0)
    assert [row[0] for row in rows] == ["I_ON MPO, OUT at 90%", "I_ON MNO, OUT at 10%",
                                        "I_ON x G at mid-supply (MPO)"]
    assert [row[3] for row in rows] == ["missed", "met", "met"]
    assert rows[0][1] == "200 nA"
    assert rows[1][1] == "250 nA"
    assert rows[2][1] == "500 nA x 12 /V = 6 uA/V"


def test_ion_g_floor_uses_the_weaker_device():
    # MNO at mid-supply is the weaker, 0.4 uA x 12 /V = 4.8 uA/V misses while MPO alone would meet
    rows = tdelay.drive_floors(levels((1e-6, 1e-6, 1e-6), (1e-6, 0.4e-6, 1e-6)), 12.0)
    assert rows[2][0].endswith("(MNO)")
    assert rows[2][3] == "missed"


def test_ion_g_floor_not_judged_without_a_gain():
    rows = tdelay.drive_floors(levels((1e-6,) * 3, (1e-6,) * 3), "gain.md not found")
    assert rows[2][3] == "not judged"
    assert "gain.md not found" in rows[2][1]
