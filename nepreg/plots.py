"""Datasheet plots."""

import argparse
import csv
import datetime
import math
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from nepreg import measure  # noqa: E402
from nepreg.measure import LOADS, MeasureError  # noqa: E402
from nepreg.mismatch import MismatchError, read_sample, read_samples, spread  # noqa: E402
from nepreg.mismatch import printed_figures as mismatch_printed_figures  # noqa: E402

PROJECT_ROOT = Path(__file__).resolve().parent.parent

CONFIG = "signoff/nepreg.toml"
CORNER = "tt"
BENCHES = ["loop", "psrr", "step", "startup", "line_step", "power_up"]
RUNS = "build/plots"
MISMATCH_RUN = "build/mismatch300"
MISMATCH_BENCH = "dc"
MISMATCH_FIGURE = "error_light_mv"
MISMATCH_ROW = "mismatch_error"
NOISE_HEADER = ["frequency_hz", "total", "amplifier", "divider", "bias", "switches",
                "transistors"]
CORES = 2

DPI = 100
SMALL = (6.4, 4.0)
STACKED = (6.4, 5.6)
LOAD_NAMES = {"light": "0.05 mA", "heavy": "5 mA"}
LOAD_COLOURS = {"light": "tab:blue", "heavy": "tab:red"}
LOAD_LAYERS = {"light": 3, "heavy": 2}
PSRR_POINTS = {"psrr_10k_db": 1e4, "psrr_1m_db": 1e6}
PSRR_LOAD = "5 mA"
HISTOGRAM_BINS = 30

# printed figures carry seven significant digits
AGREEMENT = 1e-5


class PlotError(Exception):
    pass


@dataclass
class Figure:
    name: str
    plotted: str
    printed: str | None


@dataclass
class Record:
    """What one PNG shows and where its data came from."""
    file: str
    source: str
    corner: str
    date: str
    netlist: str
    figures: list = field(default_factory=list)


# Run folders and what the benches printed

def run_folder(runs, bench, corner=CORNER):
    return Path(runs) / "spec" / bench / corner


def project_path(path):
    """A path as the project's commands name it, relative to the root where it can be."""
    path = Path(path).resolve()
    return str(path.relative_to(PROJECT_ROOT)) if path.is_relative_to(PROJECT_ROOT) else str(path)


def bench_command(bench, runs):
    out = project_path(Path(runs) / bench)
    return ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--out", out]


def run_date(path):
    path = Path(path)
    if not path.exists():
        raise PlotError(f"{path}: not found")
    return datetime.date.fromtimestamp(path.stat().st_mtime).isoformat()


def printed_figures(path):
    """Every 'name = value' line of a log, in order, as {name: [values]}."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: log not found")
    try:
        return mismatch_printed_figures(path.read_text(errors="replace"))
    except MismatchError as error:
        raise PlotError(f"{path}: {error}") from None


def printed_values(found, source, name, count):
    values = found.get(name, [])
    if len(values) != count:
        raise PlotError(f"{source}: {name} is printed {len(values)} times, {count} expected")
    return values


def check_agreement(name, plotted, printed):
    """The figure read off the plotted data must be the one the bench printed."""
    if not math.isclose(plotted, printed, rel_tol=AGREEMENT, abs_tol=1e-9):
        raise PlotError(f"{name}: {plotted:.7g} read off the curve, the bench printed {printed:.7g}")


def netlist_label(folder):
    """Which cells ran extracted, from the cell file that signoff wrote into the run."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: not found, so the netlist can't be named")
    extracted = re.findall(r"^\*\s*(\S+), extracted by", path.read_text(), re.MULTILINE)
    if not extracted:
        return "schematics with estimated wires"
    names = [name.removeprefix("nepreg_") for name in extracted]
    listed = ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]
    return f"{listed} extracted, other leaves on estimated wires"


def post_arguments(bench, folder, config=None):
    """The bench's own measurement options from the configuration, pointed at folder."""
    path = Path(config or PROJECT_ROOT / CONFIG)
    try:
        benches = tomllib.loads(path.read_text()).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: {error}") from None
    posts = [entry.get("post", "") for entry in benches if entry.get("name") == bench]
    if len(posts) != 1:
        raise PlotError(f"{path}: {len(posts)} benches named {bench}, one expected")
    words = shlex.split(posts[0])
    if words[:4] != ["python3", "-m", "nepreg.measure", bench]:
        raise PlotError(f"{path}: bench {bench} is not measured by nepreg.measure {bench}")
    return measure.parse_args(words[3:] + ["--dir", str(folder)])


def title_line(bench, corner, netlist):
    return f"Bench {bench} at {corner}, {netlist}"


# Loop gain

@dataclass
class LoopData:
    curves: dict
    margins: dict


def read_loop(folder):
    report = measure.Report("loop")
    curves, margins = {}, {}
    for load in LOADS:
        freq, gain = measure.loop_data(report, folder, load)
        curves[load] = (freq, gain)
        margins[load] = measure.phase_margin(freq, gain)
    return LoopData(curves, margins)


def loop_figures(data, found, source):
    figures = []
    for load in LOADS:
        margin, crossover = data.margins[load]
        printed_margin = printed_values(found, source, f"pm_{load}_deg", 1)[0]
        printed_crossover = printed_values(found, source, f"fc_{load}_hz", 1)[0]
        check_agreement(f"phase margin at {LOAD_NAMES[load]}", margin, printed_margin)
        check_agreement(f"crossover at {LOAD_NAMES[load]}", crossover, printed_crossover)
        figures.append(Figure(
            f"Phase margin at {LOAD_NAMES[load]}",
            f"{margin:.1f} deg at {crossover / 1e6:.2f} MHz",
            f"pm_{load}_deg = {printed_margin:.7g}, fc_{load}_hz = {printed_crossover:.7g}"))
    return figures


def draw_loop(data, path, title):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=STACKED)
    for load in LOADS:
        freq, gain = data.curves[load]
        margin, crossover = data.margins[load]
        colour = LOAD_COLOURS[load]
        phase = measure.loop_phase_deg(gain)

        # Draw the curves and the margin at the crossover
        gain_axes.semilogx(freq, 20 * np.log10(np.abs(gain)), color=colour,
                           label=LOAD_NAMES[load])
        phase_axes.semilogx(freq, phase, color=colour)
        gain_axes.plot(crossover, 0, "o", color=colour, markersize=4)
        phase_axes.annotate("", xy=(crossover, -180), xytext=(crossover, margin - 180),
                            arrowprops={"arrowstyle": "<->", "color": colour,
                                        "shrinkA": 0, "shrinkB": 0},
                            zorder=LOAD_LAYERS[load])
        phase_axes.plot(crossover, margin - 180, "o", color=colour, markersize=4,
                        label=f"margin {margin:.1f} deg at {crossover / 1e6:.2f} MHz, "
                              f"{LOAD_NAMES[load]}")

    # Phase below -360 deg lies far past the crossover, so the axis stops there
    gain_axes.axhline(0, color="grey", linewidth=0.8)
    phase_axes.axhline(-180, color="grey", linewidth=0.8)
    phase_axes.set_ylim(-360, 15)
    phase_axes.set_yticks(range(-360, 1, 45))
    gain_axes.set_ylabel("Loop gain (dB)")
    phase_axes.set_ylabel("Phase (deg)")
    phase_axes.set_xlabel("Frequency (Hz)")
    gain_axes.legend(loc="upper right")
    phase_axes.legend(loc="lower left")
    gain_axes.set_title(title)
    save(figure, path)


# Supply rejection

@dataclass
class PsrrData:
    freq: np.ndarray
    rejection: np.ndarray
    points: dict


def read_psrr(folder):
    table = measure.read_wrdata(Path(folder) / "psrr.dat", "frequency")
    v_out = table.vector("v(out)", True)
    v_vin = table.vector("v(vin)", True)
    with np.errstate(divide="ignore"):
        rejection = 20 * np.log10(np.abs(v_vin)) - 20 * np.log10(np.abs(v_out))
    points = {name: (at_hz, measure.psrr_db(table.scale, v_out, v_vin, at_hz))
              for name, at_hz in PSRR_POINTS.items()}
    return PsrrData(table.scale, rejection, points)


def psrr_figures(data, found, source):
    figures = []
    for name, (at_hz, value) in data.points.items():
        printed = printed_values(found, source, name, 1)[0]
        check_agreement(name, value, printed)
        figures.append(Figure(f"PSRR at {frequency_text(at_hz)}, {PSRR_LOAD}",
                              f"{value:.1f} dB", f"{name} = {printed:.7g}"))
    return figures


def draw_psrr(data, path, title):
    figure, axes = plt.subplots(figsize=SMALL)
    axes.semilogx(data.freq, data.rejection, color="tab:blue", label=f"PSRR at {PSRR_LOAD}")
    for marker, (at_hz, value) in zip("os", data.points.values()):
        axes.plot(at_hz, value, marker, color="black", markersize=5,
                  label=f"{value:.1f} dB at {frequency_text(at_hz)}")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.legend(loc="upper right")
    axes.set_title(title)
    save(figure, path)


def frequency_text(hz):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if hz >= scale:
            return f"{hz / scale:g} {unit}"
    return f"{hz:g} Hz"


# Load step

@dataclass
class StepData:
    time: np.ndarray
    v_out: np.ndarray
    i_load: np.ndarray
    settled: float
    undershoot: float
    overshoot: float
    low_time: float
    high_time: float
    rise_start: float
    fall_start: float


def read_step(folder, args):
    table = measure.read_wrdata(Path(folder) / "step.dat", "time")
    v_out = table.vector("v(out)", False)
    i_load = table.vector("iload", False)
    time = table.scale
    measure.check_edges(args.rise_start, args.rise_end, args.fall_start, args.fall_end)
    settled = measure.settled_before(time, v_out, args.rise_start, args.settle_window)
    dip = measure.undershoot(time, v_out, args.rise_start, args.fall_start, args.settle_window)
    rise = measure.overshoot(time, v_out, args.rise_start, args.fall_start, args.fall_end,
                             args.settle_window)

    # Find where the extremes sit for the markers
    heavy = measure.window_samples(time, args.rise_start, args.fall_start)
    after = measure.window_samples(time, args.fall_start, time[-1])
    low_time = time[heavy][np.argmin(v_out[heavy])]
    high_time = time[after][np.argmax(v_out[after])]
    return StepData(time, v_out, i_load, settled, dip, rise, low_time, high_time,
                    args.rise_start, args.fall_start)


def step_figures(data, found, source):
    figures = []
    for name, label, value in (("undershoot_mv", "Undershoot", 1e3 * data.undershoot),
                               ("overshoot_mv", "Overshoot on release", 1e3 * data.overshoot)):
        printed = printed_values(found, source, name, 1)[0]
        check_agreement(name, value, printed)
        figures.append(Figure(label, f"{value:.1f} mV", f"{name} = {printed:.7g}"))
    return figures


def draw_step(data, path, title, before=2e-6, after=8e-6):
    figure, axes = plt.subplots(2, 2, sharex="col", sharey="row", figsize=STACKED,
                                gridspec_kw={"height_ratios": [2, 1]})
    microseconds = 1e6 * data.time

    # Draw each edge in its own column, because the dips last a microsecond of the record
    for column, (edge, label) in enumerate(((data.rise_start, "step up"),
                                            (data.fall_start, "step down"))):
        voltage_axes, current_axes = axes[0, column], axes[1, column]
        voltage_axes.plot(microseconds, data.v_out, color="tab:blue", label="out")
        voltage_axes.axhline(data.settled, color="grey", linewidth=0.8, linestyle=":",
                             label=f"settled at 0.05 mA, {data.settled:.4f} V")
        current_axes.plot(microseconds, 1e3 * data.i_load, color="tab:red", label="load")
        current_axes.set_xlim(1e6 * (edge - before), 1e6 * (edge + after))
        current_axes.set_xlabel(f"Time (us), {label}")
        voltage_axes.tick_params(labelbottom=False)

    axes[0, 0].plot(1e6 * data.low_time, data.settled - data.undershoot, "v", color="black",
                    markersize=5, label=f"undershoot {1e3 * data.undershoot:.1f} mV")
    axes[0, 1].plot(1e6 * data.high_time, data.settled + data.overshoot, "^", color="black",
                    markersize=5, label=f"overshoot {1e3 * data.overshoot:.1f} mV")
    axes[0, 0].set_ylabel("Output (V)")
    axes[1, 0].set_ylabel("Load (mA)")
    for voltage_axes in axes[0]:
        voltage_axes.legend(loc="lower right")
    axes[1, 1].legend(loc="upper right")
    figure.suptitle(title, fontsize=8)
    save(figure, path)


# Start-up

@dataclass
class StartupData:
    curves: dict
    rise_times: dict
    levels: dict
    ramp_start: float


def read_startup(folder, args):
    curves, rise_times, levels = {}, {}, {}
    for load in LOADS:
        table = measure.read_wrdata(Path(folder) / f"startup_{load}.dat", "time")
        v_out = table.vector("v(out)", False)
        v_vin = table.vector("v(vin)", False)
        curves[load] = (table.scale, v_out, v_vin)
        rise_times[load] = measure.rise_time_90(table.scale, v_out, args.ramp_start)
        levels[load] = 0.9 * measure.settled_tail(table.scale, v_out)
    return StartupData(curves, rise_times, levels, args.ramp_start)


def startup_figures(data, found, source):
    printed = dict(zip(LOADS, printed_values(found, source, "t90_us", len(LOADS))))
    figures = []
    for load in LOADS:
        value = 1e6 * data.rise_times[load]
        check_agreement(f"t90_us ({load})", value, printed[load])
        figures.append(Figure(f"Start-up time to 90% at {LOAD_NAMES[load]}",
                              f"{value:.2f} us", f"t90_us = {printed[load]:.7g}"))
    return figures


def draw_startup(data, path, title, span=20e-6):
    figure, axes = plt.subplots(figsize=SMALL)
    handles = {"vin": [], "out": [], "rise": []}
    for load in LOADS:
        time, v_out, v_vin = data.curves[load]
        colour = LOAD_COLOURS[load]
        handles["vin"] += axes.plot(1e6 * time, v_vin, color=colour, linestyle="--",
                                    linewidth=1, label=f"vin, {LOAD_NAMES[load]}")
        handles["out"] += axes.plot(1e6 * time, v_out, color=colour,
                                    label=f"out, {LOAD_NAMES[load]}")
        rise = data.ramp_start + data.rise_times[load]
        handles["rise"] += axes.plot(1e6 * rise, data.levels[load], "o", color=colour,
                                     markersize=4,
                                     label=f"90% at {1e6 * data.rise_times[load]:.2f} us")
    axes.legend(handles=handles["vin"] + handles["out"] + handles["rise"], loc="upper left",
                ncols=3)
    axes.set_xlim(0, 1e6 * span)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    axes.set_ylim(0, 4.2)
    axes.set_title(title)
    save(figure, path)


# Line step

@dataclass
class LineStepData:
    curves: dict
    excursions: dict
    rise_start: float
    fall_start: float


def read_line_step(folder, args):
    curves, excursions = {}, {}
    for load in LOADS:
        table = measure.read_wrdata(Path(folder) / f"line_step_{load}.dat", "time")
        v_out = table.vector("v(out)", False)
        v_vin = table.vector("v(vin)", False)
        curves[load] = (table.scale, v_out, v_vin)
        excursions[load] = measure.line_step_excursions(
            table.scale, v_out, v_vin, args.rise_start, args.rise_end, args.fall_start,
            args.fall_end, args.supply_step, args.settle_window)
    return LineStepData(curves, excursions, args.rise_start, args.fall_start)


def line_step_figures(data, found, source):
    figures = []
    for load in LOADS:
        for edge, (label, value) in zip(("rise", "fall"),
                                        (("Supply step up", data.excursions[load][0]),
                                         ("Supply step down", data.excursions[load][1]))):
            name = f"{edge}_{load}_mv"
            printed = printed_values(found, source, name, 1)[0]
            check_agreement(name, 1e3 * value, printed)
            figures.append(Figure(f"{label}, {LOAD_NAMES[load]}", f"{1e3 * value:+.1f} mV",
                                  f"{name} = {printed:.7g}"))
    return figures


def draw_line_step(data, path, title, before=2e-6, after=12e-6):
    figure, axes = plt.subplots(2, 2, sharex="col", sharey="row", figsize=STACKED,
                                gridspec_kw={"height_ratios": [2, 1]})

    # Draw each edge in its own column, as the output moves only for a few microseconds
    for column, (edge, label) in enumerate(((data.rise_start, "step up"),
                                            (data.fall_start, "step down"))):
        voltage_axes, supply_axes = axes[0, column], axes[1, column]
        for load in LOADS:
            time, v_out, v_vin = data.curves[load]
            excursion = data.excursions[load][column]
            voltage_axes.plot(1e6 * time, v_out, color=LOAD_COLOURS[load],
                              zorder=LOAD_LAYERS[load],
                              label=f"{LOAD_NAMES[load]}, {1e3 * excursion:+.1f} mV")
            if load == LOADS[0]:
                supply_axes.plot(1e6 * time, v_vin, color="black", label="vin")
        supply_axes.set_xlim(1e6 * (edge - before), 1e6 * (edge + after))
        supply_axes.set_xlabel(f"Time (us), {label}")
        voltage_axes.tick_params(labelbottom=False)
        voltage_axes.legend(loc="upper right")
    axes[0, 0].set_ylabel("Output (V)")
    axes[1, 0].set_ylabel("Supply (V)")
    figure.suptitle(title, fontsize=8)
    save(figure, path)


# Supply dips

@dataclass
class DipData:
    curves: dict
    peaks: dict


def read_dips(folder, args):
    curves, peaks = {}, {}
    for edge in args.dips:
        for load in LOADS:
            case = f"{edge}_{load}"
            table = measure.read_wrdata(Path(folder) / f"power_up_dips_{case}.dat", "time")
            v_out = table.vector("v(out)", False)
            v_vin = table.vector("v(vin)", False)
            curves[case] = (table.scale, v_out, v_vin)
            peaks[case] = measure.brownout_peak(table.scale, v_out)
    return DipData(curves, peaks)


def dip_figures(data, found, source):
    figures = []
    for case, (peak, _) in data.peaks.items():
        name = f"brownout_{case}_v"
        printed = printed_values(found, source, name, 1)[0]
        check_agreement(name, peak, printed)
        edge, load = case.rsplit("_", 1)
        figures.append(Figure(f"Highest output, {edge}s edges, {LOAD_NAMES[load]}",
                              f"{peak:.3f} V", f"{name} = {printed:.7g}"))
    return figures


def draw_dips(data, path, title):
    edges = sorted({case.rsplit("_", 1)[0] for case in data.curves})
    figure, axes = plt.subplots(len(edges), 1, sharex=True, figsize=STACKED)
    axes = np.atleast_1d(axes)
    for row, edge in zip(axes, edges):
        for load in LOADS:
            case = f"{edge}_{load}"
            time, v_out, v_vin = data.curves[case]
            peak, when = data.peaks[case]
            if load == LOADS[0]:
                row.plot(1e6 * time, v_vin, color="black", linewidth=0.8, label="vin")
            row.plot(1e6 * time, v_out, color=LOAD_COLOURS[load], zorder=LOAD_LAYERS[load],
                     label=f"out, {LOAD_NAMES[load]}, highest {peak:.3f} V")
            row.plot(1e6 * when, peak, "^", color=LOAD_COLOURS[load], markersize=4)
        row.set_ylabel(f"Voltage (V), {edge}s edges")
        row.set_ylim(0, 4.2)
        row.legend(loc="upper right", ncols=3)
    axes[-1].set_xlabel("Time (us)")
    figure.suptitle(title, fontsize=8)
    save(figure, path)


# Output noise

@dataclass
class NoiseData:
    freq: np.ndarray
    densities: dict


def read_noise(path):
    """The model bench's noise densities, V/sqrt(Hz) against frequency, with its header."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: file is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"{path.name}: file is empty")
    header = [name.strip() for name in lines[0].split(",")]
    if header != NOISE_HEADER:
        raise PlotError(f"{path.name}: header is {','.join(header)}, "
                        f"expected {','.join(NOISE_HEADER)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = next(csv.reader([line]))
        if len(fields) != len(header):
            raise PlotError(f"{path.name}: line {number} has {len(fields)} columns, "
                            f"the header has {len(header)}")
        try:
            row = [float(value) for value in fields]
        except ValueError:
            raise PlotError(f"{path.name}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in row):
            raise PlotError(f"{path.name}: line {number} holds values that are not finite")
        if min(row[1:]) < 0:
            raise PlotError(f"{path.name}: line {number} has a negative density")
        rows.append(row)
    if len(rows) < 2:
        raise PlotError(f"{path.name}: {len(rows)} rows, a curve needs two")

    data = np.array(rows)
    freq = data[:, 0]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise PlotError(f"{path.name}: frequency is not positive and increasing")
    return NoiseData(freq, {name: data[:, column] for column, name in enumerate(header[1:], 1)})


def noise_origin(path):
    """Bench, corner and netlist when the file sits in a signoff run folder."""
    path = Path(path)
    folder = path.parent
    if folder.parent.parent.name == "spec":
        netlist = (netlist_label(folder) if (folder / "cells.spice").is_file()
                   else "netlist not named in the run")
        return folder.parent.name, folder.name, netlist
    return None, None, f"from {path.name}, not a run folder"


def draw_noise(data, path, title):
    figure, axes = plt.subplots(figsize=SMALL)
    axes.loglog(data.freq, data.densities["total"], color="black", linewidth=2,
                label="model, total")
    for name, colour in zip(NOISE_HEADER[2:6], ("tab:blue", "tab:orange", "tab:green",
                                                "tab:purple")):
        axes.loglog(data.freq, data.densities[name], color=colour, label=f"model, {name}")
    axes.loglog(data.freq, data.densities["transistors"], color="tab:red", linestyle="--",
                label="whole regulator, .noise")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (V/sqrt(Hz))")
    axes.legend(loc="upper right")
    axes.set_title(title)
    save(figure, path)


# Mismatch histogram

@dataclass
class MismatchData:
    values: list
    nominal: float
    mean: float
    sigma: float
    samples: int
    ends: tuple


def sample_count(run, bench=MISMATCH_BENCH, corner=CORNER):
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: run folder not found (make mismatch300 makes it)")
    pattern = re.compile(rf"^{re.escape(corner)}_sample_\d+$")
    count = sum(1 for entry in folder.iterdir() if pattern.match(entry.name))
    if count < 2:
        raise PlotError(f"{folder}: {count} sample folders, a histogram needs two or more")
    return count


def read_mismatch(run):
    samples = sample_count(run)
    values = read_samples(run, samples, [MISMATCH_FIGURE])[MISMATCH_FIGURE]
    nominal = read_sample(run_folder(run, MISMATCH_BENCH) / "run.log",
                          [MISMATCH_FIGURE])[MISMATCH_FIGURE]
    found = spread(values)
    return MismatchData(values, nominal, found.mean, found.sigma, samples,
                        (found.mean - found.three_sigma, found.mean + found.three_sigma))


def signoff_ends(run, samples):
    """Both ends of the mismatch row's mean and 3 sigma as signoff wrote them."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path}: not found")
    with path.open(newline="") as stream:
        rows = [row for row in csv.DictReader(stream) if row.get("row") == MISMATCH_ROW]
    if len(rows) != 2:
        raise PlotError(f"{path}: {len(rows)} {MISMATCH_ROW} rows, two ends expected")
    if any(f"of {samples} samples" not in row["where"] for row in rows):
        raise PlotError(f"{path}: {MISMATCH_ROW} is not over {samples} samples")
    try:
        return tuple(sorted(float(row["value"]) for row in rows))
    except ValueError:
        raise PlotError(f"{path}: {MISMATCH_ROW} value is not a number") from None


def mismatch_figures(data, ends, source):
    for name, plotted, printed in zip(("mean - 3 sigma", "mean + 3 sigma"), data.ends, ends):
        check_agreement(name, plotted, printed)
    return [
        Figure("Mean error at 0.05 mA", f"{data.mean:.3f} mV", None),
        Figure("3 sigma at 0.05 mA", f"{3 * data.sigma:.3f} mV", None),
        Figure("Mean - 3 sigma to mean + 3 sigma", f"{data.ends[0]:.3f} to {data.ends[1]:.3f} mV",
               f"{MISMATCH_ROW} = {ends[0]:.7g} and {ends[1]:.7g} ({source})"),
        Figure("Error without mismatch", f"{data.nominal:.3f} mV",
               f"{MISMATCH_FIGURE} = {data.nominal:.7g} (unsampled run)"),
    ]


def draw_mismatch(data, path, title):
    figure, axes = plt.subplots(figsize=SMALL)
    counts, _, _ = axes.hist(data.values, bins=HISTOGRAM_BINS, color="tab:blue", alpha=0.7,
                             label=f"{data.samples} mismatch samples")
    axes.axvline(data.mean, color="black", label=f"mean {data.mean:.2f} mV")
    for end, label in zip(data.ends, (f"mean ± 3 sigma, 3 sigma {3 * data.sigma:.2f} mV", None)):
        axes.axvline(end, color="black", linestyle="--", label=label)
    axes.axvline(data.nominal, color="tab:red", linestyle=":",
                 label=f"without mismatch {data.nominal:.2f} mV")

    # Leave room above the bars for the legend and beside the 3 sigma lines
    reach = 1.15 * max(np.max(np.abs(data.values)), *np.abs(data.ends))
    axes.set_xlim(-reach, reach)
    axes.set_ylim(0, 1.5 * max(counts))
    axes.set_xlabel("Output error at 0.05 mA (mV)")
    axes.set_ylabel("Samples")
    axes.legend(loc="upper center", ncols=2)
    axes.set_title(title)
    save(figure, path)


# Drawing and the record

def style():
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7,
                         "axes.grid": True, "grid.alpha": 0.3, "figure.dpi": DPI,
                         "savefig.dpi": DPI})


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "nepreg/plots.py",
                                   "Description": "Generated by nepreg/plots.py (make plots)"})
    plt.close(figure)
    print(f"plots: wrote {path}", flush=True)


def write_record(path, records, noise_made):
    lines = [
        ".. Generated by nepreg/plots.py (make plots). Do not edit: run it again.",
        "",
        "Datasheet plots",
        "===============",
        "",
        "The datasheet's plots are drawn by ``nepreg/plots.py`` from single bench runs, and you "
        "make them again with ``make plots``. Each figure below was read off the plotted data "
        "with the functions of ``nepreg.measure`` and ``nepreg.mismatch``, and the script "
        "stops if it differs from the figure that the bench's own measurement printed.",
        "",
        "Each plot's title names its bench, its corner and the netlist it ran. The histogram "
        "shows the ``dc`` bench's error at 0.05 mA over the mismatch samples. Signoff's figure "
        "for the ``mismatch_error`` row is an end of the mean ± 3 sigma band, not the 3 sigma "
        "itself, so the table gives both.",
        "",
    ]
    if not noise_made:
        lines += ["The output noise plot (``plot_noise.png``) is not part of this run. It is "
                  "drawn from the ``noise_density.csv`` of the model bench, given with "
                  "``--noise``.", ""]

    lines += [".. list-table:: Runs", "   :header-rows: 1", "",
              "   * - Plot", "     - Data", "     - Corner", "     - Date", "     - Netlist"]
    for record in records:
        lines += [f"   * - ``{record.file}``", f"     - {record.source}",
                  f"     - {record.corner}", f"     - {record.date}", f"     - {record.netlist}"]
    lines += ["", ".. list-table:: Figures", "   :header-rows: 1", "",
              "   * - Plot", "     - Figure", "     - Read off the curve", "     - Printed by the bench"]
    for record in records:
        for figure in record.figures:
            printed = f"``{figure.printed}``" if figure.printed else "not printed"
            lines += [f"   * - ``{record.file}``", f"     - {figure.name}",
                      f"     - {figure.plotted}", f"     - {printed}"]
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"plots: wrote {path}", flush=True)


# Command line

def run_benches(runs):
    """Run the benches two at a time; a missed row still leaves its data to plot."""
    def run(bench):
        command = bench_command(bench, runs)
        print(f"plots: {' '.join(command)}", flush=True)
        log = Path(runs) / f"{bench}.log"
        with log.open("w") as stream:
            status = subprocess.run(command, cwd=PROJECT_ROOT, stdin=subprocess.DEVNULL,
                                    stdout=stream, stderr=subprocess.STDOUT).returncode
        print(f"plots: {bench} finished with status {status}, log {log}", flush=True)
        return bench, status, log

    Path(runs).mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=CORES) as pool:
        results = list(pool.map(run, BENCHES))

    # signoff sim exits with 1 when a row is missed; the data and the figures are checked later
    failed = [f"{bench} (status {status}, see {log})" for bench, status, log in results
              if status not in (0, 1)]
    if failed:
        raise PlotError(f"signoff sim failed: {', '.join(failed)}")


def bench_record(file, bench, runs, figures_of, data):
    folder = run_folder(Path(runs) / bench, bench)
    source = folder / "post.log"
    found = printed_figures(source)
    return Record(file, f"``{' '.join(bench_command(bench, runs))}``", CORNER,
                  run_date(source), netlist_label(folder), figures_of(data, found, source.name))


def mismatch_record(run, data):
    folder = run_folder(run, MISMATCH_BENCH)
    if Path(run).resolve() == (PROJECT_ROOT / MISMATCH_RUN).resolve():
        command = ["signoff", "sim", CONFIG, MISMATCH_BENCH, "--corner", CORNER, "--samples",
                   str(data.samples), "-j", str(CORES), "--out", MISMATCH_RUN]
        source = f"``make mismatch300``, which runs ``{' '.join(command)}``"
    else:
        source = f"``{project_path(run)}``, {data.samples} samples of ``{MISMATCH_BENCH}``"
    ends = signoff_ends(run, data.samples)
    return Record("plot_mismatch.png", source, CORNER,
                  run_date(Path(run) / "spec" / "values.csv"), netlist_label(folder),
                  mismatch_figures(data, ends, "spec/values.csv"))


def bench_plan(file, bench, runs, read, figures_of, draw):
    folder = run_folder(Path(runs) / bench, bench)
    data = read(folder)
    record = bench_record(file, bench, runs, figures_of, data)
    return record, draw, data, title_line(bench, CORNER, record.netlist)


def with_options(read, bench):
    """A reader of one folder that also takes the bench's own measurement options."""
    return lambda folder: read(folder, post_arguments(bench, folder))


def make_plots(doc, runs, mismatch_run, noise):
    """Read every run and check its figures, then draw, so a failure leaves doc/ as it was."""
    # Read the bench runs
    plans = [
        bench_plan("plot_loop.png", "loop", runs, read_loop, loop_figures, draw_loop),
        bench_plan("plot_psrr.png", "psrr", runs, read_psrr, psrr_figures, draw_psrr),
        bench_plan("plot_load_step.png", "step", runs, with_options(read_step, "step"),
                   step_figures, draw_step),
        bench_plan("plot_startup.png", "startup", runs, with_options(read_startup, "startup"),
                   startup_figures, draw_startup),
        bench_plan("plot_line_step.png", "line_step", runs,
                   with_options(read_line_step, "line_step"), line_step_figures, draw_line_step),
        bench_plan("plot_dips.png", "power_up", runs, with_options(read_dips, "power_up"),
                   dip_figures, draw_dips),
    ]

    # Read the model's noise file
    if noise:
        data = read_noise(noise)
        bench, corner, netlist = noise_origin(noise)
        record = Record("plot_noise.png", f"``{project_path(noise)}``", corner or "not named",
                        run_date(noise), netlist)
        title = title_line(bench, corner, netlist) if bench else f"Output noise {netlist}"
        plans.append((record, draw_noise, data, title))

    # Read the mismatch samples
    data = read_mismatch(mismatch_run)
    record = mismatch_record(mismatch_run, data)
    title = f"Bench {MISMATCH_BENCH} at {CORNER}, {data.samples} samples, {record.netlist}"
    plans.append((record, draw_mismatch, data, title))

    # Draw every plot and write the record
    doc = Path(doc)
    doc.mkdir(parents=True, exist_ok=True)
    style()
    for record, draw, data, title in plans:
        draw(data, doc / record.file, title)
    records = [record for record, *_ in plans]
    write_record(doc / "plots.rst", records, bool(noise))
    return records


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nepreg.plots",
                                     description="Run the benches at typical and draw the "
                                                 "datasheet's plots.")
    parser.add_argument("--runs", default=RUNS, help=f"folder of the bench runs (default {RUNS})")
    parser.add_argument("--reuse", action="store_true",
                        help="draw from the runs already in --runs without running the benches")
    parser.add_argument("--mismatch", default=MISMATCH_RUN, metavar="RUN",
                        help=f"mismatch run folder (default {MISMATCH_RUN})")
    parser.add_argument("--noise", metavar="CSV", help="noise densities of the model bench")
    parser.add_argument("--doc", default="doc", help="folder for the plots and plots.rst")
    args = parser.parse_args(argv)

    try:
        # Check the mismatch run before the benches take their time
        sample_count(args.mismatch)
        if args.noise:
            read_noise(args.noise)

        if not args.reuse:
            run_benches(args.runs)
        records = make_plots(args.doc, args.runs, args.mismatch, args.noise)
    except (PlotError, MeasureError, MismatchError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for record in records:
        for figure in record.figures:
            printed = figure.printed or "not printed by the bench"
            print(f"plots: {record.file}: {figure.name}: {figure.plotted} ({printed})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
