"""Wire estimator tests."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nepreg import estimate

ROOT = Path(__file__).resolve().parent.parent
CASES = Path("tests/cases")
AMP_NETLIST = CASES / "estimate_amp.spice"
AMP_FLOORPLAN = CASES / "estimate_amp.fp"


def tech():
    return estimate.read_tech(estimate.default_tech_path())


def run_tool(*args, env=None):
    command = [sys.executable, "-m", "nepreg.estimate", *map(str, args)]
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)


def test_plate_capacitance_by_hand():
    # Figures of sky130A.tech, extract style ngspice(): "defaultareacap allm2 metal2 17.5"
    # and "defaultperimeter allm2 metal2 37.76" (aF/um2 and aF/um)
    area_cap, fringe_cap = 17.5, 37.76
    length, width = 20.0, 5.0
    area_part = area_cap * length * width
    fringe_part = fringe_cap * 2 * (length + width)
    expected = (area_part + fringe_part) * 1e-18
    figures = tech()
    found = estimate.plate(figures.layers["metal2"], length, width).capacitance
    share = fringe_part / (area_part + fringe_part)
    print(f"style {figures.style}, metal2 plate {length:g} x {width:g} um: estimate {found * 1e15:.4f} fF, "
          f"by hand {expected * 1e15:.4f} fF, fringe share {share:.1%}")
    assert figures.style == "ngspice()"
    assert share > 0.10
    assert found == pytest.approx(expected, rel=0.02)


def test_squares_along_x_and_y():
    # Sheet resistance of sky130A.tech, extract style ngspice(): "resist (allm1)/metal1 125"
    # (milliohm per square)
    sheet = 0.125
    metal1 = tech().layers["metal1"]
    cases = [(10.0, 2.0, "x", 5.0), (10.0, 2.0, "y", 0.2), (2.0, 10.0, "x", 0.2),
             (2.0, 10.0, "y", 5.0)]
    for dx, dy, axis, expected in cases:
        found = estimate.plate(metal1, dx, dy, axis)
        print(f"metal1 {dx:g} um by {dy:g} um along {axis}: {found.squares:.3f} squares "
              f"(expected {expected:g}), {found.resistance:.4f} ohm "
              f"(expected {expected * sheet:.4f})")
        assert found.squares == pytest.approx(expected, rel=1e-9)
        assert found.resistance == pytest.approx(expected * sheet, rel=1e-9)

    # Check the sections of a routed cell the same way
    result = estimate.estimate_leaf(ROOT / AMP_NETLIST, ROOT / AMP_FLOORPLAN, tech())
    count = 0
    for wire in result.wires:
        for section in wire.sections:
            assert section.parasitics.squares == pytest.approx(section.length / section.width)
            count += 1
    print(f"estimate_amp: {count} trunk and branch sections have length / width squares")


def test_coupling_falls_with_spacing(tmp_path):
    # Sidewall figures of sky130A.tech, extract style ngspice():
    # "defaultsidewall allm1 metal1 44 0.25" (aF and um)
    sidewall, offset = 44.0, 0.25
    template = (ROOT / CASES / "estimate_couple.fp").read_text()
    values = []
    for spacing in (0.3, 0.6, 1.2):
        floorplan = tmp_path / f"estimate_couple_{spacing:g}.fp"
        floorplan.write_text(template.replace("spacing 0.3", f"spacing {spacing:g}"))
        result = estimate.estimate_leaf(ROOT / CASES / "estimate_couple.spice", floorplan, tech())
        wires = {wire.route.net: wire for wire in result.wires}
        run = sum(section.length for section in wires["n1"].sections if section.trunk)
        expected = sidewall * run / (spacing + offset) * 1e-18
        values.append(wires["n1"].coupling)
        print(f"n1 to n2 at {spacing:g} um over {run:.2f} um: {wires['n1'].coupling * 1e15:.4f} fF "
              f"(by hand {expected * 1e15:.4f} fF)")
        assert wires["n1"].coupling == pytest.approx(expected, rel=1e-6)
        assert wires["n2"].coupling == pytest.approx(expected, rel=1e-6)
    print(f"coupling falls with spacing: {[f'{value * 1e15:.4f}' for value in values]} fF")
    assert values[0] > values[1] > values[2]


def test_resize_changes_wire(tmp_path):
    original = (ROOT / AMP_NETLIST).read_text()
    resized = original.replace("L=4 W=5", "L=8 W=5")
    assert resized != original
    netlist = tmp_path / "estimate_amp_resized.spice"
    netlist.write_text(resized)
    figures = tech()
    before = {wire.route.net: wire for wire in
              estimate.estimate_leaf(ROOT / AMP_NETLIST, ROOT / AMP_FLOORPLAN, figures).wires}
    after = {wire.route.net: wire for wire in
             estimate.estimate_leaf(netlist, ROOT / AMP_FLOORPLAN, figures).wires}
    # The load group grows by 2 x 4 um, so its centre and the net1 tap move 4 um towards pair
    change = after["net1"].length() - before["net1"].length()
    print(f"M3, M4 L 4 -> 8 um: net1 length {before['net1'].length():.2f} -> "
          f"{after['net1'].length():.2f} um (change {change:+.2f}, expected -4.00), "
          f"C {before['net1'].capacitance() * 1e15:.3f} -> "
          f"{after['net1'].capacitance() * 1e15:.3f} fF")
    assert change == pytest.approx(-4.0, abs=1e-9)
    assert after["net1"].capacitance() < 0.95 * before["net1"].capacitance()


@pytest.mark.parametrize("name, line, words", [
    ("estimate_bad_layer.fp", 11, "unknown layer 'metal9'"),
    ("estimate_bad_net.fp", 12, "unknown net 'middle'"),
    ("estimate_bad_device.fp", 6, "unknown device 'M7'"),
    ("estimate_zero_width.fp", 10, "width must be positive"),
    ("estimate_negative_width.fp", 10, "width must be positive"),
    ("estimate_garbled.fp", 4, "unknown statement"),
])
def test_malformed_floorplan(tmp_path, name, line, words):
    floorplan = CASES / name
    result = run_tool("leaf", "--netlist", AMP_NETLIST, "--floorplan", floorplan,
                      "--out", tmp_path / "wired.spice")
    message = result.stderr.strip()
    print(f"{name}: exit {result.returncode}, expecting '{floorplan}:{line}:' and '{words}', "
          f"got '{message}'")
    assert result.returncode != 0
    assert f"{floorplan}:{line}:" in message
    assert words in message
    assert not (tmp_path / "wired.spice").exists()


def test_missing_kit_file(tmp_path):
    missing = tmp_path / "nokit" / "sky130A.tech"
    result = run_tool("leaf", "--netlist", AMP_NETLIST, "--floorplan", AMP_FLOORPLAN,
                      "--out", tmp_path / "wired.spice", "--tech", missing)
    print(f"--tech {missing}: exit {result.returncode}, message '{result.stderr.strip()}'")
    assert result.returncode != 0
    assert str(missing) in result.stderr

    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_tool("leaf", "--netlist", AMP_NETLIST, "--floorplan", AMP_FLOORPLAN,
                      "--out", tmp_path / "wired.spice", env=env)
    print(f"no PDK_ROOT: exit {result.returncode}, message '{result.stderr.strip()}'")
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr

    # A tech file without an extract section
    empty = tmp_path / "nokit.tech"
    empty.write_text("tech\n format 35\n nokit\nend\n")
    result = run_tool("leaf", "--netlist", AMP_NETLIST, "--floorplan", AMP_FLOORPLAN,
                      "--out", tmp_path / "wired.spice", "--tech", empty)
    print(f"--tech {empty} without extract: exit {result.returncode}, "
          f"message '{result.stderr.strip()}'")
    assert result.returncode != 0
    assert f"{empty}: no extract section" in result.stderr


def test_wired_netlist_parses_back(tmp_path):
    out = tmp_path / "estimate_amp.spice"
    result = run_tool("leaf", "--netlist", AMP_NETLIST, "--floorplan", AMP_FLOORPLAN, "--out", out)
    assert result.returncode == 0, result.stderr
    summaries = [line for line in result.stdout.splitlines() if line.startswith("wire ")]
    print(f"summary lines: {len(summaries)} for 4 routes")
    assert len(summaries) == 4

    original = estimate.logical_lines((ROOT / AMP_NETLIST).read_text())
    wired = estimate.logical_lines(out.read_text())
    assert wired[0].startswith("* Generated by nepreg/estimate.py")

    # Split the wired file into the cell and its wire subcircuit
    subckts = [index for index, line in enumerate(wired) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(wired) if line.lower().startswith(".ends")]
    assert len(subckts) == 2 and len(ends) == 2 and subckts[1] > ends[0]
    cell = wired[subckts[0]:ends[0]]
    header = next(line for line in original if line.lower().startswith(".subckt"))
    print(f"cell line kept: '{cell[0]}'")
    assert cell[0] == header

    devices = {line.split()[0]: line.split() for line in cell[1:] if line[:1] in "Xx"}
    instance = devices.pop("xwires")
    wires_ports = wired[subckts[1]].split()[2:]
    assert instance[-1] == "estimate_amp__wires"
    assert len(instance) - 2 == len(wires_ports)

    renamed = set()
    for line in original:
        if line[:1] not in "Xx":
            continue
        words = line.split()
        assert words[0] in devices, f"{words[0]} is missing"
        split = next(i for i, word in enumerate(words) if "=" in word) - 1
        again = devices[words[0]]
        assert again[split:] == words[split:]
        for old, new in zip(words[1:split], again[1:split]):
            if old != new:
                assert new.startswith(old + "__")
                renamed.add(new)
    missing = sorted(renamed - set(instance[1:-1]))
    print(f"{len(devices)} devices kept, {len(renamed)} renamed nodes, "
          f"missing from the xwires instance: {missing}")
    assert renamed and not missing


def test_top_ports(tmp_path):
    floorplan = CASES / "estimate_top.fp"
    out = tmp_path / "nepreg_wires.spice"
    result = run_tool("top", "--floorplan", floorplan, "--out", out)
    assert result.returncode == 0, result.stderr
    listed = []
    for line in (ROOT / floorplan).read_text().splitlines():
        if line.startswith("ports "):
            listed += line.split()[1:]
    header = next(line for line in out.read_text().splitlines() if line.startswith(".subckt"))
    print(f"top ports {header.split()[2:]} against floorplan {listed}")
    assert header.split()[1] == "nepreg_wires"
    assert header.split()[2:] == listed

    # Drop a wire end, then add a port that is no wire end
    text = (ROOT / floorplan).read_text()
    number = text.splitlines().index("ports vss gate gate__amp gate__pass") + 1
    for label, edited, words in [
            ("missing end", text.replace(" out__amp\n", "\n"), "missing from the ports: out__amp"),
            ("extra port", text.replace("gate__pass\n", "gate__pass spare\n"), "spare")]:
        bad = tmp_path / "estimate_top_bad.fp"
        bad.write_text(edited)
        result = run_tool("top", "--floorplan", bad, "--out", tmp_path / "bad.spice")
        print(f"{label}: exit {result.returncode}, message '{result.stderr.strip()}'")
        assert result.returncode != 0
        assert f"{bad}:{number}:" in result.stderr and words in result.stderr


def test_ngspice_accepts_wired_netlist(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    wired = tmp_path / "estimate_amp.spice"
    result = run_tool("leaf", "--netlist", AMP_NETLIST, "--floorplan", AMP_FLOORPLAN,
                      "--out", wired)
    assert result.returncode == 0, result.stderr
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    deck = tmp_path / "op.cir"
    deck.write_text(f"""* wired amplifier operating point
.lib {library} tt
.include {wired}
Vdd vdd 0 3.3
Vinp inp 0 1.5
Vinn inn 0 1.5
Vbias bias 0 2.3
X1 out inp inn bias vdd 0 estimate_amp
.control
set num_threads=1
op
print v(out) v(x1.tail__pair) v(x1.tail)
.endc
.end
""")
    run = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    found = dict(re.findall(r"^(v\([\w.]+\)) = (\S+)", run.stdout, re.MULTILINE))
    print(f"ngspice op exit {run.returncode}: {found}")
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert set(found) == {"v(out)", "v(x1.tail__pair)", "v(x1.tail)"}
    assert all(math.isfinite(float(value)) for value in found.values())
    assert 0.0 < float(found["v(out)"]) < 3.3


def test_mim_plates_by_hand(tmp_path):
    # Figures of sky130A.tech, extract style ngspice(): "defaultoverlap allm4 metal4 allm3
    # metal3 84.03", "defaultsideoverlap allm4 metal4 allm3 metal3 70.52", "defaultareacap
    # allm3 metal3 12.37" and "defaultperimeter allm3 metal3 40.99"
    area, perimeter = 2 * 10.0 * 20.0, 2 * 2 * (10.0 + 20.0)
    between = (84.03 * area + 70.52 * perimeter) * 1e-18
    to_ground = (12.37 * area + 40.99 * perimeter) * 1e-18
    out = tmp_path / "estimate_mim.spice"
    result = run_tool("leaf", "--netlist", CASES / "estimate_mim.spice",
                      "--floorplan", CASES / "estimate_mim.fp", "--out", out)
    assert result.returncode == 0, result.stderr
    plates = {}
    for line in estimate.logical_lines(out.read_text()):
        words = line.split()
        if words and words[0].startswith("Cplate_"):
            plates[words[0]] = (words[1], words[2], float(words[3]))
    print(f"plates {plates}; by hand {between * 1e15:.3f} fF between, "
          f"{to_ground * 1e15:.3f} fF to ground")
    assert plates["Cplate_XC1_top"][:2] == ("top__cap", "bottom__cap")
    assert plates["Cplate_XC1_bottom"][:2] == ("bottom__cap", "vss")
    assert plates["Cplate_XC1_top"][2] == pytest.approx(between, rel=1e-5)
    assert plates["Cplate_XC1_bottom"][2] == pytest.approx(to_ground, rel=1e-5)


def test_mim_plates_unknown_model(tmp_path):
    netlist = tmp_path / "estimate_mim.spice"
    netlist.write_text((CASES / "estimate_mim.spice").read_text().replace(
        "cap_mim_m3_1", "cap_mim_m3_2"))
    result = run_tool("leaf", "--netlist", netlist, "--floorplan", CASES / "estimate_mim.fp",
                      "--out", tmp_path / "out.spice")
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "estimate_mim.spice:3:" in result.stderr and "cap_mim_m3_2" in result.stderr


def test_mos_straps_by_hand():
    # sky130A.tech, ngspice(): metal1 area 25.78 aF/um2 and fringe 40.57 aF/um; poly (*poly)
    # area 106.13 aF/um2 and fringe 55.27 aF/um. W = 10 um, L = 1 um, two fingers.
    def plate_af(area_cap, fringe_cap, a, b):
        return area_cap * a * b + fringe_cap * 2 * (a + b)
    across = 2 * (1 + 0.29) + 0.29
    stripe = plate_af(25.78, 40.57, 0.29, 5.0)
    strap = plate_af(25.78, 40.57, across, 0.3)
    head = plate_af(106.13, 55.27, 1.0, 0.5)
    drain, gate, source = estimate.mos_straps(tech(), 10.0, 1.0, 2, 1)
    print(f"straps: drain {drain * 1e15:.3f}, gate {gate * 1e15:.3f}, source "
          f"{source * 1e15:.3f} fF; by hand {stripe / 1e3:.3f}, {(4 * head + 2 * strap) / 1e3:.3f}, "
          f"{(2 * stripe + strap) / 1e3:.3f} fF")
    assert drain == pytest.approx(stripe * 1e-18, rel=1e-6)
    assert source == pytest.approx((2 * stripe + strap) * 1e-18, rel=1e-6)
    assert gate == pytest.approx((4 * head + 2 * strap) * 1e-18, rel=1e-6)
    assert estimate.mos_straps(tech(), 10.0, 1.0, 2, 3)[1] == pytest.approx(3 * gate)


def test_dummy_fingers(tmp_path):
    out = tmp_path / "couple.spice"
    result = run_tool("leaf", "--netlist", CASES / "estimate_couple.spice",
                      "--floorplan", CASES / "estimate_dummy.fp", "--out", out)
    assert result.returncode == 0, result.stderr
    line = next(line for line in out.read_text().splitlines() if line.startswith("Cdummy_"))
    expected = sum(estimate.mos_straps(tech(), 5.0, 1.0, 1, 3))
    print(f"{line}; three fingers of W 5, L 1 by the strap model: {expected * 1e15:.3f} fF")
    name, node, ground, value = line.split()
    assert (name, node, ground) == ("Cdummy_left_n2", "n2__left", "vss")
    assert float(value) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("statement, message", [
    ("dummy middle n2 3", "unknown group 'middle'"),
    ("dummy left n9 3", "unknown net 'n9'"),
    ("dummy left n2 0", "dummy count must be a positive integer"),
    ("dummy left n2", "malformed 'dummy' statement"),
])
def test_dummy_errors(tmp_path, statement, message):
    floorplan = tmp_path / "dummy.fp"
    floorplan.write_text((CASES / "estimate_dummy.fp").read_text().replace(
        "dummy left n2 3", statement))
    result = run_tool("leaf", "--netlist", CASES / "estimate_couple.spice",
                      "--floorplan", floorplan, "--out", tmp_path / "out.spice")
    print(result.stderr.strip())
    assert result.returncode != 0
    assert message in result.stderr and "dummy.fp:" in result.stderr
