import shlex
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from obwire import tasks
from obwire.kit import Kit
from obwire.wires import draw
from obwire.wires.network import NetworkError, RCNetwork, Resistor


class ExtractionError(Exception):
    pass


@dataclass(frozen=True)
class Extraction:
    network: RCNetwork
    net_capacitance: float       # F, as Magic put it on drv
    folder: Path


@dataclass(frozen=True)
class Scale:
    ohms: float                  # per resistance unit
    farads: float                # per capacitance unit
    microns: float               # per length unit


# MAGIC RUN

def magic() -> str:
    executable = shutil.which("magic")
    if executable is None:
        raise ExtractionError("Magic (magic) is not on PATH")
    return executable


def origin(kit: Kit) -> dict:
    """What a SPEF header records of its extraction."""
    from obwire import provenance

    result = subprocess.run([magic(), "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    version = result.stdout.strip().splitlines()[0] if result.returncode == 0 and result.stdout.strip() else ""
    if not version:
        raise ExtractionError(f"magic --version printed no version (exit code {result.returncode})")
    return {"date": provenance.now(), "commit": provenance.commit(), "kit": kit.name,
            "corner": f"nominal, the one RC corner of {kit.magic_tech.name}", "extractor": f"Magic {version}"}


def run_magic(drawing: draw.Drawing, folder: Path, kit: Kit) -> None:
    """Batch Magic in the wire's own run folder; old outputs are removed first so none is read twice."""
    folder.mkdir(parents=True, exist_ok=True)
    name = drawing.spec.name
    for stale in (f"{name}.ext", f"{name}.res.ext", f"{name}.mag", "magic.log"):
        (folder / stale).unlink(missing_ok=True)
    script = folder / f"{name}.tcl"
    script.write_text(draw.script(drawing))
    command = [magic(), "-dnull", "-noconsole", "-rcfile", str(kit.magic_rc), script.name]
    with open(folder / "magic.log", "w") as stream:
        stream.write(" ".join(shlex.quote(word) for word in command) + "\n")
        stream.flush()
        code = tasks.run(command, folder, stream)
    if code != 0:
        raise ExtractionError(f"{name}: Magic exited with {code}; see {folder / 'magic.log'}")


# EXT FILES

def numbers(words: list[str], where: str) -> list[float]:
    try:
        return [float(word) for word in words]
    except ValueError:
        raise ExtractionError(f"{where}: not a number in {' '.join(words)}") from None


def unquote(word: str, where: str) -> str:
    if len(word) < 3 or word[0] != '"' or word[-1] != '"':
        raise ExtractionError(f"{where}: node name {word} is not quoted")
    return word[1:-1]


def read_lines(path: Path) -> list[tuple[str, list[str]]]:
    if not path.is_file():
        raise ExtractionError(f"{path}: missing")
    lines = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if words:
            lines.append((f"{path}:{number}", words))
    if not lines:
        raise ExtractionError(f"{path}: empty")
    return lines


def read_scale(words: list[str], where: str) -> Scale:
    """rscale gives milliohms, cscale attofarads, lscale 1e-8 um per unit."""
    if len(words) != 4:
        raise ExtractionError(f"{where}: cannot parse: {' '.join(words)}")
    resistance, capacitance, length = numbers(words[1:], where)
    return Scale(resistance * 1e-3, capacitance * 1e-18, length * 1e-8)


EXT_IGNORED = {"timestamp", "version", "tech", "style", "resistclasses"}


def read_ext(path: Path) -> tuple[float, Scale]:
    """Capacitance to ground of the net that holds drv, the only port."""
    scale, ports, nodes, equivalent = None, [], {}, {}
    for where, words in read_lines(path):
        keyword = words[0]
        if keyword in EXT_IGNORED:
            continue
        if keyword == "scale":
            scale = read_scale(words, where)
        elif keyword == "port" and len(words) >= 8:
            ports.append(unquote(words[1], where))
        elif keyword == "node" and len(words) >= 8:
            values = numbers(words[2:6], where)
            nodes[unquote(words[1], where)] = values[1]
        elif keyword == "equiv" and len(words) == 3:
            equivalent[unquote(words[2], where)] = unquote(words[1], where)
        elif keyword == "substrate" and len(words) >= 8:
            if numbers(words[2:4], where)[1] != 0:
                raise ExtractionError(f"{where}: substrate node carries capacitance")
        else:
            raise ExtractionError(f"{where}: cannot parse: {' '.join(words)}")
    if scale is None:
        raise ExtractionError(f"{path}: no scale line")
    if ports != ["drv"]:
        raise ExtractionError(f"{path}: ports {ports}, expected drv alone")
    if list(nodes) != ["drv"]:
        raise ExtractionError(f"{path}: nodes {', '.join(nodes) or 'none'}, expected drv alone")
    if any(target != "drv" for target in equivalent.values()):
        raise ExtractionError(f"{path}: a label is not on the drv net")
    if not nodes["drv"] > 0:
        raise ExtractionError(f"{path}: drv carries no capacitance")
    return nodes["drv"] * scale.farads, scale


def read_res_ext(path: Path) -> tuple[dict[str, tuple[float, float]], list[tuple[str, str, float]], Scale]:
    """Node positions in length units and segment resistors in resistance units."""
    scale, positions, resistors = None, {}, []
    for where, words in read_lines(path):
        keyword = words[0]
        if keyword == "scale":
            scale = read_scale(words, where)
        elif keyword == "rnode" and len(words) == 7:
            name = unquote(words[1], where)
            if name in positions:
                raise ExtractionError(f"{where}: node {name} given twice")
            values = numbers(words[2:], where)
            positions[name] = (values[2], values[3])
        elif keyword == "resist" and len(words) == 4:
            first, second = unquote(words[1], where), unquote(words[2], where)
            resistors.append((first, second, numbers(words[3:], where)[0]))
        else:
            raise ExtractionError(f"{where}: cannot parse: {' '.join(words)}")
    if scale is None:
        raise ExtractionError(f"{path}: no scale line")
    return positions, resistors, scale


# NETWORK

def build_network(drawing: draw.Drawing, folder: Path) -> Extraction:
    """The extracted chain, checked node by node against the drawing, with the net capacitance spread over it."""
    name = drawing.spec.name
    net_capacitance, ext_scale = read_ext(folder / f"{name}.ext")
    positions, raw_resistors, scale = read_res_ext(folder / f"{name}.res.ext")
    if scale != ext_scale:
        raise ExtractionError(f"{name}: .ext and .res.ext scales differ")
    if abs(scale.microns - draw.UNIT) > 1e-12:
        raise ExtractionError(f"{name}: length unit {scale.microns} um, drawn in {draw.UNIT} um")

    # nodes against the drawing
    if len(raw_resistors) != drawing.spec.segments:
        raise ExtractionError(f"{name}: {len(raw_resistors)} segment resistors, drawn {drawing.spec.segments} segments")
    if set(positions) != set(drawing.names):
        missing = sorted(set(drawing.names) - set(positions))
        extra = sorted(set(positions) - set(drawing.names))
        raise ExtractionError(f"{name}: nodes differ from the drawing (missing {missing or 'none'}, "
                              f"extra {extra or 'none'})")
    for label, x in drawing.labels:
        if positions[label] != (x, 0):
            found = positions[label]
            raise ExtractionError(f"{name}: node {label} at ({found[0]:g}, {found[1]:g}), drawn at ({x}, 0)")

    # segments in order from drv
    expected = {frozenset(pair) for pair in zip(drawing.names, drawing.names[1:])}
    resistors = []
    for first, second, value in raw_resistors:
        if frozenset((first, second)) not in expected:
            raise ExtractionError(f"{name}: resistor {first}-{second} joins labels that are not neighbours")
        expected.discard(frozenset((first, second)))
        resistors.append(Resistor(first, second, value * scale.ohms))
    if expected:
        raise ExtractionError(f"{name}: segments missing: {sorted(tuple(sorted(pair)) for pair in expected)}")
    order = {label: index for index, label in enumerate(drawing.names)}
    resistors.sort(key=lambda resistor: min(order[resistor.first], order[resistor.second]))

    # net capacitance spread by segment length, half a segment to each end
    microns = {label: x * scale.microns for label, x in drawing.labels}
    span = microns["far"] - microns["drv"]
    capacitors = dict.fromkeys(drawing.names, 0.0)
    for first, second in zip(drawing.names, drawing.names[1:]):
        share = net_capacitance * (microns[second] - microns[first]) / span
        capacitors[first] += share / 2
        capacitors[second] += share / 2
    network = RCNetwork(name, "drv", "far", resistors, capacitors, microns)
    try:
        network.validate()
    except NetworkError as error:
        raise ExtractionError(str(error)) from error
    return Extraction(network, net_capacitance, folder)


def extract(spec: draw.WireSpec, folder: Path, kit: Kit) -> Extraction:
    drawing = draw.drawing(spec)
    run_magic(drawing, folder, kit)
    return build_network(drawing, folder)


def extract_all(specs: list[draw.WireSpec], build: Path, kit: Kit, jobs: int) -> dict[str, Extraction | Exception]:
    """One run folder and one Magic process a wire; a failed wire is returned as its error."""
    def one(spec):
        try:
            return extract(spec, build / "wires" / spec.name, kit)
        except (ExtractionError, draw.DrawError) as error:
            return error

    results = tasks.map_threads(one, specs, jobs, "wires", "wires")
    return {spec.name: result for spec, result in zip(specs, results)}
