"""The averaged model's equations in Python, as in model/rotor_ota_avg.va."""

import math

LEVELS = (0.1, 0.5, 0.9)
NAMES = ("lo", "mid", "hi")
ENABLE_WIDTH = 20e-3
VSMOOTH = 20e-6

# every parameter of the model card, in the order of the parameter file
PARAMETERS = (
    "vdd0",
    "vp_lo", "vp_mid", "vp_hi",
    "vn_lo", "vn_mid", "vn_hi",
    "gmp_lo", "gmp_mid", "gmp_hi",
    "gmn_lo", "gmn_mid", "gmn_hi",
    "ion_p", "ion_n",
    "ks", "go",
)


def levels(u, lo, mid, hi):
    """Quadratic through the values at 10%, 50% and 90% of supply."""
    return (lo * (u - 0.5) * (u - 0.9) / 0.32
            - mid * (u - 0.1) * (u - 0.9) / 0.16
            + hi * (u - 0.1) * (u - 0.5) / 0.32)


def softplus(z):
    if z > 0:
        return z + math.log1p(math.exp(-z))
    return math.log1p(math.exp(z))


def branches(p, u):
    """Edges (V) and transconductances (S) of the two branches at input level u."""
    u = min(max(u, 0.0), 1.0)
    vp = levels(u, p["vp_lo"], p["vp_mid"], p["vp_hi"])
    vn = levels(u, p["vn_lo"], p["vn_mid"], p["vn_hi"])
    gmp = math.exp(levels(u, math.log(p["gmp_lo"]), math.log(p["gmp_mid"]), math.log(p["gmp_hi"])))
    gmn = math.exp(levels(u, math.log(p["gmn_lo"]), math.log(p["gmn_mid"]), math.log(p["gmn_hi"])))
    return vp, vn, gmp, gmn


def limit(i_linear, ion_p, ion_n):
    if i_linear > 0:
        return ion_p * math.tanh(i_linear / ion_p)
    return ion_n * math.tanh(i_linear / ion_n)


def output_current(p, vinp, vinn, vout, vdd, enable=None):
    """Averaged current that the core sources into OUT (negative when it sinks), in A."""
    u = vinn / max(vdd, 0.1)
    vp, vn, gmp, gmn = branches(p, u)
    x = vinp - vinn - p["ks"] * (vdd - p["vdd0"])
    i_up = gmp * VSMOOTH * softplus((x - vp) / VSMOOTH)
    i_down = gmn * VSMOOTH * softplus((vn - x) / VSMOOTH)
    i_core = limit(i_up - i_down, p["ion_p"], p["ion_n"])
    gate = 1.0 if enable is None else 0.5 * (1 + math.tanh((enable - 0.5 * vdd) / ENABLE_WIDTH))
    return gate * (i_core - p["go"] * (vout - vinn))
