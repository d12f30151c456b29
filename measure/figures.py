"""Picking the worst value and printing figures."""

import math


def worst(values, key=abs):
    """The element of values with the largest key (first one on a tie)."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick the worst from")
    keys = [key(value) for value in values]
    for value, score in zip(values, keys):
        if score is None or score != score:
            raise ValueError(f"value {value!r} has no usable key")
    best = max(range(len(values)), key=keys.__getitem__)
    return values[best]


def worst_by(mapping, key=abs):
    """The (name, value) pair of mapping whose value has the largest key."""
    if not mapping:
        raise ValueError("no values to pick the worst from")
    name = worst(list(mapping), key=lambda item: key(mapping[item]))
    return name, mapping[name]


def figure_line(name, value, digits=4):
    """The line 'name = value' with the given significant digits; raises on a missing or non-finite value."""
    if not isinstance(name, str) or not name or any(char.isspace() for char in name) or "=" in name:
        raise ValueError(f"bad figure name {name!r}")
    if value is None:
        raise ValueError(f"figure {name} has no value")
    if isinstance(value, (bool, str, bytes)):
        raise ValueError(f"figure {name} is not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"figure {name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"figure {name} is {number}")
    if int(digits) < 1:
        raise ValueError(f"digits must be at least 1, got {digits}")
    return f"{name} = {number:.{int(digits)}g}"
