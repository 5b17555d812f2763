# Leaf schematic writer and netlist check

import argparse
import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from nepreg.estimate import logical_lines

SYMBOL_LIBRARY = "sky130_fd_pr"
SYMBOLS = (
    "pfet_g5v0d10v5",
    "nfet_g5v0d10v5",
    "res_high_po",
    "res_high_po_0p35",
    "res_high_po_0p69",
    "res_high_po_1p41",
    "res_high_po_2p85",
    "res_high_po_5p73",
    "cap_mim_m3_1",
)
SIZE_PARAMETERS = ("W", "L", "nf", "mult", "MF")
JUNCTION_PARAMETERS = ("ad", "as", "pd", "ps")

# Grid in xschem units
PORT_COLUMN_X = -300
PORT_PITCH = 40
DEVICE_PITCH_X = 300
DEVICE_PITCH_Y = 250
DEVICES_PER_ROW = 6

XSCHEM_TIMEOUT = 120


class SchematicError(Exception):
    pass


class Device:
    def __init__(self, name, symbol, pins, why="", **parameters):
        self.name = name
        self.symbol = symbol
        self.pins = dict(pins)
        self.why = why
        self.parameters = parameters

    def __repr__(self):
        return f"Device({self.name!r}, {self.symbol!r}, {self.pins!r}, {self.parameters!r})"


# g5v0d10v5 transistors with their usual body nets
def nfet(name, drain, gate, source, why="", body="vss", **size):
    return Device(name, "nfet_g5v0d10v5", {"D": drain, "G": gate, "S": source, "B": body},
                  why=why, **size)


def pfet(name, drain, gate, source, why="", body="vin", **size):
    return Device(name, "pfet_g5v0d10v5", {"D": drain, "G": gate, "S": source, "B": body},
                  why=why, **size)


class Symbol:
    def __init__(self, name, path, pins, template, device_type):
        self.name = name
        self.path = path
        self.pins = pins
        self.template = template
        self.device_type = device_type

    @property
    def pin_names(self):
        return [pin for pin, _ in self.pins]

    @property
    def prefix(self):
        return self.template.get("spiceprefix", "")

    @property
    def model(self):
        return "sky130_fd_pr__" + self.template["model"]

    @property
    def size_parameters(self):
        return [key for key in self.template if key in SIZE_PARAMETERS]

    @property
    def is_mos(self):
        return self.device_type in ("nmos", "pmos")


def kit_xschem_dir():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    return Path(root) / pdk / "libs.tech" / "xschem"


def format_value(value):
    if isinstance(value, bool):
        raise SchematicError(f"boolean value {value!r} is not a size")
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if value.is_integer():
            return str(int(value))
        return repr(value)
    return str(value)


# Symbol file parsing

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
    raise SchematicError("unbalanced braces in symbol file")


def _unescape(text):
    return re.sub(r"\\(.)", r"\1", text, flags=re.S)


def _attributes(text):
    """Split an xschem attribute string into key/value pairs, keeping quoted values whole."""
    result = {}
    pattern = re.compile(r'(\w+)=("(?:[^"\\]|\\.)*"|\S+)', re.S)
    for match in pattern.finditer(text):
        value = match.group(2)
        if value.startswith('"') and value.endswith('"'):
            value = _unescape(value[1:-1])
        result[match.group(1)] = value
    return result


def read_symbol(name):
    if name not in SYMBOLS:
        raise SchematicError(f"unknown symbol '{name}' (known: {', '.join(SYMBOLS)})")
    path = kit_xschem_dir() / SYMBOL_LIBRARY / f"{name}.sym"
    if not path.is_file():
        raise SchematicError(f"symbol '{name}' not found at {path}")
    text = path.read_text()

    # Find the global attribute block
    match = re.search(r"^K \{", text, re.M)
    if not match:
        raise SchematicError(f"{path}: no K block")
    block, _ = _braced(text, match.end() - 1)
    header = _attributes(_unescape(block))
    template = _attributes(header.get("template", ""))
    template.pop("name", None)

    # Take pin centres from the pin boxes in file order
    pins = []
    for line in text.splitlines():
        if not line.startswith("B 5 "):
            continue
        fields = line.split(None, 6)
        x1, y1, x2, y2 = (float(field) for field in fields[2:6])
        pin_name = _attributes(fields[6]).get("name")
        if pin_name is None:
            raise SchematicError(f"{path}: pin box without a name: {line}")
        pins.append((pin_name, ((x1 + x2) / 2, (y1 + y2) / 2)))
    if not pins:
        raise SchematicError(f"{path}: no pins")
    if "model" not in template:
        raise SchematicError(f"{path}: template has no model")
    return Symbol(name, path, pins, template, header.get("type", ""))


# Cell description

class Cell:
    def __init__(self, name, ports, devices, source):
        self.name = name
        self.ports = list(ports)
        self.devices = list(devices)
        self.source = source


def load_cell(path):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"cell description {path} not found")
    spec = importlib.util.spec_from_file_location(f"nepreg_cell_{path.stem}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for attribute in ("NAME", "PORTS", "DEVICES"):
        if not hasattr(module, attribute):
            raise SchematicError(f"{path}: no {attribute}")
    return Cell(module.NAME, module.PORTS, module.DEVICES, path)


def validate(cell):
    """Check a cell description against the kit symbols and return the symbols by device name."""
    errors = []
    symbols = {}
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", str(cell.name)):
        errors.append(f"cell name '{cell.name}' is not a plain identifier")
    if len(set(cell.ports)) != len(cell.ports):
        errors.append(f"{cell.name}: duplicate port in {cell.ports}")
    if not cell.ports:
        errors.append(f"{cell.name}: no ports")
    if not cell.devices:
        errors.append(f"{cell.name}: no devices")

    seen = set()
    for device in cell.devices:
        if not isinstance(device, Device):
            errors.append(f"{cell.name}: {device!r} is not a Device")
            continue
        if device.name in seen:
            errors.append(f"{device.name}: duplicate device name")
        seen.add(device.name)
        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", device.name):
            errors.append(f"{device.name}: device name is not a plain identifier")

        # Check symbol, pins and parameters
        try:
            symbol = read_symbol(device.symbol)
        except SchematicError as error:
            errors.append(f"{device.name}: {error}")
            continue
        symbols[device.name] = symbol
        for pin in device.pins:
            if pin not in symbol.pin_names:
                errors.append(f"{device.name}: unknown pin '{pin}' on {device.symbol} "
                              f"(pins: {' '.join(symbol.pin_names)})")
        for pin in symbol.pin_names:
            if pin not in device.pins:
                errors.append(f"{device.name}: pin '{pin}' of {device.symbol} is not connected")
            elif not re.fullmatch(r"[A-Za-z0-9_#]+", str(device.pins[pin])):
                errors.append(f"{device.name}: pin '{pin}' net '{device.pins[pin]}' "
                              "is not a plain net name")
        for key, value in device.parameters.items():
            if key not in symbol.size_parameters:
                errors.append(f"{device.name}: unknown parameter '{key}' for {device.symbol} "
                              f"(parameters: {' '.join(symbol.size_parameters)})")
            elif not isinstance(value, (int, float)) or isinstance(value, bool):
                errors.append(f"{device.name}: parameter {key}={value!r} is not a number")
    if errors:
        raise SchematicError("\n".join(errors))
    return symbols


# Schematic writer

def _text(body, x, y, size):
    body = body.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")
    return f"T {{{body}}} {x:g} {y:g} 0 0 {size:g} {size:g} {{}}"


def schematic_text(cell, source_name):
    symbols = validate(cell)
    lines = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(_text(f"Generated by nepreg/schematic.py from {source_name}, do not edit.",
                       PORT_COLUMN_X, -200, 0.4))

    # Place ports in a column
    for index, port in enumerate(cell.ports):
        y = index * PORT_PITCH
        lines.append(f"C {{devices/iopin.sym}} {PORT_COLUMN_X} {y} 0 0 "
                     f"{{name=p{index + 1} lab={port} sim_pinnumber={index + 1}}}")

    # Place devices on the grid with a label on every pin
    label = len(cell.ports)
    for index, device in enumerate(cell.devices):
        symbol = symbols[device.name]
        x = (index % DEVICES_PER_ROW) * DEVICE_PITCH_X
        y = (index // DEVICES_PER_ROW) * DEVICE_PITCH_Y
        properties = [f"name={device.name}"]
        for key in symbol.size_parameters:
            if key in device.parameters:
                properties.append(f"{key}={format_value(device.parameters[key])}")
        properties.append(f"model={symbol.template['model']}")
        properties.append(f"spiceprefix={symbol.prefix}")
        lines.append(f"C {{{SYMBOL_LIBRARY}/{device.symbol}.sym}} {x} {y} 0 0 "
                     f"{{{' '.join(properties)}}}")
        for pin, (pin_x, pin_y) in symbol.pins:
            label += 1
            flip = 1 if pin_x > 0 else 0
            lines.append(f"C {{devices/lab_pin.sym}} {x + pin_x:g} {y + pin_y:g} 0 {flip} "
                         f"{{name=p{label} sig_type=std_logic lab={device.pins[pin]}}}")
        if device.why:
            lines.append(_text(device.why, x - 20, y + 50, 0.2))
    return "\n".join(lines) + "\n"


def write_schematic(cell, schematic_path, source_name=None):
    schematic_path = Path(schematic_path)
    if schematic_path.suffix != ".sch" or schematic_path.stem != cell.name:
        raise SchematicError(f"schematic of {cell.name} must be named {cell.name}.sch "
                             f"because xschem names the subcircuit after the file, "
                             f"not {schematic_path.name}")
    if source_name is None:
        source_name = _display_path(cell.source)
    text = schematic_text(cell, source_name)
    schematic_path.parent.mkdir(parents=True, exist_ok=True)
    schematic_path.write_text(text)
    return schematic_path


def _display_path(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


# Netlisting

def run_xschem(schematic_path, output_dir):
    """Netlist a schematic with the kit rc file and return (status, netlist path, log)."""
    schematic_path = Path(schematic_path)
    output_dir = Path(output_dir)
    rcfile = kit_xschem_dir() / "xschemrc"
    if not rcfile.is_file():
        raise SchematicError(f"kit xschemrc not found at {rcfile}")
    if not schematic_path.is_file():
        raise SchematicError(f"schematic {schematic_path} not found")
    output_dir.mkdir(parents=True, exist_ok=True)
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    netlist = output_dir / (schematic_path.stem + ".spice")

    # Remove the previous netlist so that a failed run never leaves an old one to check
    if netlist.exists():
        netlist.unlink()

    command = [
        "xschem", "--rcfile", str(rcfile), "-n", "-s", "-q", "-x", "-o", str(output_dir),
        "--tcl", "set top_is_subckt 1; set undo_type memory", str(schematic_path),
    ]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=XSCHEM_TIMEOUT)
    except FileNotFoundError:
        raise SchematicError("xschem not found on PATH")
    except subprocess.TimeoutExpired:
        raise SchematicError(f"xschem did not finish within {XSCHEM_TIMEOUT} s")
    return result.returncode, netlist, result.stdout + result.stderr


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
        raise SchematicError(f"netlist {path} not found")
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


# Netlist check

def _same_number(text, value):
    try:
        number = float(text)
    except (TypeError, ValueError):
        return False
    return math.isclose(number, float(value), rel_tol=1e-9, abs_tol=1e-12)


def check(cell, netlist_path):
    """Compare a netlist with its cell description and return a list of mismatches."""
    symbols = validate(cell)
    netlist = parse_netlist(netlist_path)
    errors = list(netlist.problems)

    # Compare the subckt line
    if netlist.name is not None and netlist.name != cell.name:
        errors.append(f".subckt name is '{netlist.name}', expected '{cell.name}'")
    if netlist.name is not None and netlist.ports != cell.ports:
        errors.append(f".subckt ports are '{' '.join(netlist.ports)}', "
                      f"expected '{' '.join(cell.ports)}' in that order")

    # Match devices by their netlist names
    by_name = {}
    for item in netlist.devices:
        by_name.setdefault(item.name, []).append(item)
    expected_names = set()
    for device in cell.devices:
        symbol = symbols[device.name]
        instance = symbol.prefix + device.name
        expected_names.add(instance)
        found = by_name.get(instance, [])
        if not found:
            errors.append(f"{instance}: device missing from the netlist")
            continue
        if len(found) > 1:
            errors.append(f"{instance}: device appears {len(found)} times")
        item = found[0]
        if item.model != symbol.model:
            errors.append(f"{instance}: model is '{item.model}', expected '{symbol.model}'")

        # Compare pins in symbol order
        if len(item.nodes) != len(symbol.pin_names):
            errors.append(f"{instance}: {len(item.nodes)} nodes, expected "
                          f"{len(symbol.pin_names)} ({' '.join(symbol.pin_names)})")
        for pin, node in zip(symbol.pin_names, item.nodes):
            if node != device.pins[pin]:
                errors.append(f"{instance}: pin {pin} is on net '{node}', "
                              f"expected '{device.pins[pin]}'")

        # Compare sizes, given or template default
        for key in symbol.size_parameters:
            expected = device.parameters.get(key, symbol.template[key])
            if key not in item.parameters:
                errors.append(f"{instance}: parameter {key} missing")
            elif not _same_number(item.parameters[key], expected):
                errors.append(f"{instance}: {key}={item.parameters[key]}, "
                              f"expected {format_value(expected)}")
        if symbol.is_mos:
            for key in JUNCTION_PARAMETERS:
                if key not in item.parameters:
                    errors.append(f"{instance}: junction parameter {key} missing")

    for item in netlist.devices:
        if item.name not in expected_names:
            errors.append(f"{item.name}: extra device not in the description")

    # Find nets with a single connection
    connections = {}
    for item in netlist.devices:
        for position, node in enumerate(item.nodes):
            connections.setdefault(node, []).append((item, position))
    for net, users in sorted(connections.items()):
        if len(users) == 1 and net not in netlist.ports:
            item, position = users[0]
            pin = _pin_name(cell, symbols, item, position)
            errors.append(f"net '{net}' connects only {item.name} pin {pin}")
    for port in cell.ports:
        if port not in connections:
            errors.append(f"port '{port}' connects to no device")
    return errors


def _pin_name(cell, symbols, item, position):
    for device in cell.devices:
        symbol = symbols[device.name]
        if symbol.prefix + device.name == item.name and position < len(symbol.pin_names):
            return symbol.pin_names[position]
    return f"#{position + 1}"


# Command line

def _fail(messages):
    for message in messages:
        print(f"error: {message}", file=sys.stderr)
    return 1


def _command_write(arguments):
    cell = load_cell(arguments.cell)
    path = write_schematic(cell, arguments.schematic)
    print(f"wrote {path} ({len(cell.devices)} devices, {len(cell.ports)} ports)")
    return 0


def _command_check(cell, netlist_path):
    errors = check(cell, netlist_path)
    if errors:
        return _fail([f"{netlist_path}: {error}" for error in errors])
    print(f"{netlist_path}: {cell.name} matches its description "
          f"({len(cell.devices)} devices, ports {' '.join(cell.ports)})")
    return 0


def _command_netlist(arguments):
    cell = load_cell(arguments.cell)
    target = Path(arguments.netlist)
    status, written, log = run_xschem(arguments.schematic, target.parent)
    messages = []
    if status != 0:
        messages.append(f"xschem exited with status {status} on {arguments.schematic}")
        messages.extend(line for line in log.splitlines() if line.strip())
    if not written.is_file():
        messages.append(f"xschem wrote no netlist {written}")
        return _fail(messages)
    if written != target:
        written.replace(target)
    print(f"netlisted {arguments.schematic} to {target}")
    if messages:
        _fail(messages)
        _command_check(cell, target)
        return 1
    return _command_check(cell, target)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nepreg.schematic")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="write CELL.sch from cells/CELL.py")
    write.add_argument("cell")
    write.add_argument("schematic")
    netlist = commands.add_parser("netlist", help="netlist CELL.sch with xschem and check it")
    netlist.add_argument("cell")
    netlist.add_argument("schematic")
    netlist.add_argument("netlist")
    checker = commands.add_parser("check", help="check a netlist against cells/CELL.py")
    checker.add_argument("cell")
    checker.add_argument("netlist")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "write":
            return _command_write(arguments)
        if arguments.command == "netlist":
            return _command_netlist(arguments)
        return _command_check(load_cell(arguments.cell), arguments.netlist)
    except SchematicError as error:
        return _fail(str(error).splitlines())


if __name__ == "__main__":
    # Register this module under its package name so that the Device class imported by the
    # cell descriptions is the one validate() checks against.
    sys.modules.setdefault("nepreg.schematic", sys.modules[__name__])
    sys.exit(main())
