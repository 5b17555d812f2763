# Leaf schematic netlisting and check

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from nepreg.estimate import logical_lines

PROJECT_SYMBOLS = Path(__file__).resolve().parent.parent / "xschem"
XSCHEM_TIMEOUT = 120
XSCHEM_SETTINGS = "set top_is_subckt 1; set undo_type memory; set bespice_listen_port {}"

# Lines with no finding: start-up messages of xschem and the kit's rc file, and the rule
# xschem draws above and below a list of warnings
QUIET_LINES = (
    "-----------",
    "Using run time directory",
    "Sourcing ",
    "open_pdks installation:",
    "SKYWATER_MODELS:",
    "SKYWATER_STDCELLS:",
)

JUNCTION_PARAMETERS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def xschem_environment():
    """The environment with the project's own symbols, such as nepreg.sym, on xschem's path."""
    environment = dict(os.environ)
    paths = [path for path in environment.get("XSCHEM_USER_LIBRARY_PATH", "").split(":") if path]
    environment["XSCHEM_USER_LIBRARY_PATH"] = ":".join([*paths, str(PROJECT_SYMBOLS)])
    return environment


def kit_xschem_dir():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    return Path(root) / pdk / "libs.tech" / "xschem"


# Running xschem

def run_xschem(schematic_path, output_dir):
    """Netlist a schematic with the kit rc file and return (status, netlist path, messages)."""
    schematic_path = Path(schematic_path)
    output_dir = Path(output_dir)
    rcfile = kit_xschem_dir() / "xschemrc"
    if not rcfile.is_file():
        raise NetlistError(f"kit xschemrc not found at {rcfile}")
    if not schematic_path.is_file():
        raise NetlistError(f"schematic {schematic_path} not found")
    output_dir.mkdir(parents=True, exist_ok=True)
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    netlist = output_dir / (schematic_path.stem + ".spice")

    # Remove the previous netlist so that a failed run never leaves an old one to check
    if netlist.exists():
        netlist.unlink()

    # Run with --pipe, without which xschem keeps its warnings to itself
    command = [
        "xschem", "--rcfile", str(rcfile), "-n", "-s", "-q", "-x", "--pipe",
        "-o", str(output_dir), "--tcl", XSCHEM_SETTINGS, str(schematic_path),
    ]
    try:
        result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                env=xschem_environment(), timeout=XSCHEM_TIMEOUT)
    except FileNotFoundError:
        raise NetlistError("xschem not found on PATH")
    except subprocess.TimeoutExpired:
        raise NetlistError(f"xschem did not finish within {XSCHEM_TIMEOUT} s")
    messages = [line.strip() for line in (result.stdout + result.stderr).splitlines()
                if line.strip() and not line.strip().startswith(QUIET_LINES)]
    return result.returncode, netlist, messages


# Netlist parsing

class NetlistDevice:
    def __init__(self, name, nodes, model, parameters):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.parameters = parameters


class Netlist:
    def __init__(self, name, ports, devices, problems):
        self.name = name
        self.ports = ports
        self.devices = devices
        self.problems = problems


def parse_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} not found")
    name = None
    ports = []
    devices = []
    problems = []
    inside = False
    ends = 0
    parameter_pattern = re.compile(r"(\w+)=('[^']*'|\"[^\"]*\"|\S+)")
    for line in logical_lines(path.read_text()):
        if not line:
            continue
        lower = line.lower()
        if "is missing" in lower:
            problems.append(f"xschem reports a missing symbol: {line}")
            continue
        if line.startswith("*"):
            if lower.startswith("*.subckt") or lower.startswith("* .subckt"):
                problems.append(f"commented-out subckt line: {line}")
            continue
        if lower.startswith(".subckt"):
            fields = line.split()
            if name is not None:
                problems.append(f"more than one .subckt: {line}")
                continue
            name = fields[1] if len(fields) > 1 else ""
            ports = [field for field in fields[2:] if "=" not in field]
            inside = True
            continue
        if lower.startswith(".ends"):
            inside = False
            ends += 1
            continue
        if line[0] in "xX" and inside:
            head = parameter_pattern.split(line, maxsplit=1)[0]
            fields = head.split()
            parameters = {match.group(1): match.group(2).strip("'\"")
                          for match in parameter_pattern.finditer(line[len(head):])}
            if len(fields) < 3:
                problems.append(f"unparsed device line: {line}")
                continue
            devices.append(NetlistDevice(fields[0], fields[1:-1], fields[-1], parameters))
            continue
        if line[0] in "xX":
            problems.append(f"device line outside a .subckt: {line}")
        else:
            problems.append(f"unparsed line: {line}")
    if name is None:
        problems.append("no .subckt line")
    elif ends != 1:
        problems.append(f"expected one .ends, found {ends}")
    return Netlist(name, ports, devices, problems)


# Symbol pins, to name the pin of an open net

def _braced(text, start):
    """Return the body of the {...} group opening at text[start] and the index after it."""
    depth = 0
    index = start
    while index < len(text):
        char = text[index]
        if char == "\\":
            index += 2
            continue
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:index], index + 1
        index += 1
    raise NetlistError("unbalanced braces")


def _attributes(text):
    """Split an xschem attribute string into key/value pairs, keeping quoted values whole."""
    pattern = re.compile(r'(\w+)=("(?:[^"\\]|\\.)*"|\S+)', re.S)
    return {match.group(1): match.group(2).strip('"') for match in pattern.finditer(text)}


def instance_symbols(schematic_path):
    """Map each instance name of a schematic to its symbol reference."""
    text = Path(schematic_path).read_text()
    symbols = {}
    for match in re.finditer(r"^C \{([^}]*)\}", text, re.M):
        rest = text[match.end():]
        brace = rest.find("{")
        if brace < 0:
            continue
        body, _ = _braced(rest, brace)
        name = _attributes(body).get("name")
        if name:
            symbols[name] = match.group(1)
    return symbols


def symbol_pins(reference, search):
    """Pin names of a symbol in netlist order, or None when it can't be found."""
    for folder in search:
        path = Path(folder) / reference
        if path.is_file():
            pins = []
            for line in path.read_text().splitlines():
                if line.startswith("B 5 "):
                    name = _attributes(line.split(None, 6)[6]).get("name")
                    if name:
                        pins.append(name)
            return pins
    return None


def _pin_name(item, symbols, search):
    for name in (item.name, item.name[1:]):
        if name in symbols:
            pins = symbol_pins(symbols[name], search)
            if pins and len(pins) == len(item.nodes):
                return pins
    return None


# Netlist check

def check(cell, netlist_path, schematic_path=None):
    """Check a leaf netlist and return a list of problems."""
    netlist = parse_netlist(netlist_path)
    errors = list(netlist.problems)
    if netlist.name is not None and netlist.name != cell:
        errors.append(f"no .subckt {cell} (found .subckt {netlist.name})")
    if not netlist.devices:
        errors.append("no devices")

    # Check the junction areas the kit's MOS symbols fill in
    for item in netlist.devices:
        if "fet" in item.model:
            missing = [key for key in JUNCTION_PARAMETERS if key not in item.parameters]
            if missing:
                errors.append(f"{item.name}: junction parameters {' '.join(missing)} missing")

    # Find open wires: nets on a single device pin that are not ports
    symbols = instance_symbols(schematic_path) if schematic_path else {}
    search = [Path(schematic_path).parent] if schematic_path else []
    search += [PROJECT_SYMBOLS, kit_xschem_dir()]
    connections = {}
    for item in netlist.devices:
        for position, node in enumerate(item.nodes):
            connections.setdefault(node, []).append((item, position))
    for net, users in sorted(connections.items()):
        if len(users) == 1 and net not in netlist.ports:
            item, position = users[0]
            pins = _pin_name(item, symbols, search)
            pin = pins[position] if pins else f"#{position + 1}"
            errors.append(f"open wire: net '{net}' reaches only {item.name} pin {pin}")
    for port in netlist.ports:
        if port not in connections:
            errors.append(f"port '{port}' connects to no device")
    return errors


def netlist(schematic_path, target):
    """Netlist a leaf schematic into target and return a list of problems."""
    schematic_path = Path(schematic_path)
    target = Path(target)
    cell = schematic_path.stem
    status, written, messages = run_xschem(schematic_path, target.parent)
    errors = []
    if status != 0:
        errors.append(f"xschem exited with status {status}")
    errors.extend(f"xschem: {message}" for message in messages)
    if not written.is_file():
        errors.append(f"xschem wrote no netlist {written}")
        return errors
    if written != target:
        written.replace(target)
    errors.extend(check(cell, target, schematic_path))
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nepreg.netlist",
                                     description="Netlist a leaf schematic with xschem and check it.")
    parser.add_argument("schematic")
    parser.add_argument("netlist")
    arguments = parser.parse_args(argv)

    try:
        errors = netlist(arguments.schematic, arguments.netlist)
    except NetlistError as error:
        errors = [str(error)]
    if errors:
        for error in errors:
            print(f"{arguments.schematic}: {error}", file=sys.stderr)
        return 1
    count = len(parse_netlist(arguments.netlist).devices)
    noun = "device" if count == 1 else "devices"
    print(f"netlisted {arguments.schematic} to {arguments.netlist} ({count} {noun})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
