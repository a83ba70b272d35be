import json
import math
from dataclasses import dataclass
from pathlib import Path

from obwire.cells import logic
from obwire.liberty import read as liberty_read

AXIS_TOLERANCE = 1e-6        # relative, a written axis point against the stored one
EDGES = ("rise", "fall")


class StateError(Exception):
    pass


@dataclass(frozen=True)
class ArcStates:
    """The side state that the stored tables carry at every point of one arc, by output edge."""
    related: str
    output: str
    slews: tuple
    loads: tuple
    rows: dict               # output edge -> rows by slew of states, each ((pin, level), ...) sorted by pin
    inputs: dict = None      # output edge -> rows by slew of the input edge of each state
    receivers: dict = None   # input edge -> rows by slew of (state, output edge) that each receiver came from
    carried: dict = None     # output edge -> every (state, input edge) whose figures the tables took the largest of

    @property
    def place(self) -> str:
        return f"{self.related}->{self.output}"

    def match_axes(self, slews, loads, where: str) -> None:
        """The written table must sit on the stored grid, or its points cannot be given a state."""
        for name, written, stored in (("slew", slews, self.slews), ("load", loads, self.loads)):
            if len(written) != len(stored) or any(abs(a - b) > AXIS_TOLERANCE * abs(b)
                                                  for a, b in zip(written, stored)):
                raise StateError(f"{where}: the written {name} axis {list(written)} is not the stored one "
                                 f"{list(stored)}")

    def around(self, edge: str, slew: float, load: float) -> tuple:
        """The distinct states at the grid points a lookup at (slew, load) weights, in table order."""
        if edge not in self.rows:
            raise StateError(f"{self.place}: no stored states for the {edge} edge")
        return self.distinct(slew, load, lambda i, j: self.rows[edge][i][j])

    def causes(self, edge: str, slew: float, load: float) -> tuple:
        """The (state, input edge) causes that a lookup of an output edge stands for.

        Tables that store their carried causes took every figure at its largest over all of them, so each is
        a cause everywhere. Older tables give the causes at the grid points the lookup weights.
        """
        if edge not in self.rows or not self.inputs or edge not in self.inputs:
            raise StateError(f"{self.place}: no stored causes for the {edge} edge")
        if self.carried is not None:
            return self.carried[edge]
        return self.distinct(slew, load, lambda i, j: (self.rows[edge][i][j], self.inputs[edge][i][j]))

    def receiver_causes(self, input_edge: str, slew: float, load: float) -> tuple:
        """The (state, output edge) causes whose C1 and C2 the receiver tables of an input edge stand for.

        Tables that store their carried causes took each of C1 and C2 at its largest over every cause of the
        input edge. Older tables give the states their receiver points took around the lookup.
        """
        if self.carried is not None:
            return tuple((state, edge) for edge in EDGES for state, cause in self.carried[edge] if cause == input_edge)
        if not self.receivers or input_edge not in self.receivers:
            raise StateError(f"{self.place}: the stored tables name no state for its {input_edge} receiver tables")
        return self.distinct(slew, load, lambda i, j: self.receivers[input_edge][i][j])

    def distinct(self, slew: float, load: float, value) -> tuple:
        """value(i, j) at every grid point a lookup at (slew, load) weights, once each, in table order."""
        found = []
        for i in span(self.slews, slew, "slew"):
            for j in span(self.loads, load, "load"):
                item = value(i, j)
                if item not in found:
                    found.append(item)
        return tuple(found)


def span(axis, value: float, name: str) -> list[int]:
    """The grid point at value, or both ends of the interval that holds it."""
    for k, point in enumerate(axis):
        if abs(value - point) <= AXIS_TOLERANCE * abs(point):
            return [k]
    if not axis[0] < value < axis[-1]:
        raise StateError(f"{name} {value:g} lies outside the stored axis {axis[0]:g} to {axis[-1]:g}")
    upper = next(k for k, point in enumerate(axis) if point > value)
    return [upper - 1, upper]


def other(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def edge_through(tree, related: str, state: tuple, edge: str) -> str:
    """The edge on the far side of the arc, in or out, when the related pin switches in this side state."""
    held = {pin: bool(level) for pin, level in state}
    return edge if logic.evaluate(tree, {**held, related: True}) else other(edge)


def receiver_edge(sense: str, input_edge: str) -> str:
    """The output edge whose delay table chose the state of an input edge's receiver tables.

    The characteriser takes the receiver of an input edge from its slowest state by delay, which on a unate
    arc is the state its one output edge carries. A non-unate arc switches both output edges from one input
    edge, and the stored tables do not say which of them the receiver came from.
    """
    if sense == "positive_unate":
        return input_edge
    if sense == "negative_unate":
        return "fall" if input_edge == "rise" else "rise"
    raise StateError(f"timing sense {sense!r}: the stored tables name no state for its receiver tables")


def slowest(figures: dict):
    """The state whose reference has the largest delay; equal delays keep the first state given."""
    if not figures:
        raise StateError("no state to choose from")
    for state, value in figures.items():
        if not math.isfinite(value.delay):
            raise StateError(f"state {text(state)} has a delay of {value.delay}")
    return max(figures, key=lambda state: figures[state].delay)


def text(state: tuple) -> str:
    return " ".join(f"{pin}={level}" for pin, level in state) or "none"


# STORED TABLES

def tables_path(build: Path, corner_short: str, cell: str) -> Path:
    return Path(build) / "tables" / corner_short / f"{cell}.json"


def written_origin(library: Path) -> tuple[str, str]:
    """The revision and date that the writer copies from the stored tables' provenance."""
    group = liberty_read._parse(library, [])
    found = []
    for key in ("revision", "date"):
        value = liberty_read._single(group, key, str(library))
        if value is None:
            raise StateError(f"{library}: library attribute {key} is missing, so its stored tables cannot be "
                             f"matched to it")
        found.append(liberty_read._text(value))
    return found[0], found[1]


def read_states(library: Path, tables: Path, cell: str, inputs: list[str], functions: dict) -> dict:
    """Stored states of every arc of one cell, by (related, output), checked against the written Liberty.

    functions maps each output to its written function, which every stored state must sensitise.
    """
    library, tables = Path(library), Path(tables)
    command = f"obwire lib --cells {cell}"
    if not tables.is_file():
        raise StateError(f"{tables}: no stored tables for {cell}, and the side states are read from them "
                         f"(run {command})")
    try:
        data = json.loads(tables.read_text())
    except ValueError as error:
        raise StateError(f"{tables}: not a table file ({error})") from error
    if not isinstance(data, dict) or data.get("cell") != cell:
        raise StateError(f"{tables}: holds no tables of {cell}")
    origin = data.get("provenance")
    stored = (origin.get("commit"), origin.get("written")) if isinstance(origin, dict) else (None, None)
    written = written_origin(library)
    if stored != written:
        raise StateError(f"{library} was written at revision {written[0]}, {written[1]}, and {tables} holds the "
                         f"tables of {stored[0]}, {stored[1]}; write the Liberty again from its tables")
    arcs = data.get("arcs")
    if not isinstance(arcs, list) or not arcs:
        raise StateError(f"{tables}: no arcs")
    found = {}
    for number, arc in enumerate(arcs):
        states = arc_states(arc, f"{tables}: arc {number}", inputs, functions)
        if (states.related, states.output) in found:
            raise StateError(f"{tables}: arc {states.place} is stored twice")
        found[(states.related, states.output)] = states
    return found


def arc_states(arc, where: str, inputs: list[str], functions: dict) -> ArcStates:
    if not isinstance(arc, dict):
        raise StateError(f"{where}: not an arc entry")
    related, output = arc.get("related"), arc.get("output")
    if related not in inputs or output not in functions:
        raise StateError(f"{where}: arc {related}->{output} is not an arc of the written cell")
    where = f"{where} ({related}->{output})"
    slews, loads = (axis(arc.get(name), f"{where} {name}") for name in ("slews", "loads"))
    worst = arc.get("worst_state")
    if not isinstance(worst, dict) or set(worst) != set(EDGES):
        raise StateError(f"{where}: worst_state must hold the rise and fall edges")
    try:
        tree = logic.parse_function(functions[output])
    except logic.LogicError as error:
        raise StateError(f"{where}: function {functions[output]!r}: {error}") from error
    sides = sorted(pin for pin in inputs if pin != related)
    rows = {}
    for edge in EDGES:
        table = worst[edge]
        check_shape(table, slews, loads, f"{where}: worst_state {edge}")
        rows[edge] = tuple(tuple(state(entry, f"{where} worst_state {edge}", related, sides, tree) for entry in row)
                           for row in table)

    # Input edges of the delay tables
    # Within one side state an arc is unate, so each state's input edge follows from the function, and a
    # stored one must agree with it.
    stored_inputs = arc.get("worst_input_edge")
    if stored_inputs is not None and (not isinstance(stored_inputs, dict) or set(stored_inputs) != set(EDGES)):
        raise StateError(f"{where}: worst_input_edge must hold the rise and fall edges")
    inputs = {}
    for edge in EDGES:
        derived = tuple(tuple(edge_through(tree, related, entry, edge) for entry in row) for row in rows[edge])
        if stored_inputs is not None:
            check_shape(stored_inputs[edge], slews, loads, f"{where}: worst_input_edge {edge}")
            if tuple(tuple(row) for row in stored_inputs[edge]) != derived:
                raise StateError(f"{where}: worst_input_edge {edge} names an input edge that its state's function "
                                 f"does not give")
        inputs[edge] = derived
    return ArcStates(related, output, slews, loads, rows, inputs, receiver_states(arc, where, related, sides, tree,
                                                                                  rows, slews, loads),
                     carried_causes(arc, where, related, sides, tree, rows, inputs))


def carried_causes(arc: dict, where: str, related: str, sides: list[str], tree, rows: dict, inputs: dict) -> dict:
    """The causes of each output edge that the tables took their figures from, which must hold every stored one."""
    stored = arc.get("carried")
    if stored is None:
        return None
    if not isinstance(stored, dict) or set(stored) != set(EDGES):
        raise StateError(f"{where}: carried must hold the rise and fall edges")
    found = {}
    for edge in EDGES:
        label = f"{where} carried {edge}"
        if not isinstance(stored[edge], list) or not stored[edge]:
            raise StateError(f"{label}: no causes")
        causes = []
        for entry in stored[edge]:
            if not isinstance(entry, dict) or set(entry) != {"side", "input_edge"}:
                raise StateError(f"{label}: entry {entry!r} must hold side and input_edge")
            held = state(entry["side"], label, related, sides, tree)
            if edge_through(tree, related, held, entry["input_edge"]) != edge:
                raise StateError(f"{label}: state {text(held)} with {related} on its {entry['input_edge']} edge does "
                                 f"not give a {edge} output")
            if (held, entry["input_edge"]) not in causes:
                causes.append((held, entry["input_edge"]))
        missing = {cause for row_states, row_inputs in zip(rows[edge], inputs[edge])
                   for cause in zip(row_states, row_inputs)} - set(causes)
        if missing:
            raise StateError(f"{label}: the delay table took {', '.join(text(s) for s, _ in sorted(missing))}, which "
                             f"is not carried")
        found[edge] = tuple(causes)
    return found


def receiver_states(arc: dict, where: str, related: str, sides: list[str], tree, rows: dict, slews, loads) -> dict:
    """The state and output edge of every receiver point, by input edge.

    Tables written before the state was stored carry none. On a unate arc the receiver then came from the state
    of the one output edge its input edge gives. Any other arc without them gets none, and a check that asks
    for its receiver states fails.
    """
    stored = arc.get("receiver_state")
    found = {}
    if stored is None:
        if arc.get("sense") not in ("positive_unate", "negative_unate"):
            return None
        edges = {edge: receiver_edge(arc["sense"], edge) for edge in EDGES}
        for edge, output_edge in edges.items():
            found[edge] = tuple(tuple((entry, output_edge) for entry in row) for row in rows[output_edge])
        return found
    if not isinstance(stored, dict) or set(stored) != set(EDGES):
        raise StateError(f"{where}: receiver_state must hold the rise and fall input edges")
    for edge in EDGES:
        label = f"{where} receiver_state {edge}"
        check_shape(stored[edge], slews, loads, label)
        table = []
        for row in stored[edge]:
            line = []
            for entry in row:
                if not isinstance(entry, dict) or set(entry) != {"side", "output_edge"}:
                    raise StateError(f"{label}: entry {entry!r} must hold side and output_edge")
                held = state(entry["side"], label, related, sides, tree)
                if entry["output_edge"] != edge_through(tree, related, held, edge):
                    raise StateError(f"{label}: state {text(held)} gives a {edge_through(tree, related, held, edge)} "
                                     f"output, not the stored {entry['output_edge']!r}")
                line.append((held, entry["output_edge"]))
            table.append(tuple(line))
        found[edge] = tuple(table)
    return found


def check_shape(table, slews, loads, where: str) -> None:
    if (not isinstance(table, list) or len(table) != len(slews)
            or any(not isinstance(row, list) or len(row) != len(loads) for row in table)):
        raise StateError(f"{where} is not {len(slews)} by {len(loads)}")


def axis(values, where: str) -> tuple:
    if (not isinstance(values, list) or len(values) < 2
            or any(not isinstance(v, (int, float)) or not math.isfinite(v) for v in values)
            or any(b <= a for a, b in zip(values, values[1:]))):
        raise StateError(f"{where}: not a rising axis of two points or more")
    return tuple(float(v) for v in values)


def state(entry, where: str, related: str, sides: list[str], tree) -> tuple:
    """One stored state, which must hold every side pin at 0 or 1 and let the related pin switch the output."""
    if not isinstance(entry, dict) or sorted(entry) != sides:
        raise StateError(f"{where}: state {entry!r} must hold exactly {', '.join(sides) or 'no pins'}")
    if any(level not in (0, 1) or isinstance(level, bool) for level in entry.values()):
        raise StateError(f"{where}: state {entry!r} holds a level other than 0 or 1")
    held = {pin: bool(level) for pin, level in entry.items()}
    if logic.evaluate(tree, {**held, related: False}) == logic.evaluate(tree, {**held, related: True}):
        raise StateError(f"{where}: state {text(tuple(sorted(entry.items())))} does not let {related} switch "
                         f"the output")
    return tuple(sorted(entry.items()))
