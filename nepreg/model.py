# Nepreg error model

import argparse
import datetime
import math
import os
import re
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from nepreg.measure import MeasureError, read_wrdata
from nepreg.mismatch import MismatchError, printed_figures, read_samples, spread

PROJECT_ROOT = Path(__file__).resolve().parent.parent
DECKS = PROJECT_ROOT / "benches" / "model"

# Operating conditions
V_NOMINAL = 1.8
BETA_DESIGN = 0.5
SUPPLIES = (2.7, 3.3, 3.6)
LOADS = {"light": 50e-6, "heavy": 5e-3}
OUTPUT_STEP = 0.01          # the pass deck's second output voltage
GATE_STEP = 0.01            # the amplifier deck's second gate voltage
NOISE_BAND = (10.0, 100e3)
BOLTZMANN = 1.380649e-23

# Root bracket of the amplifier deck, about the first-order estimate
BRACKET_NOMINAL = 0.5e-3

# A fallback to ngspice's transient op runs 50 us, past the trim latches' write delay
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
             "optran 1 1 1 100n 50u 0\n")

# Each MOS device's noise generators; the device's own entry has none of these suffixes
MOS_GENERATORS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb",
                  "rd", "rg", "rs"}


class ModelError(Exception):
    pass


# Block results

@dataclass
class AmplifierPoint:
    gate: float        # gate voltage held by the bench (V)
    fb: float          # fb at which the amplifier's output current is zero (V)
    gain: float        # dV(gate)/dV(fb) at that point
    mirror: float      # load mirror's diode voltage at that point (V)


@dataclass
class PassPoint:
    gate: float        # gate voltage that carries the current (V)
    gm: float          # dI/dVg (S), magnitude
    gds: float         # dI/dVout (S), magnitude


@dataclass
class Divider:
    ratio: float       # beta = V(fb)/V(out)
    current: float     # current at the nominal output (A)
    switches: float    # resistance of the tree's conducting path at code 16 (ohm)


@dataclass
class Operating:
    supply: float
    load: str
    v_out: float       # model's DC output (V)
    v_os: float        # amplifier input offset at its balance point (V)
    v_gain: float      # input-referred shift from balance to the pass gate (V)
    v_gate: float      # pass gate voltage (V)
    v_balance: float   # amplifier's balance point (V)
    gain: float        # amplifier gain at the pass gate's voltage


# Equations

def output_voltage(v_ref, v_os, v_gain, beta):
    """V_OUT = (V_REF + V_OS + dV_A) / beta."""
    return (v_ref + v_os + v_gain) / beta


def pass_current(load_current, v_out, divider, floor_current):
    """I_P = I_L + V_OUT / R_D + I_F, with R_D from the divider's own current."""
    return load_current + divider.current * v_out / V_NOMINAL + floor_current


def pass_gate(device, v_out):
    """V_G = V_G(1.8 V) - (gds / gm) (V_OUT - 1.8 V): a higher output needs more drive."""
    return device.gate - device.gds / device.gm * (v_out - V_NOMINAL)


def thermal_density(resistance, temperature_c):
    """sqrt(4 k T R) in V/sqrt(Hz)."""
    return math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) * resistance)


def integrate_noise(frequency, density, band=NOISE_BAND):
    """RMS over the band from a density in V/sqrt(Hz), trapezoids on the power density."""
    low, high = band
    points = [(f, d) for f, d in zip(frequency, density)]
    if len(points) < 2:
        raise ModelError("noise density has fewer than two points")
    if points[0][0] > low * (1 + 1e-9) or points[-1][0] < high * (1 - 1e-9):
        raise ModelError(f"noise density covers {points[0][0]:g} to {points[-1][0]:g} Hz, "
                         f"not {low:g} to {high:g} Hz")
    total = 0.0
    for (f1, d1), (f2, d2) in zip(points, points[1:]):
        if f2 <= f1:
            raise ModelError(f"noise frequencies do not rise at {f2:g} Hz")
        for value in (d1, d2):
            if not math.isfinite(value) or value < 0:
                raise ModelError(f"noise density {value!r} near {f2:g} Hz is not a density")
        start, stop = max(f1, low), min(f2, high)
        if stop <= start:
            continue
        total += 0.5 * (d1 ** 2 + d2 ** 2) * (stop - start)
    return math.sqrt(total)


def worst(values):
    """The value of largest magnitude, sign kept; the first of equal magnitudes."""
    values = list(values)
    if not values:
        raise ModelError("no values to pick the worst from")
    best = values[0]
    for value in values[1:]:
        if abs(value) > abs(best):
            best = value
    return best


def sigma(values):
    try:
        return spread(list(values)).sigma
    except MismatchError as error:
        raise ModelError(str(error))


# Reading ngspice output

def read_values(text, names):
    """Every value printed as 'name = value' for the names asked, in order of appearance."""
    try:
        found = printed_figures(text, names)
    except MismatchError as error:
        raise ModelError(f"unreadable value: {error}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"no value printed for {', '.join(missing)}")
    return found


def read_table(path, columns, scale):
    """wrdata output with vector names: rows of the scale and the named columns."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing table {path}")
    try:
        table = read_wrdata(path, scale)
    except MeasureError as error:
        raise ModelError(str(error))
    if list(table.vectors) != columns:
        raise ModelError(f"{path.name} has columns {list(table.vectors)}, expected {columns}")
    return [[float(x), *(float(table.vectors[name][k]) for name in columns)]
            for k, x in enumerate(table.scale)]


def zero_crossing(xs, ys):
    """x where y crosses zero, linear between the two points that bracket it."""
    for (x1, y1), (x2, y2) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if y1 == 0:
            return x1
        if (y1 < 0) != (y2 < 0) or y2 == 0:
            return x1 + (x2 - x1) * (0 - y1) / (y2 - y1)
    raise ModelError(f"no zero crossing between {xs[0]:.6g} and {xs[-1]:.6g}")


def level_crossing(xs, ys, level):
    return zero_crossing(xs, [y - level for y in ys])


# Block results from their tables

def amplifier_point(rows, gate):
    """Root and gain from the amplifier deck's sweep of fb at two gate voltages."""
    half = len(rows) // 2
    if half < 2 or len(rows) != 2 * half:
        raise ModelError(f"amplifier table has {len(rows)} rows, not two equal sweeps")
    low, high = rows[:half], rows[half:]
    fb_low = zero_crossing([row[0] for row in low], [row[1] for row in low])
    fb_high = zero_crossing([row[0] for row in high], [row[1] for row in high])
    if fb_high == fb_low:
        raise ModelError("amplifier output does not move with its gate")
    mirror = interpolate([row[0] for row in low], [row[2] for row in low], fb_low)
    return AmplifierPoint(gate=gate, fb=fb_low, gain=GATE_STEP / (fb_high - fb_low),
                          mirror=mirror)


def interpolate(xs, ys, x):
    for (x1, y1), (x2, y2) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if min(x1, x2) <= x <= max(x1, x2):
            return y1 if x2 == x1 else y1 + (y2 - y1) * (x - x1) / (x2 - x1)
    raise ModelError(f"{x:.6g} lies outside {xs[0]:.6g} to {xs[-1]:.6g}")


def pass_point(low_rows, high_rows, current):
    """Gate voltage for a current at the nominal output, with gm and gds there."""
    gates = [row[0] for row in low_rows]
    currents = [row[1] for row in low_rows]
    if [row[0] for row in high_rows] != gates:
        raise ModelError("pass tables sweep different gate voltages")
    if current <= 0:
        raise ModelError(f"pass current {current!r} is not positive")

    # Interpolate in log current, which is near linear in weak inversion
    logs = [math.log(max(value, 1e-30)) for value in currents]
    gate = level_crossing(gates, logs, math.log(current))

    # gm = I d(ln I)/dVg on the segment that holds the gate voltage
    index = next(k for k in range(len(gates) - 1)
                 if min(gates[k], gates[k + 1]) <= gate <= max(gates[k], gates[k + 1]))
    gm = abs(current * (logs[index + 1] - logs[index]) / (gates[index + 1] - gates[index]))
    current_high = math.exp(interpolate(
        gates, [math.log(max(row[1], 1e-30)) for row in high_rows], gate))
    gds = abs((current - current_high) / OUTPUT_STEP)
    return PassPoint(gate=gate, gm=gm, gds=gds)


# Running the decks

class Runner:
    def __init__(self, directory, header, cells):
        self.directory = Path(directory)
        self.header = Path(header)
        self.cells = Path(cells)

    def run(self, deck, name, settings="", header_text=None, extra=None, lines=None):
        """Run a deck in its own folder and return that folder and its log; lines, if given,
        take the place of the deck's marker line."""
        folder = self.directory / "model" / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "settings.spice").write_text(settings)
        (folder / "header.spice").write_text(header_text if header_text is not None
                                             else self.header.read_text())
        cells = folder / "cells.spice"
        if not cells.exists():
            cells.symlink_to(self.cells.resolve())
        for file_name, text in (extra or {}).items():
            (folder / file_name).write_text(text)
        source = DECKS / deck
        if not source.is_file():
            raise ModelError(f"missing deck {source}")
        deck_text = source.read_text()
        if lines is not None:
            if deck_text.count(SHIFTS_MARKER + "\n") != 1:
                raise ModelError(f"{deck} has no single '{SHIFTS_MARKER}' line")
            deck_text = deck_text.replace(SHIFTS_MARKER + "\n", "\n".join(lines) + "\n")
        (folder / deck).write_text(deck_text)

        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                                text=True, stdin=subprocess.DEVNULL)
        log = result.stdout + result.stderr
        (folder / "ngspice.log").write_text(log)
        errors = [line.strip() for line in log.splitlines() if "Error" in line]
        if result.returncode != 0 or errors:
            detail = "; ".join(errors[:3]) or f"exit status {result.returncode}"
            raise ModelError(f"{name}: ngspice failed ({detail}), log in {folder}")
        return folder, log


def amplifier_settings(supply, gate, bracket):
    return f".param supply={supply}\n.param gate={gate:.9g}\n.param bracket={bracket:.6g}\n"


def run_amplifier(runner, name, supply, gate):
    folder, log = runner.run("amplifier.sp", name,
                             amplifier_settings(supply, gate, BRACKET_NOMINAL))
    values = read_values(log, ["floor_current_a", "mirror_v"])
    rows = read_table(folder / "amplifier.dat", ["i(vgate)", "v(xea.md)"], "v-sweep")
    return amplifier_point(rows, gate), values["floor_current_a"][0], values["mirror_v"][0]


def run_divider(runner, name):
    folder, log = runner.run("divider.sp", name)
    values = read_values(log, ["divider_ratio", "divider_current_a", "switch_resistance_ohm"])
    noise = read_table(folder / "divider_noise.dat", ["onoise_spectrum"], "frequency")
    if not values["switch_resistance_ohm"][0] > 0:
        raise ModelError(f"switch path reads {values['switch_resistance_ohm'][0]!r} ohm")
    return Divider(values["divider_ratio"][0], values["divider_current_a"][0],
                   values["switch_resistance_ohm"][0]), noise


# Whole model at one corner

@dataclass
class CornerModel:
    v_ref: float
    divider: Divider
    floor: dict
    operating: list


def model_corner(runner, v_ref):
    """Block runs at each supply, then the DC output at each supply and load."""
    print("model: divider", flush=True)
    divider, divider_noise = run_divider(runner, "divider")

    print("model: pass device", flush=True)
    folder, _ = runner.run("pass.sp", "pass")
    pass_tables = {}
    for supply in SUPPLIES:
        pass_tables[supply] = (
            read_table(folder / f"pass_{supply:g}_low.dat", ["i(vout)"], "v-sweep"),
            read_table(folder / f"pass_{supply:g}_high.dat", ["i(vout)"], "v-sweep"),
        )

    floor, operating = {}, []
    for supply in SUPPLIES:
        print(f"model: amplifier at {supply:g} V", flush=True)

        # Find the balance point, where the output sits at the load mirror's diode voltage
        _, floor[supply], mirror = run_amplifier(runner, f"amplifier_{supply:g}_first",
                                                 supply, supply - 1.0)
        point, _, _ = run_amplifier(runner, f"amplifier_{supply:g}_balance", supply, mirror)

        for load, load_current in LOADS.items():
            v_out = output_voltage(v_ref, point.fb - v_ref, 0.0, divider.ratio)
            current = pass_current(load_current, v_out, divider, floor[supply])
            device = pass_point(*pass_tables[supply], current)
            gate = pass_gate(device, v_out)
            at_gate, _, _ = run_amplifier(runner, f"amplifier_{supply:g}_{load}", supply, gate)
            v_os = point.fb - v_ref
            v_gain = at_gate.fb - point.fb
            operating.append(Operating(
                supply=supply, load=load,
                v_out=output_voltage(v_ref, v_os, v_gain, divider.ratio),
                v_os=v_os, v_gain=v_gain, v_gate=gate, v_balance=point.gate,
                gain=at_gate.gain))
    return CornerModel(v_ref, divider, floor, operating), divider_noise


# Noise

def aligned(frequencies, other, name):
    if len(other) != len(frequencies) or any(
            abs(a - b) > 1e-6 * a for a, b in zip(frequencies, other)):
        raise ModelError(f"{name} noise is on another frequency grid")


def output_noise(corner, divider_noise, amplifier_rows, quiet_rows, temperature_c):
    """Output density = sqrt(e_amp^2 + e_bias^2 + e_div^2 + e_sw^2) / beta, each referred to fb.

    e_sw = sqrt(4 k T R_sw) of the switches between the tap and fb.
    """
    frequencies = [row[0] for row in divider_noise]
    aligned(frequencies, [row[0] for row in amplifier_rows], "amplifier")
    aligned(frequencies, [row[0] for row in quiet_rows], "quiet amplifier")
    beta = corner.divider.ratio
    switches = thermal_density(corner.divider.switches, temperature_c) / beta
    shares = {"amplifier": [], "divider": [], "bias": [], "switches": []}
    for divider_row, amplifier_row, quiet_row in zip(divider_noise, amplifier_rows, quiet_rows):
        with_bias, alone = amplifier_row[1] ** 2, quiet_row[1] ** 2

        # The bias share is a difference, so a small negative one is rounding
        bias = with_bias - alone
        if bias < -0.01 * with_bias:
            raise ModelError(f"amplifier noise falls by {-bias / with_bias:.1%} with its bias "
                             f"at {divider_row[0]:g} Hz")
        shares["amplifier"].append(math.sqrt(alone) / beta)
        shares["bias"].append(math.sqrt(max(bias, 0.0)) / beta)
        shares["divider"].append(divider_row[1] / beta)
        shares["switches"].append(switches)
    total = [math.sqrt(sum(shares[name][k] ** 2 for name in shares))
             for k in range(len(frequencies))]
    return frequencies, total, shares


def write_density(path, frequencies, total, shares, transistors):
    """The model's output density and its shares, beside the whole regulator's .noise."""
    aligned(frequencies, [row[0] for row in transistors], "whole regulator")
    lines = ["frequency_hz,total,amplifier,divider,bias,switches,transistors"]
    for k, frequency in enumerate(frequencies):
        lines.append(f"{frequency:.6g},{total[k]:.6e},{shares['amplifier'][k]:.6e},"
                     f"{shares['divider'][k]:.6e},{shares['bias'][k]:.6e},"
                     f"{shares['switches'][k]:.6e},{transistors[k][1]:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_raw_point(path):
    """Names and values of the first point of an ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing raw file {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split()[-1])
        start = lines.index("Variables:")
        names = [lines[start + 1 + k].split()[1] for k in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()[1:1 + count]
        return dict(zip(names, [float(value) for value in values]))
    except (StopIteration, ValueError, IndexError):
        raise ModelError(f"unreadable raw file {path}")


# The code latches and their drivers are logic held at a rail. The kit gives their fully-on
# devices nan thermal noise, and they reach out only through the tree's switch gates, so their
# generators are left out; the other devices must still make up the whole total.
LOGIC_BLOCK = ".xdut.xtrim."


def check_noise_shares(shares):
    """Every generator finite and positive, and the total their power sum, logic aside."""
    shares = {name: value for name, value in shares.items() if LOGIC_BLOCK not in name}
    bad = [name for name, value in shares.items() if not math.isfinite(value) or value < 0]
    if bad:
        raise ModelError(f"noise generators with no valid density: {', '.join(bad[:5])}")
    total = shares.get("onoise_spectrum")
    if total is None:
        raise ModelError("noise shares lack the total output density")
    devices = [value for name, value in shares.items()
               if (name.startswith("onoise.m.") and name.rsplit(".", 1)[-1] not in MOS_GENERATORS)
               or (name.startswith("onoise_r.") and not name.endswith(("_1overf", "_thermal")))]
    if not devices:
        raise ModelError("noise shares name no device")
    power = sum(value ** 2 for value in devices)
    if abs(power - total ** 2) > 0.02 * total ** 2:
        raise ModelError(f"device noise adds up to {math.sqrt(power):.4g} V/sqrt(Hz) against a "
                         f"total of {total:.4g}: a generator reads negative")
    return len(devices)


# Transistors

def transistor_outputs(log):
    values = read_values(log, ["vout_light", "vout_heavy"])
    for name in values:
        if len(values[name]) != len(SUPPLIES):
            raise ModelError(f"{name} printed {len(values[name])} times, "
                             f"not once for each of {len(SUPPLIES)} supplies")
    return {(supply, load): values[f"vout_{load}"][k]
            for k, supply in enumerate(SUPPLIES) for load in LOADS}


def dc_delta(operating, transistors):
    """Model less transistors at each supply and load, and the worst of them."""
    deltas = []
    for point in operating:
        key = (point.supply, point.load)
        if key not in transistors:
            raise ModelError(f"no transistor output at {point.supply:g} V, {point.load} load")
        deltas.append(point.v_out - transistors[key])
    return worst(deltas), deltas


# Mismatch budget

@dataclass(frozen=True)
class Rule:
    group: str
    words: str
    cell: str
    kinds: tuple
    gates: tuple = ()      # gate nets, any of them; empty for any gate
    lengths: tuple = ()    # drawn lengths (um), any of them; empty for any length


# Groups of the budget; each device goes to the first rule that takes it. The extracted cells
# keep only their nets' names and the devices' sizes, so the rules read type, gate net and length.
GROUP_RULES = (
    Rule("pair", "input pair", "nepreg_ea", ("pfet",), gates=("ref", "fb")),
    Rule("sinks", "NMOS sinks and cascodes", "nepreg_ea", ("nfet",)),
    Rule("mirror", "PMOS mirror, cascodes and tail", "nepreg_ea", ("pfet",)),
    Rule("bias", "bias cell", "nepreg_bias", ("nfet", "pfet", "res")),
    Rule("divider", "divider halves", "nepreg_divider", ("res",), lengths=(65,)),
    Rule("trim", "trim segment and fine string", "nepreg_divider", ("res",)),
)

# Block deck and instance of each budgeted cell; the regulator holds the same instances in xdut
BLOCKS = {
    "nepreg_ea": ("amplifier", "xea"),
    "nepreg_bias": ("amplifier", "xbias"),
    "nepreg_divider": ("divider", "xdivider"),
}

# Reasons for leaving a device out of the budget
UNBUDGETED_CELLS = {
    "nepreg_pass": "pass device and current limit: a shift moves only the pass gate, which the "
                   "amplifier's gain divides before it reaches fb, and the limit is off in "
                   "regulation",
    "nepreg_comp": "compensation: capacitors, and a nulling resistor with no DC current",
    "nepreg_cout": "output capacitor: no DC current",
    "nepreg_trim": "code latches: logic at the rails, with no current into the divider or the "
                   "loop",
}
# Reasons for leaving a kind of device of a budgeted cell out
UNBUDGETED_KINDS = {
    ("nepreg_divider", "nfet"): "tree switch: no divider current flows through it, so its "
                                "threshold does not move the tap (its thermal noise is the "
                                "model's switch term)",
}
DUMMY = "dummy: drain and source, or both ends, on one net, so it carries no current"
CAPACITOR = "capacitor: no DC current"
CURRENT_FLOOR = 10e-9
IDLE = (f"under {CURRENT_FLOOR * 1e9:g} nA at the operating point (an off switch, or an idle "
        f"start-up, lockout or tree device), so it has no operating point to hold and no current "
        f"to shift; its sensitivity is still measured, for the check")

MOS_KINDS = ("nfet", "pfet")
GEOMETRY = ("l", "w", "nf", "mult", "m")

# The kit's resistor unit wraps a head and a body resistor, each with a mismatch draw of its own
RESISTOR_ELEMENTS = ("x0.rhead", "x0.rbody")

SHIFT_VOLTS = 0.01          # delvto step of a MOS device, each way
SHIFT_FRACTION = 0.01       # step of a resistor unit's resistance, each way
SIGMA_INSTANCES = 400
SIGMA_SEED = 1001           # seed of the first one-device bench, one more for each next class
SIGMA_LOOP_GAIN = 1000      # gate volts per volt of drain error in the one-device bench
SIGMA_GATE_SWING = 0.5      # largest gate excursion from the device's own Vgs (V)
SIGMA_DRAIN_TOLERANCE = 1e-3
WORKERS = 2

# Marker line of a deck where the model writes its per-device commands
SHIFTS_MARKER = "* shifts"
OPERATING_RAW = "operating_point.raw"

BUDGET_HEADER = "group,device,kind,sigma,sensitivity,term_v"


@dataclass(frozen=True)
class Device:
    cell: str
    name: str          # instance name inside the cell, lower case
    kind: str          # nfet, pfet, res, cap or other
    model: str
    nets: tuple        # d g s b, or r0 r1 and the body
    geometry: tuple    # (key, value) of l, w, nf, mult and m, as written

    @property
    def tag(self):
        return f"{self.cell.removeprefix('nepreg_')}_{self.name}"

    def paths(self, prefix=""):
        """ngspice names of the device's elements, under an instance prefix such as 'xdut.'."""
        instance = f"{prefix}{BLOCKS[self.cell][1]}.{self.name}"
        if self.kind in MOS_KINDS:
            return [f"m.{instance}.m{self.model}"]
        return [f"r.{instance}.{element}" for element in RESISTOR_ELEMENTS]


@dataclass
class Budgeting:
    members: dict                                # group: devices its rules take, dummies aside
    left_out: dict = field(default_factory=dict)  # device: reason


@dataclass
class DevicePoint:
    current: float     # magnitude (A)
    vgs: float = 0.0   # MOS only, from the terminal that acts as source, polarity taken out (V)
    vds: float = 0.0
    vbs: float = 0.0


@dataclass
class BudgetRow:
    group: str
    device: str        # tag
    kind: str
    sigma: float       # of Vgs at fixed current (V), or of a resistor's relative resistance
    sensitivity: float  # output volts per volt of threshold, or per unit of relative resistance

    @property
    def term(self):
        return self.sensitivity * self.sigma


@dataclass
class CheckRow:
    group: str
    device: str
    sensitivity: float
    predicted: float   # output shift for one step, from the budget's table (V)
    measured: float    # output shift for one step, whole regulator (V)

    @property
    def error(self):
        return relative_error(self.predicted, self.measured)


# Devices of the simulated netlist

def device_kind(model):
    for kind, mark in (("nfet", "__nfet_"), ("pfet", "__pfet_"), ("res", "__res_"),
                       ("cap", "__cap_")):
        if mark in model:
            return kind
    return "other"


def netlist_lines(text):
    """Lines with their continuations joined and comment lines dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def read_devices(text):
    """Every kit device inside a subcircuit of the netlist, in order."""
    devices, cell = [], None
    for line in netlist_lines(text):
        try:
            words = shlex.split(line)
        except ValueError:
            raise ModelError(f"unreadable netlist line: {line[:60]}") from None
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise ModelError("a .subckt line names no cell")
            cell = words[1]
            continue
        if head == ".ends":
            cell = None
            continue
        if cell is None or not head.startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if not positional or not positional[-1].lower().startswith("sky130_fd_pr__"):
            continue
        model = positional[-1].lower()
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        geometry = tuple((key, parameters[key]) for key in GEOMETRY if key in parameters)
        devices.append(Device(cell, head, device_kind(model), model, tuple(positional[:-1]),
                              geometry))
    return devices


def netlist_text(path, depth=0):
    """A netlist with its .include files in place."""
    path = Path(path)
    if depth > 4:
        raise ModelError(f"{path}: .include nested too deep")
    if not path.is_file():
        raise ModelError(f"missing netlist {path}")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            lines.append(netlist_text(path.parent / words[1].strip("\"'"), depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def length_of(device):
    try:
        return float(dict(device.geometry)["l"])
    except (KeyError, ValueError):
        raise ModelError(f"{device.tag} has no readable length") from None


def rule_takes(rule, device):
    if device.cell != rule.cell or device.kind not in rule.kinds:
        return False
    if rule.gates and not (device.kind in MOS_KINDS and device.nets[1] in rule.gates):
        return False
    return not rule.lengths or any(abs(length_of(device) - length) < 1e-6
                                   for length in rule.lengths)


def group_words(rules=GROUP_RULES):
    words = {}
    for rule in rules:
        words.setdefault(rule.group, rule.words)
    return words


def classify(devices, rules=GROUP_RULES):
    """Each device to its group or out of the budget with its reason; every group must take one."""
    budgeting = Budgeting({group: [] for group in group_words(rules)})
    for device in devices:
        if device.cell in UNBUDGETED_CELLS:
            budgeting.left_out[device] = UNBUDGETED_CELLS[device.cell]
            continue
        if device.cell not in BLOCKS:
            raise ModelError(f"cell {device.cell} is neither in the budget nor left out of it")
        if device.kind == "cap":
            budgeting.left_out[device] = CAPACITOR
            continue
        if (device.cell, device.kind) in UNBUDGETED_KINDS:
            budgeting.left_out[device] = UNBUDGETED_KINDS[device.cell, device.kind]
            continue
        terminals = {"nfet": 4, "pfet": 4, "res": 3}.get(device.kind)
        if terminals is None:
            raise ModelError(f"{device.tag}: the budget has no rule for {device.model}")
        if len(device.nets) != terminals:
            raise ModelError(f"{device.tag} has {len(device.nets)} nets, not {terminals}")
        rule = next((rule for rule in rules if rule_takes(rule, device)), None)
        if rule is None:
            raise ModelError(f"{device.tag} ({device.model}) is in no group of the budget")
        if device.nets[0] == device.nets[2 if device.kind in MOS_KINDS else 1]:
            budgeting.left_out[device] = DUMMY
            continue
        budgeting.members[rule.group].append(device)
    empty = [group for group, found in budgeting.members.items() if not found]
    if empty:
        raise ModelError(f"budget group {', '.join(empty)} matches no device of the netlist")
    return budgeting


# Operating point in the whole regulator

def mos_point(current, vgs, vds, vbs):
    """BSIM4's terminal voltages, polarity taken out, from the terminal that acts as source."""
    if vds < 0:
        vgs, vbs, vds = vgs - vds, vbs - vds, -vds
    return DevicePoint(abs(current), vgs, vds, vbs)


def point_queries(devices):
    lines = ["op", f"write {OPERATING_RAW}"]
    for device in devices:
        if device.kind in MOS_KINDS:
            queries = [(name, device.paths("xdut.")[0]) for name in ("id", "vgs", "vds", "vbs")]
        else:
            queries = [("i", device.paths("xdut.")[-1])]
        for name, path in queries:
            lines += [f"let {device.tag}_{name} = @{path}[{name}]", f"print {device.tag}_{name}"]
    return lines


def nodesets(values):
    """.nodeset lines for every circuit node of an operating point, device-internal ones aside."""
    lines = []
    for name, value in values.items():
        if name.startswith("v(") and "#" not in name:
            lines.append(f".nodeset {name}={value:.12g}")
    if not lines:
        raise ModelError("the operating point holds no node voltage")
    return lines


def read_points(log, devices):
    names = [f"{device.tag}_{name}" for device in devices
             for name in (("id", "vgs", "vds", "vbs") if device.kind in MOS_KINDS else ("i",))]
    values = {name: found[0] for name, found in read_values(log, names).items()}
    points = {}
    for device in devices:
        if device.kind in MOS_KINDS:
            points[device] = mos_point(*(values[f"{device.tag}_{name}"]
                                         for name in ("id", "vgs", "vds", "vbs")))
        else:
            points[device] = DevicePoint(abs(values[f"{device.tag}_i"]))
    return points


# Sigma of each device from its own mismatch bench

@dataclass(frozen=True)
class SigmaClass:
    kind: str
    model: str
    geometry: tuple
    current: float     # to two digits
    vds: float         # to 50 mV
    vbs: float


def sigma_class(device, point):
    """Devices of one type and size at operating points equal to two digits of current and 50 mV
    share one bench."""
    return SigmaClass(device.kind, device.model, device.geometry, float(f"{point.current:.2g}"),
                      round(point.vds / 0.05) * 0.05, round(point.vbs / 0.05) * 0.05)


def sigma_instances(item, point, count=SIGMA_INSTANCES):
    """Copies of one device, each held at the operating point: the current forced into the drain
    and the gate driven until the drain sits at its voltage. The drive saturates near the
    device's own Vgs, because an unbounded one also balances with a copy cut off and its gate
    hundreds of volts away."""
    geometry = " ".join(f"{key}={value}" for key, value in item.geometry)
    if item.kind == "res":
        return [line for k in range(count) for line in
                (f"X{k} a{k} 0 0 {item.model} {geometry}", f"I{k} 0 a{k} dc {point.current:.9g}")]
    sign = 1 if item.kind == "nfet" else -1
    lines = [f"Vgbase gbase 0 dc {sign * point.vgs:.9g}",
             f"Vdtarget dtarget 0 dc {sign * point.vds:.9g}",
             f"Vbulk bulk 0 dc {sign * point.vbs:.9g}"]
    feed = "0 d{k}" if sign > 0 else "d{k} 0"
    for k in range(count):
        lines += [f"X{k} d{k} g{k} 0 bulk {item.model} {geometry}",
                  f"I{k} {feed.format(k=k)} dc {point.current:.9g}",
                  f"B{k} g{k} 0 V = v(gbase) + {SIGMA_GATE_SWING}*tanh("
                  f"{SIGMA_LOOP_GAIN / SIGMA_GATE_SWING:g}*(v(d{k}) - v(dtarget)))"]
    return lines


def sigma_of_instances(kind, values, count=SIGMA_INSTANCES):
    """Sigma of Vgs (V) from the gates, or of the relative resistance from the top nodes; every
    MOS copy's drain must sit at its target."""
    node = "a" if kind == "res" else "g"
    try:
        found = [values[f"v({node}{k})"] for k in range(count)]
        if kind != "res":
            target = values["v(dtarget)"]
            missed = [k for k in range(count)
                      if abs(values[f"v(d{k})"] - target) > SIGMA_DRAIN_TOLERANCE]
            if missed:
                raise ModelError(f"the mismatch bench did not hold copy {missed[0]} (and "
                                 f"{len(missed) - 1} more) at its drain voltage")
    except KeyError as error:
        raise ModelError(f"the mismatch bench wrote no {error.args[0]}") from None
    result = sigma(found)
    if kind == "res":
        mean = sum(found) / len(found)
        if mean <= 0:
            raise ModelError(f"resistor bench reads a mean of {mean:g} V")
        return result / mean
    return result


def run_sigma(runner, number, item, point, header_text):
    text = mismatch_header(header_text, SIGMA_SEED + number)
    folder, _ = runner.run("sigma.sp", f"sigma_{number}", header_text=text,
                           extra={"instances.spice": "\n".join(sigma_instances(item, point))
                                  + "\n"})
    return sigma_of_instances(item.kind, read_raw_point(folder / "sigma.raw"))


def mismatch_header(text, seed):
    if ".param MC_MM_SWITCH=0" not in text or not re.search(r"^\.option seed=\d+", text, re.M):
        raise ModelError("the corner header has no mismatch switch or seed to set")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    return re.sub(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)


# Sensitivity of the output to each device

def step_of(device):
    return SHIFT_VOLTS if device.kind in MOS_KINDS else SHIFT_FRACTION


def shift_lines(device, prefix, direction, undo=False):
    """Commands that move a device one step up (+1) or down (-1), or take that move back: a MOS
    device's threshold by SHIFT_VOLTS, a resistor unit's head and body by SHIFT_FRACTION."""
    if device.kind in MOS_KINDS:
        path = device.paths(prefix)[0]
        sign = "+" if (direction > 0) != undo else "-"
        return [f"let shifted = @{path}[delvto] {sign} {SHIFT_VOLTS}",
                f"alter @{path}[delvto] = shifted"]
    factor = 1 + direction * SHIFT_FRACTION
    operator = "/" if undo else "*"
    lines = []
    for path in device.paths(prefix):
        lines += [f"let shifted = @{path}[resistance] {operator} {factor:.12g}",
                  f"alter @{path}[resistance] = shifted"]
    return lines


# What each deck reads after a shift
READOUTS = {
    "amplifier": ["alter vfb dc = base + $root", "op",
                  "let step = v(fb) - base - i(vgate)/($slope)", "set step = \"$&step\"",
                  "alter vfb dc = base + $step", "op",
                  "let {name} = v(fb) - i(vgate)/($slope)", "print {name}"],
    "divider": ["op", "let {name} = v(fb)/v(out)", "print {name}"],
    "regulator": ["op", "let {name} = v(out)", "print {name}"],
}


def shift_commands(devices, block, prefix=""):
    lines = []
    for device in devices:
        for direction, word in ((1, "up"), (-1, "down")):
            lines += shift_lines(device, prefix, direction)
            lines += [line.format(name=f"{device.tag}_{word}") for line in READOUTS[block]]
            lines += shift_lines(device, prefix, direction, undo=True)
    return lines


def read_shifts(log, devices):
    """{device: (value stepped up, value stepped down)} from a shift run's log."""
    names = [f"{device.tag}_{word}" for device in devices for word in ("up", "down")]
    values = read_values(log, names)
    for name, found in values.items():
        if len(found) != 1:
            raise ModelError(f"{name} printed {len(found)} times")
    return {device: (values[f"{device.tag}_up"][0], values[f"{device.tag}_down"][0])
            for device in devices}


def amplifier_sensitivity(up, down, step, beta):
    """Output volts per unit of shift from the balance's move at fb."""
    return (up - down) / (2 * step) / beta


def divider_sensitivity(up, down, step, fb):
    """Output volts per unit of shift from the ratio's move, V_OUT = fb / beta."""
    return fb * (1 / up - 1 / down) / (2 * step)


def run_sensitivities(runner, name, block, devices, settings, beta, fb):
    deck = {"amplifier": "sensitivity.sp", "divider": "divider_sensitivity.sp"}[block]
    _, log = runner.run(deck, name, settings, lines=shift_commands(devices, block))
    found = {}
    for device, (up, down) in read_shifts(log, devices).items():
        if block == "amplifier":
            found[device] = amplifier_sensitivity(up, down, step_of(device), beta)
        else:
            found[device] = divider_sensitivity(up, down, step_of(device), fb)
    return found


# Budget arithmetic

def group_three_sigma(rows, groups):
    """3 sigma of each group: three times the root sum of squares of its terms."""
    return {group: 3 * math.sqrt(sum(row.term ** 2 for row in rows if row.group == group))
            for group in groups}


def total_three_sigma(by_group):
    return math.sqrt(sum(value ** 2 for value in by_group.values()))


def largest(devices, sensitivities):
    """The device of largest |S|; the first of equal magnitudes."""
    devices = list(devices)
    if not devices:
        raise ModelError("no device to pick the largest sensitivity from")
    missing = [device.tag for device in devices if device not in sensitivities]
    if missing:
        raise ModelError(f"no sensitivity for {', '.join(missing[:3])}")
    best = devices[0]
    for device in devices[1:]:
        if abs(sensitivities[device]) > abs(sensitivities[best]):
            best = device
    return best


def predicted_shift(rows, device, step):
    """The budget's own output shift for one step of a device; a device it left out gives none."""
    row = next((row for row in rows if row.device == device.tag), None)
    return 0.0 if row is None else row.sensitivity * step


def relative_error(predicted, measured):
    if not (math.isfinite(predicted) and math.isfinite(measured)):
        raise ModelError(f"shift of {predicted!r} predicted against {measured!r} measured")
    if measured == 0:
        raise ModelError("the whole regulator's output did not move, so the check can't judge")
    return (predicted - measured) / measured


def write_budget(path, rows):
    lines = [BUDGET_HEADER] + [f"{row.group},{row.device},{row.kind},{row.sigma:.6e},"
                               f"{row.sensitivity:.6e},{row.term:.6e}" for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_budget(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing budget table {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != BUDGET_HEADER:
        raise ModelError(f"{path} has no '{BUDGET_HEADER}' header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            if len(fields) != 6 or not all(fields[:3]):
                raise ValueError
            row = BudgetRow(fields[0], fields[1], fields[2], float(fields[3]), float(fields[4]))
            if not (math.isfinite(row.sigma) and math.isfinite(row.sensitivity)) or row.sigma < 0:
                raise ValueError
        except ValueError:
            raise ModelError(f"{path} line {number} is unreadable") from None
        rows.append(row)
    if not rows:
        raise ModelError(f"{path} holds no device")
    return rows


def write_check(path, rows):
    lines = ["group,device,sensitivity,predicted_v,measured_v,error"]
    lines += [f"{row.group},{row.device},{row.sensitivity:.6e},{row.predicted:.6e},"
              f"{row.measured:.6e},{row.error:.6e}" for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


# Budget and check at one corner

@dataclass
class Budget:
    rows: list
    by_group: dict
    total: float
    checks: list


def budget_rows(budgeting, budgeted, sigmas, sensitivities):
    rows = []
    for group, devices in budgeting.members.items():
        for device in devices:
            if device in budgeted:
                rows.append(BudgetRow(group, device.tag, device.kind, sigmas[device],
                                      sensitivities[device]))
    return rows


def model_budget(runner, corner, supply, top):
    light = next(point for point in corner.operating
                 if point.supply == supply and point.load == "light")
    beta = corner.divider.ratio
    fb = corner.v_ref + light.v_os + light.v_gain
    budgeting = classify(read_devices(netlist_text(runner.cells)))
    candidates = [device for devices in budgeting.members.values() for device in devices]
    settings = f".param supply={supply}\n"
    regulator = {"nepreg.spice": top}

    # Find each device's operating point
    print(f"model: operating point of {len(candidates)} devices in the regulator", flush=True)
    folder, log = runner.run("shift.sp", "operating_point", settings,
                             extra={**regulator, "nodeset.spice": "* none\n"},
                             lines=point_queries(candidates))
    points = read_points(log, candidates)
    regulator["nodeset.spice"] = "\n".join(
        nodesets(read_raw_point(folder / OPERATING_RAW))) + "\n"
    budgeted = [device for device in candidates if points[device].current >= CURRENT_FLOOR]
    for device in candidates:
        if device not in budgeted:
            budgeting.left_out[device] = IDLE

    # Run the sigma benches beside the block shifts
    classes = {}
    for device in budgeted:
        classes.setdefault(sigma_class(device, points[device]), []).append(device)
    header_text = runner.header.read_text()
    jobs = [(lambda number=number, item=item: run_sigma(
                runner, number, item, points[classes[item][0]], header_text))
            for number, item in enumerate(classes)]
    by_block = {}
    for device in candidates:
        by_block.setdefault(BLOCKS[device.cell][0], []).append(device)
    amplifier_settings_text = f".param supply={supply}\n.param gate={light.v_gate:.9g}\n"
    for block, devices in by_block.items():
        chunks = WORKERS if block == "amplifier" else 1
        for number in range(chunks):
            part = devices[number::chunks]
            jobs.append(lambda block=block, number=number, part=part: run_sensitivities(
                runner, f"sensitivity_{block}_{number}", block, part,
                amplifier_settings_text if block == "amplifier" else "", beta, fb))
    print(f"model: {len(classes)} mismatch benches of {SIGMA_INSTANCES} devices and "
          f"{len(candidates)} sensitivities", flush=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: job(), jobs))
    sigmas = {}
    for item, value in zip(classes, results[:len(classes)]):
        for device in classes[item]:
            sigmas[device] = value
    sensitivities = {}
    for found in results[len(classes):]:
        sensitivities.update(found)

    rows = budget_rows(budgeting, budgeted, sigmas, sensitivities)
    write_budget(runner.directory / "model_budget.csv", rows)
    by_group = group_three_sigma(rows, budgeting.members)
    (runner.directory / "model_left_out.txt").write_text(
        "".join(f"{device.tag}: {reason}\n" for device, reason in budgeting.left_out.items()))

    # Shift each group's largest device in the regulator
    picks = {group: largest(devices, sensitivities)
             for group, devices in budgeting.members.items()}
    print(f"model: check of {', '.join(device.tag for device in picks.values())} in the "
          f"regulator", flush=True)
    chosen = list(picks.values())
    parts = [chosen[number::WORKERS] for number in range(WORKERS)]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        logs = list(pool.map(lambda number: runner.run(
            "shift.sp", f"check_{number}", settings, extra=regulator,
            lines=shift_commands(parts[number], "regulator", prefix="xdut."))[1],
            range(WORKERS)))
    shifts = {}
    for part, log in zip(parts, logs):
        shifts.update(read_shifts(log, part))
    checks = []
    for group, device in picks.items():
        up, down = shifts[device]
        checks.append(CheckRow(group, device.tag, sensitivities[device],
                               predicted_shift(rows, device, step_of(device)), (up - down) / 2))
    write_check(runner.directory / "model_check.csv", checks)
    return Budget(rows, by_group, total_three_sigma(by_group), checks)


# Record of the model against a long transistor run

def write_record(doc, model_run, transistor_run, samples, date):
    rows = read_budget(Path(model_run) / "model_budget.csv")
    words = group_words()
    unknown = sorted({row.group for row in rows} - set(words))
    if unknown:
        raise ModelError(f"the budget table names groups {', '.join(unknown)} that no rule has")
    by_group = group_three_sigma(rows, words)
    total = total_three_sigma(by_group)
    try:
        transistors = spread(read_samples(transistor_run, samples, ["error_light_mv"])
                             ["error_light_mv"])
    except MismatchError as error:
        raise ModelError(str(error))
    title = f"Model against transistors under mismatch, {samples} samples"
    lines = [
        f".. Generated by nepreg/model.py (make model-mismatch{samples}). Do not edit: run it again.",
        "",
        title,
        "=" * len(title),
        "",
        f"The model bench was run at ``tt`` on {date}. The transistors' figure is the 3 sigma "
        f"of the {samples} mismatch samples of the ``dc`` bench in ``{transistor_run}`` (``make "
        f"mismatch{samples}``, whose record gives its date). The model's lines "
        f"are each group's 3 sigma, from every device's sensitivity in its block's bench times "
        f"its sigma from a bench of {SIGMA_INSTANCES} copies under the kit's mismatch, and draw "
        f"no sample of the regulator. The figures are the output error at 0.05 mA and 3.3 V, "
        f"untrimmed.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Source",
        "     - Devices",
        "     - 3 sigma (mV)",
    ]
    for group, value in by_group.items():
        count = sum(1 for row in rows if row.group == group)
        lines += [f"   * - Model, {words[group]}", f"     - {count}", f"     - {1e3 * value:.2f}"]
    lines += [
        "   * - Model, all groups",
        f"     - {len(rows)}",
        f"     - {1e3 * total:.2f}",
        "   * - Transistors, whole regulator (drawn cells extracted, others on estimated wires)",
        "     -",
        f"     - {transistors.three_sigma:.2f}",
        "",
        f"The model's total is {1e3 * total / transistors.three_sigma:.3f} times the "
        f"transistors' figure.",
    ]
    Path(doc).write_text("\n".join(lines) + "\n")
    print(f"model: wrote {doc}")


# Command bench

def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise ModelError(f"{name} is not set; run the model through signoff")
    return value


def report(name, value):
    print(f"{name} = {value:.7g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nepreg.model",
                                     description="Predict the regulator's DC output and noise "
                                                 "from block runs, and compare it with the "
                                                 "whole regulator at the same corner.")
    parser.add_argument("--record", nargs=3, metavar=("MODEL_RUN", "TRANSISTOR_RUN", "DOC"),
                        help="write DOC from the budget of a model run folder at tt and a dc "
                             "mismatch run folder, in place of running the model")
    parser.add_argument("--samples", type=int, default=300,
                        help="samples of the dc mismatch run that --record reads")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be at least 2")

    if args.record:
        model_run, transistor_run, doc = args.record
        try:
            write_record(doc, model_run, transistor_run, args.samples,
                         datetime.date.today().isoformat())
        except ModelError as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        directory = Path(environment("SIGNOFF_DIR"))
        supply = float(environment("SIGNOFF_VDD"))
        temperature = float(environment("SIGNOFF_TEMP"))
        v_ref = float(environment("SIGNOFF_VREF"))
        runner = Runner(directory, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
        if supply not in SUPPLIES:
            raise ModelError(f"corner supply {supply:g} V is not one of the model's supplies")

        # Blocks
        corner, divider_noise = model_corner(runner, v_ref)

        # Whole regulator
        print("model: whole regulator", flush=True)
        top = (PROJECT_ROOT / "spice" / "nepreg.spice").read_text().replace("$ROOT",
                                                                             str(PROJECT_ROOT))
        folder, log = runner.run("regulator.sp", "regulator", extra={"nepreg.spice": top})
        transistors = transistor_outputs(log)
        worst_delta, _ = dc_delta(corner.operating, transistors)
        regulator_noise = read_table(folder / "regulator_noise.dat", ["onoise_spectrum"],
                                     "frequency")
        devices = check_noise_shares(read_raw_point(folder / "regulator_noise_shares.raw"))

        # Noise of the blocks at the corner's supply
        print("model: amplifier noise", flush=True)
        light = next(point for point in corner.operating
                     if point.supply == supply and point.load == "light")
        fb = v_ref + light.v_os + light.v_gain
        folder, log = runner.run("amplifier_noise.sp", "amplifier_noise",
                                 f".param supply={supply}\n.param fb={fb:.12g}\n")
        frequencies, total, shares = output_noise(
            corner, divider_noise,
            read_table(folder / "amplifier_noise.dat", ["inoise_spectrum"], "frequency"),
            read_table(folder / "amplifier_quiet_noise.dat", ["inoise_spectrum"], "frequency"),
            temperature)
        write_density(directory / "noise_density.csv", frequencies, total, shares,
                      regulator_noise)
        divider_resistance = V_NOMINAL / corner.divider.current
        divider_thermal = thermal_density(divider_resistance * corner.divider.ratio
                                          * (1 - corner.divider.ratio), temperature)
        tap_1k = interpolate(frequencies, [row[1] for row in divider_noise], 1e3)


        # Mismatch budget and its check against the whole regulator
        budget = model_budget(runner, corner, supply, top)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Agreement and the model's own output
    report("dc_delta_mv", 1e3 * worst_delta)
    report("vout_v", V_NOMINAL + worst(point.v_out - V_NOMINAL for point in corner.operating))
    for point in corner.operating:
        report(f"vout_{point.load}_{point.supply * 10:.0f}_v", point.v_out)

    # Error budget at the corner's supply, referred to the output
    at_supply = {point.load: point for point in corner.operating if point.supply == supply}
    beta = corner.divider.ratio
    report("offset_mv", 1e3 * at_supply["light"].v_os / beta)
    report("divider_mv", 1e3 * v_ref * (1 / beta - 1 / BETA_DESIGN))
    report("gain_light_mv", 1e3 * at_supply["light"].v_gain / beta)
    report("gain_heavy_mv", 1e3 * at_supply["heavy"].v_gain / beta)
    report("spread_mv", 1e3 * (max(point.v_out for point in corner.operating)
                             - min(point.v_out for point in corner.operating)))
    report("amplifier_gain_db", 20 * math.log10(min(point.gain for point in corner.operating)))
    report("balance_gate_v", at_supply["light"].v_balance)
    report("floor_current_ua", 1e6 * corner.floor[supply])

    # Noise
    report("noise_uvrms", 1e6 * integrate_noise(frequencies, total))
    for name, density in shares.items():
        report(f"noise_{name}_uvrms", 1e6 * integrate_noise(frequencies, density))
    report("noise_transistors_uvrms", 1e6 * integrate_noise(
        [row[0] for row in regulator_noise], [row[1] for row in regulator_noise]))
    report("divider_noise_ratio", tap_1k / divider_thermal)
    report("switch_resistance_kohm", 1e-3 * corner.divider.switches)
    report("noise_devices", devices)

    # Mismatch budget by group, and each group's check
    for group, value in budget.by_group.items():
        report(f"budget_{group}_mv", 1e3 * value)
    report("mismatch_3sigma_mv", 1e3 * budget.total)
    try:
        errors = {row.group: abs(row.error) for row in budget.checks}
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for group, value in errors.items():
        report(f"sensitivity_error_{group}_pct", 100 * value)
    report("sensitivity_error_pct", 100 * max(errors.values()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
