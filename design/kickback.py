#!/usr/bin/env python3
"""DC output shift of the follower between a 100 kohm and a 1 ohm source, from the C-elements' kickback."""

import core
import runs
from measure import load_wrdata, peak_to_peak, whole_periods, window_mean

# ngspice takes no 0 ohm resistor, so 1 ohm stands in for the ideal source
SOURCES = {"100k": 100e3, "1": 1.0}
SHIFT_BUDGET = 0.3e-3
TOLERANCE = 0.03e-3  # of the shift, between the last two windows
CLOAD = 15e-12

# The loop period is about 0.8 us at tt, 13 us at ss and 0.18 us at ff, so every window holds ten periods or more.
STOP = {"tt": 40e-6, "ss": 420e-6, "ff": 8e-6}
WINDOW = {"tt": 10e-6, "ss": 135e-6, "ff": 2e-6}
STEPS = 40000

NAMES = ["v(src)", "v(inp)", "v(out)", "v(xdut.xota.pd)"]


class NotFound(Exception):
    pass


def make_run(corner, source, blocks):
    stop = STOP[corner.name]
    return core.FollowerRun(
        name=f"{corner.name}_{source}",
        deck="kickback",
        corner=corner,
        params={"rsource": SOURCES[source], "cload": CLOAD},
        controls={"tstop": stop, "tmax": stop / STEPS},
        blocks=blocks,
    )


def period_windows(time, clock, level, stop, length):
    """Whole clock periods in the last window before stop and in the one before it, as two (start, end) pairs."""
    try:
        last = whole_periods(time, clock, level, stop - length, stop)
        previous = whole_periods(time, clock, level, stop - 2 * length, last[0])
    except ValueError as error:
        raise NotFound(f"fewer than one whole PD period in a {length * 1e6:.4g} us window ({error})") from None
    return (float(previous[0]), float(previous[-1])), (float(last[0]), float(last[-1]))


def window_errors(data, vdd, stop, length):
    """Mean of OUT less the source over the last two windows of whole PD periods, and INP's disturbance in the last."""
    time = data["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise runs.DesignError(f"the record ends at {time[-1] * 1e6:.4g} us, before {stop * 1e6:.4g} us")
    stop = min(stop, time[-1])
    previous, last = period_windows(time, data["v(xdut.xota.pd)"], vdd / 2, stop, length)
    error = data["v(out)"] - data["v(src)"]
    return {
        "previous": window_mean(time, error, *previous),
        "last": window_mean(time, error, *last),
        "inp_p2p": peak_to_peak(time, data["v(inp)"], *last),
    }


def settled_shift(loaded, ideal, tolerance):
    """Shift of the error from the ideal source to the loaded one in the last window, which must match the window before."""
    last = loaded["last"] - ideal["last"]
    previous = loaded["previous"] - ideal["previous"]
    if abs(last - previous) > tolerance:
        raise NotFound(
            f"not settled, the shift moves from {previous * 1e3:.4g} to {last * 1e3:.4g} mV between the last two "
            f"windows (tolerance {tolerance * 1e3:.3g} mV)"
        )
    return last


def measure(folders, corner):
    """Errors, drift, shift and INP disturbance of one corner; a figure that can't be found carries its reason."""
    result = {"reason": None}
    try:
        errors = {}
        for source, folder in folders.items():
            data = load_wrdata(folder / "kickback.txt", NAMES)
            errors[source] = window_errors(data, corner.vdd, STOP[corner.name], WINDOW[corner.name])
        result["errors"] = errors
        result["shift"] = settled_shift(errors["100k"], errors["1"], TOLERANCE)
    except NotFound as error:
        result["reason"] = str(error)
    return result


def body(library, run_dir, blocks):
    batch = [(corner, source, make_run(corner, source, blocks)) for corner in runs.CORNERS for source in SOURCES]
    folders = runs.run_all([run for _, _, run in batch], library, run_dir)

    by_corner = {}
    for (corner, source, _), folder in zip(batch, folders):
        by_corner.setdefault(corner, {})[source] = folder
    found = {corner: measure(by_corner[corner], corner) for corner in runs.CORNERS}
    return runs.write_result("kickback", report(found, blocks))


def millivolts(value):
    return f"{value * 1e3:+.4f} mV"


def report(found, blocks):
    rows = []
    missed = unknown = 0
    for corner, result in found.items():
        label = f"{corner.name} ({corner.vdd:g} V, {corner.temp:g} C)"
        if "errors" not in result:
            rows.append([label] + ["not found"] * 7)
            unknown += 1
            continue
        errors = result["errors"]
        loaded, ideal = errors["100k"], errors["1"]
        cells = [
            label,
            millivolts(loaded["last"]),
            millivolts(ideal["last"]),
            millivolts(loaded["last"] - loaded["previous"]),
        ]
        if result["reason"] is None:
            met = abs(result["shift"]) < SHIFT_BUDGET
            missed += not met
            cells += [millivolts(result["shift"]), "met" if met else "missed"]
        else:
            unknown += 1
            cells += ["not found", "not found"]
        cells.append(f"{loaded['inp_p2p'] * 1e3:.3g} mV")
        cells.append(f"{STOP[corner.name] * 1e6:g} us")
        rows.append(cells)

    header = ["Corner", "Error, 100 kohm", "Error, 1 ohm", "Drift, 100 kohm", "Shift",
              f"abs(Shift) < {SHIFT_BUDGET * 1e3:g} mV", "INP peak-to-peak, 100 kohm", "Run"]
    if not missed and not unknown:
        verdict = "The shift meets the budget at every corner."
    else:
        parts = []
        if missed:
            parts.append(f"misses the budget at {missed}")
        if unknown:
            parts.append(f"was not found at {unknown}")
        verdict = f"The shift {' and '.join(parts)} of {len(found)} corners."

    reasons = [
        f"At {corner.name} the shift was not found: {result['reason']}."
        for corner, result in found.items()
        if result["reason"] is not None
    ]
    text = [
        "# Kickback into INP",
        "",
        "The C-elements' input devices put charge into INP at every swap, and with a resistive source that charge "
        "moves INP while the ramps compare it with OUT. The bench runs rotor_follower with its input at VDD/2 "
        f"through a source resistance of 100 kohm or 1 ohm (for the ideal source) and a {CLOAD * 1e12:g} pF hold "
        "node started at the input, EN high from the start (a sky130_fd_sc_hd__clkinv_16 through 10 kohm, as in the "
        "benches) and both C-elements starting a pull-up phase. The error "
        "is OUT less the source voltage, averaged over the whole PD periods (rising edges of PD) in the last "
        "window of the run. The shift is the 100 kohm error less the 1 ohm error, and its budget is a magnitude "
        f"below {SHIFT_BUDGET * 1e3:g} mV. {verdict}",
        "",
        "Each error is also averaged over the window before the last, and the drift is the difference between "
        "the two. The output does not settle to one value, because inside the loop's dead zone nothing pulls it "
        "back and leakage moves it slowly. It moves the same way with both sources, so the errors depend on the "
        "run length while the shift does not. The shift is therefore taken as settled when it changes by no more "
        f"than {TOLERANCE * 1e3:g} mV between the two windows. The windows are {WINDOW['tt'] * 1e6:g} us at tt, "
        f"{WINDOW['ss'] * 1e6:g} us at ss and {WINDOW['ff'] * 1e6:g} us at ff. The INP peak-to-peak is taken "
        "over the last window with 100 kohm.",
        "",
        "Note that the loop leaves an output inside its dead zone alone, so a shift smaller than the dead zone "
        "can't show there. A small shift with an error that is still drifting means the output never left the "
        "dead zone, and only a corner whose error has come to rest at the edge of the dead zone measures the "
        "kickback itself.",
        "",
        runs.markdown_table(header, rows),
        "",
    ]
    if reasons:
        text += [" ".join(reasons), ""]
    text += [runs.netlist_note(blocks), ""]
    return "\n".join(text)


if __name__ == "__main__":
    runs.main("kickback", body)
