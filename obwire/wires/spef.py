import re
from dataclasses import dataclass
from pathlib import Path

from obwire.text import NUMBER
from obwire.wires.network import NetworkError, RCNetwork, Resistor

HEADER = [("SPEF", '"IEEE 1481-1998"'), ("DESIGN", None), ("DATE", '""'), ("VENDOR", '"obwire"'),
          ("PROGRAM", '"obwire"'), ("VERSION", '"0.1.0"'), ("DESIGN_FLOW", '"NETLIST_TYPE_VERILOG"'),
          ("DIVIDER", "/"), ("DELIMITER", ":"), ("BUS_DELIMITER", "[ ]"),
          ("T_UNIT", "1 NS"), ("C_UNIT", "1 PF"), ("R_UNIT", "1 OHM"), ("L_UNIT", "1 HENRY")]
UNITS = {
    "T_UNIT": {"NS": 1e-9, "PS": 1e-12},
    "C_UNIT": {"PF": 1e-12, "FF": 1e-15},
    "R_UNIT": {"OHM": 1.0, "KOHM": 1e3},
    "L_UNIT": {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6},
}
DIGITS = 12
TOTAL_TOLERANCE = 1e-6       # relative, *D_NET total against the sum of *CAP
PICOFARAD = 1e-12


class SpefError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    instance: str
    pin: str
    cell: str

    @property
    def spef(self) -> str:
        return f"{self.instance}:{self.pin}"


@dataclass(frozen=True)
class SpefInfo:
    design: str
    net: str
    driver: Pin
    receiver: Pin
    total_capacitance: float         # farads, as written on *D_NET
    mapped: bool                     # node names came back through the node map
    date: str = ""
    origin: tuple = ()               # (key, value) of the extraction lines


def as_pin(value) -> Pin:
    return value if isinstance(value, Pin) else Pin(*value)


def number(value: float) -> str:
    return f"{value:.{DIGITS}g}"


# WRITING

def spef_names(network: RCNetwork, net: str, driver: Pin, receiver: Pin) -> dict[str, str]:
    """Network node to SPEF node."""
    pins = {network.root: driver.spef, network.far: receiver.spef}
    inner = iter(range(1, len(network.nodes)))
    return {node: pins[node] if node in pins else f"{net}:{next(inner)}" for node in network.nodes}


ORIGIN = ("corner", "kit", "extractor", "commit")


def spef_text(network: RCNetwork, design: str, net: str, driver, receiver, origin: dict | None = None) -> str:
    driver, receiver = as_pin(driver), as_pin(receiver)
    try:
        network.validate()
    except NetworkError as error:
        raise SpefError(str(error)) from error
    if network.root == network.far:
        raise SpefError(f"{network.name}: root and far end are both {network.root}")
    for word in [design, net, driver.instance, driver.pin, driver.cell, receiver.instance, receiver.pin,
                 receiver.cell]:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", word):
            raise SpefError(f"{word!r} is not a plain SPEF name")
    if driver.spef == receiver.spef:
        raise SpefError(f"driver and receiver are both {driver.spef}")
    names = spef_names(network, net, driver, receiver)

    header = dict(HEADER, DESIGN=f'"{design}"')
    if origin:
        header["DATE"] = f'"{origin["date"]}"'
    lines = [f"*{key} {value}" for key, value in header.items()]
    if origin:
        lines += ["", "// EXTRACTION"] + [f"// {key} {origin[key]}" for key in ORIGIN]
    lines += ["", "// NODE MAP", "// SPEF node, network node and position along the wire (um) where known"]
    for node, name in names.items():
        position = network.positions.get(node)
        lines.append(f"// node {name} {node}" + ("" if position is None else f" {number(position)}"))

    lines += ["", f"*D_NET {net} {number(network.total_capacitance / PICOFARAD)}", "", "*CONN",
              f"*I {driver.spef} O *D {driver.cell}", f"*I {receiver.spef} I *D {receiver.cell}", "", "*CAP"]
    for index, (node, farads) in enumerate(network.capacitors.items(), start=1):
        lines.append(f"{index} {names[node]} {number(farads / PICOFARAD)}")
    lines += ["", "*RES"]
    for index, resistor in enumerate(network.resistors, start=1):
        lines.append(f"{index} {names[resistor.first]} {names[resistor.second]} {number(resistor.ohms)}")
    lines += ["*END", ""]
    return "\n".join(lines)


def write_spef(path, network: RCNetwork, design: str, net: str, driver, receiver) -> Path:
    path = Path(path)
    path.write_text(spef_text(network, design, net, driver, receiver))
    return path


# READING

NAME = r"[A-Za-z_][A-Za-z0-9_]*"
NODE = rf"{NAME}:(?:{NAME}|\d+)"
HEADER_LINE = re.compile(r"\*([A-Z_]+)\s+(.*)")
ORIGIN_LINE = re.compile(r"// (corner|kit|extractor|commit) (\S.*)")
MAP_LINE = re.compile(rf"// node ({NODE}) (\S+)(?: ({NUMBER}))?")
D_NET = re.compile(rf"\*D_NET ({NAME}) ({NUMBER})")
CONNECTION = re.compile(rf"\*I ({NAME}):({NAME}) ([IOB]) \*D ({NAME})")
CAP_LINE = re.compile(rf"(\d+) ({NODE}) ({NUMBER})")
RES_LINE = re.compile(rf"(\d+) ({NODE}) ({NODE}) ({NUMBER})")
SECTIONS = ("*CONN", "*CAP", "*RES", "*END")


def unit_scale(key: str, value: str, where: str) -> float:
    words = value.split()
    if len(words) != 2 or not re.fullmatch(NUMBER, words[0]) or float(words[0]) <= 0:
        raise SpefError(f"{where}: cannot parse *{key} {value}")
    suffix = words[1].upper()
    if suffix not in UNITS[key]:
        raise SpefError(f"{where}: *{key} unit {words[1]} is not one of {', '.join(UNITS[key])}")
    return float(words[0]) * UNITS[key][suffix]


def quoted(value: str, key: str, where: str) -> str:
    found = re.fullmatch(r'"([^"]*)"', value)
    if not found:
        raise SpefError(f"{where}: *{key} is not a quoted string")
    return found.group(1)


@dataclass
class Reading:
    header: dict
    scales: dict
    node_map: dict
    positions: dict
    net: str | None = None
    total: float | None = None
    section: str | None = None
    pins: list | None = None
    capacitors: dict | None = None
    resistors: list | None = None
    origin: dict | None = None


def read_header_line(reading: Reading, key: str, value: str, where: str) -> None:
    keys = [name for name, _ in HEADER]
    if key not in keys:
        raise SpefError(f"{where}: *{key} is not a header keyword read here")
    if key in reading.header:
        raise SpefError(f"{where}: *{key} given twice")
    if key in UNITS:
        reading.scales[key] = unit_scale(key, value, where)
    elif key == "DIVIDER" and value != "/" or key == "DELIMITER" and value != ":":
        raise SpefError(f"{where}: *{key} {value} is not read; only / and : are")
    elif key in ("SPEF", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DESIGN_FLOW"):
        value = quoted(value, key, where)
    reading.header[key] = value


def read_map_line(reading: Reading, line: str, where: str) -> None:
    found = MAP_LINE.fullmatch(line)
    if not found:
        raise SpefError(f"{where}: cannot parse node map line: {line}")
    spef_name, name, position = found.groups()
    if spef_name in reading.node_map:
        raise SpefError(f"{where}: {spef_name} mapped twice")
    if name in reading.node_map.values():
        raise SpefError(f"{where}: network node {name} mapped twice")
    reading.node_map[spef_name] = name
    if position is not None:
        reading.positions[name] = float(position)


def read_net_line(reading: Reading, line: str, where: str) -> None:
    if line in SECTIONS:
        order = SECTIONS.index(line)
        current = SECTIONS.index(reading.section) if reading.section in SECTIONS else -1
        if order != current + 1:
            raise SpefError(f"{where}: {line} out of order")
        reading.section = line
        return
    if reading.section == "*CONN":
        found = CONNECTION.fullmatch(line)
        if not found:
            raise SpefError(f"{where}: cannot parse connection: {line}")
        instance, pin, direction, cell = found.groups()
        reading.pins.append((Pin(instance, pin, cell), direction))
        return
    if reading.section == "*CAP":
        found = CAP_LINE.fullmatch(line)
        if not found:
            raise SpefError(f"{where}: cannot parse capacitor (only grounded ones are read): {line}")
        index, node, value = found.groups()
        if int(index) != len(reading.capacitors) + 1:
            raise SpefError(f"{where}: capacitor {index} out of order")
        if node in reading.capacitors:
            raise SpefError(f"{where}: second capacitor on {node}")
        reading.capacitors[node] = float(value) * reading.scales["C_UNIT"]
        return
    if reading.section == "*RES":
        found = RES_LINE.fullmatch(line)
        if not found:
            raise SpefError(f"{where}: cannot parse resistor: {line}")
        index, first, second, value = found.groups()
        if int(index) != len(reading.resistors) + 1:
            raise SpefError(f"{where}: resistor {index} out of order")
        reading.resistors.append(Resistor(first, second, float(value) * reading.scales["R_UNIT"]))
        return
    raise SpefError(f"{where}: cannot parse: {line}")


def read_spef(path) -> tuple[RCNetwork, SpefInfo]:
    path = Path(path)
    if not path.is_file():
        raise SpefError(f"{path}: no such SPEF file")
    reading = Reading({}, {}, {}, {})

    for line_number, raw in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        line = raw.strip()
        where = f"{path} line {line_number}"
        if not line:
            continue
        if line.startswith("// node "):
            read_map_line(reading, line, where)
            continue
        found = ORIGIN_LINE.fullmatch(line)
        if found and reading.net is None:
            reading.origin = dict(reading.origin or {}, **{found.group(1): found.group(2)})
            continue
        if line.startswith("//"):
            continue
        found = D_NET.fullmatch(line)
        if found:
            if reading.net is not None:
                raise SpefError(f"{where}: a second *D_NET; exactly one is read")
            missing = [f"*{key}" for key, _ in HEADER if key not in reading.header]
            if missing:
                raise SpefError(f"{where}: header lacks {', '.join(missing)}")
            reading.net = found.group(1)
            reading.total = float(found.group(2)) * reading.scales["C_UNIT"]
            reading.pins, reading.capacitors, reading.resistors = [], {}, []
            continue
        if reading.section == "*END":
            raise SpefError(f"{where}: text after *END: {line}")
        if reading.net is not None:
            read_net_line(reading, line, where)
            continue
        found = HEADER_LINE.fullmatch(line)
        if not found:
            raise SpefError(f"{where}: cannot parse: {line}")
        read_header_line(reading, found.group(1), found.group(2).strip(), where)

    return assemble(reading, path)


def assemble(reading: Reading, path: Path) -> tuple[RCNetwork, SpefInfo]:
    if reading.net is None:
        missing = [f"*{key}" for key, _ in HEADER if key not in reading.header]
        raise SpefError(f"{path}: no *D_NET" + (f" and the header lacks {', '.join(missing)}" if missing else ""))
    if reading.section != "*END":
        raise SpefError(f"{path}: *D_NET {reading.net} ends before *END")

    # PINS
    drivers = [pin for pin, direction in reading.pins if direction == "O"]
    receivers = [pin for pin, direction in reading.pins if direction == "I"]
    if len(drivers) != 1 or len(receivers) != 1 or len(reading.pins) != 2:
        raise SpefError(f"{path}: *CONN must hold one driver (O) and one receiver (I) *I pin, "
                        f"found {len(drivers)} and {len(receivers)} of {len(reading.pins)}")
    driver, receiver = drivers[0], receivers[0]

    # TOTAL
    total = sum(reading.capacitors.values())
    if abs(reading.total - total) > TOTAL_TOLERANCE * max(abs(reading.total), abs(total)):
        raise SpefError(f"{path}: *D_NET {reading.net} total {reading.total / PICOFARAD:g} pF is not the "
                        f"sum of *CAP, {total / PICOFARAD:g} pF")

    # NODES
    touched = {node for resistor in reading.resistors for node in (resistor.first, resistor.second)}
    for node in list(reading.capacitors) + [driver.spef, receiver.spef]:
        if node not in touched:
            raise SpefError(f"{path}: node {node} has no resistor")
    for node in sorted(touched):
        if node not in (driver.spef, receiver.spef) and not node.startswith(f"{reading.net}:"):
            raise SpefError(f"{path}: node {node} is neither a pin nor on net {reading.net}")
    if reading.node_map:
        unknown = sorted(set(reading.node_map) - touched)
        unmapped = sorted(touched - set(reading.node_map))
        if unknown or unmapped:
            raise SpefError(f"{path}: node map does not match the net "
                            f"(unknown {', '.join(unknown) or 'none'}, unmapped {', '.join(unmapped) or 'none'})")
    name = reading.node_map.get if reading.node_map else (lambda node: node)

    network = RCNetwork(
        name=reading.net, root=name(driver.spef), far=name(receiver.spef),
        resistors=[Resistor(name(r.first), name(r.second), r.ohms) for r in reading.resistors],
        capacitors={name(node): farads for node, farads in reading.capacitors.items()},
        positions=dict(reading.positions))
    try:
        network.validate()
    except NetworkError as error:
        raise SpefError(f"{path}: {error}") from error
    info = SpefInfo(reading.header["DESIGN"], reading.net, driver, receiver, reading.total, bool(reading.node_map),
                    reading.header["DATE"], tuple((reading.origin or {}).items()))
    return network, info
