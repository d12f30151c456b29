"""Model parameters from averaged output currents of rotor_ota with OUT held."""

import math

from . import equations

BISECTIONS = 200
JOINT_ROUNDS = 6


class FitError(ValueError):
    pass


def _finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{what} is not a number ({value!r})") from None
    if not math.isfinite(value):
        raise FitError(f"{what} is not finite ({value!r})")
    return value


def linear_current(current, ion):
    """The current before the tanh limit of the model; ion None leaves it as it is."""
    current = _finite(current, "current")
    if ion is None:
        return current
    if abs(current) >= ion:
        raise FitError(f"a current of {current:.4g} A lies at or beyond the limit {ion:.4g} A")
    return ion * math.atanh(current / ion)


def branch(first, second, ion=None):
    """Edge (V) and transconductance (S) of a branch from two (difference, current) points on it.

    Both points must lie on the same side of the dead zone, the second further out.
    """
    v1, i1 = (_finite(value, "branch point") for value in first)
    v2, i2 = (_finite(value, "branch point") for value in second)
    if v1 == v2:
        raise FitError(f"both branch points sit at {1e3 * v1:.4g} mV")
    sign = 1.0 if v2 > 0 else -1.0
    if not (sign * v2 > sign * v1 and sign * i1 > 0 and sign * i2 > 0):
        raise FitError(
            f"points ({1e3 * v1:.4g} mV, {1e9 * i1:.4g} nA) and ({1e3 * v2:.4g} mV, {1e9 * i2:.4g} nA) "
            "do not lie on one branch, the second further out"
        )
    l1, l2 = linear_current(i1, ion), linear_current(i2, ion)
    gm = (l2 - l1) / (v2 - v1)
    if not gm > 0:
        raise FitError(
            f"the current does not grow from {1e3 * v1:.4g} to {1e3 * v2:.4g} mV "
            f"({1e9 * i1:.4g} then {1e9 * i2:.4g} nA)"
        )
    return v1 - l1 / gm, gm


def limit_from_point(point, edge, gm):
    """The current limit ion that the model needs to give this far-out point on a branch of known edge and gm."""
    v, current = (_finite(value, "limit point") for value in point)
    linear = abs(gm * (v - edge))
    current = abs(current)
    if not 0 < current < linear:
        raise FitError(
            f"the far point carries {1e9 * current:.4g} nA where the branch line gives {1e9 * linear:.4g} nA, "
            "so no current limit fits it"
        )

    # ion tanh(linear / ion) grows with ion from 0 towards linear
    low, high = current, current
    while high * math.tanh(linear / high) < current:
        high *= 2
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if middle * math.tanh(linear / middle) < current:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def branch_with_limit(first, second, far):
    """Edge, gm and ion of a branch from two points near its edge and one far out, fitted together."""
    ion = None
    for _ in range(JOINT_ROUNDS):
        edge, gm = branch(first, second, ion)
        ion = limit_from_point(far, edge, gm)
    edge, gm = branch(first, second, ion)
    return edge, gm, ion


def supply_term(parameters, level, vdd, supply_step, centre_before, centre_after):
    """ks from how far the dead zone's centre moved after a supply step, less the model's own level effect.

    The held voltages do not move with the supply, so the level u = V(INN)/V(VDD) falls a little,
    and the model's edges already follow u.
    """
    supply_step = _finite(supply_step, "supply step")
    if supply_step == 0:
        raise FitError("the supply step is zero")
    before = equations.branches(parameters, level)
    after = equations.branches(parameters, level * vdd / (vdd + supply_step))
    own = 0.5 * ((after[0] - before[0]) + (after[1] - before[1]))
    moved = _finite(centre_after, "centre") - _finite(centre_before, "centre")
    return (moved - own) / supply_step


def output_conductance(base, shifted, out_step):
    """go in S from the sourced current at two OUT voltages, the inputs held."""
    out_step = _finite(out_step, "OUT step")
    if out_step == 0:
        raise FitError("the OUT step is zero")
    return -(_finite(shifted, "current") - _finite(base, "current")) / out_step
