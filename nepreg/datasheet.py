# Datasheet figures from a sign-off run

import argparse
import json
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from nepreg.mismatch import MismatchError, printed_figures
from nepreg.model import group_words
from nepreg.size import Limit, SizeError, corner_of, read_values as read_size_values

PROJECT_ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/nepreg.toml"
TYPICAL = "tt"
DRAWN = ["nepreg_ea", "nepreg_comp", "nepreg_divider"]
ESTIMATED = ["nepreg_bias", "nepreg_pass", "nepreg_cout", "nepreg_trim"]

README_START = "<!-- results: written by nepreg/datasheet.py from the last sign-off run -->"
README_END = "<!-- end of results -->"

# Figures that the benches print beside the rows: (bench, figure, words, unit, scale, worst)
EXTRA = [
    ("loop", "fc_light_hz", "crossover at 0.05 mA", "MHz", 1e-6, "range"),
    ("loop", "pole_light_hz", "output pole at 0.05 mA", "MHz", 1e-6, "min"),
    ("loop", "gm_light_db", "gain margin at 0.05 mA", "dB", 1, "min"),
    ("loop", "pm_none_deg", "phase margin with no load (below the 0.05 mA minimum)", "deg", 1,
     "min"),
    ("loop", "gm_none_db", "gain margin with no load", "dB", 1, "min"),
    ("loop", "pm_light_cload_deg", "phase margin at 0.05 mA with 20 pF added on out", "deg", 1,
     "min"),
    ("loop", "pm_heavy_cload_deg", "phase margin at 5 mA with 20 pF added on out", "deg", 1,
     "min"),
    ("iq", "iq_ua", "quiescent current at 0.05 mA", "uA", 1, "max"),
    ("step", "overshoot_mv", "load release overshoot", "mV", 1, "max"),
    ("line_step", "rise_light_mv", "line step 2.7 to 3.6 V in 1 us, 0.05 mA", "mV", 1, "max"),
    ("line_step", "fall_light_mv", "line step 3.6 to 2.7 V in 1 us, 0.05 mA", "mV", 1, "min"),
    ("line_step", "rise_heavy_mv", "line step 2.7 to 3.6 V in 1 us, 5 mA", "mV", 1, "max"),
    ("line_step", "fall_heavy_mv", "line step 3.6 to 2.7 V in 1 us, 5 mA", "mV", 1, "min"),
    ("lockout", "uvlo_falling_v", "lockout falling threshold", "V", 1, "range"),
    ("lockout", "uvlo_rising_v", "lockout rising threshold", "V", 1, "range"),
    ("limit", "current_limit_ma", "current into a 1 Ohm short", "mA", 1, "range"),
    ("limit", "onset_ma", "load at which the output falls below 1.764 V, 0.5 mA/us ramp", "mA",
     1, "min"),
    ("limit", "short_peak_ma", "peak current as the short is applied", "mA", 1, "max"),
    ("limit", "short_settle_us", "settling of the short's current", "us", 1, "max"),
    ("startup", "startup_peak_v", "peak output at start-up (10 us ramp)", "V", 1, "max"),
    ("startup", "bias_vin_v", "vin when the bias reaches 90%", "V", 1, "max"),
    ("loop", "fb_pole_hz", "feedback pole through the divider and the tree", "MHz", 1e-6,
     "min"),
    ("trim", "step_min_mv", "smallest trim step", "mV", 1, "min"),
    ("model", "switch_resistance_kohm", "resistance of the tree's conducting path at code 16",
     "kOhm", 1, "max"),
    ("model", "amplifier_gain_db", "amplifier gain at the pass gate's voltage", "dB", 1, "min"),
    ("model", "noise_transistors_uvrms", "output noise, whole regulator's .noise", "uV rms", 1,
     "max"),
]

# Output noise from 10 Hz to 100 kHz: (figure, words)
NOISE = [
    ("noise_uvrms", "model, total"),
    ("noise_amplifier_uvrms", "model, amplifier"),
    ("noise_divider_uvrms", "model, divider"),
    ("noise_bias_uvrms", "model, bias"),
    ("noise_switches_uvrms", "model, tree switches"),
    ("noise_transistors_uvrms", "whole regulator, .noise"),
]

# Figures of the model bench that are the whole regulator's own run, not a prediction
MODEL_BENCH_TRANSISTORS = {"noise_transistors_uvrms"}


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    project: bool = False
    corners: tuple = ()


@dataclass
class Summary:
    row: Row
    typical: float
    typical_where: str
    worst: float
    worst_where: str
    margin: float


# Rows and values

def read_rows(config=CONFIG, root=PROJECT_ROOT):
    """Every [[spec]] row of the configuration and the files it includes, in order."""
    path = Path(root) / config
    if not path.is_file():
        raise DatasheetError(f"missing configuration {path}")
    data = tomllib.loads(path.read_text())
    rows = []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += read_rows(name, root)
    for entry in data.get("spec", []):
        rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                        entry.get("unit", ""), entry.get("about", ""),
                        entry.get("stretch", False), project="include" in data,
                        corners=tuple(entry.get("corners", ()))))
    return rows


def read_values(path):
    """values.csv of a sign-off run: {row: [(where, value)]}."""
    try:
        return read_size_values(path)
    except SizeError as error:
        raise DatasheetError(str(error))


def margin(row, value):
    """Distance to the nearest bound, negative when the bound is missed."""
    distances = []
    if row.low is not None:
        distances.append(value - row.low)
    if row.high is not None:
        distances.append(row.high - value)
    if not distances:
        raise DatasheetError(f"row {row.name} has no bound")
    return min(distances)


def summarise(row, values):
    """The figure at tt and the worst figure, each the one nearest its bound."""
    if not values:
        raise DatasheetError(f"row {row.name} has no value in the run")
    worst = min(values, key=lambda item: margin(row, item[1]))
    typical = [item for item in values if corner_of(item[0]) == TYPICAL]
    at_typical = min(typical, key=lambda item: margin(row, item[1])) if typical else (None, None)
    return Summary(row, at_typical[1], at_typical[0], worst[1], worst[0],
                   margin(row, worst[1]))


# Printed figures of the run

def printed(spec, bench, figure):
    """{corner: [values]} that a bench printed at each corner of a run."""
    folder = Path(spec) / bench
    if not folder.is_dir():
        raise DatasheetError(f"missing bench folder {folder}")
    found = {}
    for corner in sorted(entry for entry in folder.iterdir() if entry.is_dir()):
        if "_sample_" in corner.name:
            continue
        for log in ("post.log", "command.log", "run.log"):
            path = corner / log
            if not path.is_file():
                continue
            try:
                values = printed_figures(path.read_text(errors="replace"), [figure])
            except MismatchError as error:
                raise DatasheetError(f"{path}: {error}") from None
            if values:
                found[corner.name] = values[figure]
                break
    if not found:
        raise DatasheetError(f"{bench} printed no {figure} in {folder}")
    return found


def extreme(found, pick):
    """(value, corner) of the smallest or largest, or the range over every corner."""
    pairs = [(value, corner) for corner, values in found.items() for value in values]
    if pick == "min":
        return min(pairs)
    if pick == "max":
        return max(pairs)
    return (min(pairs)[0], max(pairs)[0])


# Areas

def drawn_area(signoff_dir, cell):
    path = Path(signoff_dir) / cell / "report.json"
    if not path.is_file():
        raise DatasheetError(f"missing report {path}")
    figures = json.loads(path.read_text()).get("figures", {})
    key = f"{cell}.area_um2"
    if key not in figures:
        raise DatasheetError(f"{path} has no {key}")
    return float(figures[key])


def estimated_area(cell, root=PROJECT_ROOT):
    from nepreg.estimate import default_tech_path, floorplan_leaf, read_tech

    tech = read_tech(default_tech_path())
    _, plan = floorplan_leaf(Path(root) / "build" / "xschem" / f"{cell}.spice",
                             Path(root) / "floorplan" / f"{cell}.fp", tech)
    return plan.width * plan.height


def top_area(root=PROJECT_ROOT):
    from nepreg.estimate import default_tech_path, estimate_top, read_tech

    plan = estimate_top(Path(root) / "floorplan" / "nepreg.fp", read_tech(default_tech_path())).plan
    return plan.width * plan.height


# Text

def number(value, digits=4):
    if value is None:
        return ""
    if value == 0:
        return "0"
    magnitude = math.floor(math.log10(abs(value)))
    decimals = max(0, digits - 1 - magnitude)
    return f"{value:.{decimals}f}"


def limit_text(row):
    return Limit(row.low, row.high).text() + (f" {row.unit}" if row.unit else "")


def netlist_tag(folder, drawn=DRAWN):
    """What a run simulated, from the cells that signoff gave it in cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise DatasheetError(f"missing {path}, so the run's netlists are unknown")
    extracted = set()
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if line.startswith("*") and line.rstrip().endswith("extracted by Magic") and len(words) > 1:
            extracted.add(words[1].rstrip(","))
    if extracted == set(drawn):
        return "extracted core"
    if not extracted:
        return "schematic, estimated wires"
    return "extracted " + ", ".join(sorted(extracted)) + "; other leaves schematic"


def run_folder(where):
    """Run folder of a place in values.csv: 'fast_hot temp=125 vdd=3.6' runs in
    fast_hot_temp_125_vdd_3.6, and 'tt, 3sigma of 50 samples' in tt."""
    words = where.split(",")[0].split()
    if not words:
        raise DatasheetError(f"place {where!r} names no corner")
    name = words[0]
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise DatasheetError(f"place {where!r}: {word!r} is not key=value")
        name += f"_{key}_{value}"
    return name


def source_tag(spec, bench, where, figure=None):
    """Tag of a figure from the run that printed it; the model's bench computes from blocks,
    except for the whole regulator's own runs that it makes."""
    tag = netlist_tag(Path(spec) / bench / run_folder(where))
    if bench == "model" and figure not in MODEL_BENCH_TRANSISTORS:
        return f"model, blocks as {tag}"
    return tag


def row_words(summary, spec):
    row = summary.row
    unit = f" {row.unit}" if row.unit else ""
    name = row.name + (" (stretch)" if row.stretch else "") + (" (project row)" if row.project
                                                                 else "")
    typical = (f"{number(summary.typical, 5)}{unit}" if summary.typical is not None
               else "not judged at tt")
    worst = f"{number(summary.worst, 5)}{unit}"
    if row.corners:
        # a row judged at fewer corners has no worst over the others
        worst = f"{worst}, judged at {', '.join(row.corners)} only"
    worst_margin = (f"{number(summary.margin, 3)}{unit}" if summary.margin >= 0
                    else f"unmet by {number(-summary.margin, 3)}{unit}")
    tag = source_tag(spec, row.figure.split(".")[0], summary.worst_where)
    return [name, limit_text(row), typical, worst, summary.worst_where, worst_margin, tag]


def pending_keys(root=PROJECT_ROOT):
    """Keys of signoff/pending, the first word of each line."""
    path = Path(root) / "signoff" / "pending"
    if not path.is_file():
        raise DatasheetError(f"missing pending list {path}")
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip()}


def characteristic_words(rows, values, pending, spec):
    """A line for each row; a row with no value stands only when the pending list holds it."""
    lines = []
    for row in rows:
        if row.name in values:
            lines.append(row_words(summarise(row, values[row.name]), spec))
        elif f"nepreg:spec:{row.name}" in pending:
            lines.append([row.name, limit_text(row), "not built", "not built", "", "",
                          "listed in signoff/pending"])
        else:
            raise DatasheetError(f"row {row.name} has no value in {spec}/values.csv")
    return lines


def rst_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cells) + " |" for cells in rows]
    return lines


def share(value):
    return f"{value:.3g} mV"


def model_worst(spec, figure):
    """(value, corner) of the model's figure of largest magnitude over the corners."""
    found = printed(spec, "model", figure)
    return max(((value, corner) for corner, values in found.items() for value in values),
               key=lambda pair: abs(pair[0]))


def model_typical(spec, figure):
    found = printed(spec, "model", figure)
    if TYPICAL not in found:
        raise DatasheetError(f"model printed no {figure} at {TYPICAL}")
    return found[TYPICAL][0]


def mismatch_rows(spec):
    """The model's mismatch budget: each group's 3 sigma at its largest over the corners, and the
    groups in squares at tt and at their largest."""
    rows = []
    for group, words in group_words().items():
        value, corner = model_worst(spec, f"budget_{group}_mv")
        rows.append([f"{words}, mismatch", "3 sigma, model, largest over the corners",
                     share(value), corner, source_tag(spec, "model", corner)])
    rows.append(["mismatch, model's groups in squares", "3 sigma, model",
                 share(model_typical(spec, "mismatch_3sigma_mv")), TYPICAL,
                 source_tag(spec, "model", TYPICAL)])
    value, corner = model_worst(spec, "mismatch_3sigma_mv")
    rows.append(["mismatch, model's groups in squares", "3 sigma, model, largest over the corners",
                 share(value), corner, source_tag(spec, "model", corner)])
    return rows


def budget_rows(spec, values, run):
    """Each term's share of the output error, referred to the output, and the totals."""
    rows = []
    for figure, words in (("offset_mv", "amplifier offset, systematic (pair, mirror, sinks)"),
                          ("divider_mv", "divider ratio, systematic"),
                          ("gain_light_mv", "finite loop gain at 0.05 mA"),
                          ("gain_heavy_mv", "finite loop gain at 5 mA"),
                          ("spread_mv", "spread over load and supply (2.7 to 3.6 V)")):
        value, corner = model_worst(spec, figure)
        rows.append([words, "worst case", share(value), corner, source_tag(spec, "model", corner)])

    # Systematic totals
    vout, corner = model_worst(spec, "vout_v")
    rows.append(["systematic total, model's output less 1.8 V", "worst case",
                 share(1e3 * (vout - 1.8)), corner, source_tag(spec, "model", corner)])
    systematic = [(value, where) for name in ("systematic_error_light", "systematic_error_heavy")
                  for where, value in values[name]]
    value, where = max(systematic, key=lambda pair: abs(pair[0]))
    rows.append(["systematic total, transistors", "worst case", share(value), where,
                 source_tag(spec, "dc", where)])
    value, corner = model_worst(spec, "dc_delta_mv")
    rows.append(["model less transistors", "worst case", share(value), corner,
                 source_tag(spec, "model", corner)])

    # Matching
    rows += mismatch_rows(spec)
    rows.append(["mismatch, transistors", "3 sigma about the mean, 50 samples",
                 share(transistor_three_sigma(run)), TYPICAL, source_tag(spec, "dc", TYPICAL)])
    return rows


def transistor_three_sigma(run, samples=50):
    from nepreg.mismatch import MismatchError, read_samples, spread

    try:
        return spread(read_samples(run, samples, ["error_light_mv"])["error_light_mv"]) \
            .three_sigma
    except MismatchError as error:
        raise DatasheetError(str(error))


def noise_rows(spec):
    rows = []
    for figure, words in NOISE:
        found = printed(spec, "model", figure)
        value, corner = extreme(found, "max")
        rows.append([words, f"{found[TYPICAL][0]:.1f} uV rms" if TYPICAL in found else "",
                     f"{value:.1f} uV rms", corner, source_tag(spec, "model", corner, figure)])
    return rows


def iq_rows(spec):
    found = printed(spec, "iq", "iq_ua")
    worst = max(found, key=lambda corner: max(found[corner]))
    rows = []
    for corner in sorted(found, key=lambda name: (name != TYPICAL, name)):
        value = max(found[corner])
        words = f"{value:.1f} uA" + (" (highest)" if corner == worst else "")
        rows.append([corner, words, source_tag(spec, "iq", corner)])
    return rows


def write_tables(spec, signoff_dir, run_name, doc_path, readme_path=None, root=PROJECT_ROOT):
    rows = read_rows(root=root)
    values = read_values(Path(spec) / "values.csv")
    header = ["Row", "Limit", "At tt", "Worst", "Where", "Margin", "Source"]
    characteristic_rows = characteristic_words(rows, values, pending_keys(root), spec)

    extra_rows = []
    for bench, figure, words, unit, scale, pick in EXTRA:
        found = printed(spec, bench, figure)
        typical = found.get(TYPICAL, [None])[0]
        picked = extreme(found, pick)
        if pick == "range":
            worst = f"{number(picked[0] * scale, 3)} to {number(picked[1] * scale, 3)} {unit}"
            where = "over the corners"
            tags = {source_tag(spec, bench, corner, figure) for corner in found}
            if len(tags) > 1:
                raise DatasheetError(f"{bench}.{figure} ran on different netlists: {sorted(tags)}")
            source = tags.pop()
        else:
            worst, where = f"{number(picked[0] * scale, 4)} {unit}", picked[1]
            source = source_tag(spec, bench, where, figure)
        extra_rows.append([words, f"{number(typical * scale, 4)} {unit}" if typical is not None
                           else "", worst, where, source])

    area_rows = []
    total = 0.0
    for cell in DRAWN:
        area = drawn_area(signoff_dir, cell)
        total += area
        area_rows.append([f"``{cell}``", f"{area:,.0f}", "drawn layout, bounding box"])
    for cell in ESTIMATED:
        area = estimated_area(cell, root)
        total += area
        area_rows.append([f"``{cell}``", f"{area:,.0f}", "floorplan estimate"])
    area_rows.append(["sum of the blocks", f"{total:,.0f}", "wiring between blocks excluded"])
    area_rows.append(["whole regulator", f"{top_area(root):,.0f}",
                      "outline of the top floorplan, blocks at their floorplan estimates in rows, "
                      "with the empty space that rows of unequal width leave"])

    lines = [f".. Written by nepreg/datasheet.py from {run_name}. Do not edit: run it again.", "",
             "Electrical characteristics", "--------------------------", "",
             f"Every figure is from {run_name}.", ""]
    lines += rst_table(header, characteristic_rows, [22, 14, 12, 12, 20, 12, 10])
    lines += ["Other figures", "-------------", "",
              "The benches print these beside the rows, in the same run.", ""]
    lines += rst_table(["Figure", "At tt", "Worst or range", "Where", "Source"], extra_rows)
    lines += ["Quiescent current", "-----------------", "",
              "Supply current at 0.05 mA less the load, at each corner. The specification's limit "
              "of 100 uA applies at tt.", ""]
    lines += rst_table(["Corner", "Iq", "Source"], iq_rows(spec))
    lines += ["Error budget", "------------", "",
              "Each term is referred to the output, with the reference excluded. Systematic terms "
              "are the worst over the corners, 2.7 to 3.6 V and both loads. The model's mismatch "
              "lines are untrimmed, one for each group of devices: each device's sensitivity in "
              "its block's bench at the corner times its sigma from a bench of copies of it under "
              "the kit's mismatch, summed in squares. The transistors' mismatch is from "
              "fixed-seed samples at tt.", ""]
    lines += rst_table(["Term", "Kind", "Share", "Where", "Source"],
                       budget_rows(spec, values, Path(spec).parent))
    lines += ["Output noise", "------------", "",
              "Noise from 10 Hz to 100 kHz at 0.05 mA and the corner's supply, with the reference "
              "and its 10 kOhm excluded.", ""]
    lines += rst_table(["Share", "At tt", "Worst", "Where", "Source"], noise_rows(spec))
    lines += ["Area", "----", "",
              "Area is reported only. The drawn cells give their layout's bounding box and the "
              "others the outline that their floorplan estimate places.", ""]
    lines += rst_table(["Block", "Area (um2)", "Basis"], area_rows)
    Path(doc_path).write_text("\n".join(lines))
    print(f"datasheet: wrote {doc_path}")

    if readme_path:
        readme = Path(readme_path).read_text()
        if README_START not in readme or README_END not in readme:
            raise DatasheetError(f"{readme_path} has no results markers")
        table = "\n".join(markdown_table(header, characteristic_rows))
        start = readme.index(README_START) + len(README_START)
        end = readme.index(README_END)
        Path(readme_path).write_text(readme[:start] + "\n" + table + "\n" + readme[end:])
        print(f"datasheet: wrote the results table of {readme_path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nepreg.datasheet",
                                     description="Write the datasheet's tables and the README's "
                                                 "results from a sign-off run.")
    parser.add_argument("--signoff", default="build/signoff",
                        help="folder of the sign-off runs (default build/signoff)")
    parser.add_argument("--run", required=True, help="words that name the run, for the tables")
    parser.add_argument("--doc", default="doc/datasheet_tables.rst")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args(argv)
    try:
        write_tables(Path(args.signoff) / "nepreg" / "spec", args.signoff, args.run, args.doc,
                     args.readme)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
