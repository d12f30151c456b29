"""Shared pieces of the design runs: corners, ngspice runs, waveform checks and result files."""

import concurrent.futures
import csv
import dataclasses
import hashlib
import io
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
BLOCKS = ROOT / "blocks"
DECKS = HERE / "decks"

# ngspice runs at once, one thread each; DESIGN_JOBS lowers or raises it on a shared machine
MAX_PARALLEL = int(os.environ.get("DESIGN_JOBS", "2"))
NGSPICE_TIMEOUT_S = 1800
DONE_MARKER = "design deck finished"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import crossings, ngspice  # noqa: E402


class DesignError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    """A process section of the kit's combined library at one supply and temperature.

    res and cap are typ, low or high, and run_lengths names the main corner whose run lengths a script uses.
    """

    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    run_lengths: str


# ss and ff keep the kit's nominal res and cap here, as the design runs always have, while the signoff corners
# take them high at ss and low at ff.
MAIN = (
    Corner("tt", "tt", 0.50, 27.0, "typ", "typ", "tt"),
    Corner("ss", "ss", 0.45, 0.0, "typ", "typ", "ss"),
    Corner("ff", "ff", 0.55, 70.0, "typ", "typ", "ff"),
)

# The crossings of design/crossings.toml. One that lies between two main corners borrows the slower one's run
# lengths, because a run that is too long still gives a figure and one that is too short may not.
CROSSINGS = (
    Corner("ff_low_hot", "ff", 0.45, 70.0, "low", "low", "tt"),
    Corner("ss_high_hot", "ss", 0.55, 70.0, "high", "high", "tt"),
    Corner("ff_high_cold", "ff", 0.55, 0.0, "low", "low", "tt"),
    Corner("sf", "sf", 0.50, 27.0, "typ", "typ", "tt"),
    Corner("fs", "fs", 0.50, 27.0, "typ", "typ", "tt"),
    Corner("ff_rc_high", "ff", 0.55, 70.0, "high", "high", "ff"),
    Corner("ss_rc_low", "ss", 0.45, 0.0, "low", "low", "ss"),
)

SETS = {"main": MAIN, "crossings": CROSSINGS}
PASSIVES = ("typ", "low", "high")


def corner_set(text):
    """The corners that CORNERS names: main, crossings, or corner names with commas between them."""
    if text in SETS:
        return SETS[text]
    known = {corner.name: corner for corner in MAIN + CROSSINGS}
    names = [name.strip() for name in text.split(",")]
    unknown = [name for name in names if name not in known]
    if unknown or len(set(names)) != len(names):
        raise DesignError(
            f"CORNERS={text!r} is not main, crossings or a list of distinct corners from {', '.join(known)}"
        )
    return tuple(known[name] for name in names)


def log_values(log_text, where, names):
    """The deck's printed 'name = value' lines from its ngspice log; a missing, repeated or non-finite one raises.

    A measure over a window may follow its value with ngspice's own 'from= ... to= ...'.
    """
    values = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)(?:\s+from=\s*\S+\s+to=\s*\S+)?\s*$", log_text, flags=re.MULTILINE)
        if len(found) != 1:
            raise DesignError(f"{where}: expected one '{name} = value' line, found {len(found)}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise DesignError(f"{where}: '{name}' is not a number ({found[0]!r})") from None
        if not np.isfinite(values[name]):
            raise DesignError(f"{where}: '{name}' is not finite")
    return values


def results_folder(text):
    """design/results for the main corners and build/design/SET for any other, so the kept results stay whole."""
    if text == "main":
        return HERE / "results"
    return ROOT / "build" / "design" / "+".join(name.strip() for name in text.split(","))


SET_NAME = os.environ.get("CORNERS", "main")
CORNERS = corner_set(SET_NAME)
RESULTS = results_folder(SET_NAME)


# arithmetic

def slope_ratio(first, second):
    """Larger over smaller of two slope magnitudes; both must be positive and finite."""
    values = [float(first), float(second)]
    for value in values:
        if not np.isfinite(value) or value <= 0:
            raise DesignError(f"slope ratio needs two positive slopes, got {first!r} and {second!r}")
    return max(values) / min(values)


def secant_slope(t, v, centre, half_window, direction):
    """|dV/dt| between the first crossings of centre - half_window and centre + half_window in one direction."""
    if half_window <= 0:
        raise DesignError(f"half window must be positive, got {half_window}")
    if direction == "rise":
        start_level, end_level = centre - half_window, centre + half_window
    elif direction == "fall":
        start_level, end_level = centre + half_window, centre - half_window
    else:
        raise DesignError(f"direction must be 'rise' or 'fall', got {direction!r}")

    starts = crossings(t, v, start_level, direction)
    if len(starts) == 0:
        raise DesignError(f"never crosses {start_level:.4g} V ({direction})")
    ends = crossings(t, v, end_level, direction)
    ends = ends[ends > starts[0]]
    if len(ends) == 0:
        raise DesignError(f"crosses {start_level:.4g} V but never {end_level:.4g} V ({direction})")
    return 2 * half_window / (ends[0] - starts[0])


def only_crossing(t, v, level, direction, t_start, t_stop, what):
    """The one crossing of level in (t_start, t_stop); raises on none or several."""
    found = crossings(t, v, level, direction)
    found = found[(found > t_start) & (found < t_stop)]
    if len(found) != 1:
        raise DesignError(
            f"{what}: {len(found)} {direction} crossings of {level:.4g} V between "
            f"{t_start * 1e6:.4g} and {t_stop * 1e6:.4g} us, expected exactly one"
        )
    return float(found[0])


def load_sweep(path, names):
    """Read a wrdata file of a DC sweep (wr_singlescale, wr_vecnames) into a dict with the scale as 'sweep'."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: file not found")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise DesignError(f"{path}: fewer than 2 data rows")
    header = lines[0]
    if header[1:] != list(names):
        raise DesignError(f"{path}: columns {' '.join(header[1:])} are not the expected {' '.join(names)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise DesignError(f"{path}: line {number} has {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DesignError(f"{path}: line {number} has a non-numeric field") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DesignError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DesignError(f"{path}: sweep is not strictly increasing")

    result = {"sweep": data[:, 0]}
    for index, name in enumerate(names, start=1):
        result[name] = data[:, index]
    return result


def trip_point(vin, vout, vdd):
    """Input voltage at which the falling transfer curve of an inverting stage crosses VDD/2."""
    try:
        return ngspice.trip_point(vin, vout, vdd)
    except ValueError as error:
        raise DesignError(str(error)) from None


def rotor_ota_capacitors(text):
    """(line, fields) of every capacitor card inside the rotor_ota subcircuit of a netlist text."""
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "rotor_ota"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            yield line, fields


def wire_loads(text):
    """Wire capacitors of rotor_ota by node, in farads, from its netlist text."""
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    loads = {}
    for line, fields in rotor_ota_capacitors(text):
        match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([fpn]?)", fields[3].lower()) if len(fields) == 4 else None
        value = float(match.group(1)) * units.get(match.group(2), 1.0) if match else None
        if value is None or fields[2].lower() != "vss" or not 0 < value < 1e-9:
            raise DesignError(f"rotor_ota wire load line not understood: {line.strip()}")
        loads[fields[1].lower()] = value
    if not loads:
        raise DesignError("no wire loads found in rotor_ota")
    return loads


# The layout's wiring, as one grounded capacitor a net. Each extracted capacitor counts in full on both of
# its nets, so a coupling capacitor is taken as if its far side held still.
EXTRACTED = ROOT / "build" / "extracted" / "rotor_ota.spice"
EXTRACT_COMMAND = "make layout && signoff extract signoff/rotor_ota.toml rotor_ota"
LOOP_NETS = ("mulp", "muln", "mulbp", "mulbn", "pd", "eq", "upb", "dn", "out")
WIRING_MARKER = "* wiring from the extracted layout"


def net_wiring(text):
    """Total extracted capacitance on each net of rotor_ota, in farads, keyed by lower-case net name."""
    totals = {}
    for line, fields in rotor_ota_capacitors(text):
        try:
            value = float(fields[3]) if len(fields) == 4 else None
        except ValueError:
            value = None
        if value is None or not 0 < value < 1e-9 or fields[1].lower() == fields[2].lower():
            raise DesignError(f"extracted capacitor not understood: {line.strip()}")
        for net in fields[1:3]:
            totals[net.lower()] = totals.get(net.lower(), 0.0) + value
    if not totals:
        raise DesignError("no capacitors found in the extracted rotor_ota")
    return totals


def with_wire_loads(ota_text, wiring, nets=LOOP_NETS):
    """rotor_ota's schematic text with one grounded capacitor a loop net, from the extracted wiring."""
    missing = [net for net in nets if net not in wiring]
    if missing:
        raise DesignError(f"the extracted rotor_ota has no wiring on {', '.join(missing)}")
    lines = [f"Cw{net} {net.upper()} VSS {wiring[net]:.4g}" for net in nets]
    pattern = re.compile(r"^\.ends rotor_ota[ \t]*$", re.IGNORECASE | re.MULTILINE)
    text, count = pattern.subn(lambda match: WIRING_MARKER + "\n" + "\n".join(lines) + "\n" + match.group(0), ota_text)
    if count != 1:
        raise DesignError(f"expected one .ends rotor_ota, found {count}")
    return text


def add_wire_loads(blocks, extracted=None):
    """Write the layout's wiring into the rotor_ota.spice of a blocks snapshot."""
    extracted = pathlib.Path(extracted or EXTRACTED)
    if not extracted.is_file():
        raise DesignError(f"{extracted} is missing; run {EXTRACT_COMMAND} from the project's root")
    path = blocks / "rotor_ota.spice"
    path.write_text(with_wire_loads(path.read_text(), net_wiring(extracted.read_text())))


def has_wire_estimates(blocks):
    """True when the schematic's rotor_ota carries its own wire estimates, as an undrawn core does."""
    return any(True for _ in rotor_ota_capacitors((pathlib.Path(blocks) / "rotor_ota.spice").read_text()))


def rotor_wire_loads(blocks, names):
    loads = wire_loads((blocks / "rotor_ota.spice").read_text())
    missing = [name for name in names if name not in loads]
    if missing:
        raise DesignError(f"rotor_ota has no wire load on {', '.join(missing)}")
    return {name: loads[name] for name in names}


# formatting

def engineering(value, unit, digits=3):
    prefixes = ((1e-18, "a"), (1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""))
    scale, prefix = prefixes[0]
    for candidate, name in prefixes:
        if abs(value) >= candidate:
            scale, prefix = candidate, name
    return f"{value / scale:.{digits}g} {prefix}{unit}"


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(field) for field in row) + " |" for row in rows]
    return "\n".join(lines)


def generated_line(name, command=None, script=None):
    if command is None:
        command = f"make -C design {name}" if SET_NAME == "main" else f"CORNERS={SET_NAME} make -C design {name}"
    return f"generated by {command} (design/{script or name}.py), do not edit"


def csv_text(name, rows):
    lines = [f"# {generated_line(name)}"] + [",".join(str(field) for field in row) for row in rows]
    return "\n".join(lines) + "\n"


def summary_text(name, rows):
    """The NAME_summary.csv that make crossings reads: one row of corner, figures and status for each corner."""
    known = {corner.name for corner in CORNERS}
    stream = io.StringIO()
    table = csv.writer(stream, lineterminator="\n")
    table.writerow(["corner", "figures", "status"])
    for corner, figures, status in rows:
        if corner not in known or status not in ("met", "missed", "could not run") or not figures:
            raise DesignError(f"{name}: summary row {corner!r}, {figures!r}, {status!r} is not understood")
        table.writerow([corner, figures, status])
    return f"# {generated_line(name)}\n" + stream.getvalue()


def write_result(name, text, extra=None, summary=None, folder=None, command=None, script=None):
    """Write NAME.md, any extra files and the summary rows, only once every text is ready."""
    folder = RESULTS if folder is None else pathlib.Path(folder)
    files = {f"{name}.md": f"<!-- {generated_line(name, command, script)} -->\n{text}", **(extra or {})}
    if summary is not None:
        files[f"{name}_summary.csv"] = summary_text(name, summary)
    folder.mkdir(parents=True, exist_ok=True)
    for file_name, content in files.items():
        (folder / f"{file_name}.part").write_text(content)
    for file_name in files:
        os.replace(folder / f"{file_name}.part", folder / file_name)
    return folder / f"{name}.md"


# ngspice

def model_library():
    try:
        return ngspice.model_library()
    except ValueError as error:
        raise DesignError(str(error)) from None


def model_lines(library, corner):
    """The lines that load the kit's models at a corner.

    The combined library pairs res and cap corners with tt devices only, so for any other passive corner the
    process section is written out with whole paths and its nominal res and cap files swapped.
    """
    library = pathlib.Path(library)
    if corner.res not in PASSIVES or corner.cap not in PASSIVES or (corner.res == "typ") != (corner.cap == "typ"):
        raise DesignError(f"corner {corner.name}: res {corner.res!r} and cap {corner.cap!r} must both be typ, or low or high")
    if corner.res == "typ":
        return [f".lib {library} {corner.process}"]

    try:
        text = library.read_text(errors="replace")
    except OSError as error:
        raise DesignError(f"model library {library}: {error}") from None
    match = re.search(rf"^\.lib[ \t]+{re.escape(corner.process)}[ \t]*$(.*?)^\.endl", text, re.M | re.S)
    if not match:
        raise DesignError(f"{library} has no section {corner.process}")

    lines = []
    for line in match.group(1).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".include" and len(fields) == 2:
            path = library.parent / fields[1].strip("\"'")
            lines.append(f".include {path}")
        elif fields[0].lower() == ".param":
            lines.append(line.strip())
        else:
            raise DesignError(f"{library}, section {corner.process}: line not understood: {line.strip()}")

    swaps = (
        ("parameters_res_nom", f"parameters_res_{corner.res}"),
        ("parameters_cap_nom", f"parameters_cap_{corner.cap}"),
        ("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}"),
    )
    for old, new in swaps:
        if not any(old in line for line in lines):
            raise DesignError(f"{library}, section {corner.process}: no {old} to replace")
        lines = [line.replace(old, new) for line in lines]
    return lines


def check_log(log_text, deck_name):
    """Raise on any sign in the ngspice log that the run went wrong."""
    try:
        ngspice.check_log(log_text, deck_name, DONE_MARKER)
    except ValueError as error:
        raise DesignError(str(error)) from None


@dataclasses.dataclass
class Run:
    """One ngspice run: a bench deck from design/decks at one corner, in its own folder."""

    name: str
    deck: str
    corner: Corner
    params: dict
    controls: dict
    blocks: pathlib.Path

    def top_deck(self, library):
        params = {"vdd": self.corner.vdd, **self.params}
        passives = "" if self.corner.res == "typ" else f", res {self.corner.res}, cap {self.corner.cap}"
        # a tuple of vector names becomes an ngspice list variable, such as the nodes a deck saves
        lists = {key: value for key, value in self.controls.items() if isinstance(value, tuple)}
        numbers = {key: value for key, value in self.controls.items() if key not in lists}
        lines = [
            f"* {self.deck} at {self.corner.name}, {self.corner.vdd:g} V, {self.corner.temp:g} C{passives}",
            *model_lines(library, self.corner),
            f".temp {self.corner.temp:g}",
            f".include {self.blocks / 'rotor_ota.spice'}",
            "",
            ".control",
            "set " + " ".join(f"{key}={value:.6g}" for key, value in numbers.items()),
            *(f"set {key} = ( {' '.join(value)} )" for key, value in lists.items()),
            ".endc",
            "",
            f".include {DECKS / (self.deck + '.sp')}",
            ".param " + " ".join(f"{key}={value:.9g}" for key, value in params.items()),
            ".end",
        ]
        return "\n".join(lines) + "\n"


def run_one(run, library, run_dir):
    folder = run_dir / run.name
    folder.mkdir(parents=True)
    deck = folder / f"{run.name}.sp"
    deck.write_text(run.top_deck(library))
    log = folder / "ngspice.log"
    try:
        with log.open("w") as stream:
            result = subprocess.run(
                ["ngspice", "-b", deck.name],
                cwd=folder,
                stdout=stream,
                stderr=subprocess.STDOUT,
                timeout=NGSPICE_TIMEOUT_S,
            )
    except subprocess.TimeoutExpired:
        raise DesignError(f"{deck}: ngspice did not finish within {NGSPICE_TIMEOUT_S} s") from None
    check_log(log.read_text(errors="replace"), str(deck))
    if result.returncode != 0:
        raise DesignError(f"{deck}: ngspice exited with status {result.returncode}")
    return folder


def run_all(runs, library, run_dir):
    """Run every deck, two at a time, and return their folders in order; raise the first failure."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        futures = [pool.submit(run_one, run, library, run_dir) for run in runs]
        concurrent.futures.wait(futures)
    return [future.result() for future in futures]


def result_table(path, netlist, columns):
    """Rows of the first table in a design result that has every one of columns, as dicts of cell text."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DesignError(f"{path} not found; run make -C design {path.stem}")
    text = path.read_text()
    match = re.search(r"fingerprint \(design/runs\.py\) is ([0-9a-f]{12})", text)
    if not match:
        raise DesignError(f"{path} has no blocks fingerprint")
    if match.group(1) != netlist:
        raise DesignError(f"{path} is for blocks {match.group(1)}, not the present {netlist}; run make -C design {path.stem}")

    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")]
             for line in text.splitlines() if line.startswith("|")]
    for index, header in enumerate(cells):
        if all(column in header for column in columns):
            rows = []
            for row in cells[index + 2:]:
                if len(row) != len(header) or row == header:
                    break
                rows.append(dict(zip(header, row)))
            if not rows:
                raise DesignError(f"{path}: the table with {', '.join(columns)} has no rows")
            return rows
    raise DesignError(f"{path} has no table with the columns {', '.join(columns)}")


def fingerprint(blocks):
    """SHA-256 over the names and contents of the .spice files in a blocks folder, first 12 hex digits."""
    digest = hashlib.sha256()
    files = sorted(pathlib.Path(blocks).glob("*.spice"))
    if not files:
        raise DesignError(f"no .spice files in {blocks}")
    for path in files:
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()[:12]


def netlist_note(blocks):
    wired = WIRING_MARKER in (pathlib.Path(blocks) / "rotor_ota.spice").read_text()
    if wired:
        netlists = "blocks/ netlists with the layout's wiring on the loop nets"
    elif has_wire_estimates(blocks):
        netlists = "blocks/ netlists with their own wire estimates"
    else:
        netlists = "blocks/ netlists"
    return f"The figures are for the {netlists}, whose fingerprint (design/runs.py) is {fingerprint(blocks)}."


def main(name, body):
    """Run body(library, run_dir, blocks) on a snapshot of blocks/ in a fresh run folder.

    Every run of a target reads the same snapshot, so an edit to blocks/ during the target can't mix two
    netlists in one result. The folder is kept on failure, and any error exits non-zero.
    """
    try:
        library = model_library()
    except DesignError as error:
        sys.exit(f"{name}: {error}")

    run_dir = pathlib.Path(tempfile.mkdtemp(prefix=f"rotor-design-{name}-"))
    failed = True
    try:
        blocks = run_dir / "blocks"
        shutil.copytree(BLOCKS, blocks)
        if not has_wire_estimates(blocks):
            add_wire_loads(blocks)
        target = body(library, run_dir, blocks)
        failed = False
    except (DesignError, ValueError, OSError) as error:
        sys.exit(f"{name}: {error}")
    finally:
        if failed:
            print(f"{name}: ngspice run folder kept in {run_dir}", file=sys.stderr)
        else:
            shutil.rmtree(run_dir, ignore_errors=True)
    print(f"{name}: wrote {target.relative_to(ROOT)}")
