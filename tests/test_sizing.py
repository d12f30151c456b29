import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sizing"

spec = importlib.util.spec_from_file_location("make_tables", ROOT / "sizing" / "make_tables.py")
make_tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_tables)

TRIP_NAMES = ["v(trip_inv_n042)", "v(trip_inv_n100)"]


def test_trip_names_match_the_deck():
    assert make_tables.trip_names() == TRIP_NAMES


def test_reads_wrdata_and_finds_trip_points():
    data = make_tables.read_wrdata(CASES / "trip_good.txt", TRIP_NAMES)
    assert data["scale"] == pytest.approx([0.0, 0.1, 0.2, 0.3, 0.4, 0.5])
    assert data["v(trip_inv_n100)"][3] == pytest.approx(0.02)

    # 0.40 V at 0.2 and 0.10 V at 0.3 cross 0.25 V at 0.25; 0.30 and 0.02 cross it at 0.2 + 0.05/2.8
    assert make_tables.trip_point(data["scale"], data["v(trip_inv_n042)"], 0.5) == pytest.approx(0.25, abs=1e-9)
    assert make_tables.trip_point(data["scale"], data["v(trip_inv_n100)"], 0.5) == pytest.approx(
        0.2 + 0.05 / 2.8, abs=1e-9
    )


@pytest.mark.parametrize("name", ["trip_garbled.txt", "trip_not_a_number.txt", "trip_nan.txt", "no_such_file.txt"])
def test_bad_wrdata_raises(name):
    with pytest.raises(make_tables.SizingError):
        make_tables.read_wrdata(CASES / name, TRIP_NAMES)


def test_wrong_columns_raise():
    with pytest.raises(make_tables.SizingError, match="columns"):
        make_tables.read_wrdata(CASES / "trip_good.txt", list(reversed(TRIP_NAMES)))


def test_trip_point_needs_one_falling_crossing():
    vin = np.linspace(0, 0.5, 6)
    with pytest.raises(make_tables.SizingError):
        make_tables.trip_point(vin, vin, 0.5)
    with pytest.raises(make_tables.SizingError):
        make_tables.trip_point(vin, np.array([0.5, 0.1, 0.4, 0.1, 0.0, 0.0]), 0.5)


def test_missing_model_in_log_raises():
    text = (CASES / "missing_model.log").read_text()
    with pytest.raises(make_tables.SizingError, match="could not find a valid modelname"):
        make_tables.check_log(text, "deck")


def test_log_without_end_marker_raises():
    with pytest.raises(make_tables.SizingError, match="before the end"):
        make_tables.check_log("No. of Data Rows : 21\n", "deck")
    make_tables.check_log(f"No. of Data Rows : 21\n{make_tables.DONE_MARKER}\n", "deck")


def pulse_pair(fall_delay, rise_delay, vdd=0.5):
    """An input pulse and an inverted output, each a 1 ns ramp, with the given 50% delays."""
    time = np.arange(0, 100e-9, 0.05e-9)
    vin = np.interp(time, [0, 20e-9, 21e-9, 60e-9, 61e-9, 100e-9], [0, 0, vdd, vdd, 0, 0])
    shifted_fall = 20e-9 + fall_delay
    shifted_rise = 60e-9 + rise_delay
    vout = np.interp(
        time, [0, shifted_fall, shifted_fall + 1e-9, shifted_rise, shifted_rise + 1e-9, 100e-9], [vdd, vdd, 0, 0, vdd, vdd]
    )
    return time, vin, vout


@pytest.mark.parametrize("fall_delay, rise_delay", [(3e-9, 7e-9), (7e-9, 3e-9)])
def test_inverter_delays_known_answer(fall_delay, rise_delay):
    time, vin, vout = pulse_pair(fall_delay, rise_delay)
    fall, rise = make_tables.inverter_delays(time, vin, vout, 0.5, 10e-9)
    assert fall == pytest.approx(fall_delay, abs=1e-12)
    assert rise == pytest.approx(rise_delay, abs=1e-12)


def test_output_leading_its_input_gives_a_negative_delay():
    time, vin, vout = pulse_pair(3e-9, -0.4e-9)
    fall, rise = make_tables.inverter_delays(time, vin, vout, 0.5, 10e-9)
    assert rise == pytest.approx(-0.4e-9, abs=1e-12)


def test_unsettled_output_raises():
    time, vin, vout = pulse_pair(3e-9, 7e-9)
    vout = np.maximum(vout, 0.1)
    with pytest.raises(make_tables.SizingError, match="settled low"):
        make_tables.inverter_delays(time, vin, vout, 0.5, 10e-9)


def test_missing_output_edge_raises():
    time, vin, _ = pulse_pair(3e-9, 7e-9)
    with pytest.raises(make_tables.SizingError):
        make_tables.inverter_delays(time, vin, np.full_like(time, 0.5), 0.5, 10e-9)
