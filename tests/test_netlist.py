# Leaf netlisting tests

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from nepreg import netlist  # noqa: E402


def run_cli(schematic, target):
    command = [sys.executable, "-m", "nepreg.netlist", str(schematic), str(target)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(f"{schematic.name}: exit {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  {line}")
    return result


def test_small_schematic_netlists(tmp_path):
    target = tmp_path / "netlist_small.spice"
    result = run_cli(CASES / "netlist_small.sch", target)
    assert result.returncode == 0

    # Compare ports and device nets with the drawing
    parsed = netlist.parse_netlist(target)
    assert parsed.problems == []
    assert parsed.name == "netlist_small"
    assert parsed.ports == ["out", "inp", "vdd", "vss"]
    nodes = {item.name: item.nodes for item in parsed.devices}
    assert list(nodes) == ["XM1", "XM2", "XM3", "XR1", "XC1"]
    assert nodes["XM1"] == ["bias", "bias", "vdd", "vdd"]
    assert nodes["XM2"] == ["out", "bias", "vdd", "vdd"]
    assert nodes["XM3"] == ["out", "inp", "vss", "vss"]
    assert nodes["XR1"] == ["vss", "bias", "vss"]
    assert nodes["XC1"] == ["out", "vss"]
    sizes = {name: parsed.devices[index].parameters for index, name in enumerate(nodes)}
    assert (sizes["XM3"]["W"], sizes["XM3"]["nf"], sizes["XM3"]["mult"]) == ("8", "2", "2")
    assert sizes["XR1"]["L"] == "7"
    assert all(key in sizes["XM1"] for key in netlist.JUNCTION_PARAMETERS)


def test_open_wire_fails(tmp_path):
    result = run_cli(CASES / "netlist_open_wire.sch", tmp_path / "netlist_open_wire.spice")
    assert result.returncode != 0
    assert re.search(r"open wire: net '\S+' reaches only XR1 pin P$", result.stderr, re.M)


def test_missing_symbol_fails(tmp_path):
    result = run_cli(CASES / "netlist_missing_symbol.sch",
                     tmp_path / "netlist_missing_symbol.spice")
    assert result.returncode != 0
    assert "nokit_cap.sym" in result.stderr
    assert "missing symbol" in result.stderr


def test_xschem_warnings_fail(tmp_path):
    # Turn the ports into plain labels, so that xschem finds an undriven input
    text = (CASES / "netlist_small.sch").read_text()
    text = re.sub(r"devices/iopin\.sym(.*) sim_pinnumber=\d+", r"devices/lab_pin.sym\1", text)
    schematic = tmp_path / "netlist_labels.sch"
    schematic.write_text(text)
    result = run_cli(schematic, tmp_path / "netlist_labels.spice")
    assert result.returncode != 0
    assert "xschem exited with status" in result.stderr
    assert re.search(r"xschem: (Warning|Error): ", result.stderr)


def test_missing_schematic_fails(tmp_path):
    result = run_cli(tmp_path / "nokit.sch", tmp_path / "nokit.spice")
    assert result.returncode != 0
    assert "nokit.sch not found" in result.stderr


BROKEN_NETLISTS = {
    "no subckt": ("* .subckt cell a b\nXR1 a b a sky130_fd_pr__res_high_po_1p41 L=1\n",
                  "no .subckt line"),
    "wrong name": (".subckt other a b\nXR1 a b a sky130_fd_pr__res_high_po_1p41 L=1\n.ends\n",
                   "no .subckt cell (found .subckt other)"),
    "open net": (".subckt cell a b\nXR1 a b c sky130_fd_pr__res_high_po_1p41 L=1\n.ends\n",
                 "open wire: net 'c' reaches only XR1 pin #3"),
    "unused port": (".subckt cell a b d\nXR1 a b a sky130_fd_pr__res_high_po_1p41 L=1\n.ends\n",
                    "port 'd' connects to no device"),
    "no junction areas": (".subckt cell a b\nXM1 a b a a sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1\n"
                          ".ends\n", "XM1: junction parameters ad as pd ps missing"),
    "garbled line": (".subckt cell a b\nXR1 a b a sky130_fd_pr__res_high_po_1p41 L=1\n"
                     "R2 a b 1k\n.ends\n", "unparsed line: R2 a b 1k"),
}


@pytest.mark.parametrize("case", list(BROKEN_NETLISTS))
def test_check_catches_broken_netlist(tmp_path, case):
    text, message = BROKEN_NETLISTS[case]
    path = tmp_path / "cell.spice"
    path.write_text(text)
    errors = netlist.check("cell", path)
    print(f"{case}: {errors}")
    assert message in errors


def test_check_passes_a_clean_netlist(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell a b\nXR1 a b a sky130_fd_pr__res_high_po_1p41 L=1\n.ends\n")
    assert netlist.check("cell", path) == []


def test_regulator_symbol_netlists_to_one_line(tmp_path):
    target = tmp_path / "nepreg_symbol.spice"
    result = run_cli(CASES / "nepreg_symbol.sch", target)
    assert result.returncode == 0

    # Expect the ports of spice/nepreg.spice in their order, and no subcircuit body
    subckt = next(line.split() for line in (ROOT / "spice" / "nepreg.spice").read_text().splitlines()
                  if line.lower().startswith(".subckt nepreg "))
    parsed = netlist.parse_netlist(target)
    print(f"instances: {[(item.name, item.nodes, item.model) for item in parsed.devices]}")
    assert len(parsed.devices) == 1
    instance = parsed.devices[0]
    assert instance.name.lower() == "x1"
    assert instance.model.lower() == "nepreg"
    assert [node.lower() for node in instance.nodes] == ["vin", "vss", "ref", "out", "trim0", "trim1",
                                                         "trim2", "trim3", "trim4", "trim_we"]
    assert [node.lower() for node in instance.nodes] == [port.lower() for port in subckt[2:]]
    assert target.read_text().lower().count(".subckt") == 1
