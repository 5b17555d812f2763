"""Error amplifier sizing sweep."""

import argparse
import csv
import datetime
import math
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from nepreg.config import ConfigError, wired_configuration
from nepreg.estimate import device_key, spice_number, token_spans

PROJECT_ROOT = Path(__file__).resolve().parent.parent

# Candidates
PAIR_UNITS = [(2, 20)]                       # input pair unit (L, W) in um, nf stays 2
CC_LENGTHS = [45, 50]                        # Miller capacitor length in um, W stays 30
CC_UNITS = 4                                 # the length is shared by four parallel units
CF_SIDES = [40]                              # fast-path capacitor side in um, as one square
CF_UNITS = 2                                 # the square's area is shared by two square units
CFF_LENGTHS = [50, 60]                       # supply feed-forward capacitor length in um, W 30
CFF_UNITS = 4                                # the length is shared by four parallel units
CX_LENGTHS = [8, 13, 18]                     # divider's cancelling capacitor length in um, W 13
MOST_CANDIDATES = 24

PAIR_DEVICES = [f"M{side}{unit}" for side in "AB" for unit in "1234"]

# Figures and the project's own targets, tighter than the locked limits
FIGURES = ["phase_margin_light", "phase_margin_heavy", "phase_margin_cload", "fb_pole",
           "load_step_undershoot", "psrr_10k", "psrr_1m", "line_step", "systematic_error_light",
           "systematic_error_heavy", "mismatch_error"]
TARGETS = {
    "phase_margin_light": 50,
    "phase_margin_heavy": 50,
    "fb_pole": 12,
    "load_step_undershoot": 130,
    "psrr_10k": 37,
}

# Aims rank the candidates that meet every target but rule none out
AIMS = {
    "line_step": 60,
    "psrr_1m": 20,
}

# Stretch rows are judged against their aims alone
STRETCH = {"psrr_1m"}
MISMATCH_ROW = "mismatch_error"

CONFIG = "signoff/nepreg.toml"
BENCHES = ["loop", "step", "psrr", "line_step", "dc"]
MISMATCH_CORNER = "tt"
MISMATCH_SAMPLES = 50
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# Run bounds: candidates at once times the cores of each never exceeds MOST_RUNS
MOST_RUNS = 8


class SizeError(Exception):
    pass


# Candidates

def number_text(value):
    return f"{value:g}"


def name_part(value):
    return number_text(value).replace(".", "p")


@dataclass
class Candidate:
    pair_length: float
    pair_width: float
    cc_length: float
    cf_side: float
    cff_length: float
    cx_length: float

    @property
    def name(self):
        return (f"l{name_part(self.pair_length)}_cc{name_part(self.cc_length)}"
                f"_cf{name_part(self.cf_side)}_cff{name_part(self.cff_length)}"
                f"_cx{name_part(self.cx_length)}")

    @property
    def cf_unit(self):
        """Side of each fast-path unit, rounded to the 5 nm grid."""
        return round(self.cf_side / math.sqrt(CF_UNITS) / 0.005) * 0.005

    def edits(self):
        pair = {"L": self.pair_length, "W": self.pair_width}
        return {
            "nepreg_ea": {device: dict(pair) for device in PAIR_DEVICES},
            "nepreg_comp": {"CC": {"L": self.cc_length / CC_UNITS, "MF": CC_UNITS},
                            "CF": {"W": self.cf_unit, "L": self.cf_unit, "MF": CF_UNITS},
                            "CFF": {"L": self.cff_length / CFF_UNITS, "MF": CFF_UNITS}},
            "nepreg_divider": {"CX": {"L": self.cx_length}},
        }


def candidates():
    found = [Candidate(length, width, cc, cf, cff, cx)
             for length, width in PAIR_UNITS for cc in CC_LENGTHS for cf in CF_SIDES
             for cff in CFF_LENGTHS for cx in CX_LENGTHS]
    if len(found) > MOST_CANDIDATES:
        raise SizeError(f"{len(found)} candidates, at most {MOST_CANDIDATES} are allowed")
    return found


# Netlist edits

def device_lines(lines, subckt, source):
    """Physical line numbers of each device of one subcircuit, by device key."""
    members = {}
    inside = found = False
    current = None
    for index, raw in enumerate(lines):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if current is not None:
                members[current].append(index)
            continue
        current = None
        words = stripped.split()
        if not words or stripped.startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head.startswith("."):
            continue
        key = device_key(words[0])
        if key in members:
            raise SizeError(f"{source}: device {words[0]} appears twice in {subckt}")
        members[key] = [index]
        current = key
    if not found:
        raise SizeError(f"{source}: no subcircuit {subckt}")
    return members


def param_spans(lines, indices, param):
    hits = []
    for index in indices:
        for start, stop in token_spans(lines[index]):
            word = lines[index][start:stop]
            if "=" in word and word.split("=", 1)[0].lower() == param.lower():
                hits.append((index, start, stop))
    return hits


def set_params(text, subckt, edits, source="netlist"):
    """Set device parameters by device name; every device and parameter must exist once."""
    lines = text.split("\n")
    members = device_lines(lines, subckt, source)
    for device, values in edits.items():
        indices = members.get(device_key(device))
        if indices is None:
            raise SizeError(f"{source}: no device {device} in {subckt}")
        for param, value in values.items():
            hits = param_spans(lines, indices, param)
            if not hits:
                raise SizeError(f"{source}: device {device} has no parameter {param}")
            if len(hits) > 1:
                raise SizeError(f"{source}: device {device} has parameter {param} twice")
            index, start, stop = hits[0]
            old = lines[index][start:stop]
            new = f"{old.split('=', 1)[0]}={number_text(value)}"
            lines[index] = lines[index][:start] + new + lines[index][stop:]
    return "\n".join(lines)


def get_params(text, subckt, device, params, source="netlist"):
    lines = text.split("\n")
    indices = device_lines(lines, subckt, source).get(device_key(device))
    if indices is None:
        raise SizeError(f"{source}: no device {device} in {subckt}")
    found = {}
    for param in params:
        hits = param_spans(lines, indices, param)
        if len(hits) != 1:
            raise SizeError(f"{source}: device {device} has parameter {param} {len(hits)} times")
        index, start, stop = hits[0]
        found[param] = lines[index][start:stop].split("=", 1)[1]
    return found


def edit_netlist(path, subckt, edits):
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path}: netlist not found")
    path.write_text(set_params(path.read_text(), subckt, edits, str(path)))


def check_netlist(path, subckt, edits):
    """Check that a netlist carries the edited sizes."""
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path}: netlist not found")
    text = path.read_text()
    for device, values in edits.items():
        found = get_params(text, subckt, device, values, str(path))
        for param, value in values.items():
            try:
                number = spice_number(found[param])
            except ValueError:
                raise SizeError(f"{path}: {device} {param}={found[param]} is not a number") from None
            if not math.isclose(number, value, rel_tol=1e-9):
                raise SizeError(f"{path}: {device} {param}={found[param]}, "
                                f"{number_text(value)} expected")


# Configuration

def config_files(path):
    path = Path(path)
    files = [path]
    data = tomllib.loads(path.read_text())
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        files += config_files(PROJECT_ROOT / name if not Path(name).is_absolute() else name)
    return files


def config_corners(path):
    names = []
    for file in config_files(path):
        for corner in tomllib.loads(file.read_text()).get("corner", []):
            names.append(corner["name"])
    if not names:
        raise SizeError(f"{path}: no corners")
    return names


@dataclass
class Limit:
    low: float = None
    high: float = None
    unit: str = ""

    def text(self):
        if self.low is not None and self.high is not None and self.low == -self.high:
            return f"±{number_text(self.high)}"
        if self.low is not None and self.high is not None:
            return f"{number_text(self.low)} to {number_text(self.high)}"
        if self.low is not None:
            return f"at least {number_text(self.low)}"
        return f"at most {number_text(self.high)}"


def is_window(limit):
    return limit.low is not None and limit.high is not None


def read_limits(paths, names):
    """Limits of the named rows from the [[spec]] tables of the files, the locked and the own."""
    paths = [Path(path) for path in paths]
    rows = {}
    for path in paths:
        if not path.is_file():
            raise SizeError(f"{path}: configuration file not found")
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if row["name"] in rows:
                raise SizeError(f"{path}: row {row['name']} appears twice")
            rows[row["name"]] = row
    where = ", ".join(str(path) for path in paths)
    limits = {}
    for name in names:
        row = rows.get(name)
        if row is None:
            raise SizeError(f"{where}: no row {name}")
        if "min" not in row and "max" not in row:
            raise SizeError(f"{where}: row {name} has no limit")
        limits[name] = Limit(row.get("min"), row.get("max"), row.get("unit", ""))

    # a target is a single bound, or a magnitude within a window centred on zero
    for name in [*TARGETS, *AIMS]:
        limit = limits[name]
        if is_window(limit) and limit.low != -limit.high:
            raise SizeError(f"{where}: row {name} needs a single bound or a window about zero "
                            "for its target")
    return limits


# Figures

@dataclass
class Worst:
    value: float
    where: str
    margin: float
    share: float


def margin(value, limit):
    """Margin to the nearer bound and its share of that bound."""
    found = []
    if limit.low is not None:
        found.append((value - limit.low, limit.low))
    if limit.high is not None:
        found.append((limit.high - value, limit.high))
    amount, bound = min(found)
    if bound == 0:
        raise SizeError("a margin cannot be shared out of a zero limit")
    return amount, amount / abs(bound)


def worst(values, limit):
    """The value of least margin, from (where, value) pairs."""
    if not values:
        raise SizeError("no values")
    best = None
    for where, value in values:
        amount, share = margin(value, limit)
        if best is None or amount < best.margin:
            best = Worst(value, where, amount, share)
    return best


def read_values(path):
    """Read spec/values.csv into {row: [(where, value)]}."""
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path}: values file not found")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise SizeError(f"{path}: header {header}, {','.join(VALUES_HEADER)} expected")
        for line, record in enumerate(reader, 2):
            if len(record) != len(VALUES_HEADER):
                raise SizeError(f"{path}:{line}: {len(record)} fields, {len(VALUES_HEADER)} expected")
            try:
                value = float(record[2])
            except ValueError:
                raise SizeError(f"{path}:{line}: value '{record[2]}' is not a number") from None
            if not math.isfinite(value):
                raise SizeError(f"{path}:{line}: value {record[2]} is not finite")
            rows.setdefault(record[0], []).append((record[1], value))
    return rows


def corner_of(where):
    return re.split(r"[ ,]", where.strip(), maxsplit=1)[0]


def corner_figure(rows, name, limit, corners, path):
    values = rows.get(name)
    if not values:
        raise SizeError(f"{path}: no values for {name}")
    missing = [corner for corner in corners if corner not in {corner_of(w) for w, _ in values}]
    if missing:
        raise SizeError(f"{path}: {name} has no value at {', '.join(missing)}")
    return worst(values, limit)


def corner_table(rows, name, limit, corners, path):
    """The worst value of one row at each corner, in the order of corners."""
    corner_figure(rows, name, limit, corners, path)
    return {corner: worst([item for item in rows[name] if corner_of(item[0]) == corner],
                          limit).value
            for corner in corners}


def mismatch_figure(rows, name, limit, samples, path):
    """3 sigma about the mean, from the mean - 3 sigma and mean + 3 sigma that signoff writes."""
    values = rows.get(name)
    if not values:
        raise SizeError(f"{path}: no values for {name}")
    label = f"3sigma of {samples} samples"
    if len(values) != 2 or any(label not in where for where, _ in values):
        found = "; ".join(f"{where} = {value:g}" for where, value in values)
        raise SizeError(f"{path}: {name} needs two values for {label}, found {found}")
    low, high = sorted(value for _, value in values)
    three_sigma = (high - low) / 2
    amount, share = margin(three_sigma, limit)
    return Worst(three_sigma, values[0][0], amount, share)


def candidate_figures(corner_values, mismatch_values, limits, corners, samples):
    """Worst figures, and the worst of each corner-judged row at every corner."""
    rows = read_values(corner_values)
    figures, tables = {}, {}
    for name in FIGURES:
        if name == MISMATCH_ROW:
            continue
        figures[name] = corner_figure(rows, name, limits[name], corners, corner_values)
        tables[name] = corner_table(rows, name, limits[name], corners, corner_values)
    rows = read_values(mismatch_values)
    figures[MISMATCH_ROW] = mismatch_figure(rows, MISMATCH_ROW, limits[MISMATCH_ROW], samples,
                                            mismatch_values)
    return figures, tables


# Choice

def shortfall(value, target, limit):
    """How far value falls short of target in the limit's direction; zero or less meets it."""
    if is_window(limit):
        return abs(value) - target
    if limit.low is not None:
        return target - value
    return value - target


def meets_target(name, figure, limit, goals=TARGETS):
    target = goals.get(name)
    if target is None:
        return figure.margin >= 0
    return shortfall(figure.value, target, limit) <= 0


def aim_shortfall(result, limits):
    """Largest miss of an aim as a share of the aim, zero when every aim is met."""
    return max([0.0] + [shortfall(result.figures[name].value, aim, limits[name]) / aim
                        for name, aim in AIMS.items()])


def judged(result):
    return {name: figure for name, figure in result.figures.items() if name not in STRETCH}


def target_text(name, limit):
    target = TARGETS.get(name, AIMS.get(name))
    if target is None:
        return "the limit"
    word = "aim " if name in AIMS else ""
    if is_window(limit):
        return f"{word}±{number_text(target)}"
    return f"{word}at least {target}" if limit.low is not None else f"{word}at most {target}"


def smallest_share(result):
    return min(figure.share for figure in judged(result).values())


def pick(results, limits):
    """Among the candidates that meet every target, the one nearest the aims, then the one of
    largest smallest margin."""
    eligible = [result for result in results
                if not result.failure and result.figures
                and all(meets_target(name, figure, limits[name])
                        for name, figure in judged(result).items())]
    return max(eligible, key=lambda result: (-aim_shortfall(result, limits),
                                             smallest_share(result)), default=None)


# Runs

@dataclass
class Result:
    candidate: Candidate
    figures: dict = field(default_factory=dict)
    tables: dict = field(default_factory=dict)
    failure: str = ""
    seconds: float = 0.0


class Sweep:
    def __init__(self, root, out, corners, limits, parallel, cores):
        self.root = Path(root)
        self.out = Path(out)
        self.corners = corners
        self.limits = limits
        self.parallel = parallel
        self.cores = cores
        self.build_lock = threading.Lock()
        self.print_lock = threading.Lock()
        self.files = tracked_files(self.root)

    def say(self, candidate, text):
        with self.print_lock:
            print(f"{candidate.name}: {text}", flush=True)

    def run(self, folder, log, command, allowed=(0,)):
        with log.open("a") as handle:
            handle.write(f"$ {' '.join(command)}\n")
            handle.flush()
            status = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL).returncode
        if status not in allowed:
            tail = [line for line in log.read_text(errors="replace").splitlines() if line.strip()]
            last = tail[-1].strip() if tail else "no output"
            raise SizeError(f"'{' '.join(command)}' exited with status {status} ({last})")

    def copy(self, folder):
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        for name in self.files:
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(self.root / name, target, follow_symlinks=False)

    def candidate(self, candidate):
        start = time.monotonic()
        result = Result(candidate)
        folder = self.out / candidate.name
        log = folder / "size.log"
        try:
            # Copy the tracked files
            self.say(candidate, "copying the project")
            self.copy(folder)

            # Build, size, and regenerate the wires from the floorplans
            edits = candidate.edits()
            with self.build_lock:
                self.say(candidate, "building")
                self.run(folder, log, ["make", "wired"])
                for cell, cell_edits in edits.items():
                    edit_netlist(folder / "build" / "xschem" / f"{cell}.spice", cell, cell_edits)
                shutil.rmtree(folder / "build" / "wired")
                self.run(folder, log, ["make", "wired"])
            for cell, cell_edits in edits.items():
                check_netlist(folder / "build" / "wired" / f"{cell}.spice", cell, cell_edits)

            # Simulate the wired netlists even where a cell has a layout
            config = folder / CONFIG
            try:
                text, dropped = wired_configuration(config.read_text(), str(config))
            except ConfigError as error:
                raise SizeError(str(error)) from None
            config.write_text(text)
            if dropped:
                self.say(candidate, f"runs {', '.join(dropped)} from the wired netlists, "
                                    "not the layouts")

            # Simulate every corner, then mismatch at typical. signoff sim exits with 1 when a
            # row is missed, so that status is kept and every figure is checked at every corner
            self.say(candidate, "simulating the corners")
            corners_out = "build/sweep/corners"
            self.run(folder, log, ["signoff", "sim", CONFIG, *BENCHES,
                                   "--corner", ",".join(self.corners), "--samples", "0",
                                   "-j", str(self.cores), "--out", corners_out], allowed=(0, 1))
            self.say(candidate, f"simulating {MISMATCH_SAMPLES} mismatch samples")
            mismatch_out = "build/sweep/mismatch"
            self.run(folder, log, ["signoff", "sim", CONFIG, "dc",
                                   "--corner", MISMATCH_CORNER,
                                   "--samples", str(MISMATCH_SAMPLES),
                                   "-j", str(self.cores), "--out", mismatch_out], allowed=(0, 1))

            result.figures, result.tables = candidate_figures(
                folder / corners_out / "spec" / "values.csv",
                folder / mismatch_out / "spec" / "values.csv",
                self.limits, self.corners, MISMATCH_SAMPLES)
        except (SizeError, OSError, ValueError) as error:
            result.failure = str(error)
        result.seconds = time.monotonic() - start
        state = f"failed, {result.failure}" if result.failure else "done"
        self.say(candidate, f"{state} in {result.seconds:.0f} s")
        return result

    def sweep(self, chosen):
        with ThreadPoolExecutor(max_workers=self.parallel) as pool:
            return list(pool.map(self.candidate, chosen))


def tracked_files(root):
    output = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True,
                            check=True).stdout.decode()
    files = [name for name in output.split("\0") if name]
    missing = [name for name in files if not (Path(root) / name).exists()]
    if missing:
        raise SizeError(f"tracked files missing from the tree: {' '.join(missing)}")
    return files


def tree_state(root):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                            capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True, check=True).stdout.strip()
    return f"{commit} with uncommitted changes" if dirty else commit


# Document

def plural(count, word):
    return f"{count} {word}{'' if count == 1 else 's'}"


def cell_text(figure):
    return f"{figure.value:.4g} ({figure.margin:+.3g})"


NAMES = {
    "phase_margin_light": "PM light",
    "phase_margin_heavy": "PM heavy",
    "phase_margin_cload": "PM 20 pF",
    "fb_pole": "fb pole / fc",
    "load_step_undershoot": "Undershoot",
    "psrr_10k": "PSRR 10 kHz",
    "psrr_1m": "PSRR 1 MHz",
    "line_step": "Line step",
    "systematic_error_light": "Error light",
    "systematic_error_heavy": "Error heavy",
    "mismatch_error": "Mismatch 3σ",
}


def status_text(result, chosen, limits):
    if result.failure:
        return f"failed: {result.failure}"
    if result is chosen:
        return "**picked**"
    missed = [NAMES[name] for name, figure in judged(result).items()
              if not meets_target(name, figure, limits[name])]
    if missed:
        return f"misses {', '.join(missed)}"
    short = [NAMES[name] for name in AIMS
             if not meets_target(name, result.figures[name], limits[name], AIMS)]
    return f"meets every target, not the {', '.join(short)} aim" if short else "meets every target"


def corner_section(results, limits, corners):
    """One table for each row judged at the corners: a candidate a line, a corner a column."""
    lines = [
        "",
        "Figures at every corner",
        "-----------------------",
        "",
        "Each table gives one row's figure at every corner for every candidate. Where a corner "
        "runs several supplies and temperatures (the DC rows), its worst value is given.",
    ]
    for name in FIGURES:
        if name == MISMATCH_ROW:
            continue
        lines += [
            "",
            f"{NAMES[name]} (``{name}``, {limits[name].unit}, limit {limits[name].text()}, "
            f"target {target_text(name, limits[name])}):",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - Candidate",
        ]
        lines += [f"     - {corner}" for corner in corners]
        for result in results:
            lines.append(f"   * - ``{result.candidate.name}``")
            table = result.tables.get(name, {})
            lines += [f"     - {table[corner]:.4g}" if corner in table else "     -"
                      for corner in corners]
    return lines


def write_document(path, results, chosen, limits, corners, info):
    lines = [
        ".. Generated by nepreg/size.py (make size). Do not edit: run the sweep again.",
        "",
        "Error amplifier sizing sweep",
        "============================",
        "",
        "The error amplifier and its compensation are sized with their estimated wires in the "
        "loop. Every candidate sets the unit length and width of the input pair (``MA1`` to "
        "``MA4``, ``MB1`` to ``MB4`` in ``nepreg_ea``, at equal area and nf = 2), and in "
        "``nepreg_comp`` the length of the Miller capacitor ``CC`` (W = 30 um), the side of the "
        "fast-path capacitor ``CF`` and the length of the supply feed-forward capacitor ``CFF`` "
        "(W = 30 um), and in ``nepreg_divider`` the length of ``CX``, the capacitor across the "
        "upper half that cancels the pole of the tap and the amplifier's input (W = 13 um). The "
        "sizes are written into a fresh copy of the tracked files for each "
        "candidate, the wired netlists are regenerated from the floorplans, and the benches are "
        "run at every corner with a further mismatch run at typical. You rerun the sweep with "
        "``make size``.",
        "",
        "Run",
        "---",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Item",
        "     - Value",
    ]
    for key, value in info:
        lines += [f"   * - {key}", f"     - {value}"]

    lines += [
        "",
        "Limits and targets",
        "------------------",
        "",
        "The limits are read from the ``[[spec]]`` rows of ``signoff/nepreg.limits.toml`` and "
        "``signoff/nepreg.toml``. The targets are the project's own and leave room for the drawn "
        "layout. A figure without a target aims at its limit. An aim ranks the candidates that "
        "meet every target and rules none out.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Row",
        "     - Limit",
        "     - Target",
        "     - Unit",
    ]
    for name in FIGURES:
        limit = limits[name]
        lines += [f"   * - {NAMES[name]}", f"     - ``{name}``", f"     - {limit.text()}",
                  f"     - {target_text(name, limit)}", f"     - {limit.unit}"]

    lines += [
        "",
        "Candidates",
        "----------",
        "",
        "Each figure is the worst over the corners, with its margin to the limit in parentheses. "
        "The mismatch figure is 3 sigma about the mean of the samples at typical. The least "
        "margin column gives the smallest margin of the row as a share of its limit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Candidate",
        "     - Pair L/W (um)",
        "     - CC L (um, four units)",
        "     - CF side (um, as one square, two units)",
        "     - CFF L (um, four units)",
        "     - CX L (um)",
    ]
    lines += [f"     - {NAMES[name]}" for name in FIGURES]
    lines += ["     - Least margin", "     - Status"]
    for result in results:
        candidate = result.candidate
        lines += [
            f"   * - ``{candidate.name}``",
            f"     - {number_text(candidate.pair_length)} / {number_text(candidate.pair_width)}",
            f"     - {number_text(candidate.cc_length)}",
            f"     - {number_text(candidate.cf_side)}",
            f"     - {number_text(candidate.cff_length)}",
            f"     - {number_text(candidate.cx_length)}",
        ]
        if result.failure:
            lines += ["     -"] * (len(FIGURES) + 1)
        else:
            lines += [f"     - {cell_text(result.figures[name])}" for name in FIGURES]
            lines.append(f"     - {smallest_share(result):.1%}")
        lines.append(f"     - {status_text(result, chosen, limits)}")

    lines.append("")
    rule = ("The script picks, among the candidates that meet every target, the one whose "
            "smallest margin as a share of its limit is the largest, among those nearest the "
            "aims. The stretch row ``psrr_1m`` is judged against its aim alone.")
    if chosen is None:
        lines.append(f"{rule} No candidate meets every target, so none is picked.")
    else:
        lines.append(f"{rule} It picks ``{chosen.candidate.name}``, whose smallest margin is "
                     f"{smallest_share(chosen):.1%} of its limit.")
    failed = sum(1 for result in results if result.failure)
    if failed:
        lines += ["", f"{failed} of {len(results)} candidates failed to run and are listed with "
                  "the reason."]
    lines += corner_section(results, limits, corners)
    Path(path).write_text("\n".join(lines) + "\n")


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nepreg.size",
                                     description="Sweep the error amplifier sizes.")
    parser.add_argument("--parallel", type=int, default=MOST_RUNS,
                        help="candidates run at once")
    parser.add_argument("--cores", type=int, default=1,
                        help="cores of each signoff run")
    parser.add_argument("--only", nargs="+", metavar="NAME", help="these candidates alone")
    parser.add_argument("--out", default="build/size")
    parser.add_argument("--doc", default="doc/sizing.rst")
    args = parser.parse_args(argv)
    if args.parallel < 1 or args.cores < 1 or args.parallel * args.cores > MOST_RUNS:
        parser.error(f"--parallel times --cores must be from 1 to {MOST_RUNS} ngspice runs")

    try:
        chosen = candidates()
        if args.only:
            unknown = sorted(set(args.only) - {candidate.name for candidate in chosen})
            if unknown:
                raise SizeError(f"unknown candidates: {' '.join(unknown)}")
            chosen = [candidate for candidate in chosen if candidate.name in args.only]
        root = PROJECT_ROOT
        corners = config_corners(root / CONFIG)
        limits = read_limits(config_files(root / CONFIG), FIGURES)
        sweep = Sweep(root, root / args.out, corners, limits, args.parallel, args.cores)
        tree = tree_state(root)
    except (SizeError, OSError, subprocess.CalledProcessError, tomllib.TOMLDecodeError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1

    print(f"size: {len(chosen)} candidates, {args.parallel} at once, -j {args.cores} each, "
          f"corners {', '.join(corners)}", flush=True)
    date = datetime.date.today().isoformat()
    start = time.monotonic()
    results = sweep.sweep(chosen)
    minutes = (time.monotonic() - start) / 60

    best = pick(results, limits)
    command = " ".join(["python3 -m nepreg.size", *(sys.argv[1:] if argv is None else argv)])
    info = [
        ("Date", date),
        ("Command", f"``{command}``"),
        ("Tree", tree),
        ("Candidates", str(len(chosen))),
        ("Run time", f"{minutes:.1f} min, {plural(args.parallel, 'candidate')} at once, "
                     f"each signoff run on {plural(args.cores, 'core')}"),
        ("Corners", ", ".join(corners)),
        ("Benches", f"{' '.join(BENCHES)} at every corner, dc with {MISMATCH_SAMPLES} mismatch "
                    f"samples at {MISMATCH_CORNER}, signoff's default seed"),
    ]
    write_document(PROJECT_ROOT / args.doc, results, best, limits, corners, info)
    failed = [result for result in results if result.failure]
    print(f"size: {len(results) - len(failed)} of {len(results)} candidates ran, "
          f"picked {best.candidate.name if best else 'none'}, {minutes:.1f} min, "
          f"wrote {args.doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
