# Nepreg error model

import argparse
import datetime
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from nepreg.measure import MeasureError, read_wrdata
from nepreg.mismatch import MismatchError, printed_figures, read_samples, spread

PROJECT_ROOT = Path(__file__).resolve().parent.parent
DECKS = PROJECT_ROOT / "benches" / "model"

# Operating conditions
V_NOMINAL = 1.8
V_REFERENCE = 0.9
BETA_DESIGN = 0.5
SUPPLIES = (2.7, 3.3, 3.6)
LOADS = {"light": 50e-6, "heavy": 5e-3}
OUTPUT_STEP = 0.01          # the pass deck's second output voltage
GATE_STEP = 0.01            # the amplifier deck's second gate voltage
NOISE_BAND = (10.0, 100e3)
BOLTZMANN = 1.380649e-23

# Mismatch at the typical corner
MISMATCH_CORNER = "tt"
MISMATCH_SAMPLES = 50
MISMATCH_WORKERS = 2
MISMATCH_SUPPLY = 3.3
MISMATCH_LOAD = "light"

# Root brackets of the amplifier deck, about the first-order estimate
BRACKET_NOMINAL = 0.5e-3
BRACKET_MISMATCH = 2e-3

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"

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


def mismatch_three_sigma(sigma_offset, sigma_ratio, v_ref, beta):
    """3 sigma of V_OUT from sigma(V_OS) / beta and V_REF sigma(beta) / beta^2."""
    offset_term = sigma_offset / beta
    divider_term = v_ref * sigma_ratio / beta ** 2
    return 3 * offset_term, 3 * divider_term, 3 * math.hypot(offset_term, divider_term)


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

    def run(self, deck, name, settings="", header_text=None, extra=None):
        """Run a deck in its own folder and return that folder and its log."""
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
        (folder / deck).write_text(source.read_text())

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


def run_amplifier(runner, name, supply, gate, bracket=BRACKET_NOMINAL, header_text=None):
    folder, log = runner.run("amplifier.sp", name, amplifier_settings(supply, gate, bracket),
                             header_text=header_text)
    values = read_values(log, ["floor_current_a", "mirror_v"])
    rows = read_table(folder / "amplifier.dat", ["i(vgate)", "v(xea.md)"], "v-sweep")
    return amplifier_point(rows, gate), values["floor_current_a"][0], values["mirror_v"][0]


def run_divider(runner, name, header_text=None):
    folder, log = runner.run("divider.sp", name, header_text=header_text)
    values = read_values(log, ["divider_ratio", "divider_current_a"])
    noise = read_table(folder / "divider_noise.dat", ["onoise_spectrum"], "frequency")
    return Divider(values["divider_ratio"][0], values["divider_current_a"][0]), noise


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


def output_noise(corner, divider_noise, amplifier_rows, quiet_rows):
    """Output density = sqrt(e_amp^2 + e_bias^2 + e_div^2) / beta, each referred to fb."""
    frequencies = [row[0] for row in divider_noise]
    aligned(frequencies, [row[0] for row in amplifier_rows], "amplifier")
    aligned(frequencies, [row[0] for row in quiet_rows], "quiet amplifier")
    beta = corner.divider.ratio
    shares = {"amplifier": [], "divider": [], "bias": []}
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
    total = [math.sqrt(sum(shares[name][k] ** 2 for name in shares))
             for k in range(len(frequencies))]
    return frequencies, total, shares


def write_density(path, frequencies, total, shares, transistors):
    """The model's output density and its shares, beside the whole regulator's .noise."""
    aligned(frequencies, [row[0] for row in transistors], "whole regulator")
    lines = ["frequency_hz,total,amplifier,divider,bias,transistors"]
    for k, frequency in enumerate(frequencies):
        lines.append(f"{frequency:.6g},{total[k]:.6e},{shares['amplifier'][k]:.6e},"
                     f"{shares['divider'][k]:.6e},{shares['bias'][k]:.6e},"
                     f"{transistors[k][1]:.6e}")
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


def check_noise_shares(shares):
    """Every generator finite and positive, and the total their power sum."""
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


# Mismatch

def mismatch_header(text, seed):
    if ".param MC_MM_SWITCH=0" not in text or not re.search(r"^\.option seed=\d+", text, re.M):
        raise ModelError("the corner header has no mismatch switch or seed to set")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    return re.sub(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)


def mismatch_sample(runner, seed, header_text, supply, gate):
    text = mismatch_header(header_text, seed)
    point, _, _ = run_amplifier(runner, f"mismatch_{seed}_amplifier", supply, gate,
                                bracket=BRACKET_MISMATCH, header_text=text)
    divider, _ = run_divider(runner, f"mismatch_{seed}_divider", header_text=text)
    return seed, point.fb, divider.ratio


def model_mismatch(runner, corner, samples):
    operating = next(point for point in corner.operating
                     if point.supply == MISMATCH_SUPPLY and point.load == MISMATCH_LOAD)
    header_text = runner.header.read_text()
    print(f"model: {samples} mismatch samples of the amplifier and the divider", flush=True)
    with ThreadPoolExecutor(max_workers=MISMATCH_WORKERS) as pool:
        results = list(pool.map(
            lambda seed: mismatch_sample(runner, seed, header_text, MISMATCH_SUPPLY,
                                         operating.v_gate),
            range(1, samples + 1)))
    record = ["seed,fb_v,ratio"] + [f"{seed},{fb:.9f},{ratio:.9f}" for seed, fb, ratio in results]
    (runner.directory / "model_mismatch.csv").write_text("\n".join(record) + "\n")
    sigma_offset = sigma(fb for _, fb, _ in results)
    sigma_ratio = sigma(ratio for _, _, ratio in results)
    return mismatch_three_sigma(sigma_offset, sigma_ratio, corner.v_ref, corner.divider.ratio)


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


# Record of a long mismatch run against the transistors

def read_mismatch_record(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing mismatch record {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != "seed,fb_v,ratio":
        raise ModelError(f"{path} has no 'seed,fb_v,ratio' header")
    offsets, ratios = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            offsets.append(float(fields[1]))
            ratios.append(float(fields[2]))
        except (IndexError, ValueError):
            raise ModelError(f"{path} line {number} is unreadable")
    return offsets, ratios


def write_record(doc, model_run, transistor_run, samples, beta, v_ref, date):
    offsets, ratios = read_mismatch_record(Path(model_run) / "model_mismatch.csv")
    if len(offsets) != samples:
        raise ModelError(f"the model's record holds {len(offsets)} samples, not {samples}")
    offset, divider, total = mismatch_three_sigma(sigma(offsets), sigma(ratios), v_ref, beta)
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
        f"The model bench was run at ``tt`` with {samples} fixed-seed samples (seeds 1 to "
        f"{samples}) of the amplifier and of the divider, each alone, and the ``dc`` bench of the "
        f"whole regulator with {samples} samples (``make mismatch{samples}``). Both ran on "
        f"{date}. The figures are the output error at 0.05 mA and 3.3 V, untrimmed.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Source",
        "     - 3 sigma (mV)",
        f"   * - Model, amplifier offset (sigma {1e6 * sigma(offsets):.1f} uV at fb)",
        f"     - {1e3 * offset:.2f}",
        f"   * - Model, divider ratio (sigma {sigma(ratios):.3g} in beta)",
        f"     - {1e3 * divider:.2f}",
        "   * - Model, both",
        f"     - {1e3 * total:.2f}",
        "   * - Transistors, whole regulator (drawn cells extracted, others on estimated wires)",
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
    parser.add_argument("--samples", type=int, default=MISMATCH_SAMPLES,
                        help="mismatch samples of each block at the typical corner")
    parser.add_argument("--record", nargs=3, metavar=("MODEL_RUN", "TRANSISTOR_RUN", "DOC"),
                        help="write DOC from a model run folder and a dc mismatch run folder "
                             "of as many samples, in place of running the model")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be at least 2")

    if args.record:
        model_run, transistor_run, doc = args.record
        try:
            write_record(doc, model_run, transistor_run, args.samples, BETA_DESIGN, V_REFERENCE,
                         datetime.date.today().isoformat())
        except ModelError as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
        return 0

    try:
        directory = Path(environment("SIGNOFF_DIR"))
        corner_name = environment("SIGNOFF_CORNER")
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
        top = (PROJECT_ROOT / "spice" / "nepreg.spice").read_text()
        folder, log = runner.run("regulator.sp", "regulator",
                                 extra={"nepreg.spice": top.replace("$ROOT", str(PROJECT_ROOT))})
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
            read_table(folder / "amplifier_quiet_noise.dat", ["inoise_spectrum"], "frequency"))
        write_density(directory / "noise_density.csv", frequencies, total, shares,
                      regulator_noise)
        divider_resistance = V_NOMINAL / corner.divider.current
        divider_thermal = thermal_density(divider_resistance * corner.divider.ratio
                                          * (1 - corner.divider.ratio), temperature)
        tap_1k = interpolate(frequencies, [row[1] for row in divider_noise], 1e3)

        mismatch = None
        if corner_name == MISMATCH_CORNER:
            mismatch = model_mismatch(runner, corner, args.samples)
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
    report("noise_devices", devices)

    # Matching, at the typical corner only
    if mismatch is not None:
        offset, divider, total_3sigma = mismatch
        report("offset_3sigma_mv", 1e3 * offset)
        report("divider_3sigma_mv", 1e3 * divider)
        report("mismatch_3sigma_mv", 1e3 * total_3sigma)
    return 0


if __name__ == "__main__":
    sys.exit(main())
