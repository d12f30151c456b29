import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "transfer"
sys.path.insert(0, str(ROOT / "design"))

import runs  # noqa: E402
import transfer  # noqa: E402

VDD = 0.5
US = 1e-6
NS = 1e-9
NA = 1e-9


def synthetic_record(periods=12, period=1 * US, down_share=0.4, up_charge=3e-15, down_charge=1e-15):
    """PD rising every period and falling after down_share of it; OUT current a square pulse in each phase.

    The output delivers down_charge in each pull-down and up_charge in each pull-up, the supply draws a steady
    100 nA, and 2 nA flows into INP through the 100 kohm source.
    """
    step = period / 1000
    time = np.arange(0, periods * period + step / 2, step)
    phase = (time % period) / period
    pd = np.where(phase < down_share, VDD, 0.0)
    pulse = 0.1 * period
    hold = np.zeros_like(time)
    in_down = (phase >= 0.1) & (phase < 0.1 + pulse / period)
    in_up = (phase >= down_share + 0.1) & (phase < down_share + 0.1 + pulse / period)
    hold[in_down] = down_charge / pulse
    hold[in_up] = up_charge / pulse
    return {
        "time": time,
        "v(xota.pd)": pd,
        "v(xota.mulbp)": np.zeros_like(time),
        "v(xota.mulbn)": np.zeros_like(time),
        "v(src)": np.full_like(time, 0.25),
        "v(inp)": np.full_like(time, 0.25 - 2 * NA * 100e3),
        "i(vhold)": hold,
        "i(vdd)": np.full_like(time, -100 * NA),
    }


# averages over whole periods

def test_segment_splits_the_charge_by_phase():
    found = transfer.segment(synthetic_record(), VDD, 0.0, 12 * US, 1 * US)
    assert found["period"] == pytest.approx(1 * US, rel=1e-3)
    assert found["charge_up"] == pytest.approx(3e-15, rel=0.02)
    assert found["charge_down"] == pytest.approx(1e-15, rel=0.02)
    assert found["current"] == pytest.approx(4e-15 / US, rel=0.02)
    assert found["supply"] == pytest.approx(100 * NA, rel=1e-6)
    assert found["inp"] == pytest.approx(2 * NA, rel=1e-6)


def test_segment_swapped_phases_swap_the_charges():
    found = transfer.segment(synthetic_record(up_charge=1e-15, down_charge=3e-15), VDD, 0.0, 12 * US, 1 * US)
    assert found["charge_down"] == pytest.approx(3e-15, rel=0.02)
    assert found["charge_up"] == pytest.approx(1e-15, rel=0.02)


def test_segment_with_too_few_periods_raises():
    with pytest.raises(runs.DesignError, match="whole periods"):
        transfer.segment(synthetic_record(periods=5), VDD, 0.0, 5 * US, 1 * US)


def test_period_needs_enough_periods_after_the_settling_edges():
    record = synthetic_record(periods=12, period=2 * US)
    assert transfer.period(record["time"], record["v(xota.pd)"], VDD) == pytest.approx(2 * US, rel=1e-3)
    short = synthetic_record(periods=6)
    assert transfer.period(short["time"], short["v(xota.pd)"], VDD) is None


# transfer figures

def linear(gm_plus, gm_minus, offset=0.0, dead=0.0):
    """Currents at the staircase steps: zero within dead of the offset, then gm beyond it."""
    currents = {}
    for step in transfer.STEPS_MV:
        vd = step * 1e-3 - offset
        if abs(vd) <= dead:
            currents[step * 1e-3] = 0.0
        else:
            gm = gm_plus if vd > 0 else gm_minus
            currents[step * 1e-3] = gm * (vd - np.sign(vd) * dead)
    return currents


def test_branch_slopes_of_known_gm_each_sign():
    plus, minus = transfer.branch_slopes(linear(4e-6, 2e-6))
    assert plus == pytest.approx(4e-6)
    assert minus == pytest.approx(2e-6)
    plus, minus = transfer.branch_slopes(linear(2e-6, 4e-6))
    assert (plus, minus) == (pytest.approx(2e-6), pytest.approx(4e-6))


def test_offset_of_a_shifted_transfer_has_its_sign():
    assert transfer.offset(linear(5e-6, 5e-6, offset=1.5e-3)) == pytest.approx(1.5e-3, abs=1e-6)
    assert transfer.offset(linear(5e-6, 5e-6, offset=-1.5e-3)) == pytest.approx(-1.5e-3, abs=1e-6)


def test_offset_outside_the_steps_raises():
    with pytest.raises(runs.DesignError, match="one sign"):
        transfer.offset({vd * 1e-3: 1e-9 + vd * 1e-12 for vd in transfer.STEPS_MV})


def test_dead_zone_of_a_flat_band():
    # zero within 1.5 mV, then the full slope: half of gm x vD is reached at 3 mV either side
    currents = linear(5e-6, 5e-6, dead=1.5e-3)
    lower, upper = transfer.dead_zone(currents, *transfer.branch_slopes(currents), 0.0)
    assert upper == pytest.approx(3e-3, abs=0.02e-3)
    assert lower == pytest.approx(-3e-3, abs=0.02e-3)


def test_dead_zone_of_a_clean_transfer_is_small():
    currents = linear(5e-6, 5e-6)
    lower, upper = transfer.dead_zone(currents, 5e-6, 5e-6, 0.0)
    assert -0.01e-3 < lower <= 0 <= upper < 0.01e-3


def test_dead_zone_needs_positive_gm():
    with pytest.raises(runs.DesignError):
        transfer.dead_zone(linear(5e-6, 5e-6), -5e-6, 5e-6, 0.0)


@pytest.mark.parametrize("slow, fast", [(9e-12, 4e-12), (4e-12, 9e-12)])
def test_phase_ratio_in_both_orders(slow, fast):
    assert transfer.phase_ratio(slow, fast) == pytest.approx(1.5)


def test_phase_ratio_refuses_a_dead_phase():
    with pytest.raises(runs.DesignError):
        transfer.phase_ratio(0.0, 1e-12)


# headroom

FIRST_CUT_PAIRS = (
    ("plus pfet", "p", "v(xota.xcep.up)", "v(xota.mulp)", "up"),
    ("minus pfet", "p", "v(xota.xcen.up)", "v(xota.muln)", "up"),
    ("plus nfet", "n", "v(xota.xcep.down)", "v(xota.mulp)", "down"),
    ("minus nfet", "n", "v(xota.xcen.down)", "v(xota.muln)", "down"),
)


def test_headroom_reads_each_device_type_the_right_way(monkeypatch):
    monkeypatch.setattr(transfer, "PAIRS", FIRST_CUT_PAIRS)
    record = synthetic_record()
    time = record["time"]
    phase = (time % US) / US
    record["v(xota.mulbp)"] = np.where((phase > 0.2) & (phase < 0.4), VDD, 0.0)
    record["v(xota.mulbn)"] = np.where((phase > 0.25) & (phase < 0.4), VDD, 0.0)
    record["v(xota.mulbp)"] = np.where(phase >= 0.4, np.where(phase < 0.6, VDD, 0.0), record["v(xota.mulbp)"])
    record["v(xota.mulbn)"] = np.where(phase >= 0.4, np.where(phase < 0.65, VDD, 0.0), record["v(xota.mulbn)"])
    record["v(xota.mulp)"] = np.full_like(time, 0.2)
    record["v(xota.muln)"] = np.full_like(time, 0.2)
    record["v(xota.xcep.up)"] = np.full_like(time, 0.30)
    record["v(xota.xcen.up)"] = np.full_like(time, 0.35)
    record["v(xota.xcep.down)"] = np.full_like(time, 0.12)
    record["v(xota.xcen.down)"] = np.full_like(time, 0.05)
    found = transfer.segment(record, VDD, 0.0, 12 * US, 1 * US)
    lowest = transfer.headroom(record, VDD, found["windows"])
    assert lowest["plus pfet"] == pytest.approx(0.10)
    assert lowest["minus pfet"] == pytest.approx(0.15)
    assert lowest["plus nfet"] == pytest.approx(0.08)
    assert lowest["minus nfet"] == pytest.approx(0.15)


# files

def test_missing_record_fails(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        transfer.load(tmp_path)


def test_garbled_record_fails():
    with pytest.raises(ValueError):
        transfer.load(CASES / "garbled")


def test_record_without_a_probe_column_fails():
    with pytest.raises(ValueError, match="no column"):
        transfer.load(CASES / "missing_column")
