import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

from obwire.cells import logic
from obwire.spice import raw, session

SUPPLY_PINS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


class ArcError(Exception):
    pass


@dataclass(frozen=True)
class Ports:
    order: list[str]           # subcircuit port order
    inputs: list[str]
    outputs: list[str]


@dataclass(frozen=True)
class Candidate:
    side: tuple[tuple[str, int], ...]    # other inputs and their levels
    input_edge: str
    output_edge: str


@dataclass
class Arc:
    related: str
    output: str
    sense: str
    candidates: list[Candidate] = field(default_factory=list)

    @property
    def key(self) -> str:
        return f"{self.related}->{self.output}"


def ports(subcircuit: str, outputs: list[str]) -> Ports:
    header = re.match(r"\.subckt\s+\S+\s+(.*)", subcircuit, re.I)
    if not header:
        raise ArcError("subcircuit has no .subckt line")
    order = header.group(1).split()
    missing = [name for name in outputs if name not in order]
    if missing:
        raise ArcError(f"outputs {missing} are not ports of the subcircuit")
    inputs = [name for name in order if name not in SUPPLY_PINS and name not in outputs]
    return Ports(order, inputs, list(outputs))


def node(pin: str) -> str:
    return SUPPLY_PINS.get(pin, f"pin_{pin.lower()}")


def truth_deck(cell: str, cell_ports: Ports, **values) -> str:
    instances = []
    vectors = []
    for row, levels in enumerate(itertools.product((0, 1), repeat=len(cell_ports.inputs))):
        assignment = dict(zip(cell_ports.inputs, levels))
        nodes = []
        for pin in cell_ports.order:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in assignment:
                nodes.append("vpwr" if assignment[pin] else "vgnd")
            else:
                nodes.append(f"out{row}_{pin.lower()}")
                vectors.append(f"v(out{row}_{pin.lower()})")
        instances.append(f"xrow{row} {' '.join(nodes)} {cell}")
    return session.render("truth.sp", cell=cell, instances="\n".join(instances),
                          vectors=" ".join(vectors), **values)


def truth_table(folder: Path, cell: str, cell_ports: Ports, vdd: float, **values) -> dict[str, tuple[bool, ...]]:
    """DC levels of every output for every input vector, from one operating point."""
    deck = truth_deck(cell, cell_ports, vdd=vdd, **values)
    session.run(deck, folder, [])
    plot = raw.read_single(folder / "truth.raw")
    tables = {}
    rows = 2 ** len(cell_ports.inputs)
    for pin in cell_ports.outputs:
        levels = []
        for row in range(rows):
            level = float(plot[f"v(out{row}_{pin.lower()})"][0])
            if level >= 0.9 * vdd:
                levels.append(True)
            elif level <= 0.1 * vdd:
                levels.append(False)
            else:
                raise ArcError(f"{cell} {pin} sits at {level:.3f} V for input row {row}, neither rail")
        tables[pin] = tuple(levels)
    return tables


def derive_arcs(inputs: list[str], tables: dict[str, tuple[bool, ...]]) -> list[Arc]:
    """Arcs, senses and sensitising side states from truth tables (inputs[0] is the top bit)."""
    arcs = []
    width = len(inputs)
    for output, table in tables.items():
        if len(table) != 2 ** width:
            raise ArcError(f"the truth table of {output} holds {len(table)} rows for {width} inputs")
        for position, related in enumerate(inputs):
            others = [name for name in inputs if name != related]
            arc = Arc(related, output, "")
            senses = set()
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                row_low = row_high = 0
                for bit, name in enumerate(inputs):
                    weight = 1 << (width - 1 - bit)
                    if name == related:
                        row_high += weight
                    elif side[name]:
                        row_low += weight
                        row_high += weight
                low, high = table[row_low], table[row_high]
                if low == high:
                    continue
                senses.add("positive_unate" if high else "negative_unate")
                frozen = tuple(sorted(side.items()))
                arc.candidates.append(Candidate(frozen, "rise", "rise" if high else "fall"))
                arc.candidates.append(Candidate(frozen, "fall", "fall" if high else "rise"))
            if not senses:
                continue
            arc.sense = senses.pop() if len(senses) == 1 else "non_unate"
            arcs.append(arc)
    for pin in inputs:
        if not any(arc.related == pin for arc in arcs):
            raise ArcError(f"input {pin} sensitises no output: no level of the other inputs lets it switch "
                           f"{', '.join(tables)}")
    return arcs


def check_candidates(arc: Arc, inputs: list[str], table: tuple[bool, ...]) -> None:
    """Every candidate's side state must let the related pin switch the output, on the output edge it names."""
    width = len(inputs)
    if len(table) != 2 ** width:
        raise ArcError(f"{arc.key}: the truth table holds {len(table)} rows for {width} inputs")
    others = sorted(name for name in inputs if name != arc.related)
    for candidate in arc.candidates:
        side = dict(candidate.side)
        state = " ".join(f"{pin}={level}" for pin, level in candidate.side) or "no side input"
        if sorted(side) != others or any(level not in (0, 1) for level in side.values()):
            raise ArcError(f"{arc.key}: side state {state} must hold {', '.join(others) or 'no pins'} at 0 or 1")
        levels = []
        for related_level in (0, 1):
            row = 0
            for bit, name in enumerate(inputs):
                level = related_level if name == arc.related else side[name]
                row += level << (width - 1 - bit)
            levels.append(table[row])
        if levels[0] == levels[1]:
            raise ArcError(f"{arc.key}: side state {state} does not sensitise the arc, {arc.output} stays "
                           f"{int(levels[0])} as {arc.related} switches")
        rising = candidate.input_edge == "rise"
        edge = "rise" if levels[1] == rising else "fall"
        if candidate.output_edge != edge:
            raise ArcError(f"{arc.key}: side state {state} gives {arc.output} a {edge} edge as {arc.related} goes "
                           f"{candidate.input_edge}, not the {candidate.output_edge} the candidate names")


def check_function(cell: str, output: str, inputs: list[str], table: tuple[bool, ...], shipped: str) -> str:
    """Our function string, after proving it equal to the shipped one."""
    ours = logic.to_liberty(table, inputs)
    try:
        same = logic.equivalent(logic.parse_function(ours), logic.parse_function(shipped), inputs)
    except logic.LogicError as error:
        raise ArcError(f"{cell} {output}: shipped function {shipped!r}: {error}") from error
    if not same:
        raise ArcError(f"{cell} {output}: the netlist gives {ours}, the shipped Liberty says {shipped}")
    return ours
