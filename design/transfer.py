#!/usr/bin/env python3
"""Open-loop transfer of the running core: output current against vD, with OUT held, at three levels."""

import concurrent.futures
import os

import numpy as np

import runs
from measure import crossings, load_wrdata

LEVELS = (0.1, 0.5, 0.9)
STEPS_MV = (0, 1, -1, 2, -2, 5, -5, 10, -10)
FIT_MV = 2  # gm is the slope over the points at or beyond this, so the dead zone and offset stay out of it

# Run lengths by count. A first run at vD = 0 finds T0, growing fourfold up to three times; the staircase
# then holds each vD for DWELL_PERIODS of T0 and reads the whole periods after SKIP_PERIODS of them.
FIRST_STOP = {"tt": 20e-6, "ss": 200e-6, "ff": 4e-6}
FIRST_STEP = {"tt": 2e-9, "ss": 20e-9, "ff": 0.25e-9}
SETTLE_EDGES = 4
LEAST_PERIODS = 4
GROWTH = 4
ATTEMPTS = 3
DWELL_PERIODS = 10
SKIP_PERIODS = 2
STEPS_PER_PERIOD = 200

# targets, every corner and level unless named
GM_SS_MIN = 2.8e-6
GM_T0_MAX = 24e-12
T0_SS_MAX = 7e-6
DEAD_ZONE_AIM = 0.5e-3
DEAD_ZONE_MAX = 1e-3
RHO_MAX = 1.5
HEADROOM_MIN = 70e-3
INP_CURRENT_FF_MAX = 3e-9
F0_FF_MAX = 20e6
SUPPLY_TT_MAX = 300e-9

BASE = ["v(xota.pd)", "v(xota.mulbp)", "v(xota.mulbn)", "v(src)", "v(inp)", "i(vhold)", "i(vdd)"]

# Pairs whose V_S - V_D is read, as (label, device type, source, drain, phase in which it conducts). These are
# the body-driven pairs of body_pair: the pfets drain into their EN switches, the nfets straight onto MUL.
PAIRS = (
    ("plus pfet", "p", "v(xota.xin.sp)", "v(xota.xin.dpp)", "up"),
    ("minus pfet", "p", "v(xota.xin.sp)", "v(xota.xin.dpn)", "up"),
    ("plus nfet", "n", "v(xota.xin.sn)", "v(xota.mulp)", "down"),
    ("minus nfet", "n", "v(xota.xin.sn)", "v(xota.muln)", "down"),
)


def probes():
    names = []
    for _, _, source, drain, _ in PAIRS:
        names += [name for name in (source, drain) if name not in names and name not in BASE]
    return tuple(names)


def make_run(corner, level, blocks, name, dwell, stop, step):
    return runs.Run(
        name=name,
        deck="transfer",
        corner=corner,
        params={"level": level, "dwell": dwell, "edge": min(1e-9, dwell / 1000)},
        controls={"tstop": stop, "tmax": step, "probes": probes() or ("v(xota.pd)",)},
        blocks=blocks,
    )


def load(folder):
    return load_wrdata(folder / "transfer.txt", BASE + list(probes()))


def pd_edges(time, pd, vdd):
    """Rising and falling PD crossings of VDD/2, checked to alternate."""
    rises = crossings(time, pd, vdd / 2, "rise")
    falls = crossings(time, pd, vdd / 2, "fall")
    merged = sorted([(at, "rise") for at in rises] + [(at, "fall") for at in falls])
    for (_, first), (at, second) in zip(merged, merged[1:]):
        if first == second:
            raise runs.DesignError(f"PD edges do not alternate near {at * 1e6:.4g} us")
    return rises, falls


def period(time, pd, vdd, skip=SETTLE_EDGES):
    """Median PD period after the first `skip` edges; None if fewer than LEAST_PERIODS whole periods."""
    rises, falls = pd_edges(time, pd, vdd)
    edges = np.sort(np.concatenate((rises, falls)))
    if len(edges) <= skip:
        return None
    rises = rises[rises >= edges[skip]]
    if len(rises) < LEAST_PERIODS + 1:
        return None
    return float(np.median(np.diff(rises)))


def integral(time, values, at):
    """Integral of the piecewise-linear trace from time[0] to each point of at."""
    area = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    return np.interp(at, time, area)


def segment(data, vdd, start, stop, t0):
    """Averages over the whole PD periods in (start + SKIP_PERIODS T0, stop).

    A period runs from one PD rise to the next: a pull-down while PD is high, then a pull-up. Returns the mean
    output, supply and INP currents, the mean period, and the mean output charge of each kind of phase.
    """
    time = data["time"]
    rises, falls = pd_edges(time, data["v(xota.pd)"], vdd)
    rises = rises[(rises > start + SKIP_PERIODS * t0) & (rises < stop)]
    if len(rises) < LEAST_PERIODS + 1:
        raise runs.DesignError(
            f"{max(len(rises) - 1, 0)} whole periods between {start * 1e6:.4g} and {stop * 1e6:.4g} us, "
            f"need {LEAST_PERIODS}"
        )
    middles = []
    for first, second in zip(rises, rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if len(inside) != 1:
            raise runs.DesignError(f"{len(inside)} PD falls in the period from {first * 1e6:.6g} us")
        middles.append(inside[0])
    middles = np.array(middles)

    span = rises[-1] - rises[0]
    output = integral(time, data["i(vhold)"], rises)
    supply = integral(time, -data["i(vdd)"], rises)
    inp = integral(time, (data["v(src)"] - data["v(inp)"]) / 100e3, rises)
    down = integral(time, data["i(vhold)"], middles) - output[:-1]
    up = output[1:] - integral(time, data["i(vhold)"], middles)
    return {
        "current": (output[-1] - output[0]) / span,
        "supply": (supply[-1] - supply[0]) / span,
        "inp": (inp[-1] - inp[0]) / span,
        "period": span / (len(rises) - 1),
        "charge_up": float(np.mean(up)),
        "charge_down": float(np.mean(down)),
        "windows": (rises, middles),
    }


def headroom(data, vdd, windows):
    """Smallest V_S - V_D of each pair from the PD edge that starts its phase to the later MULB crossing."""
    time = data["time"]
    rises, middles = windows
    starts = {"down": rises[:-1], "up": middles}
    direction = {"up": "fall", "down": "rise"}
    mulb = {phase: [crossings(time, data[name], vdd / 2, direction[phase])
                    for name in ("v(xota.mulbp)", "v(xota.mulbn)")] for phase in starts}
    lowest = {}
    for label, kind, source, drain, phase in PAIRS:
        difference = data[source] - data[drain] if kind == "p" else data[drain] - data[source]
        values = []
        for begin in starts[phase]:
            later = []
            for found in mulb[phase]:
                found = found[found > begin]
                if len(found) == 0:
                    raise runs.DesignError(f"a MULB does not cross in the pull-{phase} from {begin * 1e6:.6g} us")
                later.append(found[0])
            inside = (time >= begin) & (time <= max(later))
            if np.any(inside):
                values.append(float(np.min(difference[inside])))
        if not values:
            raise runs.DesignError(f"{label}: no pull-{phase} phase to read")
        lowest[label] = min(values)
    return lowest


def slope(points):
    """Least-squares slope of (x, y) points, at least two distinct x."""
    x = np.array([point[0] for point in points], dtype=float)
    y = np.array([point[1] for point in points], dtype=float)
    if len(x) < 2 or np.ptp(x) == 0 or not np.all(np.isfinite(y)):
        raise runs.DesignError(f"slope needs two or more finite points at distinct x, got {points}")
    return float(np.polyfit(x, y, 1)[0])


def branch_slopes(values, fit=FIT_MV * 1e-3):
    """Slope of the values against vD on each side, from the points at or beyond the fit magnitude."""
    plus = [(vd, value) for vd, value in values.items() if vd >= fit]
    minus = [(vd, value) for vd, value in values.items() if vd <= -fit]
    return slope(plus), slope(minus)


def offset(currents):
    """vD at zero output current, interpolated on the measured points; raises if the current never changes sign."""
    vd = np.array(sorted(currents))
    current = np.array([currents[value] for value in vd])
    signs = np.sign(current)
    for index in range(len(vd) - 1):
        if current[index] == 0:
            return float(vd[index])
        if signs[index] != signs[index + 1]:
            fraction = current[index] / (current[index] - current[index + 1])
            return float(vd[index] + fraction * (vd[index + 1] - vd[index]))
    if current[-1] == 0:
        return float(vd[-1])
    raise runs.DesignError(
        f"output current keeps one sign from {vd[0] * 1e3:g} to {vd[-1] * 1e3:g} mV, so the offset is outside the steps"
    )


def dead_zone(currents, gm_plus, gm_minus, centre):
    """Edges of the band around centre where |I| is below half of gm x (vD - centre), on the piecewise-linear I(vD).

    Returns (lower edge, upper edge); an edge that is never reached inside the steps raises.
    """
    if gm_plus <= 0 or gm_minus <= 0:
        raise runs.DesignError(f"dead zone needs positive gm on both sides, got {gm_plus!r} and {gm_minus!r}")
    vd = np.array(sorted(currents))
    current = np.array([currents[value] for value in vd])
    grid = np.linspace(vd[0], vd[-1], 40001)
    on_grid = np.interp(grid, vd, current)
    above = grid > centre
    below = grid < centre
    upper_ok = above & (on_grid >= 0.5 * gm_plus * (grid - centre))
    lower_ok = below & (on_grid <= 0.5 * gm_minus * (grid - centre))
    # the edge is the point nearest the centre beyond which every point is outside the band
    upper_all = np.flip(np.logical_and.accumulate(np.flip(upper_ok | ~above)))
    lower_all = np.logical_and.accumulate(lower_ok | ~below)
    upper = np.flatnonzero(above & upper_all)
    lower = np.flatnonzero(below & lower_all)
    if len(upper) == 0 or len(lower) == 0:
        raise runs.DesignError("the current does not leave the dead zone inside the steps")
    return float(grid[lower[-1]]), float(grid[upper[0]])


def phase_ratio(slow, fast):
    """rho from the per-phase charges per volt: the slower phase gets rho squared times the faster one's."""
    if not (slow > 0 and fast > 0):
        raise runs.DesignError(f"phase ratio needs positive charges per volt, got {slow!r} and {fast!r}")
    return float(np.sqrt(max(slow, fast) / min(slow, fast)))


def first_period(library, run_dir, blocks, corner, level):
    stop = FIRST_STOP[corner.run_lengths]
    for attempt in range(ATTEMPTS):
        name = f"{corner.name}_{round(level * 100)}_period_{attempt}"
        run = make_run(corner, level, blocks, name, dwell=10 * stop, stop=stop, step=FIRST_STEP[corner.run_lengths])
        folder = runs.run_one(run, library, run_dir)
        data = load(folder)
        found = period(data["time"], data["v(xota.pd)"], corner.vdd)
        if found is not None:
            return found
        stop *= GROWTH
    raise runs.DesignError(f"{corner.name} at {level:.0%}: fewer than {LEAST_PERIODS} periods in {stop / GROWTH * 1e6:.4g} us")


def measure(folder, corner, level, t0, dwell):
    data = load(folder)
    steps = {}
    windows = []
    for index, step in enumerate(STEPS_MV):
        found = segment(data, corner.vdd, index * dwell, (index + 1) * dwell, t0)
        steps[step * 1e-3] = found
        windows.append(found["windows"])
    currents = {vd: found["current"] for vd, found in steps.items()}
    gm_plus, gm_minus = branch_slopes(currents)

    # An offset beyond the steps, or a branch that turns the wrong way, leaves no dead zone to read; the
    # report gives no figure there and the targets count it as missed.
    try:
        centre = offset(currents)
        lower, upper = dead_zone(currents, gm_plus, gm_minus, centre)
        zone = (lower - centre, upper - centre)
    except runs.DesignError as error:
        centre, zone = None, None
        print(f"transfer: {corner.name} at {level:.0%}: {error}")
    up_plus, up_minus = branch_slopes({vd: found["charge_up"] for vd, found in steps.items()})
    down_plus, down_minus = branch_slopes({vd: found["charge_down"] for vd, found in steps.items()})

    time = data["time"]
    off = (time > 10.5 * dwell) & (time <= 11 * dwell)
    if np.count_nonzero(off) < 2:
        raise runs.DesignError(f"{folder}: too few points with EN low")
    inp_off = float(np.mean((data["v(src)"][off] - data["v(inp)"][off]) / 100e3))
    zero = steps[0.0]
    return {
        "currents": currents,
        "gm": (gm_plus, gm_minus),
        "offset": centre,
        "dead_zone": zone,
        "t0": zero["period"],
        "supply": zero["supply"],
        "inp_running": max((found["inp"] for found in steps.values()), key=abs),
        "inp_off": inp_off,
        "phase": {"up": (up_plus, up_minus), "down": (down_plus, down_minus)},
        "headroom": headroom_by_segment(data, corner.vdd, windows),
    }


def headroom_by_segment(data, vdd, windows):
    lowest = {}
    for window in windows:
        for label, value in headroom(data, vdd, window).items():
            lowest[label] = min(value, lowest.get(label, value))
    return lowest


def body(library, run_dir, blocks):
    points = [(corner, level) for corner in runs.CORNERS for level in LEVELS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=runs.MAX_PARALLEL) as pool:
        periods = list(pool.map(lambda point: first_period(library, run_dir, blocks, *point), points))

    staircase = []
    for (corner, level), t0 in zip(points, periods):
        dwell = DWELL_PERIODS * t0 * 1.3
        staircase.append(make_run(corner, level, blocks, f"{corner.name}_{round(level * 100)}",
                                  dwell=dwell, stop=11 * dwell, step=t0 / STEPS_PER_PERIOD))
    folders = runs.run_all(staircase, library, run_dir)
    found = {}
    for (corner, level), t0, run, folder in zip(points, periods, staircase, folders):
        found[(corner.name, level)] = measure(folder, corner, level, t0, run.params["dwell"])
    name = os.environ.get("TRANSFER_AS")
    if not name:
        return runs.write_result("transfer", report(points, found, blocks, name))
    corners = "" if runs.SET_NAME == "main" else f"CORNERS={runs.SET_NAME} "
    return runs.write_result(f"transfer_{name}", report(points, found, blocks, name),
                             command=f"TRANSFER_AS={name} {corners}make -C design transfer", script="transfer")


# report

def judge(points, found):
    """Each target as (name, met, worst figure text)."""
    rows = []

    def add(name, checks):
        checks = list(checks)
        misses = [text for ok, text in checks if not ok]
        if not checks:
            rows.append((name, None, "no point of this run"))
        else:
            rows.append((name, not misses, "; ".join(misses) if misses else "all points"))

    add(f"gm_avg at ss >= {GM_SS_MIN * 1e6:g} uS", (
        (min(found[(c.name, l)]["gm"]) >= GM_SS_MIN, f"ss {l:.0%} {min(found[(c.name, l)]['gm']) * 1e6:.3g} uS")
        for c, l in points if c.run_lengths == "ss"))
    add(f"gm_avg x T0 <= {GM_T0_MAX * 1e12:g} pF", (
        (max(found[(c.name, l)]["gm"]) * found[(c.name, l)]["t0"] <= GM_T0_MAX,
         f"{c.name} {l:.0%} {max(found[(c.name, l)]['gm']) * found[(c.name, l)]['t0'] * 1e12:.3g} pF")
        for c, l in points))
    add(f"T0 at ss <= {T0_SS_MAX * 1e6:g} us", (
        (found[(c.name, l)]["t0"] <= T0_SS_MAX, f"ss {l:.0%} {found[(c.name, l)]['t0'] * 1e6:.3g} us")
        for c, l in points if c.run_lengths == "ss"))
    add(f"dead zone <= {DEAD_ZONE_MAX * 1e3:g} mV (aim {DEAD_ZONE_AIM * 1e3:g})", (
        (half_width(found[(c.name, l)]) <= DEAD_ZONE_MAX, f"{c.name} {l:.0%} " + (
            "no edge inside the steps" if found[(c.name, l)]["dead_zone"] is None
            else f"{half_width(found[(c.name, l)]) * 1e3:.3g} mV"))
        for c, l in points))
    add(f"rho <= {RHO_MAX:g} and 2 x Q/vD of the slower phase <= {GM_T0_MAX * 1e12:g} pF", (
        (rho(found[(c.name, l)]) <= RHO_MAX and slow_phase(found[(c.name, l)]) <= GM_T0_MAX,
         f"{c.name} {l:.0%} rho {rho(found[(c.name, l)]):.3g}, {slow_phase(found[(c.name, l)]) * 1e12:.3g} pF")
        for c, l in points))
    add(f"V_S - V_D >= {HEADROOM_MIN * 1e3:g} mV at ss and ff, 10% and 90%", (
        (min(found[(c.name, l)]["headroom"].values()) >= HEADROOM_MIN,
         f"{c.name} {l:.0%} {min(found[(c.name, l)]['headroom'].values()) * 1e3:.3g} mV")
        for c, l in points if c.run_lengths in ("ss", "ff") and l != 0.5))
    add(f"INP current <= {INP_CURRENT_FF_MAX * 1e9:g} nA at ff, running and EN low", (
        (max(abs(found[(c.name, l)]["inp_running"]), abs(found[(c.name, l)]["inp_off"])) <= INP_CURRENT_FF_MAX,
         f"ff {l:.0%} {found[(c.name, l)]['inp_running'] * 1e9:.3g} / {found[(c.name, l)]['inp_off'] * 1e9:.3g} nA")
        for c, l in points if c.run_lengths == "ff"))
    add(f"f0 at ff <= {F0_FF_MAX / 1e6:g} MHz", (
        (1 / found[(c.name, l)]["t0"] <= F0_FF_MAX, f"ff {l:.0%} {1e-6 / found[(c.name, l)]['t0']:.3g} MHz")
        for c, l in points if c.run_lengths == "ff"))
    add(f"supply current at tt <= {SUPPLY_TT_MAX * 1e9:g} nA", (
        (found[(c.name, l)]["supply"] <= SUPPLY_TT_MAX, f"tt {l:.0%} {found[(c.name, l)]['supply'] * 1e9:.3g} nA")
        for c, l in points if c.run_lengths == "tt"))
    return rows


def half_width(result):
    if result["dead_zone"] is None:
        return float("inf")
    return max(abs(edge) for edge in result["dead_zone"])


def rho(result):
    up = min(result["phase"]["up"])
    down = min(result["phase"]["down"])
    if up <= 0 or down <= 0:
        return float("inf")
    return phase_ratio(up, down)


def slow_phase(result):
    return 2 * max(max(result["phase"]["up"]), max(result["phase"]["down"]))


def report(points, found, blocks, name):
    header = ["Corner", "Level", "T0", "f0", "gm+ (uS)", "gm- (uS)", "gm x T0 (pF)", "2Q/vD up (pF)",
              "2Q/vD down (pF)", "rho", "Offset (mV)", "Dead zone (mV)", "Supply", "INP running", "INP EN low",
              "Min V_S - V_D (mV)"]
    rows = []
    for corner, level in points:
        result = found[(corner.name, level)]
        gm_plus, gm_minus = result["gm"]
        pair, value = min(result["headroom"].items(), key=lambda item: item[1])
        rows.append([
            corner.name, f"{level:.0%}",
            runs.engineering(result["t0"], "s"), f"{1e-6 / result['t0']:.3g} MHz",
            f"{gm_plus * 1e6:.3g}", f"{gm_minus * 1e6:.3g}",
            f"{max(result['gm']) * result['t0'] * 1e12:.3g}",
            " / ".join(f"{2 * value * 1e12:.3g}" for value in result["phase"]["up"]),
            " / ".join(f"{2 * value * 1e12:.3g}" for value in result["phase"]["down"]),
            f"{rho(result):.3g}",
            "beyond the steps" if result["offset"] is None else f"{result['offset'] * 1e3:.3g}",
            "none found" if result["dead_zone"] is None else " to ".join(f"{edge * 1e3:.3g}" for edge in result["dead_zone"]),
            runs.engineering(result["supply"], "A"), runs.engineering(result["inp_running"], "A"),
            runs.engineering(result["inp_off"], "A"), f"{value * 1e3:.3g} ({pair})",
        ])
    current_rows = [[corner.name, f"{level:.0%}"] + [f"{found[(corner.name, level)]['currents'][step * 1e-3] * 1e9:.4g}"
                                                     for step in sorted(STEPS_MV)] for corner, level in points]
    pair_rows = [[corner.name, f"{level:.0%}"] + [f"{found[(corner.name, level)]['headroom'][label] * 1e3:.3g}"
                                                  for label, *_ in PAIRS] for corner, level in points]
    targets = judge(points, found)
    title = f"Open-loop transfer ({name.replace('_', ' ')})" if name else "Open-loop transfer"
    text = [
        f"# {title}",
        "",
        "rotor_ota runs free with OUT held by a source at 10, 50 and 90% of supply and INP driven through 100 kohm "
        f"from OUT + vD, vD stepping through {', '.join(f'{step:+g}' for step in STEPS_MV)} mV. Each step is held for "
        f"{DWELL_PERIODS} periods of the T0 that a first run at vD = 0 finds (with 30% margin), and the whole PD "
        f"periods after the first {SKIP_PERIODS} are averaged. EN falls after the last step and the INP current is "
        "read over the last half of a further step.",
        "",
        "gm+ and gm- are the slopes of the mean output current against vD over the steps of each sign at "
        f"{FIT_MV} mV and beyond. A correction moves OUT by gm x vD x T0/(2 C_L), so gm x T0 <= 24 pF bounds "
        "r at 0.8 on 15 pF. 2Q/vD is the same figure for one kind of phase alone, from the output charge in that "
        "phase (vD > 0 / vD < 0); the slower phase must meet 24 pF by itself, and rho is the square root of the "
        "ratio of the two phases' charges. The offset is vD at zero current, and the dead zone is the band around "
        "it where the current is below half of gm x (vD - offset), on the current interpolated between steps, so "
        "it is resolved only to the step spacing near the offset. Min V_S - V_D is the smallest source to drain "
        "voltage of any pair device from the PD edge that starts its phase to the later MULB crossing.",
        "",
        "## Targets",
        "",
        runs.markdown_table(["Target", "Status", "Misses"],
                            [[target, {True: "met", False: "missed", None: "not run"}[ok], text]
                             for target, ok, text in targets]),
        "",
        "## Figures",
        "",
        runs.markdown_table(header, rows),
        "",
        "## Output current (nA) against vD (mV)",
        "",
        runs.markdown_table(["Corner", "Level"] + [f"{step:+g}" for step in sorted(STEPS_MV)], current_rows),
        "",
        "## Smallest V_S - V_D (mV) of each pair device",
        "",
        runs.markdown_table(["Corner", "Level"] + [label for label, *_ in PAIRS], pair_rows),
        "",
        runs.netlist_note(blocks),
        "",
    ]
    if not name:
        for earlier in sorted(runs.RESULTS.glob("transfer_*.md")):
            lines = earlier.read_text().splitlines()
            kept = [line for line in lines if not line.startswith("<!--")]
            text += ["", *[("#" + line if line.startswith("#") else line) for line in kept]]
    return "\n".join(text)


if __name__ == "__main__":
    runs.main("transfer", body)
