"""Estimated against extracted wiring."""

import argparse
import datetime
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from nepreg.config import ConfigError, wired_configuration
from nepreg.estimate import EstimateError, logical_lines, read_netlist
from nepreg.mismatch import MismatchError, read_sample

CONFIG = "signoff/nepreg.toml"
DRAWN = ["nepreg_ea", "nepreg_comp", "nepreg_divider"]
LOOP_FIGURES = ["pm_light_deg", "fc_light_hz", "pm_heavy_deg", "fc_heavy_hz"]
UNNAMED = "(nets without a schematic name)"
DIFFERENCE_NOTED = 0.30
SMALLEST_NOTED_FF = 1.0


class CompareError(Exception):
    pass


# Capacitance by net

def spice_value(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise CompareError(f"'{text}' is not a number")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise CompareError(f"'{text}' has an unknown unit")
    return float(match.group(1)) * scale[suffix]


def subckt_capacitors(path, name):
    """Capacitors of one subcircuit as (node, node, farads)."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: netlist not found")
    found, inside, capacitors = False, False, []
    for line in logical_lines(path.read_text()):
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            raise CompareError(f"{path}: continuation before any line")
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1] == name
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise CompareError(f"{path}: capacitor line '{line}' is short")
            capacitors.append((words[1], words[2], spice_value(words[3])))
    if not found:
        raise CompareError(f"{path}: no subcircuit {name}")
    return capacitors


def net_totals(capacitors, net_of=lambda node: node):
    """Total capacitance on each net, each capacitor counted on both of its nets."""
    totals = {}
    for first, second, value in capacitors:
        for node in (first, second):
            net = net_of(node)
            totals[net] = totals.get(net, 0.0) + value
    return totals


def estimated_nets(wired_path, cell):
    """Per-net totals of the estimator's wires and MIM plate capacitors; NET__GROUP nodes
    belong to NET."""
    capacitors = subckt_capacitors(wired_path, f"{cell}__wires")
    capacitors += subckt_capacitors(wired_path, cell)
    return net_totals(capacitors, lambda node: node.split("__", 1)[0])


def extracted_nets(extracted_path, cell):
    return net_totals(subckt_capacitors(extracted_path, cell))


def capacitance_rows(estimated, extracted, ground, named=None):
    """(net, estimated fF, extracted fF, ratio or None) for every net but the ground.

    Extracted nets outside the named ones (strap nodes between series resistors, which the
    extraction names by position) are summed into one row.
    """
    if named is not None:
        gathered = dict(extracted)
        extracted = {net: value for net, value in gathered.items() if net in named}
        other = sum(value for net, value in gathered.items() if net not in named)
        if other:
            extracted[UNNAMED] = other
    rows = []
    for net in sorted(set(estimated) | set(extracted), key=lambda net: (net == UNNAMED, net)):
        if net == ground:
            continue
        low, high = estimated.get(net, 0.0) * 1e15, extracted.get(net, 0.0) * 1e15
        ratio = low / high if high > 0 else None
        rows.append((net, low, high, ratio))
    return rows


def needs_note(row):
    _, estimated, extracted, ratio = row
    if max(estimated, extracted) < SMALLEST_NOTED_FF:
        return False
    return ratio is None or abs(ratio - 1) > DIFFERENCE_NOTED


# Loop figures

def loop_figures(run_folder, corners):
    table = {}
    for corner in corners:
        try:
            table[corner] = read_sample(Path(run_folder) / "spec" / "loop" / corner / "post.log",
                                        LOOP_FIGURES)
        except MismatchError as error:
            raise CompareError(f"{corner}: {error}") from None
    return table


def drawn_cells(text):
    """Cells that a configuration simulates from their layouts."""
    return sorted(cell["name"] for cell in tomllib.loads(text).get("cell", []) if cell.get("layout"))


# Commands

def run(command, log):
    print("compare:", " ".join(command), flush=True)
    with open(log, "a") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    # signoff sim exits with 1 when a row is missed; the figures are checked afterwards
    if status not in (0, 1):
        raise CompareError(f"'{' '.join(command)}' exited with status {status}, see {log}")


def format_ff(value):
    return f"{value:.2f}"


def capacitance_document(cells, out_dir):
    lines = [".. Generated by nepreg/compare.py (make compare). Do not edit: run it again.", "",
             "Estimated and extracted wiring capacitance", "=" * 42, ""]
    lines += [
        "For each drawn cell, the table sets the wiring capacitance that ``nepreg/estimate.py`` "
        "gives each net (to the substrate and to its neighbours) beside the capacitance that "
        "Magic extracts from the layout (``signoff extract``, capacitance only). Each "
        "capacitor is counted on both of its nets, and device capacitances are in neither "
        f"column. Nets that differ by more than {DIFFERENCE_NOTED:.0%} and carry at least "
        f"{SMALLEST_NOTED_FF:g} fF are marked and explained in ``doc/extraction_notes.rst``.", ""]
    for cell in cells:
        extracted_path = Path("build/extracted") / f"{cell}.spice"
        run(["signoff", "extract", f"signoff/{cell}.toml", cell], out_dir / "extract.log")
        ground = "vss"
        estimated = estimated_nets(Path("build/wired") / f"{cell}.spice", cell)
        try:
            named = read_netlist(Path("build/xschem") / f"{cell}.spice").nodes()
        except EstimateError as error:
            raise CompareError(str(error)) from None
        rows = capacitance_rows(estimated, extracted_nets(extracted_path, cell), ground, named)
        lines += [f"``{cell}``", "-" * (len(cell) + 4), "", ".. list-table::",
                  "   :header-rows: 1", "", "   * - Net", "     - Estimated (fF)",
                  "     - Extracted (fF)", "     - Estimated / extracted", "     - Over 30%"]
        for row in rows:
            net, low, high, ratio = row
            label = net if net == UNNAMED else f"``{net}``"
            lines += [f"   * - {label}", f"     - {format_ff(low)}", f"     - {format_ff(high)}",
                      f"     - {ratio:.2f}" if ratio is not None else "     - no extraction",
                      "     - yes" if needs_note(row) else "     -"]
            print(f"compare: {cell} {net}: estimated {low:.2f} fF, extracted {high:.2f} fF",
                  flush=True)
        lines.append("")
    return lines


def margins_document(corners, out_dir, cores):
    config = Path(CONFIG)
    drawn = drawn_cells(config.read_text())
    if not drawn:
        raise CompareError(f"{config} simulates no drawn cell, so there is nothing to compare")
    wired = out_dir / "estimated.toml"
    try:
        wired.write_text(wired_configuration(config.read_text(), str(config))[0])
    except ConfigError as error:
        raise CompareError(str(error)) from None
    tables = {}
    for name, path in (("extracted", config), ("estimated", wired)):
        run_folder = out_dir / name
        run(["signoff", "sim", str(path), "loop", "--corner", ",".join(corners), "--samples", "0",
             "-j", str(cores), "--out", str(run_folder)], out_dir / "loop.log")
        tables[name] = loop_figures(run_folder, corners)

    lines = [".. Generated by nepreg/compare.py (make compare). Do not edit: run it again.", "",
             "Phase margins, estimated and extracted", "=" * 38, ""]
    lines += [
        "The ``loop`` bench (Tian's method) was run at every corner of ``signoff/nepreg.toml`` "
        "twice: on the configuration as it is, where "
        f"{', '.join(f'``{cell}``' for cell in drawn)} run their extracted layouts "
        "(capacitance only) and the other leaves their schematics with estimated wires, and on a "
        "copy without the drawn cells' entries, where every leaf runs its schematic with "
        "estimated wires. Both runs include the estimated top-level wires.", "",
        ".. list-table::", "   :header-rows: 1", "",
        "   * - Corner", "     - PM 0.05 mA, estimated (deg)", "     - PM 0.05 mA, extracted (deg)",
        "     - fc 0.05 mA, estimated (MHz)", "     - fc 0.05 mA, extracted (MHz)",
        "     - PM 5 mA, estimated (deg)", "     - PM 5 mA, extracted (deg)",
        "     - fc 5 mA, estimated (MHz)", "     - fc 5 mA, extracted (MHz)"]
    for corner in corners:
        estimated, extracted = tables["estimated"][corner], tables["extracted"][corner]
        lines.append(f"   * - {corner}")
        for load in ("light", "heavy"):
            pm, fc = f"pm_{load}_deg", f"fc_{load}_hz"
            lines += [f"     - {estimated[pm]:.1f}", f"     - {extracted[pm]:.1f}",
                      f"     - {estimated[fc] / 1e6:.3f}", f"     - {extracted[fc] / 1e6:.3f}"]
            print(f"compare: {corner} {load}: PM {estimated[pm]:.1f} estimated, "
                  f"{extracted[pm]:.1f} extracted deg", flush=True)
    lines.append("")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nepreg.compare",
                                     description="Compare estimated and extracted wiring.")
    parser.add_argument("--cells", nargs="+", default=DRAWN)
    parser.add_argument("--out", default="build/compare")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--capacitance-doc", default="doc/extraction.rst")
    parser.add_argument("--margins-doc", default="doc/phase_margins.rst")
    args = parser.parse_args(argv)

    start = time.monotonic()
    out_dir = Path(args.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    try:
        corners = [corner["name"] for corner in
                   tomllib.loads(Path("signoff/nepreg.limits.toml").read_text())["corner"]]
        corners += [corner["name"] for corner in
                    tomllib.loads(Path(CONFIG).read_text()).get("corner", [])]
        capacitance = capacitance_document(args.cells, out_dir)
        margins = margins_document(corners, out_dir, args.cores)
    except (CompareError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1

    stamp = (f"Made on {datetime.date.today().isoformat()} by ``make compare`` in "
             f"{(time.monotonic() - start) / 60:.1f} min.")
    Path(args.capacitance_doc).write_text("\n".join(capacitance + [stamp, ""]))
    Path(args.margins_doc).write_text("\n".join(margins + [stamp, ""]))
    print(f"compare: wrote {args.capacitance_doc} and {args.margins_doc}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
