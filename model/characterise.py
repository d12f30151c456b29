"""Averaged output current of rotor_ota with OUT held, and the model parameters fitted to it."""

import concurrent.futures
import csv
import dataclasses
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
from measure import ngspice  # noqa: E402
from model import equations, fit  # noqa: E402

DECKS = ROOT / "model" / "decks"
VERILOG_A = ROOT / "model" / "rotor_ota_avg.va"

# input differences tried outwards from zero on each branch
LADDER = (4e-3, 8e-3, 16e-3, 32e-3, 64e-3, 128e-3)
# A branch has started where the averaged current grows by more than G_FLOOR per volt of input
# difference and has passed LOW, or at the first difference tried, passed HIGH. Leakage at ff
# is about 2.5 nA but nearly flat (0.005 uS), and a branch at ss can be as weak as 0.1 uS.
G_FLOOR = 0.03e-6
LOW = 0.5e-9
HIGH = 4e-9
# INP stays this share of the supply inside the rails
RANGE_MARGIN = 0.02
# the far points that set the current limit
FAR = 0.3
SUPPLY_STEP = 20e-3
OUT_STEP = 20e-3

# run lengths in loop periods; the first period is dropped
PERIOD_TRIES = (100e-6, 400e-6, 1.6e-3)
NEAR_PERIODS = 6
FAR_PERIODS = 15
RETRY_FACTOR = 2.5
LEAST_PERIODS = 3
ATTEMPTS = 3

# Maximum time step of the transistor runs at each corner, chosen by halving it (make -C design
# timestep). signoff's maxstep parameter replaces it for that check.
MAX_STEP = {"tt": 2.5e-9, "ss": 5e-9, "ff": 1.25e-9}
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

NGSPICE_TIMEOUT_S = 1800


class CharacterisationError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    name: str
    level: float
    difference: float
    out_shift: float = 0.0
    supply_shift: float = 0.0
    periods: int = NEAR_PERIODS


@dataclasses.dataclass
class Result:
    point: Point
    current: float
    periods: int
    period: float


def averaged_current(t, pd, current, vdd, least=LEAST_PERIODS):
    """Mean current over the whole PD periods of a record, the first period dropped.

    Returns the mean, the number of whole periods averaged and their mean length.
    """
    edges = measure.whole_periods(t, pd, 0.5 * vdd, least=least + 1)
    edges = edges[1:]
    mean = measure.window_mean(t, current, edges[0], edges[-1])
    return float(mean), len(edges) - 1, float(edges[-1] - edges[0]) / (len(edges) - 1)


def longer_run(t, pd, vdd, length):
    """Length of the next try after a run of the given length held too few periods.

    Large input differences stretch the loop period several times, so the next run is sized
    from the periods that this one did show, and is at least RETRY_FACTOR times longer.
    """
    edges = measure.crossings(t, pd, 0.5 * vdd, "rise")
    if len(edges) >= 3:
        # the first period after EN rises is a start-up period and is left out
        period = float(edges[-1] - edges[1]) / (len(edges) - 2)
        return max(RETRY_FACTOR * length, 1.3 * (LEAST_PERIODS + 2) * period + float(edges[1]))
    return RETRY_FACTOR * length


def run_deck(folder, deck, what):
    """Run a deck of model/decks in batch in its folder, its log beside it; any sign of a failed run raises."""
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                              timeout=NGSPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise CharacterisationError(f"{what}: ngspice ran past {NGSPICE_TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    (pathlib.Path(folder) / "ngspice.log").write_text(log)
    if done.returncode != 0:
        raise CharacterisationError(f"{what}: ngspice exited with {done.returncode}")
    try:
        ngspice.check_log(log, what, f"{deck.removesuffix('.sp')} deck finished")
    except ValueError as error:
        raise CharacterisationError(str(error)) from None


def seconds(text):
    """A SPICE time such as '1.25n' or '2e-9' in seconds."""
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([munpf]?)s?", str(text).strip().lower())
    if not match:
        raise CharacterisationError(f"{text!r} is not a time")
    value = float(match.group(1)) * SCALE[match.group(2)]
    if value <= 0:
        raise CharacterisationError(f"{text!r} is not a positive time")
    return value


def max_step(environment):
    """The maximum time step that signoff's maxstep parameter gives, or else the corner's own."""
    if environment.get("SIGNOFF_MAXSTEP"):
        return seconds(environment["SIGNOFF_MAXSTEP"])
    corner = environment.get("SIGNOFF_CORNER", "")
    if corner not in MAX_STEP:
        raise CharacterisationError(f"no maximum time step for the corner {corner!r}")
    return MAX_STEP[corner]


class Bench:
    """ngspice runs of the hold deck in one folder per point, at the corner that signoff sets."""

    def __init__(self, folder, header, netlist, vdd, jobs, step):
        self.folder = pathlib.Path(folder)
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        self.vdd = vdd
        self.jobs = jobs
        self.step = step
        self.results = []
        self.period = None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise CharacterisationError(f"{path} not found")

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise CharacterisationError(f"{', '.join(missing)} not set; run this through signoff")
        jobs = int(os.environ.get("MODEL_JOBS", "3"))
        return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                   float(os.environ["SIGNOFF_VDD"]), jobs, max_step(os.environ))

    def run(self, point, length):
        folder = self.folder / "hold" / point.name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.spice").write_text(
            f".include {self.header}\n.include {self.netlist}\n"
            f".param level={float(point.level):.9g} difference={float(point.difference):.9g}"
            f" out_shift={float(point.out_shift):.9g} supply_shift={float(point.supply_shift):.9g}\n"
            f".csparam tstop={float(length):.9g}\n"
            f".csparam tstep={float(self.step):.9g}\n"
        )
        shutil.copyfile(DECKS / "hold.sp", folder / "hold.sp")
        run_deck(folder, "hold.sp", point.name)
        return measure.load_wrdata(folder / "hold.dat", ["v(xdut.pd)", "i(vout)"])

    def loop_period(self):
        """The loop period at mid-supply with no input difference, from runs that grow until one holds two edges."""
        point = Point("period", 0.5, 0.0)
        for length in PERIOD_TRIES:
            data = self.run(point, length)
            try:
                edges = measure.whole_periods(data["time"], data["v(xdut.pd)"], 0.5 * self.vdd)
            except ValueError:
                continue
            self.period = float(edges[-1] - edges[0]) / (len(edges) - 1)
            return self.period
        raise CharacterisationError(f"the loop gives no whole period in {1e6 * PERIOD_TRIES[-1]:.4g} us")

    def current(self, point):
        """Averaged current of one point, run again at a greater length while too few periods fit."""
        length = point.periods * self.period
        for attempt in range(ATTEMPTS):
            data = self.run(point, length)
            try:
                current, periods, period = averaged_current(data["time"], data["v(xdut.pd)"], data["i(vout)"], self.vdd)
            except ValueError as error:
                if attempt == ATTEMPTS - 1:
                    raise CharacterisationError(f"{point.name}: {error}") from None
                length = longer_run(data["time"], data["v(xdut.pd)"], self.vdd, length)
                continue
            self.results.append(Result(point, current, periods, period))
            return current
        raise AssertionError("unreachable")

    def all(self, points):
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            return list(pool.map(self.current, points))

    def write_points(self, path):
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["name", "level", "difference_mv", "out_shift_mv", "supply_shift_mv",
                             "current_na", "periods", "period_us"])
            for result in sorted(self.results, key=lambda r: r.point.name):
                p = result.point
                writer.writerow([p.name, p.level, f"{1e3 * p.difference:.6g}", f"{1e3 * p.out_shift:.6g}",
                                 f"{1e3 * p.supply_shift:.6g}", f"{1e9 * result.current:.6g}", result.periods,
                                 f"{1e6 * result.period:.6g}"])


def difference_range(level, vdd):
    """The input differences that keep INP inside the rails at this level."""
    return -(level - RANGE_MARGIN) * vdd, (1 - RANGE_MARGIN - level) * vdd


def ladder(level, sign, vdd):
    low, high = difference_range(level, vdd)
    cap = high if sign > 0 else -low
    steps = [step for step in LADDER if step < cap]
    if len(steps) < len(LADDER):
        steps.append(cap)
    return [sign * step for step in steps]


@dataclasses.dataclass
class BranchSearch:
    level: float
    sign: int
    tried: list
    first: tuple = None
    second: tuple = None

    @property
    def label(self):
        return f"{'up' if self.sign > 0 else 'down'} at {self.level:.0%}"


def search_branch(current_at, level, sign, vdd):
    """Walk out along the ladder until the current grows like a branch, and confirm it with the next step.

    current_at(level, difference) returns the averaged current. The search holds what was found: two
    points on the branch, one at the end of the range, or none.
    """
    search = BranchSearch(level, sign, [])
    candidate = None
    for difference in ladder(level, sign, vdd):
        current = current_at(level, difference)
        previous = search.tried[-1] if search.tried else None
        search.tried.append((difference, current))
        if candidate is not None:
            if growth(candidate, (difference, current), sign) > G_FLOOR:
                search.first, search.second = candidate, (difference, current)
                return search
            candidate = None
        if sign * current > LOW:
            if previous is None and sign * current > HIGH:
                candidate = (difference, current)
            elif previous is not None and growth(previous, (difference, current), sign) > G_FLOOR:
                candidate = (difference, current)
    search.first = candidate
    return search


def growth(inner, outer, sign):
    """How fast the current grows outwards between two points of a branch search (S)."""
    return sign * (outer[1] - inner[1]) / abs(outer[0] - inner[0])


def branch_parameters(search, ion, borrowed_gm, vdd, notes):
    """Edge and gm of one searched branch; a branch that the range cuts short borrows mid-supply's gm."""
    if search.first and search.second:
        return fit.branch(search.first, search.second, ion)
    if borrowed_gm is None:
        raise CharacterisationError(f"no branch {search.label} within the input range")
    if search.first:
        difference, current = search.first
        notes.append(f"{search.label}: only the last difference tried, {1e3 * difference:+.4g} mV, reaches the branch, "
                     "so gm is taken from mid-supply")
        return difference - fit.linear_current(current, ion) / borrowed_gm, borrowed_gm
    low, high = difference_range(search.level, vdd)
    notes.append(f"{search.label}: no current up to {1e3 * search.tried[-1][0]:+.4g} mV, the end of the input range, "
                     "so the edge is put there")
    return (high if search.sign > 0 else low), borrowed_gm


def characterise(bench):
    """Every model parameter at the bench's corner, with notes on what the range cut short."""
    vdd = bench.vdd
    notes = []
    bench.loop_period()

    def current_at(level, difference):
        return bench.current(Point(f"L{round(100 * level)}_d{1e3 * difference:+.4g}", level, difference))

    # both branches at the three levels
    jobs = [(level, sign) for level in equations.LEVELS for sign in (1, -1)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=bench.jobs) as pool:
        searches = dict(zip(jobs, pool.map(lambda job: search_branch(current_at, job[0], job[1], vdd), jobs)))

    up, down = searches[(0.5, 1)], searches[(0.5, -1)]
    for search in (up, down):
        if not (search.first and search.second):
            raise CharacterisationError(f"no two points on the branch {search.label} within the input range")

    # current limits, supply and output points at mid-supply
    low, high = difference_range(0.5, vdd)
    far_up = Point("far_up", 0.5, min(FAR * vdd, high), periods=FAR_PERIODS)
    far_down = Point("far_down", 0.5, max(-FAR * vdd, low), periods=FAR_PERIODS)
    supply = [Point(f"supply_{label}", 0.5, difference, supply_shift=SUPPLY_STEP)
              for label, difference in (("up_1", up.first[0]), ("up_2", up.second[0]),
                                        ("down_1", down.first[0]), ("down_2", down.second[0]))]
    out_up = Point("out_up", 0.5, up.second[0], out_shift=OUT_STEP)
    far_up_i, far_down_i, out_up_i, *supply_i = bench.all([far_up, far_down, out_up] + supply)

    vp_mid, gmp_mid, ion_p = fit.branch_with_limit(up.first, up.second, (far_up.difference, far_up_i))
    vn_mid, gmn_mid, ion_n = fit.branch_with_limit(down.first, down.second, (far_down.difference, far_down_i))

    p = {"vdd0": vdd, "vp_mid": vp_mid, "vn_mid": vn_mid, "gmp_mid": gmp_mid, "gmn_mid": gmn_mid,
         "ion_p": ion_p, "ion_n": ion_n}
    for level, name in ((0.1, "lo"), (0.9, "hi")):
        p[f"vp_{name}"], p[f"gmp_{name}"] = branch_parameters(searches[(level, 1)], ion_p, gmp_mid, vdd, notes)
        p[f"vn_{name}"], p[f"gmn_{name}"] = branch_parameters(searches[(level, -1)], ion_n, gmn_mid, vdd, notes)

    # the dead zone's centre at the raised supply, each branch again from two points
    vp_raised, _ = fit.branch((up.first[0], supply_i[0]), (up.second[0], supply_i[1]), ion_p)
    vn_raised, _ = fit.branch((down.first[0], supply_i[2]), (down.second[0], supply_i[3]), ion_n)
    p["ks"] = fit.supply_term(p, 0.5, vdd, SUPPLY_STEP, 0.5 * (vp_mid + vn_mid), 0.5 * (vp_raised + vn_raised))
    p["go"] = fit.output_conductance(up.second[1], out_up_i, OUT_STEP)
    return {name: p[name] for name in equations.PARAMETERS}, notes


def model_card(parameters, name="rotor_ota_avg"):
    """A .model line for the compiled Verilog-A module."""
    values = " ".join(f"{key}={parameters[key]:.6g}" for key in equations.PARAMETERS)
    return f".model {name} rotor_ota_avg {values}\n"


def compile_model(folder):
    """Compile the Verilog-A model with OpenVAF into the folder; returns the .osdi path."""
    target = pathlib.Path(folder) / "rotor_ota_avg.osdi"
    try:
        done = subprocess.run(["openvaf", str(VERILOG_A), "-o", str(target)], capture_output=True, text=True,
                              timeout=300)
    except FileNotFoundError:
        raise CharacterisationError("openvaf is not on PATH") from None
    if done.returncode != 0 or not target.is_file():
        raise CharacterisationError(f"openvaf failed: {(done.stdout + done.stderr).strip()[-500:]}")
    return target


def write_parameters(parameters, path, corner):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner"] + list(equations.PARAMETERS))
        writer.writerow([corner] + [f"{parameters[key]:.6g}" for key in equations.PARAMETERS])


def parameter_figures(parameters):
    """The parameters as printable figures in readable units."""
    figures = {"ion_p_na": 1e9 * parameters["ion_p"], "ion_n_na": 1e9 * parameters["ion_n"],
               "ks_mv_per_v": 1e3 * parameters["ks"], "go_ns": 1e9 * parameters["go"]}
    for name in equations.NAMES:
        figures[f"vp_{name}_mv"] = 1e3 * parameters[f"vp_{name}"]
        figures[f"vn_{name}_mv"] = 1e3 * parameters[f"vn_{name}"]
        figures[f"gmp_{name}_us"] = 1e6 * parameters[f"gmp_{name}"]
        figures[f"gmn_{name}_us"] = 1e6 * parameters[f"gmn_{name}"]
    return figures
