"""Wire parasitic estimator."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

PROJECT_ROOT = Path(__file__).resolve().parent.parent

# Placement rules (um)
DIFFUSION_LENGTH = 0.29
DEVICE_SPACING = 1.0
RESISTOR_HEAD = 2.0
TRACK_SPACING = 1.0

# Device straps of a MOS device: metal1 joining its stripes and poly gate heads (um)
STRAP_WIDTH = 0.3
GATE_HEAD = 0.5

# Coupling elements below this are dropped (F)
COUPLING_FLOOR = 1e-18

# Floorplan layer name -> (capacitance types, resistance types) in the tech file
LAYER_TYPES = {
    "poly": ("*poly", "allpolynonres"),
    "li": ("allli", "allli"),
    "metal1": ("allm1", "allm1"),
    "metal2": ("allm2", "allm2"),
    "metal3": ("allm3", "allm3"),
    "metal4": ("allm4", "allm4"),
    "metal5": ("allm5", "allm5"),
}

# MIM model -> (top plate types, bottom plate types, bottom layer) in the tech file
MIM_PLATES = {
    "cap_mim_m3_1": ("allm4", "allm3", "metal3"),
}

NAME_PATTERN = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
NUMBER_PATTERN = re.compile(
    r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
SUFFIX_SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
                "mil": 25.4e-6, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
RESISTOR_WIDTH_PATTERN = re.compile(r"res_x?high_po_(\d+)p(\d+)$")


class EstimateError(Exception):
    pass


def where(path, line):
    return f"{path}:{line}"


def spice_number(text):
    match = NUMBER_PATTERN.match(text.strip().strip("'\""))
    if not match:
        raise ValueError(text)
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SUFFIX_SCALE[suffix]


def positive_number(text, path, line, what):
    try:
        value = float(text)
    except ValueError:
        raise EstimateError(f"{where(path, line)}: {what} '{text}' is not a number") from None
    if not (value > 0 and math.isfinite(value)):
        raise EstimateError(f"{where(path, line)}: {what} must be positive, got {text}")
    return value


def positive_integer(text, path, line, what):
    if not text.isdigit() or int(text) < 1:
        raise EstimateError(f"{where(path, line)}: {what} must be a positive integer, got '{text}'")
    return int(text)


# Tech file

@dataclass
class LayerFigures:
    name: str
    area_cap: float         # aF/um2
    fringe_cap: float       # aF/um
    sidewall_cap: float     # aF, divided by (spacing + offset) in um gives aF/um
    sidewall_offset: float  # um
    sheet_resistance: float  # ohm/square


@dataclass
class Tech:
    path: Path
    style: str
    side_halo: float
    layers: dict
    overlap: dict = field(default_factory=dict)       # (upper, lower) types -> aF/um2
    side_overlap: dict = field(default_factory=dict)  # (upper, lower) types -> aF/um


def read_tech(path):
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"{path}: Magic tech file not found")

    # Join backslash continuations
    records = []
    pending, first = "", 0
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not pending:
            first = number
        if raw.rstrip().endswith("\\"):
            pending += raw.rstrip()[:-1] + " "
            continue
        records.append((first, pending + raw))
        pending = ""

    # Read the first style of the extract section
    in_extract = False
    style = None
    variant = None
    active = True
    values = {"cscale": None, "units": None, "sidehalo": None}
    area, fringe, sidewall, resist = {}, {}, {}, {}
    overlap, side_overlap = {}, {}
    for number, text in records:
        text = text.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split()
        if not in_extract:
            in_extract = words == ["extract"]
            continue
        if words == ["end"]:
            break
        key = words[0]
        if key == "style":
            if style is not None:
                break
            variants = words[3].split(",") if len(words) > 3 and words[2] == "variants" else ["()"]
            variant = variants[0]
            style = words[1] + variant
            continue
        if style is None:
            continue
        if key == "variants":
            listed = "".join(words[1:]).split(",")
            active = "*" in listed or variant in listed
            continue
        if not active:
            continue
        try:
            if key in ("cscale", "sidehalo"):
                values[key] = float(words[1])
            elif key == "units":
                values[key] = words[1]
            elif key in ("defaultareacap", "defaultperimeter") and len(words) == 4:
                (area if key == "defaultareacap" else fringe)[words[1]] = float(words[3])
            elif key == "defaultsidewall" and len(words) in (4, 5):
                offset = float(words[4]) if len(words) == 5 else 0.0
                sidewall[words[1]] = (float(words[3]), offset)
            elif key in ("defaultoverlap", "defaultsideoverlap") and len(words) == 6:
                table = overlap if key == "defaultoverlap" else side_overlap
                table[(words[1], words[3])] = float(words[5])
            elif key == "resist" and len(words) in (3, 4) and "/" in words[1]:
                types = words[1].split("/")[0].strip("()")
                resist[types] = float(words[2]) / 1000.0
        except (ValueError, IndexError):
            raise EstimateError(f"{where(path, number)}: cannot read '{text}'") from None

    if not in_extract or style is None:
        raise EstimateError(f"{path}: no extract section with a style")

    # Accept only the unit system the figures are read in
    if values["units"] != "microns" or values["cscale"] != 1.0:
        raise EstimateError(f"{path}: extract style {style} must use 'units microns' and "
                            f"'cscale 1', found units {values['units']} cscale {values['cscale']}")

    layers = {}
    for name, (cap_types, resist_types) in LAYER_TYPES.items():
        if cap_types in area and cap_types in fringe and cap_types in sidewall \
                and resist_types in resist:
            layers[name] = LayerFigures(name, area[cap_types], fringe[cap_types],
                                        sidewall[cap_types][0], sidewall[cap_types][1],
                                        resist[resist_types])
    if not layers:
        raise EstimateError(f"{path}: extract style {style} has no routing layer figures")
    halo = values["sidehalo"] if values["sidehalo"] is not None else float("inf")
    return Tech(path, style, halo, layers, overlap, side_overlap)


def default_tech_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EstimateError("PDK_ROOT is not set and no --tech was given")
    return Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


# Rectangle parasitics

@dataclass
class Parasitics:
    squares: float
    resistance: float   # ohm
    capacitance: float  # F


def squares(dx, dy, axis):
    return dx / dy if axis == "x" else dy / dx


def plate(layer, dx, dy, axis="x", free_ends=2):
    length, width = (dx, dy) if axis == "x" else (dy, dx)
    count = squares(dx, dy, axis)
    perimeter = 2 * length + free_ends * width
    capacitance = (layer.area_cap * dx * dy + layer.fringe_cap * perimeter) * 1e-18
    return Parasitics(count, count * layer.sheet_resistance, capacitance)


def coupling(layer, overlap, spacing):
    return layer.sidewall_cap * overlap / (spacing + layer.sidewall_offset) * 1e-18


def mim_plates(tech, model, width, length, copies):
    """Capacitance between the plates and from the bottom plate to ground, in F.

    Magic adds both to the MIM device: the top plate's overlap and edge over the bottom plate,
    and the bottom plate's area and fringe to the substrate.
    """
    key = next((name for name in MIM_PLATES if name in model.lower()), None)
    if key is None:
        raise EstimateError(f"no plate figures for MIM model {model}")
    top, bottom, layer_name = MIM_PLATES[key]
    if (top, bottom) not in tech.overlap or (top, bottom) not in tech.side_overlap:
        raise EstimateError(f"{tech.path}: no overlap records of {top} over {bottom}")
    if layer_name not in tech.layers:
        raise EstimateError(f"{tech.path}: no figures for {layer_name}")
    area = width * length * copies
    perimeter = 2 * (width + length) * copies
    between = tech.overlap[(top, bottom)] * area + tech.side_overlap[(top, bottom)] * perimeter
    layer = tech.layers[layer_name]
    to_ground = layer.area_cap * area + layer.fringe_cap * perimeter
    return between * 1e-18, to_ground * 1e-18


def mos_straps(tech, width, length, fingers, copies):
    """Capacitance of a MOS device's own straps on its drain, gate and source, in F.

    Each diffusion stripe carries a metal1 column of its length (source stripes are the outer
    ones), and a terminal of more than one stripe has a metal1 strap across the device. The gate
    has a poly head of GATE_HEAD beyond each end of every finger and a metal1 strap across the
    device at each end.
    """
    metal1 = tech.layers.get("metal1")
    poly = tech.layers.get("poly")
    if metal1 is None or poly is None:
        raise EstimateError(f"{tech.path}: no figures for metal1 or poly")
    across = fingers * (length + DIFFUSION_LENGTH) + DIFFUSION_LENGTH
    stripe = plate(metal1, DIFFUSION_LENGTH, width / fingers, "y").capacitance
    strap = plate(metal1, across, STRAP_WIDTH).capacitance

    def terminal(stripes):
        return stripes * stripe + (strap if stripes > 1 else 0.0)

    drain = terminal(int((fingers + 1) // 2))
    source = terminal(int((fingers + 2) // 2))
    gate = 2 * fingers * plate(poly, length, GATE_HEAD).capacitance + 2 * strap
    return drain * copies, gate * copies, source * copies


# Netlist

def token_spans(text):
    spans = []
    start = None
    quote = None
    depth = 0
    for index, char in enumerate(text):
        if start is None:
            if char.isspace():
                continue
            start = index
        if quote:
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif char.isspace() and depth <= 0:
            spans.append((start, index))
            start = None
            depth = 0
    if start is not None:
        spans.append((start, len(text)))
    return spans


def tokens(text):
    return [text[a:b] for a, b in token_spans(text)]


def logical_lines(text):
    """SPICE lines, stripped, with each continuation joined to the line before it."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def device_key(name):
    key = name.lower()
    return key[1:] if key.startswith("x") and len(key) > 1 else key


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict
    line: int
    index: int  # first physical line in Netlist.lines


@dataclass
class Netlist:
    path: Path
    name: str
    ports: list
    devices: dict
    lines: list
    ends_index: int

    def nodes(self):
        found = set(self.ports)
        for device in self.devices.values():
            found.update(device.nodes)
        return found


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"{path}: netlist not found")
    lines = path.read_text().splitlines()

    # Group continuation lines
    logical = []
    for index, raw in enumerate(lines):
        if raw.lstrip().startswith("+") and logical:
            logical[-1][2].append(index)
            logical[-1][1] += " " + raw.lstrip()[1:]
        else:
            logical.append([index, raw, [index]])

    name, ports, ends_index = None, [], None
    devices = {}
    for index, text, members in logical:
        stripped = text.strip()
        if not stripped or stripped.startswith("*"):
            continue
        words = tokens(stripped)
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise EstimateError(f"{where(path, index + 1)}: second .subckt in a leaf netlist")
            name = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            continue
        if head == ".ends":
            ends_index = members[-1]
            continue
        if head.startswith("."):
            continue
        if name is None or ends_index is not None:
            raise EstimateError(f"{where(path, index + 1)}: element outside the .subckt")
        if head[0] == "x":
            split = next((i for i, word in enumerate(words) if "=" in word), len(words))
            if split < 3:
                raise EstimateError(f"{where(path, index + 1)}: cannot parse instance '{stripped}'")
            nodes, model = words[1:split - 1], words[split - 1]
        elif head[0] in "rcvil" and len(words) >= 4:
            nodes, model = words[1:3], words[0][0].upper()
            split = 3
        else:
            raise EstimateError(f"{where(path, index + 1)}: cannot parse element '{stripped}'")
        params = {}
        for word in words[split:]:
            if "=" not in word:
                continue
            key, value = word.split("=", 1)
            params[key.lower()] = value
        key = device_key(words[0])
        if key in devices:
            raise EstimateError(f"{where(path, index + 1)}: device {words[0]} appears twice")
        devices[key] = Device(words[0], nodes, model, params, index + 1, index)
    if name is None or ends_index is None:
        raise EstimateError(f"{path}: no complete .subckt ... .ends")
    return Netlist(path, name, ports, devices, lines, ends_index)


def device_number(device, netlist, *names, default=None):
    for name in names:
        if name in device.params:
            try:
                return spice_number(device.params[name])
            except ValueError:
                raise EstimateError(
                    f"{where(netlist.path, device.line)}: {device.name} {name}="
                    f"{device.params[name]} is not a number") from None
    if default is None:
        raise EstimateError(f"{where(netlist.path, device.line)}: {device.name} has no "
                            f"{' or '.join(names)}")
    return default


def device_footprints(device, netlist):
    """Return one (x, y) box in um for every copy of the device."""
    model = device.model.lower()
    copies = device_number(device, netlist, "m", "mult", "mf", default=1.0)
    if copies != int(copies) or copies < 1:
        raise EstimateError(f"{where(netlist.path, device.line)}: {device.name} multiplicity "
                            f"{copies:g} is not a positive integer")
    if "fet" in model:
        width = device_number(device, netlist, "w")
        length = device_number(device, netlist, "l")
        fingers = device_number(device, netlist, "nf", default=1.0)
        box = (fingers * (length + DIFFUSION_LENGTH) + DIFFUSION_LENGTH, width / fingers)
    elif "res_" in model and "_po" in model:
        match = RESISTOR_WIDTH_PATTERN.search(model)
        if match:
            width = float(f"{match.group(1)}.{match.group(2)}")
        else:
            width = device_number(device, netlist, "w")
        box = (width, device_number(device, netlist, "l") + 2 * RESISTOR_HEAD)
    elif "cap_mim" in model:
        box = (device_number(device, netlist, "w"), device_number(device, netlist, "l"))
    else:
        raise EstimateError(f"{where(netlist.path, device.line)}: no footprint rule for "
                            f"{device.name} model {device.model}")
    if not (box[0] > 0 and box[1] > 0):
        raise EstimateError(f"{where(netlist.path, device.line)}: {device.name} has a size "
                            "that is not positive")
    return [box] * int(copies)


def dummy_footprint(device, netlist):
    """Box of one dummy finger of the device, or of one copy of a device that has no fingers."""
    if "fet" in device.model.lower():
        fingers = device_number(device, netlist, "nf", default=1.0)
        length = device_number(device, netlist, "l")
        return (length + 2 * DIFFUSION_LENGTH, device_number(device, netlist, "w") / fingers)
    return device_footprints(device, netlist)[0]


# Floorplan

@dataclass
class Group:
    name: str
    row: int
    order: int
    line: int
    width: float = 0.0
    height: float = 0.0
    devices: list = field(default_factory=list)
    dummies: list = field(default_factory=list)   # (net, count, line)
    x: float = 0.0
    y: float = 0.0


@dataclass
class Route:
    net: str
    layer: LayerFigures
    width: float
    groups: list
    line: int
    channel: int = 0
    track_y: float = 0.0


@dataclass
class Floorplan:
    path: Path
    groups: dict
    routes: list
    ground: str = None
    ground_line: int = 0
    spacing: float = TRACK_SPACING
    ports: list = field(default_factory=list)
    ports_line: int = 0
    blocks: dict = field(default_factory=dict)
    width: float = 0.0
    height: float = 0.0


def read_floorplan(path, tech, top):
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"{path}: floorplan not found")
    plan = Floorplan(path, {}, [])
    places = {}
    pending_routes = []
    pending_dummies = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = raw.split("#", 1)[0].strip()
        if not text:
            continue
        words = text.split()
        key = words[0]
        here = where(path, number)

        if key == "ground" and len(words) == 2:
            plan.ground, plan.ground_line = words[1], number
        elif key == "spacing" and len(words) == 2:
            plan.spacing = positive_number(words[1], path, number, "spacing")
        elif key == "ports" and top and len(words) >= 2:
            plan.ports.extend(words[1:])
            plan.ports_line = plan.ports_line or number
        elif (key == "group" and not top and len(words) >= 5) or \
                (key == "block" and top and len(words) == 6):
            name = words[1]
            if not NAME_PATTERN.match(name) or "__" in name:
                raise EstimateError(f"{here}: {key} name '{name}' must be an identifier "
                                    "without '__'")
            if name in plan.groups:
                raise EstimateError(f"{here}: {key} {name} is defined twice")
            row = positive_integer(words[2], path, number, "row")
            order = positive_integer(words[3], path, number, "order")
            if (row, order) in places:
                raise EstimateError(f"{here}: row {row} order {order} is already taken by "
                                    f"{places[row, order]}")
            places[row, order] = name
            group = Group(name, row, order, number)
            if top:
                plan.blocks[name] = (resolve(words[4]), resolve(words[5]))
            else:
                group.devices = words[4:]
            plan.groups[name] = group
        elif key == "route" and len(words) >= 5:
            pending_routes.append((number, words))
        elif key == "dummy" and not top and len(words) == 4:
            pending_dummies.append((number, words))
        elif key in ("ports", "block") and not top or key in ("group", "dummy") and top:
            raise EstimateError(f"{here}: '{key}' belongs in a "
                                f"{'top' if key in ('ports', 'block') else 'leaf'} floorplan")
        elif key in ("ground", "spacing", "ports", "group", "block", "route", "dummy"):
            raise EstimateError(f"{here}: malformed '{key}' statement: '{text}'")
        else:
            raise EstimateError(f"{here}: unknown statement '{printable(text)}'")

    # Attach dummies once every group is known
    for number, words in pending_dummies:
        name, net = words[1], words[2]
        if name not in plan.groups:
            raise EstimateError(f"{where(path, number)}: unknown group '{name}'")
        count = positive_integer(words[3], path, number, "dummy count")
        plan.groups[name].dummies.append((net, count, number))

    # Check the routes once every group is known
    nets = set()
    for number, words in pending_routes:
        here = where(path, number)
        net, layer_name = words[1], words[2]
        if layer_name not in tech.layers:
            raise EstimateError(f"{here}: unknown layer '{layer_name}' (known: "
                                f"{' '.join(sorted(tech.layers))})")
        width = positive_number(words[3], path, number, "width")
        if net in nets:
            raise EstimateError(f"{here}: net {net} is routed twice")
        nets.add(net)
        joined = words[4:]
        for name in joined:
            if name not in plan.groups:
                raise EstimateError(f"{here}: unknown {'block' if top else 'group'} '{name}'")
        if len(set(joined)) != len(joined):
            raise EstimateError(f"{here}: a group is listed twice on net {net}")
        plan.routes.append(Route(net, tech.layers[layer_name], width, joined, number))
    if not plan.groups:
        raise EstimateError(f"{path}: no {'block' if top else 'group'} statements")
    return plan


def shown(path):
    return path.relative_to(PROJECT_ROOT) if path.is_relative_to(PROJECT_ROOT) else path


def printable(text):
    return "".join(char if char.isprintable() else f"\\x{ord(char):02x}" for char in text)


def resolve(text):
    path = Path(text)
    return path if path.is_absolute() else PROJECT_ROOT / path


def bind_leaf(plan, netlist):
    # Attach devices to groups
    owner = {}
    for group in plan.groups.values():
        for name in group.devices:
            key = device_key(name)
            if key not in netlist.devices:
                raise EstimateError(f"{where(plan.path, group.line)}: unknown device '{name}' "
                                    f"(not in {netlist.path})")
            if key in owner:
                raise EstimateError(f"{where(plan.path, group.line)}: device {name} is already "
                                    f"in group {owner[key]}")
            owner[key] = group.name
        boxes = []
        for name in group.devices:
            boxes += device_footprints(netlist.devices[device_key(name)], netlist)
        for net, count, line in group.dummies:
            if net not in netlist.nodes():
                raise EstimateError(f"{where(plan.path, line)}: unknown net '{net}' "
                                    f"(not in {netlist.path})")
            unit = netlist.devices[device_key(group.devices[0])]
            boxes += [dummy_footprint(unit, netlist)] * count
        group.width = sum(box[0] for box in boxes) + (len(boxes) + 1) * DEVICE_SPACING
        group.height = max(box[1] for box in boxes) + 2 * DEVICE_SPACING

    # Check nets against the netlist
    known = netlist.nodes()
    for route in plan.routes:
        here = where(plan.path, route.line)
        if route.net not in known:
            raise EstimateError(f"{here}: unknown net '{route.net}' (not in {netlist.path})")
        for name in route.groups:
            pins = [device for device in plan.groups[name].devices
                    if route.net in netlist.devices[device_key(device)].nodes]
            if not pins:
                raise EstimateError(f"{here}: group {name} has no pin on net {route.net}")

    # Choose the substrate node
    if plan.ground is None:
        if "vss" not in netlist.ports:
            raise EstimateError(f"{plan.path}: cell {netlist.name} has no vss port, so the "
                                "floorplan needs a 'ground NODE' statement")
        plan.ground = "vss"
    elif plan.ground not in known:
        raise EstimateError(f"{where(plan.path, plan.ground_line)}: ground node '{plan.ground}' "
                            f"is not in {netlist.path}")


# Placement and wires

@dataclass
class Section:
    net: str
    start: str
    end: str
    layer: LayerFigures
    length: float
    width: float
    free_ends: int
    trunk: bool
    x0: float = 0.0
    x1: float = 0.0
    parasitics: Parasitics = None


@dataclass
class Wire:
    route: Route
    sections: list
    ends: list
    coupling: float = 0.0

    def length(self):
        return sum(section.length for section in self.sections)

    def squares(self):
        return sum(section.parasitics.squares for section in self.sections)

    def resistance(self):
        return sum(section.parasitics.resistance for section in self.sections)

    def capacitance(self):
        return sum(section.parasitics.capacitance for section in self.sections)

    def summary(self):
        return (f"wire {self.route.net:<12} {self.route.layer.name:<7} "
                f"length {self.length():9.2f} um  squares {self.squares():8.2f}  "
                f"R {self.resistance():9.3f} ohm  C {self.capacitance() * 1e15:8.3f} fF  "
                f"coupling {self.coupling * 1e15:7.3f} fF")


def place(plan):
    rows = sorted({group.row for group in plan.groups.values()})

    # Put every trunk in the channel above its lowest row
    tracks = {row: [] for row in rows}
    for route in plan.routes:
        route.channel = min(plan.groups[name].row for name in route.groups)
        tracks[route.channel].append(route)

    # Stack rows and channels from the bottom
    y = 0.0
    plan.width = 0.0
    for row in rows:
        members = sorted((g for g in plan.groups.values() if g.row == row), key=lambda g: g.order)
        x = 0.0
        for group in members:
            group.x, group.y = x, y
            x += group.width
        plan.width = max(plan.width, x)
        y += max(group.height for group in members)
        if tracks[row]:
            y += plan.spacing
            for route in tracks[row]:
                route.track_y = y + route.width / 2
                y += route.width + plan.spacing
    plan.height = y


def build_wires(plan):
    wires = []
    for route in plan.routes:
        net, width = route.net, route.width
        sections, ends = [], []

        # Branch from each group edge to its trunk tap
        taps = {}
        for position, name in enumerate(route.groups):
            group = plan.groups[name]
            tap_x = round(group.x + group.width / 2, 9)
            if tap_x not in taps:
                taps[tap_x] = net if position == 0 else f"{net}__{name}__tap"
            edge = group.y + group.height if group.row == route.channel else group.y
            end = f"{net}__{name}"
            ends.append(end)
            sections.append(Section(net, taps[tap_x], end, route.layer,
                                    abs(route.track_y - edge), width, 1, False))

        # Trunk between neighbouring taps
        xs = sorted(taps)
        for index in range(len(xs) - 1):
            free = (index == 0) + (index == len(xs) - 2)
            sections.append(Section(net, taps[xs[index]], taps[xs[index + 1]], route.layer,
                                    xs[index + 1] - xs[index], width, free, True,
                                    xs[index], xs[index + 1]))

        for section in sections:
            axis = "x" if section.trunk else "y"
            dx, dy = (section.length, width) if section.trunk else (width, section.length)
            section.parasitics = plate(section.layer, dx, dy, axis, section.free_ends)
        wires.append(Wire(route, sections, ends))
    return wires


def couple(wires, tech):
    """Return {(node, node): F} for same-layer trunks on neighbouring tracks."""
    caps = {}
    by_net = {wire.route.net: wire for wire in wires}

    # Skip trunks of zero length so that the trunks on either side still face each other
    channels = {}
    for wire in wires:
        route = wire.route
        if any(section.trunk for section in wire.sections):
            channels.setdefault((route.channel, route.layer.name), []).append(wire)
    for lane in channels.values():
        lane.sort(key=lambda wire: wire.route.track_y)
        for lower, upper in zip(lane, lane[1:]):
            gap = (upper.route.track_y - lower.route.track_y
                   - (upper.route.width + lower.route.width) / 2)
            if gap > tech.side_halo:
                continue
            for first in (s for s in lower.sections if s.trunk):
                for second in (s for s in upper.sections if s.trunk):
                    left, right = max(first.x0, second.x0), min(first.x1, second.x1)
                    if right <= left:
                        continue
                    value = coupling(first.layer, right - left, gap) / 2
                    for x in (left, right):
                        pair = (nearest(first, x), nearest(second, x))
                        caps[pair] = caps.get(pair, 0.0) + value
    kept = {pair: value for pair, value in caps.items() if value >= COUPLING_FLOOR}
    node_net = {}
    for wire in wires:
        for section in wire.sections:
            node_net[section.start] = node_net[section.end] = wire.route.net
    for (a, b), value in kept.items():
        by_net[node_net[a]].coupling += value
        by_net[node_net[b]].coupling += value
    return kept


def nearest(section, x):
    return section.start if abs(x - section.x0) <= abs(x - section.x1) else section.end


def wire_subckt(name, ports, ground, wires, caps):
    lines = [f".subckt {name} {' '.join(ports)}"]
    for wire in wires:
        net = wire.route.net
        for index, section in enumerate(wire.sections, 1):
            half = section.parasitics.capacitance / 2
            lines.append(f"R{net}_{index} {section.start} {section.end} "
                         f"{section.parasitics.resistance:.6g}")
            lines.append(f"C{net}_{index}a {section.start} {ground} {half:.6g}")
            lines.append(f"C{net}_{index}b {section.end} {ground} {half:.6g}")
    for index, ((a, b), value) in enumerate(sorted(caps.items()), 1):
        lines.append(f"Ccouple_{index} {a} {b} {value:.6g}")
    lines.append(f".ends {name}")
    return lines


def check_nodes(wires, taken, path):
    for wire in wires:
        for node in wire.ends + [s.start for s in wire.sections if s.start != wire.route.net]:
            if node in taken:
                raise EstimateError(f"{where(path, wire.route.line)}: wire node {node} clashes "
                                    "with an existing node")


# Leaf cell

@dataclass
class Result:
    wires: list
    couplings: dict
    ports: list
    text: str
    plan: Floorplan
    ideal: list = field(default_factory=list)
    plates: list = field(default_factory=list)


def floorplan_leaf(netlist_path, floorplan_path, tech):
    netlist = read_netlist(netlist_path)
    plan = read_floorplan(floorplan_path, tech, top=False)
    bind_leaf(plan, netlist)
    place(plan)
    return netlist, plan


def estimate_leaf(netlist_path, floorplan_path, tech):
    netlist, plan = floorplan_leaf(netlist_path, floorplan_path, tech)
    wires = build_wires(plan)
    check_nodes(wires, netlist.nodes(), plan.path)
    caps = couple(wires, tech)

    # Rename grouped pins to their own wire end
    renames = {}
    for wire in wires:
        for name, end in zip(wire.route.groups, wire.ends):
            for device in plan.groups[name].devices:
                renames.setdefault(device_key(device), {})[wire.route.net] = end
    lines = list(netlist.lines)
    for key, mapping in renames.items():
        device = netlist.devices[key]
        lines[device.index] = rename_line(netlist, device, mapping)

    # Add the MIM plate parasitics on the renamed pins
    plates = []
    for key, device in netlist.devices.items():
        if "cap_mim" not in device.model.lower():
            continue
        mapping = renames.get(key, {})
        top, bottom = (mapping.get(node, node) for node in device.nodes)
        copies = device_number(device, netlist, "m", "mult", "mf", default=1.0)
        try:
            between, to_ground = mim_plates(tech, device.model, device_number(device, netlist, "w"),
                                            device_number(device, netlist, "l"), copies)
        except EstimateError as error:
            raise EstimateError(f"{where(netlist.path, device.line)}: {error}") from None
        plates.append((f"Cplate_{device.name}_top", top, bottom, between))
        plates.append((f"Cplate_{device.name}_bottom", bottom, plan.ground, to_ground))

    # Add each MOS device's own straps, and the dummies that a group lists
    for key, device in netlist.devices.items():
        if "fet" not in device.model.lower():
            continue
        mapping = renames.get(key, {})
        copies = device_number(device, netlist, "m", "mult", default=1.0)
        straps = mos_straps(tech, device_number(device, netlist, "w"),
                            device_number(device, netlist, "l"),
                            device_number(device, netlist, "nf", default=1.0), copies)
        for pin, node, value in zip(("d", "g", "s"), device.nodes, straps):
            plates.append((f"Cstrap_{device.name}_{pin}", mapping.get(node, node), plan.ground,
                           value))
    for group in plan.groups.values():
        unit = netlist.devices[device_key(group.devices[0])]
        for net, count, line in group.dummies:
            if "fet" not in unit.model.lower():
                continue
            node = next((wire.ends[wire.route.groups.index(group.name)] for wire in wires
                         if wire.route.net == net and group.name in wire.route.groups), net)
            fingers = device_number(unit, netlist, "nf", default=1.0)
            value = sum(mos_straps(tech, device_number(unit, netlist, "w") / fingers,
                                   device_number(unit, netlist, "l"), 1, count))
            plates.append((f"Cdummy_{group.name}_{net}", node, plan.ground, value))
    plates = [plate for plate in plates if plate[1] != plate[2]]
    plate_lines = [f"{name} {a} {b} {value:.6g}" for name, a, b, value in plates]
    if plate_lines:
        plate_lines.insert(0, "* MIM plates, device straps and dummies")

    # Instantiate the wire subcircuit inside the cell
    ends = [node for wire in wires for node in [wire.route.net] + wire.ends]
    ports = unique([plan.ground] + ends)
    subckt = f"{netlist.name}__wires"
    instance = "xwires"
    if device_key(instance) in netlist.devices:
        raise EstimateError(f"{netlist.path}: instance name {instance} is already used")
    body = lines[:netlist.ends_index] + plate_lines + [f"{instance} {' '.join(ports)} {subckt}",
                                                       lines[netlist.ends_index]]
    tail = lines[netlist.ends_index + 1:]
    header = (f"* Generated by nepreg/estimate.py from {netlist.path}, {plan.path} and "
              f"{tech.path} (extract style {tech.style})")
    text = "\n".join([header] + body + [""] + wire_subckt(subckt, ports, plan.ground, wires, caps)
                     + tail) + "\n"
    routed = {wire.route.net for wire in wires}
    ideal = sorted(netlist.nodes() - routed - {plan.ground})
    return Result(wires, caps, ports, text, plan, ideal, plates)


def rename_line(netlist, device, mapping):
    first = netlist.lines[device.index]
    spans = token_spans(first)
    count = len(device.nodes)
    if len(spans) < count + 1:
        raise EstimateError(f"{where(netlist.path, device.line)}: pins of {device.name} must be "
                            "on its first line")
    pieces, cursor = [], 0
    for position in range(1, count + 1):
        start, stop = spans[position]
        node = first[start:stop]
        pieces += [first[cursor:start], mapping.get(node, node)]
        cursor = stop
    return "".join(pieces) + first[cursor:]


def unique(items):
    seen, result = set(), []
    for item in items:
        if item not in seen:
            seen.add(item)
            result.append(item)
    return result


# Top level

def estimate_top(floorplan_path, tech):
    plan = read_floorplan(floorplan_path, tech, top=True)
    leaves = []
    for name, group in plan.groups.items():
        netlist_path, leaf_path = plan.blocks[name]
        try:
            _, leaf = floorplan_leaf(netlist_path, leaf_path, tech)
        except EstimateError as error:
            raise EstimateError(f"{where(plan.path, group.line)}: block {name}: {error}") from None
        group.width, group.height = leaf.width, leaf.height
        leaves.append(str(shown(netlist_path)))
    if plan.ground is None:
        raise EstimateError(f"{plan.path}: the top floorplan needs a 'ground NODE' statement")
    if not plan.ports:
        raise EstimateError(f"{plan.path}: the top floorplan needs a 'ports' statement")
    place(plan)
    wires = build_wires(plan)
    check_nodes(wires, set(), plan.path)
    caps = couple(wires, tech)

    # Check the port list against the wire ends
    ends = [plan.ground] + [node for wire in wires for node in [wire.route.net] + wire.ends]
    here = where(plan.path, plan.ports_line)
    repeated = sorted({port for port in plan.ports if plan.ports.count(port) > 1})
    if repeated:
        raise EstimateError(f"{here}: ports listed twice: {' '.join(repeated)}")
    extra = [port for port in plan.ports if port not in ends]
    if extra:
        raise EstimateError(f"{here}: ports that are neither a wire end nor the ground node: "
                            f"{' '.join(extra)}")
    missing = [end for end in unique(ends) if end not in plan.ports]
    if missing:
        raise EstimateError(f"{here}: wire ends missing from the ports: {' '.join(missing)}")

    header = (f"* Generated by nepreg/estimate.py from {plan.path} and {tech.path} "
              f"(extract style {tech.style})")
    lines = [header, f"* Blocks from {' '.join(leaves)}"]
    lines += wire_subckt("nepreg_wires", plan.ports, plan.ground, wires, caps)
    return Result(wires, caps, list(plan.ports), "\n".join(lines) + "\n", plan)


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nepreg.estimate",
                                     description="Estimate wire parasitics from a floorplan.")
    commands = parser.add_subparsers(dest="command", required=True)
    leaf = commands.add_parser("leaf", help="wire a leaf cell netlist")
    leaf.add_argument("--netlist", required=True)
    leaf.add_argument("--floorplan", required=True)
    leaf.add_argument("--out", required=True)
    leaf.add_argument("--tech")
    top = commands.add_parser("top", help="write the top-level wire subcircuit")
    top.add_argument("--floorplan", required=True)
    top.add_argument("--out", required=True)
    top.add_argument("--tech")
    args = parser.parse_args(argv)

    try:
        tech = read_tech(args.tech if args.tech else default_tech_path())
        if args.command == "leaf":
            result = estimate_leaf(args.netlist, args.floorplan, tech)
        else:
            result = estimate_top(args.floorplan, tech)
    except EstimateError as error:
        print(error, file=sys.stderr)
        return 1

    for wire in result.wires:
        print(wire.summary())
    for name, first, second, value in result.plates:
        if name.startswith("Cplate_"):
            print(f"plate {name:<24} {first} to {second}  C {value * 1e15:9.3f} fF")
    local = [value for name, _, _, value in result.plates if not name.startswith("Cplate_")]
    if local:
        print(f"device straps and dummies: {len(local)} capacitors, {sum(local) * 1e15:.1f} fF")
    if result.ideal:
        print(f"nets left ideal: {' '.join(result.ideal)}")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(result.text)
    print(f"wrote {out} ({len(result.wires)} wires, {len(result.couplings)} coupling capacitors)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
