"""Checks on ngspice runs shared by the design runs and the sizing tables."""

import os
import pathlib
import re
import shutil

from .edges import crossings

MODEL_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# the most specific first, so the message names the real cause
FATAL_PATTERNS = (
    r"could not find a valid modelname",
    r"timestep too small",
    r"no such vector",
    r"can't find",
    r"cannot open",
    r"not found",
    r"\bfatal\b",
    r"aborted",
    r"\berror\b",
    r"\bfailed\b",
)


def model_library():
    """The SKY130 model library under PDK_ROOT, with ngspice on PATH."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set; it must point at the folder that holds sky130A")
    library = pathlib.Path(root) / MODEL_LIBRARY
    if not library.is_file():
        raise ValueError(f"model library {library} not found (PDK_ROOT={root})")
    if shutil.which("ngspice") is None:
        raise ValueError("ngspice is not on PATH")
    return library


def check_log(log_text, deck_name, done_marker):
    """Raise on any sign in the ngspice log that the run went wrong."""
    for pattern in FATAL_PATTERNS:
        for line in log_text.splitlines():
            if re.search(pattern, line, re.IGNORECASE):
                raise ValueError(f"{deck_name}: ngspice reported: {line.strip()}")
    if done_marker not in log_text:
        raise ValueError(f"{deck_name}: ngspice stopped before the end of the deck")


def trip_point(vin, vout, vdd):
    """Input voltage at which the falling transfer curve of an inverting stage crosses VDD/2."""
    falling = crossings(vin, vout, vdd / 2, "fall")
    rising = crossings(vin, vout, vdd / 2, "rise")
    if len(falling) != 1 or len(rising):
        raise ValueError(
            f"transfer curve crosses VDD/2 {len(falling)} times falling and {len(rising)} rising, expected one fall"
        )
    return float(falling[0])
