"""Error, offset, power and loop budgets of rotor-follower."""

import math
import sys
from dataclasses import dataclass

import numpy as np

# reading
VDD_V = 0.5
READING_BITS = 7

# error allotments
STATIC_ERROR_MV = 3.0  # dead zone included
DEAD_ZONE_MV = 0.5
RIPPLE_PEAK_TO_PEAK_MV = 2.0
SUPPLY_STEP_MV = 20.0
PSRR_DB = 34.0
NOISE_RMS_MV = 0.1
NOISE_SIGMAS = 3.0

# offset row
OFFSET_LIMIT_MV = 20.0
OFFSET_SAMPLES = 20
OFFSET_SIGMA_TARGET_MV = 4.2
OFFSET_MEAN_TARGET_MV = 3.0
N_UT_MV = 40.0

# Pelgrom coefficients per device (sigma of one VT, so a pair differs by sqrt(2)
# times that). These are first estimates, to be replaced by the figures of the
# 200-sample design run.
A_VT_NFET_MV_UM = 5.0
A_VT_PFET_MV_UM = 4.0

# direct input devices of blocks/c_element.spice (XMNI, XMPI)
INPUT_NFET_W_UM = 10.0
INPUT_NFET_L_UM = 0.15
INPUT_PFET_W_UM = 0.42
INPUT_PFET_L_UM = 0.5

# trip inverters and MUL swing against input level (% of supply)
SIGMA_TRIP_MV = 10.0
# MUL peak to peak of the running core at tt, 150 pF, read off settled follower
# transients; the trip chain's delay, not t_D alone, sets it
MUL_SWING_MV = {10: 250.0, 50: 150.0, 90: 224.0}
MID_LEVEL = 50

# MUL difference left when the equaliser opens, one sigma. First estimate: a tenth
# of a 10 mV feedthrough step that differs between the two sides.
EQUALISER_RESIDUE_MV = 1.0
KICKBACK_RESIDUE_MV = 0.3

# offset Monte Carlo
MONTE_CARLO_SEED = 1
MONTE_CARLO_TRIALS = 20000
MONTE_CARLO_CASES_MV = [(3.0, 4.2), (3.0, 5.5)]

# power at tt, 0.5 V, 27 C
POWER_LIMIT_NW = 300.0
POWER_ALLOTMENT_NW = 150.0
POWER_SPLIT_NW = {
    "C-elements": 20.0,
    "trip inverters": 25.0,
    "MCswap driver, equaliser, delay": 25.0,
    "decoder": 20.0,
    "output stage drive, dead-zone kicks": 30.0,
    "leakage": 10.0,
    "reserve": 20.0,
}

# loop
ETA = 0.5
GBW_LIMIT_HZ = 2000.0
GBW_MARGIN = 0.5
C_LOAD_LARGE_F = 150e-12
C_LOAD_SMALL_F = 15e-12
R_MAX = 0.8
# output pfet at ss with OUT at mid-supply (design/results/tdelay.md); the loop budget asks for 0.25 uA
I_ON_SS_A = 27e-9


@dataclass
class Check:
    name: str
    value: float
    limit: float
    unit: str
    rule: str = "max"

    @property
    def ok(self):
        if self.rule == "max":
            return self.value <= self.limit
        if self.rule == "min":
            return self.value >= self.limit
        if self.rule == "equal":
            return math.isclose(self.value, self.limit, rel_tol=1e-9, abs_tol=1e-12)
        raise ValueError(f"unknown rule {self.rule!r}")


# error

def lsb_mv(vdd_v=VDD_V, bits=READING_BITS):
    return 1e3 * vdd_v / 2**bits


def supply_error_mv(step_mv=SUPPLY_STEP_MV, psrr_db=PSRR_DB):
    return step_mv * 10 ** (-psrr_db / 20)


def error_terms():
    return {
        "static (dead zone included)": STATIC_ERROR_MV,
        "ripple": RIPPLE_PEAK_TO_PEAK_MV / 2,
        "supply": supply_error_mv(),
        "noise": NOISE_SIGMAS * NOISE_RMS_MV,
    }


def root_sum_square(values):
    return math.sqrt(sum(value**2 for value in values))


def check_error(terms_mv, limit_mv=None):
    limit_mv = lsb_mv() if limit_mv is None else limit_mv
    return Check("error RSS", root_sum_square(terms_mv.values()), limit_mv, "mV")


# offset

def pelgrom_sigma_mv(a_vt_mv_um, width_um, length_um):
    return a_vt_mv_um / math.sqrt(width_um * length_um)


def trip_offset_mv(swing_mv, sigma_trip_mv=SIGMA_TRIP_MV):
    # Trip mismatch reads as the same sign in both phases, so it never cancels.
    return math.sqrt(2) * sigma_trip_mv * N_UT_MV / swing_mv


def offset_terms(swing_mv=MUL_SWING_MV[MID_LEVEL]):
    # The loop settles where the time differences of the two phases cancel, so it
    # sees the mean of the pull-up (PMOS pair) and pull-down (NMOS pair) offsets.
    pair_pfet = math.sqrt(2) * pelgrom_sigma_mv(A_VT_PFET_MV_UM, INPUT_PFET_W_UM, INPUT_PFET_L_UM)
    pair_nfet = math.sqrt(2) * pelgrom_sigma_mv(A_VT_NFET_MV_UM, INPUT_NFET_W_UM, INPUT_NFET_L_UM)
    return {
        "input pairs, both phases": root_sum_square([pair_pfet, pair_nfet]) / 2,
        "trip inverters": trip_offset_mv(swing_mv),
        "equaliser charge injection": EQUALISER_RESIDUE_MV * N_UT_MV / swing_mv,
        "kickback residue": KICKBACK_RESIDUE_MV,
    }


def offset_statistic_mv(mean_mv, sigma_mv):
    return abs(mean_mv) + 3 * sigma_mv


def offset_fail_probability(mean_mv, sigma_mv, limit_mv=OFFSET_LIMIT_MV):
    rng = np.random.default_rng(MONTE_CARLO_SEED)
    samples = rng.normal(mean_mv, sigma_mv, size=(MONTE_CARLO_TRIALS, OFFSET_SAMPLES))
    statistic = np.abs(samples.mean(axis=1)) + 3 * samples.std(axis=1, ddof=1)
    return float(np.mean(statistic > limit_mv))


def level_offset_shift_mv(swings_mv=MUL_SWING_MV, sigma_trip_mv=SIGMA_TRIP_MV):
    mid = trip_offset_mv(swings_mv[MID_LEVEL], sigma_trip_mv)
    return {level: trip_offset_mv(swing, sigma_trip_mv) - mid for level, swing in swings_mv.items()}


# power

def check_power(split_nw, allotment_nw=POWER_ALLOTMENT_NW, limit_nw=POWER_LIMIT_NW):
    return [
        Check("power split sum", sum(split_nw.values()), allotment_nw, "nW", "equal"),
        Check("power allotment", allotment_nw, limit_nw, "nW"),
    ]


# loop

def gbw_hz(i_on_a, c_load_f, eta=ETA):
    return eta * i_on_a / (2 * math.pi * N_UT_MV * 1e-3 * c_load_f)


def required_i_on_a(gbw_target_hz, c_load_f, eta=ETA):
    return gbw_target_hz * 2 * math.pi * N_UT_MV * 1e-3 * c_load_f / eta


def max_t_ramp_s(i_on_a, c_load_f=C_LOAD_SMALL_F, r_max=R_MAX):
    return r_max * N_UT_MV * 1e-3 * c_load_f / i_on_a


def max_dt_min_s(t_ramp_s, dead_zone_mv=DEAD_ZONE_MV):
    return dead_zone_mv * t_ramp_s / N_UT_MV


# tables

def _table(title, header, rows):
    widths = [max(len(str(row[i])) for row in [header] + rows) for i in range(len(header))]
    print(title)
    print("  " + "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)))
    for row in rows:
        print("  " + "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)))
    print()


def _verdict(check):
    sign = {"max": "<=", "min": ">=", "equal": "=="}[check.rule]
    return [check.name, f"{check.value:.4g} {check.unit}", f"{sign} {check.limit:.4g} {check.unit}",
            "pass" if check.ok else "FAIL"]


def main():
    checks = []
    lsb = lsb_mv()

    # error
    terms = error_terms()
    error = check_error(terms, lsb)
    dead_zone = Check("dead zone inside static", DEAD_ZONE_MV, STATIC_ERROR_MV, "mV")
    checks += [error, dead_zone]
    _table(f"Error budget (LSB of a {READING_BITS}-bit reading of {VDD_V} V = {lsb:.4g} mV)",
           ["term", "allotment"], [[name, f"{value:.3g} mV"] for name, value in terms.items()])

    # offset
    offset = offset_terms()
    sigma = root_sum_square(offset.values())
    figure = offset_statistic_mv(OFFSET_MEAN_TARGET_MV, sigma)
    offset_checks = [
        Check("offset sigma", sigma, OFFSET_SIGMA_TARGET_MV, "mV"),
        Check(f"mean + 3 sigma at mean {OFFSET_MEAN_TARGET_MV:g} mV", figure, OFFSET_LIMIT_MV, "mV"),
    ]
    checks += offset_checks
    _table(f"Offset sigma at {MUL_SWING_MV[MID_LEVEL]:g} mV MUL swing (removed by calibration, not in the RSS)",
           ["term", "sigma"], [[name, f"{value:.3g} mV"] for name, value in offset.items()])

    cases = MONTE_CARLO_CASES_MV + [(OFFSET_MEAN_TARGET_MV, sigma)]
    _table(f"Offset row failure, {MONTE_CARLO_TRIALS} trials of {OFFSET_SAMPLES} samples, seed {MONTE_CARLO_SEED}",
           ["mean", "sigma", "P(|mean| + 3s > 20 mV)"],
           [[f"{mean:.3g} mV", f"{sd:.3g} mV", f"{100 * offset_fail_probability(mean, sd):.1f} %"]
            for mean, sd in cases])

    shifts = level_offset_shift_mv()
    level_checks = [Check(f"offset shift at {level} %", abs(shift), STATIC_ERROR_MV, "mV")
                    for level, shift in shifts.items() if level != MID_LEVEL]
    checks += level_checks
    _table(f"Trip offset against level, sigma_trip = {SIGMA_TRIP_MV:g} mV",
           ["level", "MUL swing", "offset", "less mid-supply"],
           [[f"{level} %", f"{MUL_SWING_MV[level]:g} mV", f"{trip_offset_mv(MUL_SWING_MV[level]):.3g} mV",
             f"{shift:.3g} mV"] for level, shift in shifts.items()])

    # power
    power = check_power(POWER_SPLIT_NW)
    checks += power
    _table("Power at tt, 0.5 V, 27 C", ["block", "allotment"],
           [[name, f"{value:g} nW"] for name, value in POWER_SPLIT_NW.items()])

    # loop
    gbw_target = GBW_LIMIT_HZ * (1 + GBW_MARGIN)
    i_on_needed = required_i_on_a(gbw_target, C_LOAD_LARGE_F)
    t_ramp = max_t_ramp_s(I_ON_SS_A)
    dt_min = max_dt_min_s(t_ramp)
    loop_checks = [
        Check("I_ON at ss", I_ON_SS_A * 1e6, i_on_needed * 1e6, "uA", "min"),
        Check("GBW at ss, 150 pF", gbw_hz(I_ON_SS_A, C_LOAD_LARGE_F) * 1e-3, gbw_target * 1e-3, "kHz", "min"),
    ]
    checks += loop_checks
    _table(f"Loop at ss, I_ON = {I_ON_SS_A * 1e6:g} uA, eta = {ETA:g}, n*UT = {N_UT_MV:g} mV", ["quantity", "value"], [
        [f"I_ON needed for {gbw_target * 1e-3:g} kHz at 150 pF", f"{i_on_needed * 1e6:.4g} uA"],
        ["GBW at 150 pF", f"{gbw_hz(I_ON_SS_A, C_LOAD_LARGE_F) * 1e-3:.4g} kHz"],
        [f"largest t_ramp for r <= {R_MAX:g} at 15 pF", f"{t_ramp * 1e6:.4g} us"],
        ["r at 150 pF with that t_ramp", f"{I_ON_SS_A * t_ramp / (N_UT_MV * 1e-3 * C_LOAD_LARGE_F):.3g}"],
        [f"largest dt_min for a {DEAD_ZONE_MV:g} mV dead zone", f"{dt_min * 1e9:.4g} ns"],
    ])

    _table("Checks", ["check", "value", "limit", "result"], [_verdict(check) for check in checks])
    failed = [check for check in checks if not check.ok]
    if failed:
        print(f"budget FAILS: {len(failed)} of {len(checks)} checks ({', '.join(check.name for check in failed)})")
        return 1
    print(f"budget passes: {len(checks)} checks")
    return 0


if __name__ == "__main__":
    sys.exit(main())
