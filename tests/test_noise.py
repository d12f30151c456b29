import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import noise  # noqa: E402
import runs  # noqa: E402

FREQUENCY = np.logspace(-2, 6, 161)
GAIN = 1e-7  # A/V from INP to I(MULN) - I(MULP)
RESISTOR = math.sqrt(4 * noise.BOLTZMANN * (27 + noise.KELVIN) * 100e3)
PFET = "onoise.m.{}.xmpi.msky130_fd_pr__pfet_01v8_lvt"
NETLIST = "0123456789ab"


# band integration

def test_a_flat_density_integrates_to_its_bandwidth():
    density = np.full_like(FREQUENCY, 2e-6)
    rms = noise.band_rms(FREQUENCY, density, 1.3, 18.7e3)
    assert rms == pytest.approx(2e-6 * math.sqrt(18.7e3 - 1.3), rel=0.01)


def test_a_one_over_f_density_integrates_to_its_log_ratio():
    density = np.sqrt(4e-10 / FREQUENCY)
    rms = noise.band_rms(FREQUENCY, density, 1.0, 140e3)
    assert rms == pytest.approx(math.sqrt(4e-10 * math.log(140e3)), rel=0.01)


def test_flat_and_one_over_f_add_in_power():
    flat, corner = 0.5e-6, 1e3
    density = np.sqrt(flat**2 * (1 + corner / FREQUENCY))
    expected = flat * math.sqrt((18.7e3 - 1.0) + corner * math.log(18.7e3))
    assert noise.band_rms(FREQUENCY, density, 1.0, 18.7e3) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("low, high", [(1e-3, 1e3), (1.0, 2e6), (100.0, 10.0)])
def test_a_band_outside_the_simulation_or_empty_fails(low, high):
    with pytest.raises(runs.DesignError):
        noise.band_rms(FREQUENCY, np.ones_like(FREQUENCY), low, high)


def test_a_negative_density_or_a_shuffled_scale_fails():
    density = np.ones_like(FREQUENCY)
    density[10] = -1.0
    with pytest.raises(runs.DesignError):
        noise.band_rms(FREQUENCY, density, 1.0, 1e3)
    with pytest.raises(runs.DesignError):
        noise.band_rms(FREQUENCY[::-1], np.ones_like(FREQUENCY), 1.0, 1e3)


def test_a_density_is_read_between_points():
    density = np.sqrt(4e-10 / FREQUENCY)
    assert noise.density_at(FREQUENCY, density, 1.5e3) == pytest.approx(math.sqrt(4e-10 / 1.5e3), rel=1e-3)
    with pytest.raises(runs.DesignError):
        noise.density_at(FREQUENCY, density, 5e6)


def test_the_band_follows_the_loop_budget():
    closed, high = noise.noise_bandwidth(0.898e-6)
    assert closed == pytest.approx(0.5 * 0.898e-6 / (2 * math.pi * 0.04 * 150e-12), rel=1e-6)
    assert closed == pytest.approx(11.9e3, rel=0.01)
    assert high == pytest.approx(math.pi / 2 * closed)
    with pytest.raises(runs.DesignError):
        noise.noise_bandwidth(-1e-9)


# source resistor

def test_the_source_resistor_must_give_4ktr():
    assert noise.check_resistor(np.full(5, RESISTOR), 100e3, 27.0) == pytest.approx(40.7e-9, rel=0.002)
    with pytest.raises(runs.DesignError):
        noise.check_resistor(np.zeros(5), 100e3, 27.0)
    with pytest.raises(runs.DesignError):
        noise.check_resistor(np.full(5, 2 * RESISTOR), 100e3, 27.0)


# ngspice output

def spectra_text(element=0.6e-6, resistor=RESISTOR, total_scale=1.0, extra=None):
    """A wrdata file of noise1: two input pfets, the source resistor and their parts, gain GAIN."""
    inputs = {PFET.format("xcep"): element, PFET.format("xcen"): element, "onoise_rsource": resistor}
    total = math.sqrt(sum(value**2 for value in inputs.values()))
    columns = {"frequency": FREQUENCY, "inoise_spectrum": np.full_like(FREQUENCY, total)}
    for name, value in inputs.items():
        columns[name] = np.full_like(FREQUENCY, value * GAIN)
        part = ".id" if name.startswith("onoise.m.") else "_thermal"
        columns[name + part] = np.full_like(FREQUENCY, value * GAIN)
    for name, value in (extra or {}).items():
        columns[name] = np.full_like(FREQUENCY, value * GAIN)
    columns["onoise_spectrum"] = np.full_like(FREQUENCY, total * GAIN * total_scale)
    names = ["frequency"] + list(columns)
    rows = [" ".join(f"{columns[name][index]:.9e}" for name in names) for index in range(len(FREQUENCY))]
    return " ".join(names) + "\n" + "\n".join(rows) + "\n"


def test_spectra_are_read_and_split_by_group(tmp_path):
    path = tmp_path / "decision.txt"
    path.write_text(spectra_text())
    spectra = noise.read_spectra(path)
    groups, devices, gain = noise.split(spectra)
    assert gain == pytest.approx(np.full_like(FREQUENCY, GAIN), rel=1e-6)
    assert groups["Xcep"] == pytest.approx(np.full_like(FREQUENCY, 0.6e-6), rel=1e-6)
    assert groups["Xcen"] == pytest.approx(np.full_like(FREQUENCY, 0.6e-6), rel=1e-6)
    assert groups["source resistor"] == pytest.approx(np.full_like(FREQUENCY, RESISTOR), rel=1e-6)
    # one device of each c_element, counted together
    assert set(devices) == {"XMPI", "rsource"}
    assert devices["XMPI"] == pytest.approx(np.full_like(FREQUENCY, math.sqrt(2) * 0.6e-6), rel=1e-6)


def test_groups_that_do_not_add_up_to_the_total_fail(tmp_path):
    path = tmp_path / "decision.txt"
    path.write_text(spectra_text(total_scale=2.0))
    with pytest.raises(runs.DesignError):
        noise.split(noise.read_spectra(path))


def test_a_generator_of_no_known_part_fails(tmp_path):
    path = tmp_path / "decision.txt"
    path.write_text(spectra_text(extra={"onoise_rstray": 1e-9}))
    with pytest.raises(runs.DesignError):
        noise.split(noise.read_spectra(path))


def garble(text, how):
    lines = text.splitlines()
    if how == "word":
        lines[5] = lines[5].replace(lines[5].split()[2], "nan?", 1)
    elif how == "short row":
        lines[5] = " ".join(lines[5].split()[:-1])
    elif how == "no total":
        lines[0] = lines[0].replace("onoise_spectrum", "onoise_other")
    elif how == "no scale":
        lines[0] = lines[0].replace("frequency", "time", 1)
    elif how == "header only":
        lines = lines[:1]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how", ["word", "short row", "no total", "no scale", "header only"])
def test_a_garbled_spectrum_file_fails(tmp_path, how):
    path = tmp_path / "decision.txt"
    path.write_text(garble(spectra_text(), how))
    with pytest.raises(runs.DesignError):
        noise.read_spectra(path)


def test_a_missing_spectrum_file_fails(tmp_path):
    with pytest.raises(runs.DesignError):
        noise.read_spectra(tmp_path / "decision.txt")


LOG = "hold_p = 6.586168e-09\nhold_n = 6.586168e-09\ngain_real = 1.0e-07\ngain_imag = 6.8e-15\n"


def test_the_printed_values_are_read_from_the_log():
    values = noise.read_values(LOG, "good")
    assert values == {"hold_p": pytest.approx(6.586168e-09), "hold_n": pytest.approx(6.586168e-09),
                      "gain_real": pytest.approx(1e-7), "gain_imag": pytest.approx(6.8e-15)}


@pytest.mark.parametrize("text", ["", LOG.replace("gain_real", "gain_rael"), LOG + "hold_p = 1e-9\n",
                                  LOG.replace("1.0e-07", "1.0e-07,2")])
def test_a_missing_repeated_or_garbled_value_fails(text):
    with pytest.raises(runs.DesignError):
        noise.read_values(text, "bad")


# other design results

def result_files(tmp_path, netlist=NETLIST, drop=None):
    gain_rows, slope_rows = [], []
    for corner in ("tt", "ss", "ff"):
        for level in ("10%", "50%", "90%"):
            if (corner, level) == drop:
                continue
            gain_rows.append(f"| {corner} | {level} | 3.58 us | 500 ns | 10 | 2 us | 5 |")
            slope_rows.append(f"| {corner} | {level} | 226 mV | 0.2 | 0.05 |")
    note = f"\nThe figures are for the blocks/ netlists, whose fingerprint (design/runs.py) is {netlist}.\n"
    gain = tmp_path / "gain.md"
    gain.write_text("# Input-stage gain\n\n| Corner | Level | Period | t_ramp up | G up (/V) | t_ramp down | "
                    "G down (/V) |\n|---|---|---|---|---|---|---|\n" + "\n".join(gain_rows) + "\n" + note)
    slopes = tmp_path / "slopes.md"
    slopes.write_text("# C-element slopes\n\n| Corner | Level | Trip point | Pull-up (V/us) | Pull-down (V/us) |\n"
                      "|---|---|---|---|---|\n" + "\n".join(slope_rows) + "\n" + note)
    return gain, slopes


def test_the_trip_weight_is_slope_times_gain_times_ramp(tmp_path):
    factors = noise.trip_factors(NETLIST, *result_files(tmp_path))
    # 0.2 V/us x 10 /V x 500 ns and 0.05 V/us x 5 /V x 2 us
    assert factors[("tt", "50%", "up")] == pytest.approx(1.0)
    assert factors[("ff", "90%", "down")] == pytest.approx(0.5)


def test_results_for_other_blocks_or_with_a_row_missing_fail(tmp_path):
    with pytest.raises(runs.DesignError):
        noise.trip_factors("ba9876543210", *result_files(tmp_path))
    with pytest.raises(runs.DesignError):
        noise.trip_factors(NETLIST, *result_files(tmp_path, drop=("ss", "90%")))
    with pytest.raises(runs.DesignError):
        noise.trip_factors(NETLIST, tmp_path / "gain.md", tmp_path / "slopes.md")


@pytest.mark.parametrize("text, value", [("602 ns", 602e-9), ("1.46 us", 1.46e-6), ("257 us", 257e-6)])
def test_times_are_read_with_their_prefix(text, value):
    assert noise.seconds(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["602", "602 nV", "fast"])
def test_a_time_without_a_unit_fails(text):
    with pytest.raises(runs.DesignError):
        noise.seconds(text)


# one held phase

def phase_folder(tmp_path, log=LOG, resistor=RESISTOR):
    (tmp_path / "ngspice.log").write_text(log)
    (tmp_path / "decision.txt").write_text(spectra_text(resistor=resistor))
    trip = np.full_like(FREQUENCY, 0.4e-6)
    rows = [f"{f:.9e} {f:.9e} {v:.9e} {17 * v:.9e}" for f, v in zip(FREQUENCY, trip)]
    (tmp_path / "trip.txt").write_text("frequency frequency inoise_spectrum onoise_spectrum\n" + "\n".join(rows) + "\n")
    return tmp_path


def test_a_phase_adds_both_trip_inverters_through_their_weight(tmp_path):
    result = noise.measure(phase_folder(tmp_path), runs.MAIN[0], 2.0)
    element = math.sqrt(2 * 0.6e-6**2 + RESISTOR**2)
    trip = math.sqrt(2) * 0.4e-6 / 2.0
    assert result["total"] == pytest.approx(np.full_like(FREQUENCY, math.hypot(element, trip)), rel=1e-6)
    assert result["gain"] == pytest.approx(GAIN)
    assert result["hold"] == pytest.approx(6.586168e-09)
    assert result["stage_gain"] == pytest.approx(17)


def test_a_phase_that_corrects_the_wrong_way_fails(tmp_path):
    with pytest.raises(runs.DesignError):
        noise.measure(phase_folder(tmp_path, log=LOG.replace("gain_real = 1.0e-07", "gain_real = -1.0e-07")),
                      runs.MAIN[0], 2.0)


def test_an_ac_gain_that_disagrees_with_the_noise_gain_fails(tmp_path):
    with pytest.raises(runs.DesignError):
        noise.measure(phase_folder(tmp_path, log=LOG.replace("gain_real = 1.0e-07", "gain_real = 2.0e-07")),
                      runs.MAIN[0], 2.0)


def test_a_silent_source_resistor_fails(tmp_path):
    with pytest.raises(runs.DesignError):
        noise.measure(phase_folder(tmp_path, resistor=0.0), runs.MAIN[0], 2.0)


def test_a_phase_without_its_trip_noise_fails(tmp_path):
    folder = phase_folder(tmp_path)
    (folder / "trip.txt").unlink()
    with pytest.raises(runs.DesignError):
        noise.measure(folder, runs.MAIN[0], 2.0)


def test_a_run_on_klu_fails(tmp_path):
    with pytest.raises(runs.DesignError):
        noise.measure(phase_folder(tmp_path, log="Using KLU as Direct Linear Solver\n" + LOG), runs.MAIN[0], 2.0)
