"""Runs of the free-running core and the phases read from them."""

import numpy as np

import runs
from measure import crossings


class FollowerRun(runs.Run):
    """A design run on rotor_follower, which includes rotor_ota itself."""

    def top_deck(self, library):
        text = super().top_deck(library)
        ota = f".include {self.blocks / 'rotor_ota.spice'}\n"
        if text.count(ota) != 1:
            raise runs.DesignError("the top deck does not include rotor_ota exactly once")
        return text.replace(ota, f".include {self.blocks / 'rotor_follower.spice'}\n")


def input_sense(t_plus, t_minus, mul_direction):
    """Crossing-time difference counted positive when it acts like INP above INN.

    A positive vD slows MULP going up and speeds it going down, so MULN crosses first in the pull-up
    and MULP first in the pull-down.
    """
    if mul_direction == "rise":
        return t_plus - t_minus
    if mul_direction == "fall":
        return t_minus - t_plus
    raise runs.DesignError(f"direction must be 'rise' or 'fall', got {mul_direction!r}")


# phases

MUL_DIRECTION = {"up": "rise", "down": "fall"}
MULB_DIRECTION = {"up": "fall", "down": "rise"}


def phases(time, pd, vdd, skip):
    """Whole phases after the first `skip` PD edges, as (kind, start, end).

    A phase runs from one PD edge to the next, "up" while PD is low and "down" while it is high.
    """
    edges = sorted(
        [(float(at), "fall") for at in crossings(time, pd, vdd / 2, "fall")]
        + [(float(at), "rise") for at in crossings(time, pd, vdd / 2, "rise")]
    )
    for (_, first), (at, second) in zip(edges, edges[1:]):
        if first == second:
            raise runs.DesignError(f"PD edges do not alternate near {at * 1e6:.4g} us")
    edges = edges[skip:]
    return [
        ("up" if direction == "fall" else "down", start, end)
        for (start, direction), (end, _) in zip(edges, edges[1:])
    ]


def phase_mulb(time, data, vdd, phase, names):
    """MULBP and MULBN crossings of VDD/2 inside one phase, exactly one each."""
    kind, start, end = phase
    direction = MULB_DIRECTION[kind]
    plus, minus = names
    return (
        runs.only_crossing(time, data[plus], vdd / 2, direction, start, end, f"MULBP in a pull-{kind}"),
        runs.only_crossing(time, data[minus], vdd / 2, direction, start, end, f"MULBN in a pull-{kind}"),
    )


def trip_crossing(time, mul, trip, phase, before):
    """The last crossing of the trip point by MUL in the phase's direction, after its start and before `before`."""
    kind, start, _ = phase
    found = crossings(time, mul, trip, MUL_DIRECTION[kind])
    found = found[(found > start) & (found < before)]
    if len(found) == 0:
        raise runs.DesignError(
            f"MUL does not cross the trip point {trip:.4g} V between {start * 1e6:.4g} and {before * 1e6:.4g} us"
        )
    return float(found[-1])


def phase_slope(time, mul, trip, half, phase):
    """MUL slope magnitude between trip - half and trip + half inside one phase."""
    kind, start, end = phase
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise runs.DesignError(f"the phase from {start * 1e6:.4g} us holds fewer than 2 samples")
    try:
        return runs.secant_slope(time[inside], mul[inside], trip, half, MUL_DIRECTION[kind])
    except runs.DesignError as error:
        raise runs.DesignError(f"pull-{kind} from {start * 1e6:.4g} us: {error}") from None


def by_kind(values):
    """Mean of (kind, value) pairs by kind; both kinds must be there."""
    found = {}
    for kind, value in values:
        found.setdefault(kind, []).append(value)
    missing = [kind for kind in ("up", "down") if kind not in found]
    if missing:
        raise runs.DesignError(f"no pull-{missing[0]} phase to average")
    return {kind: float(np.mean(found[kind])) for kind in ("up", "down")}
