import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "slopes_tdelay_carried"
sys.path.insert(0, str(ROOT / "design"))

import carried  # noqa: E402
import runs  # noqa: E402
import slopes  # noqa: E402
import tdelay  # noqa: E402

NETLIST = "0123456789ab"


# slope ratio and slopes

@pytest.mark.parametrize("first, second", [(2.0, 0.5), (0.5, 2.0)])
def test_slope_ratio_is_larger_over_smaller_in_both_orders(first, second):
    assert runs.slope_ratio(first, second) == pytest.approx(4.0)


@pytest.mark.parametrize("first, second", [(0.0, 1.0), (1.0, -2.0), (float("nan"), 1.0), (1.0, float("inf"))])
def test_slope_ratio_needs_two_positive_slopes(first, second):
    with pytest.raises(runs.DesignError):
        runs.slope_ratio(first, second)


def test_secant_slope_of_known_ramps():
    time = np.linspace(0, 10e-6, 1001)
    rising = 0.05 * time / 1e-6  # 50 mV/us from 0 V
    falling = 0.5 - 0.2 * time / 1e-6  # 200 mV/us from 0.5 V
    assert runs.secant_slope(time, rising, 0.25, 0.01, "rise") == pytest.approx(0.05e6, rel=1e-9)
    assert runs.secant_slope(time, falling, 0.25, 0.01, "fall") == pytest.approx(0.2e6, rel=1e-9)


def test_secant_slope_takes_the_local_slope_at_the_centre():
    # 10 mV/us below 0.2 V and 100 mV/us above it
    time = np.array([0.0, 20e-6, 22e-6])
    ramp = np.array([0.0, 0.2, 0.4])
    assert runs.secant_slope(time, ramp, 0.3, 0.05, "rise") == pytest.approx(0.1e6, rel=1e-9)
    assert runs.secant_slope(time, ramp, 0.1, 0.05, "rise") == pytest.approx(0.01e6, rel=1e-9)


def test_secant_slope_without_the_far_crossing_raises():
    time = np.linspace(0, 1e-6, 11)
    ramp = np.linspace(0, 0.255, 11)
    with pytest.raises(runs.DesignError, match="never"):
        runs.secant_slope(time, ramp, 0.25, 0.01, "rise")
    with pytest.raises(runs.DesignError, match="never"):
        runs.secant_slope(time, ramp, 0.25, 0.01, "fall")


def test_only_crossing_finds_one_and_refuses_none_or_two():
    time = np.arange(6.0)
    wave = np.array([0.0, 1.0, 0.0, 1.0, 0.0, 0.0])
    assert runs.only_crossing(time, wave, 0.5, "rise", 0.0, 2.0, "wave") == pytest.approx(0.5)
    with pytest.raises(runs.DesignError, match="2 rise crossings"):
        runs.only_crossing(time, wave, 0.5, "rise", 0.0, 5.0, "wave")
    with pytest.raises(runs.DesignError, match="0 fall crossings"):
        runs.only_crossing(time, wave, 0.5, "fall", 4.0, 5.0, "wave")


# DC sweep and trip point

def test_sweep_and_trip_point():
    data = runs.load_sweep(CASES / "sweep_good.txt", ["v(tin)", "v(tout)"])
    assert data["sweep"] == pytest.approx([0.0, 0.25, 0.5, 0.75, 1.0])
    # 0.4 V at 0.125 V and 0.1 V at 0.25 V cross 0.25 V half way
    assert runs.trip_point(data["v(tin)"], data["v(tout)"], 0.5) == pytest.approx(0.1875, abs=1e-12)


@pytest.mark.parametrize("name", ["sweep_garbled.txt", "sweep_not_a_number.txt", "no_such_file.txt"])
def test_bad_sweep_raises(name):
    with pytest.raises(runs.DesignError):
        runs.load_sweep(CASES / name, ["v(tin)", "v(tout)"])


def test_sweep_with_other_columns_raises():
    with pytest.raises(runs.DesignError, match="columns"):
        runs.load_sweep(CASES / "sweep_good.txt", ["v(tout)", "v(tin)"])


def test_trip_point_needs_one_falling_crossing():
    vin = np.linspace(0, 0.5, 6)
    with pytest.raises(runs.DesignError):
        runs.trip_point(vin, vin, 0.5)
    with pytest.raises(runs.DesignError):
        runs.trip_point(vin, np.array([0.5, 0.1, 0.4, 0.1, 0.0, 0.0]), 0.5)


# netlist helpers

def test_wire_loads_read_only_rotor_ota():
    loads = runs.wire_loads((CASES / "rotor_ota_wires.spice").read_text())
    assert loads == pytest.approx({"mulp": 1e-15, "mulbp": 1.5e-15, "pd": 2e-15})


def test_wire_load_not_understood_raises():
    text = ".subckt rotor_ota VDD VSS EN INP INN OUT\nCwmulp MULP VSS 1 fF\n.ends rotor_ota\n"
    with pytest.raises(runs.DesignError, match="not understood"):
        runs.wire_loads(text)
    with pytest.raises(runs.DesignError, match="no wire loads"):
        runs.wire_loads(".subckt rotor_ota VDD VSS EN INP INN OUT\n.ends rotor_ota\n")


def test_equaliser_tied_low_once():
    text = (CASES / "rotor_ota_wires.spice").read_text()
    tied, count = carried.tie_equaliser_low(text)
    assert count == 1
    assert "Xeq VDD VSS VSS MULP MULN equaliser\n" in tied
    assert tied.replace("Xeq VDD VSS VSS", "Xeq VDD VSS EQ") == text


def test_fingerprint_follows_the_contents(tmp_path):
    (tmp_path / "a.spice").write_text("* one\n")
    first = runs.fingerprint(tmp_path)
    (tmp_path / "a.spice").write_text("* two\n")
    assert runs.fingerprint(tmp_path) != first
    assert len(first) == 12
    with pytest.raises(runs.DesignError):
        runs.fingerprint(tmp_path / "empty")


def test_log_checks():
    with pytest.raises(runs.DesignError, match="before the end"):
        runs.check_log("No. of Data Rows : 21\n", "deck")
    with pytest.raises(runs.DesignError, match="could not find"):
        runs.check_log(f"could not find a valid modelname\n{runs.DONE_MARKER}\n", "deck")
    runs.check_log(f"No. of Data Rows : 21\n{runs.DONE_MARKER}\n", "deck")


# carried fraction

def test_input_sense_follows_the_phase():
    # positive vD: MULN first going up, MULP first going down, both count positive
    assert carried.input_sense(5e-9, 2e-9, "rise") == pytest.approx(3e-9)
    assert carried.input_sense(2e-9, 5e-9, "fall") == pytest.approx(3e-9)
    assert carried.input_sense(2e-9, 5e-9, "rise") == pytest.approx(-3e-9)
    with pytest.raises(runs.DesignError):
        carried.input_sense(1.0, 2.0, "up")


@pytest.mark.parametrize(
    "this, following, fraction", [(100e-9, 30e-9, 0.3), (-100e-9, -30e-9, 0.3), (100e-9, -30e-9, -0.3)]
)
def test_carried_fraction_keeps_the_sign(this, following, fraction):
    assert carried.carried_fraction(this, following) == pytest.approx(fraction)


@pytest.mark.parametrize("this, following", [(0.0, 1e-9), (float("nan"), 1e-9), (1e-9, float("inf"))])
def test_carried_fraction_refuses_bad_input(this, following):
    with pytest.raises(runs.DesignError):
        carried.carried_fraction(this, following)


def pd_wave(falls, rises, stop, vdd=0.5):
    """PD as a PWL with 1 ns edges centred on the given times, starting high."""
    time, value = [0.0], [vdd]
    for edge, level in sorted([(t, 0.0) for t in falls] + [(t, vdd) for t in rises]):
        time += [edge - 0.5e-9, edge + 0.5e-9]
        value += [value[-1], level]
    time.append(stop)
    value.append(value[-1])
    return np.array(time), np.array(value)


def test_phase_edges_and_differences():
    vdd = 0.5
    falls, rises = [1e-6, 3e-6, 5e-6], [2e-6, 4e-6]
    time, pd = pd_wave(falls, rises, 6e-6)
    assert carried.phase_edges(time, pd, vdd, 1) == pytest.approx((3e-6, 4e-6, 5e-6))
    assert carried.phase_edges(time, pd, vdd, 2) is None

    # pull-up: MULBP falls 30 ns after MULBN (positive sense); pull-down: MULBP rises 10 ns first (positive sense)
    grid = np.linspace(0, 6e-6, 60001)

    def step(times_and_levels):
        wave = np.full_like(grid, vdd)
        for at, level in times_and_levels:
            wave[grid >= at] = level
        return wave

    data = {
        "v(xota.mulbp)": step([(3.53e-6, 0.0), (4.50e-6, vdd)]),
        "v(xota.mulbn)": step([(3.50e-6, 0.0), (4.51e-6, vdd)]),
    }
    up, down = carried.phase_differences(grid, data, vdd, (3e-6, 4e-6, 5e-6))
    assert up == pytest.approx(30e-9, abs=0.2e-9)
    assert down == pytest.approx(10e-9, abs=0.2e-9)


# t_D

def test_read_tdelay():
    delays = slopes.read_tdelay(NETLIST, CASES / "tdelay_good.csv")
    assert delays["ss"] == pytest.approx((1.5e-6, 3e-6))
    assert delays["tt"] == pytest.approx((1e-7, 2e-7))


@pytest.mark.parametrize("name", ["tdelay_missing_corner.csv", "tdelay_not_a_number.csv", "no_such_file.csv"])
def test_bad_tdelay_raises(name):
    with pytest.raises(runs.DesignError):
        slopes.read_tdelay(NETLIST, CASES / name)


def test_tdelay_for_other_blocks_raises():
    with pytest.raises(runs.DesignError, match="run make -C design tdelay"):
        slopes.read_tdelay("ba9876543210", CASES / "tdelay_good.csv")


def test_edge_delay_of_known_edges():
    vdd = 0.5
    time = np.linspace(0, 10e-6, 100001)

    def edges(*changes, start):
        wave = np.full_like(time, start)
        for at, level in changes:
            wave[time >= at] = level
        return wave

    # MULBN falls last at 2.2 us, PD rises at 2.5 us, EQ high from 2.25 to 2.45 us
    mulbp = edges((2.0e-6, 0.0), start=vdd)
    mulbn = edges((2.2e-6, 0.0), start=vdd)
    pd = edges((2.5e-6, vdd), start=0.0)
    equalise = edges((2.25e-6, vdd), (2.45e-6, 0.0), start=0.0)
    delay, width = tdelay.edge_delay(time, mulbp, mulbn, pd, equalise, vdd, 1e-6, 5e-6, "fall")
    assert delay == pytest.approx(0.3e-6, abs=1e-9)
    assert width == pytest.approx(0.2e-6, abs=1e-9)

    # PD moving before both MULB have is an error
    early = edges((2.1e-6, vdd), start=0.0)
    with pytest.raises(runs.DesignError, match="before both MULB"):
        tdelay.edge_delay(time, mulbp, mulbn, early, equalise, vdd, 1e-6, 5e-6, "fall")


# layout wiring

def test_net_wiring_counts_each_capacitor_on_both_nets():
    wiring = runs.net_wiring((CASES / "rotor_ota_extracted.spice").read_text())
    assert wiring["mulp"] == pytest.approx(5.5e-15)
    assert wiring["muln"] == pytest.approx(2.0e-15)
    assert wiring["pd"] == pytest.approx(12.5e-15)
    assert "a" not in wiring


def test_net_wiring_garbled_raises():
    head = ".subckt rotor_ota VDD VSS EN INP INN OUT\n"
    for line in ("Cw0 mulp VSS 4fF\n", "Cw0 mulp mulp 4e-15\n", "Cw0 mulp VSS\n", "Cw0 mulp VSS -4e-15\n"):
        with pytest.raises(runs.DesignError, match="not understood"):
            runs.net_wiring(head + line + ".ends\n")
    with pytest.raises(runs.DesignError, match="no capacitors"):
        runs.net_wiring(head + ".ends\n")


def test_wiring_goes_into_the_schematic_once():
    ota = (CASES / "rotor_ota_wires.spice").read_text()
    ota = "\n".join(line for line in ota.splitlines() if not line.lower().startswith("cw")) + "\n"
    wiring = {"mulp": 5.5e-15, "pd": 12.5e-15, "vss": 1e-14}
    text = runs.with_wire_loads(ota, wiring, nets=("mulp", "pd"))
    assert runs.wire_loads(text) == pytest.approx({"mulp": 5.5e-15, "pd": 12.5e-15})
    with pytest.raises(runs.DesignError, match="no wiring on muln"):
        runs.with_wire_loads(ota, wiring, nets=("mulp", "muln"))
    with pytest.raises(runs.DesignError, match="found 2"):
        runs.with_wire_loads(ota + ota, wiring, nets=("mulp",))


def test_missing_extraction_raises(tmp_path):
    (tmp_path / "rotor_ota.spice").write_text(".subckt rotor_ota VDD VSS EN INP INN OUT\n.ends rotor_ota\n")
    with pytest.raises(runs.DesignError, match="signoff extract"):
        runs.add_wire_loads(tmp_path, tmp_path / "none.spice")
