import itertools
import math
import re
import resource
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from obwire import kit as kit_module
from obwire import measure, tasks
from obwire.cells import arcs as arcs_module
from obwire.cells import characterise, grid, logic
from obwire.cells import table as cell_table
from obwire.cells.ccs import swing_crossing
from obwire.cells.delay import Figures, Thresholds, input_time, levels, output_figures
from obwire.checks import ccs as ccs_check
from obwire.checks import states as states_module
from obwire.corners import corner as find_corner
from obwire.liberty import read as liberty_read
from obwire.spice import raw, session
from obwire.text import NUMBER, TclTemplate

CORNER = "tt"
LOADS = (0.075, 0.01)        # pF, lumped on the driver output
GRID_LOAD = 0.075            # pF, grid rows take the stored load nearest this
FRACTION = 0.05
ABSOLUTE = 0.002             # ns
SETTLE_TRANSITIONS = 10      # stop time past the ramp, in output transitions
STEPS_PER_EDGE = 100         # largest step is this fraction of the faster of ramp and output edge
SMALLEST_STEP = 0.0001       # ns
STA_TEMPLATE = Path(__file__).resolve().parents[2] / "sta" / "prima.tcl"
CALCULATORS = {"prima": "prima", "ccs_ceff": "ccs_ceff", "dmp": "dmp_ceff_elmore"}
GATING = ("ccs_ceff", "dmp")
OWN = "own"                  # the written vector integrated into its own load
INSTANCE = "u_drv"
EDGE_MARK = {"rise": "^", "fall": "v"}
PENDING_KEY = "prima"
PENDING_LIST = Path("signoff/pending")


class PrimaError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    cell: str
    related: str
    output: str
    input_edge: str
    output_edge: str
    slew: float              # ns
    load: float              # pF
    grid: bool = False       # a stored grid slew and load, nothing interpolated
    states: tuple = ()       # side states the written table carries at the grid points its lookup here weights
    edges: tuple = ()        # the input edge of each state, where a non-unate arc's causes switch the pin either way

    def edge_of(self, state: tuple) -> str:
        """The input edge that the reference of a state switches its pin on."""
        return self.edges[self.states.index(state)] if self.edges else self.input_edge


@dataclass(frozen=True)
class Vector:
    reference_time: float    # ns
    times: tuple             # ns
    rates: tuple             # V/ns, the current over its own load


@dataclass(frozen=True)
class Comparison:
    name: str
    value: float
    reference: float
    source: str = "prima"

    @property
    def difference(self) -> float:
        return self.value - self.reference

    @property
    def bound(self) -> float:
        return max(FRACTION * abs(self.reference), ABSOLUTE)

    @property
    def usage(self) -> float:
        return abs(self.difference) / self.bound if math.isfinite(self.difference) else math.inf

    @property
    def passes(self) -> bool:
        """False for a NaN on either side as well as for a miss."""
        return (math.isfinite(self.value) and math.isfinite(self.reference)
                and not grid.exceeds(self.value, self.reference, FRACTION, ABSOLUTE))

    @property
    def percent(self) -> float:
        return 100 * self.difference / self.reference if self.reference else math.inf


@dataclass(frozen=True)
class Row:
    point: Point
    reference: Figures       # ngspice
    figures: dict            # source -> Figures; every calculator, and own on grid rows
    state: tuple = ()        # the side state of the reference, the slowest of the point's states

    def comparisons(self, *sources: str) -> list[Comparison]:
        result = []
        for source in sources:
            if source not in self.figures:
                raise PrimaError(f"no {source} figures at {describe(self.point)}")
            value = self.figures[source]
            result += [Comparison("delay", value.delay, self.reference.delay, source),
                       Comparison("slew", value.slew, self.reference.slew, source)]
        return result

    def agrees(self, *sources: str) -> bool:
        return all(comparison.passes for comparison in self.comparisons(*sources))

    @property
    def passes(self) -> bool:
        return self.agrees(*GATING)


@dataclass
class Verdict:
    gate_misses: list[Row]
    pending: list[str]       # prima misses on vectors whose own integral meets ngspice
    vector_misses: list[str]  # prima misses that the vectors cannot clear

    @property
    def passes(self) -> bool:
        return not self.gate_misses and not self.vector_misses


@dataclass
class CellPlan:
    cell: str
    library: Path
    header: liberty_read.Header
    ports: arcs_module.Ports
    subcircuit: str
    sides: dict              # related pin -> {side pin: level}, the tie-offs of the OpenSTA netlist
    senses: dict             # related pin -> timing sense
    points: list[Point]
    transitions: dict        # (related, output edge) -> written transition table
    loads: dict = field(default_factory=dict)  # related pin -> loads in STA run order
    ties: dict = field(default_factory=dict)   # related pin -> [(tie-off, (input edge, output edge) pairs)]


# CHOICES

def chosen_slews(axis) -> list[float]:
    """Midpoints of the first, a middle and the last interval of a slew axis."""
    middles = grid.midpoints(axis) if len(axis) >= 2 else []
    if not middles:
        raise PrimaError(f"slew axis {list(axis)} has no interval")
    picked = [middles[0], middles[len(middles) // 2], middles[-1]]
    return list(dict.fromkeys(picked))


def grid_slews(axis) -> list[float]:
    """Lower ends of the middle and the last interval, the same intervals chosen_slews samples."""
    if len(axis) < 2:
        raise PrimaError(f"slew axis {list(axis)} has no interval")
    intervals = len(axis) - 1
    return list(dict.fromkeys([float(axis[intervals // 2]), float(axis[-2])]))


def nearest_load(axis, target: float) -> float:
    if not axis:
        raise PrimaError("load axis is empty")
    return float(min(axis, key=lambda load: abs(load - target)))


def check_axes(table: liberty_read.Table, slew: float, load: float, where: str) -> None:
    try:
        grid.within_axes(table.index_1, table.index_2, slew, load)
    except grid.AxisError as error:
        raise PrimaError(f"{where}: {error}; OpenSTA would fall back to NLDM there") from error


def output_edge(sense: str | None, input_edge: str) -> str:
    if sense == "positive_unate":
        return input_edge
    if sense == "negative_unate":
        return "fall" if input_edge == "rise" else "rise"
    raise PrimaError(f"timing sense {sense!r} is not supported")


def output_edges(sense: str | None, input_edge: str) -> tuple:
    """The output edges that an input edge gives through the arc, both of them on a non-unate arc."""
    if sense == "non_unate":
        return ("rise", "fall")
    return (output_edge(sense, input_edge),)


def select_ties(function: str, inputs: list[str], related: str) -> list[tuple[dict, set]]:
    """Tie-offs of a non-unate arc's OpenSTA runs, a following state and an inverting one.

    OpenSTA propagates the tied levels and times only the edges they let through, so each pair of edges is
    timed under a state that gives it. The written arc has no when, so the tables read are the same.
    """
    tree = logic.parse_function(function)
    others = [pin for pin in inputs if pin != related]
    found = {}
    for levels in itertools.product((0, 1), repeat=len(others)):
        held = {pin: bool(level) for pin, level in zip(others, levels)}
        low, high = (logic.evaluate(tree, {**held, related: level}) for level in (False, True))
        if low != high:
            found.setdefault(high, dict(zip(others, levels)))
    if set(found) != {False, True}:
        raise PrimaError(f"{related} does not switch {function} both ways, so its arc is not non-unate")
    return [(found[True], {("rise", "rise"), ("fall", "fall")}), (found[False], {("rise", "fall"), ("fall", "rise")})]


def sensitising_sides(function: str, inputs: list[str], related: str) -> dict[str, int]:
    """The one side state in which the related pin switches the output."""
    tree = logic.parse_function(function)
    others = [pin for pin in inputs if pin != related]
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        held = {pin: bool(level) for pin, level in side.items()}
        if logic.evaluate(tree, {**held, related: False}) != logic.evaluate(tree, {**held, related: True}):
            states.append(side)
    if len(states) != 1:
        raise PrimaError(f"{related} switches {function} in {len(states)} side states; "
                         f"the check holds exactly one")
    return states[0]


def worst(rows: list[Row], *sources: str) -> tuple[Row, Comparison]:
    """The comparison that uses the largest share of its bound."""
    if not rows or not sources:
        raise PrimaError("no rows to compare")
    pairs = [(row, comparison) for row in rows for comparison in row.comparisons(*sources)]
    return max(pairs, key=lambda pair: pair[1].usage)


# PLANNING

def library_paths(paths, build: Path) -> list[Path]:
    """The libraries given, or the lumped cells' written ones, of which every cell of the CI sample must exist."""
    if paths:
        chosen = [Path(p) for p in paths]
    else:
        written = {cell: build / "lib" / CORNER / f"{cell}.lib" for cell in cell_table.names("lumped")}
        ci = set(cell_table.names("ci"))
        chosen = [path for cell, path in written.items() if cell in ci or path.is_file()]
        left = [cell for cell, path in written.items() if path not in chosen]
        if left:
            print(f"prima: {', '.join(left)} not built here, so not timed; their rows stand as they are")
    missing = [str(p) for p in chosen if not p.is_file()]
    if missing:
        raise PrimaError(f"library missing: {', '.join(missing)}")
    return chosen


def plan_cell(path: Path, kit, vdd: float, tables: Path) -> CellPlan:
    """Points of one written library, each with the side states its stored tables carry there."""
    cell = path.stem
    header, cells = liberty_read.read_library(path, [cell])
    shipped = cells[cell]
    if "VDD" not in header.voltage_map or abs(header.voltage_map["VDD"] - vdd) > 1e-9:
        raise PrimaError(f"{path}: voltage_map VDD must be {vdd} V for prima")
    subcircuit = kit.subcircuit(cell)
    outputs = [pin.name for pin in shipped.pins.values() if pin.direction == "output"]
    if len(outputs) != 1:
        raise PrimaError(f"{path}: {cell} has {len(outputs)} outputs; the check drives one")
    ports = arcs_module.ports(subcircuit, outputs)
    functions = {}
    for output in outputs:
        if not shipped.pins[output].function:
            raise PrimaError(f"{path}: {cell} {output} has no function")
        functions[output] = shipped.pins[output].function
    stored = states_module.read_states(path, tables, cell, ports.inputs, functions)
    points, sides, senses, transitions, ties = [], {}, {}, {}, {}
    for arc in shipped.arcs:
        if arc.related_pin in sides:
            raise PrimaError(f"{path}: {cell} has more than one arc from {arc.related_pin}")
        where = f"{cell} {arc.related_pin}->{arc.pin}"
        if (arc.related_pin, arc.pin) not in stored:
            raise PrimaError(f"{path}: {where} has no stored side states in {tables}")
        arc_states = stored[(arc.related_pin, arc.pin)]

        # The written arc has no when, so OpenSTA times it alike under every sensitising tie-off.
        sides[arc.related_pin] = dict(arc_states.rows["rise"][0][0])
        senses[arc.related_pin] = arc.timing_sense
        if arc.timing_sense == "non_unate":
            ties[arc.related_pin] = select_ties(functions[arc.pin], ports.inputs, arc.related_pin)
        else:
            ties[arc.related_pin] = [(sides[arc.related_pin], {(edge, output_edge(arc.timing_sense, edge))
                                                               for edge in ("rise", "fall")})]
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            if name not in arc.tables:
                raise PrimaError(f"{path}: {where} has no {name} table")
            arc_states.match_axes(arc.tables[name].index_1, arc.tables[name].index_2, f"{path}: {where} {name}")
        for edge in ("rise", "fall"):
            table = arc.tables[f"{edge}_transition"]
            transitions[(arc.related_pin, edge)] = (table.index_1, table.index_2, table.values)
        # Each output edge of a non-unate arc is timed from both input edges, and each is held to the
        # slowest of the causes the stored tables carry around it, whichever input edge they switch.
        for input_edge in ("rise", "fall"):
            for edge in output_edges(arc.timing_sense, input_edge):
                table = arc.tables[f"cell_{edge}"]
                middles = chosen_slews(arc.tables["cell_rise"].index_1)
                places = [(slew, load, False) for load in LOADS for slew in middles]
                load = nearest_load(table.index_2, GRID_LOAD)
                places += [(slew, load, True) for slew in grid_slews(table.index_1)]
                for slew, load, gridded in places:
                    check_axes(table, slew, load, where)
                    causes = arc_states.causes(edge, slew, load)
                    if arc.timing_sense != "non_unate" and any(cause != input_edge for _, cause in causes):
                        raise PrimaError(f"{path}: {where} is {arc.timing_sense}, but its stored {edge} tables "
                                         f"carry a cause on the other input edge")
                    edges = tuple(cause for _, cause in causes) if arc.timing_sense == "non_unate" else ()
                    points.append(Point(cell, arc.related_pin, arc.pin, input_edge, edge, slew, load, grid=gridded,
                                        states=tuple(state for state, _ in causes), edges=edges))
    if not points:
        raise PrimaError(f"{path}: {cell} has no timing arcs")
    loads = {related: list(dict.fromkeys(p.load for p in points if p.related == related)) for related in sides}
    return CellPlan(cell, path, header, ports, subcircuit, sides, senses, points, transitions, loads, ties)


# NGSPICE REFERENCE

# The reference that the calculators are judged against holds its step to the faster of the input ramp
# and the output edge, and runs well past the edge.
STEPS = characterise.Steps(per_transition=STEPS_PER_EDGE, per_ramp=STEPS_PER_EDGE, smallest=SMALLEST_STEP,
                           settle=SETTLE_TRANSITIONS, margin=0.2)


def delay_job(setting: characterise.Setting, ports: arcs_module.Ports, sense: str, settle: dict, runs: list,
              folder: Path, other_load: float | None = None) -> tuple[characterise.Job, list]:
    """One arc deck session over (point, side state) runs of one related pin and output."""
    if not runs:
        raise PrimaError("no runs for an arc deck session")
    first = runs[0][0]
    candidates = list(dict.fromkeys(arcs_module.Candidate(state, point.edge_of(state), point.output_edge)
                                    for point, state in runs))
    arc = arcs_module.Arc(first.related, first.output, sense, candidates)
    points = [(candidates.index(arcs_module.Candidate(state, point.edge_of(state), point.output_edge)), point.slew,
               point.load) for point, state in runs]
    return characterise.Job(setting, str(folder), ports, arc, list(range(len(candidates))), points, settle,
                            STEPS, other_load=other_load), runs


def reference_jobs(plan: CellPlan, corner, models: Path, folder: Path) -> list[tuple[characterise.Job, list]]:
    """One arc deck session per related pin, both input edges and every side state of its points in it."""
    netlist = folder / f"{plan.cell}.spice"
    netlist.write_text(plan.subcircuit)
    header = plan.header
    setting = characterise.Setting(plan.cell, corner.short, corner.process, corner.vdd, corner.temperature,
                                   str(models), str(netlist.resolve()), dict(header.thresholds),
                                   header.slew_derate_from_library, characterise.ramp_ratio(header))
    jobs = []
    for related in plan.sides:
        members = [point for point in plan.points if point.related == related]
        stateless = [point for point in members if not point.states]
        if stateless:
            raise PrimaError(f"{describe(stateless[0])}: no side state to simulate")
        runs = [(point, state) for point in members for state in point.states]
        settle = {edge: plan.transitions[(related, edge)] for edge in ("rise", "fall")}
        jobs.append(delay_job(setting, plan.ports, plan.senses[related], settle, runs, folder / f"ngspice_{related}"))
    return jobs


def reduce_point(plot, point: Point, thresholds: Thresholds, edge: str | None = None) -> Figures:
    time = plot["time"] * 1e9
    t_in = input_time(time, plot[f"v({arcs_module.node(point.related)})"], edge or point.input_edge, point.slew,
                      thresholds)
    return output_figures(time, plot[f"v({arcs_module.node(point.output)})"], point.output_edge, t_in, thresholds)


def simulate(job: characterise.Job, runs: list) -> dict[tuple, Figures]:
    """ngspice delay and slew of every (point, side state) run of a session."""
    points = characterise.session_points(job, 1.0)
    raws = session.run(characterise.arc_deck(job, points), Path(job.folder), points)
    setting = job.setting
    thresholds = Thresholds(setting.thresholds, setting.derate, setting.vdd)
    figures = {}
    for (point, state), run in zip(runs, points):
        plot = raw.read_single(raws[run.name])
        try:
            figures[(point, state)] = reduce_point(plot, point, thresholds, point.edge_of(state))
        except measure.MeasureError as error:
            raise PrimaError(f"{describe(point)} {states_module.text(state)}: {error}; raw kept in "
                             f"{raws[run.name]}") from error
        raws[run.name].unlink()
    return figures


def slowest_reference(point: Point, reference: dict) -> tuple[tuple, Figures]:
    """The state of the largest delay among a point's states, and the largest delay and slew of them all.

    The written tables take each figure at its largest over the carried states, so the reference does too.
    """
    found = {state: reference[(point, state)] for state in point.states if (point, state) in reference}
    if not point.states or len(found) != len(point.states):
        raise PrimaError(f"{describe(point)}: ngspice ran {len(found)} of its {len(point.states)} side states")
    try:
        state = states_module.slowest(found)
    except states_module.StateError as error:
        raise PrimaError(f"{describe(point)}: {error}") from error
    slews = [value.slew for value in found.values()]
    if not all(math.isfinite(slew) for slew in slews):
        raise PrimaError(f"{describe(point)}: a side state has a slew of {slews}")
    return state, Figures(found[state].delay, max(slews))


# OWN INTEGRAL

def read_vectors(path: Path, cell: str, output: str) -> dict[tuple, Vector]:
    """Every output current vector of one cell, keyed by (related pin, output edge, slew, load)."""
    try:
        library = ccs_check._library(path)
        units = ccs_check._units(library, path)
    except liberty_read.LibertyError as error:
        raise PrimaError(f"cannot read the vectors: {error}") from error
    groups = [group for group in library.get_groups("cell") if liberty_read._group_name(group, str(path)) == cell]
    if len(groups) != 1:
        raise PrimaError(f"{path}: cell {cell} found {len(groups)} times")
    found = {}
    for name, pin in ccs_check._pins(groups[0], f"{path}: cell {cell}"):
        if name != output:
            continue
        for timing in pin.get_groups("timing"):
            where = f"{path}: {cell} pin {name}"
            related = liberty_read._single(timing, "related_pin", where)
            if related is None:
                raise PrimaError(f"{where}: timing group without related_pin")
            related = liberty_read._text(related)
            for edge in ("rise", "fall"):
                for group in timing.get_groups(f"output_current_{edge}"):
                    for number, vector in enumerate(group.get_groups("vector"), 1):
                        label = f"{where} arc {related} output_current_{edge} vector {number}"
                        key, value = read_vector(vector, units, label)
                        key = (related, edge) + key
                        if key in found:
                            raise PrimaError(f"{label}: a second vector at slew {key[2]:g} ns, load {key[3]:g} pF")
                        found[key] = value
    if not found:
        raise PrimaError(f"{path}: {cell} pin {output} holds no output current vectors")
    return found


def read_vector(vector, units: ccs_check.Units, where: str) -> tuple[tuple, Vector]:
    reference = liberty_read._single(vector, "reference_time", where)
    if reference is None:
        raise PrimaError(f"{where}: reference_time is missing")
    slew = ccs_check._point(vector, "index_1", where) * units.time / 1e-9
    load = ccs_check._point(vector, "index_2", where) * units.capacitance
    times = ccs_check._axis(vector, "index_3", where)
    currents = ccs_check._axis(vector, "values", where)
    if len(times) != len(currents) or len(times) < 2:
        raise PrimaError(f"{where}: {len(currents)} values for {len(times)} index_3 times")
    if load <= 0:
        raise PrimaError(f"{where}: load is not positive")
    to_ns = units.time / 1e-9
    rates = tuple(current * units.current / load * 1e-9 for current in currents)
    value = Vector(liberty_read._number(reference, where) * to_ns, tuple(t * to_ns for t in times), rates)
    return (slew, load / 1e-12), value


def vector_at(vectors: dict, point: Point) -> Vector:
    matches = [vector for (related, edge, slew, load), vector in vectors.items()
               if (related, edge) == (point.related, point.output_edge)
               and abs(slew - point.slew) <= 1e-7 * point.slew and abs(load - point.load) <= 1e-7 * point.load]
    if len(matches) != 1:
        raise PrimaError(f"{len(matches)} written {point.output_edge} vectors at this grid point")
    return matches[0]


def swing_time(times, rates, target: float) -> float:
    """First time the integrated voltage has moved `target` volts off its rail."""
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise PrimaError("vector times go backwards")
    crossing = swing_crossing(times, rates, target)
    if crossing is None:
        raise PrimaError(f"the integral never reaches {target:.3f} V")
    return crossing


def own_figures(vector: Vector, edge: str, vdd: float, header: liberty_read.Header) -> Figures:
    """Delay and slew of a vector integrated into its own load, from its first sample on the rail."""
    level = levels(header.thresholds, edge)
    sign = 1.0 if edge == "rise" else -1.0
    rates = [sign * rate for rate in vector.rates]

    def at(fraction: float) -> float:
        return swing_time(vector.times, rates, (fraction if edge == "rise" else 1.0 - fraction) * vdd)

    middle = at(level.middle)
    slew = abs(at(level.upper) - at(level.lower)) / header.slew_derate_from_library
    return Figures(middle - vector.reference_time, slew)


def integrate_grid(plan: CellPlan, vdd: float) -> dict[Point, Figures]:
    vectors = read_vectors(plan.library, plan.cell, plan.ports.outputs[0])
    figures = {}
    for point in plan.points:
        if point.grid:
            try:
                figures[point] = own_figures(vector_at(vectors, point), point.output_edge, vdd, plan.header)
            except PrimaError as error:
                raise PrimaError(f"{plan.library}: {describe(point)}: {error}") from error
    return figures


# OPENSTA

def verilog_text(design: str, cell: str, ports: arcs_module.Ports, related: str, sides: dict) -> str:
    # Side inputs are tied off here. The output pin carries the worst slew over every arc into it,
    # and a case analysis on the other inputs does not remove theirs.
    output = ports.outputs[0]
    connections = []
    for pin in ports.inputs + ports.outputs:
        connections.append(f".{pin}(1'b{sides[pin]})" if pin in sides else f".{pin}({pin})")
    return "\n".join([f"module {design} ({related}, {output});", f"  input {related};", f"  output {output};",
                      f"  {cell} {INSTANCE} ({', '.join(connections)});", "endmodule", ""])


def spef_text(design: str, output: str, load: float) -> str:
    return "\n".join([
        '*SPEF "IEEE 1481-1998"', f'*DESIGN "{design}"', '*DATE ""', '*VENDOR "obwire"', '*PROGRAM "obwire"',
        '*VERSION "0.1.0"', '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"', "*DIVIDER /", "*DELIMITER :",
        "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "",
        f"*D_NET {output} {load:.9g}", "*CONN", f"*P {output} O", f"*I {INSTANCE}:{output} O", "*CAP",
        f"1 {INSTANCE}:{output} {load:.9g}", "*END", ""])


def sta_script(plan: CellPlan, related: str, load: float, files: dict, calculators=tuple(CALCULATORS),
               pairs=None) -> str:
    if not STA_TEMPLATE.is_file():
        raise PrimaError(f"OpenSTA template missing: {STA_TEMPLATE}")
    lines = [f"report_point {CALCULATORS[calculator]} {point.input_edge} {point.output_edge} {point.slew:.9g}"
             for calculator in calculators for point in plan.points
             if point.related == related and point.load == load
             and (pairs is None or (point.input_edge, point.output_edge) in pairs)]
    try:
        return TclTemplate(STA_TEMPLATE.read_text()).substitute(
            cell=plan.cell, related=related, load=f"{load:g}", liberty=plan.library.resolve(),
            output=plan.ports.outputs[0], points="\n".join(lines), **files)
    except (KeyError, ValueError) as error:
        raise PrimaError(f"OpenSTA template: placeholder {error} has no value") from error


# OPENSTA LOG

MARKER = re.compile(r"POINT (\S+) (\S+) (rise|fall) (rise|fall) (\S+)")
INPUT_LINE = re.compile(rf"\s*({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+([\^v]) (\S+) \(in\)\s*")
DRIVER_LINE = re.compile(rf"\s*({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+([\^v]) "
                         rf"{INSTANCE}/(\S+) \((\S+)\)\s*")
BOILERPLATE = [re.compile(pattern) for pattern in (
    r"", r"Startpoint: .*", r"Endpoint: .*", r"Path Group: .*", r"Path Type: .*",
    r"\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*", r"-+",
    rf"\s*{NUMBER}\s+{NUMBER}\s+[\^v] input external delay\s*",
    rf"\s*{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+[\^v] \S+ \(out\)\s*",
    rf"\s*{NUMBER}\s+data arrival time\s*", r"\(Path is unconstrained\)")]
COMPLAINT = re.compile(r"\b(error|warning)\b", re.I)


def same(reported: float, wanted: float) -> bool:
    """Equal to the six decimals of a report, allowing for OpenSTA's single-precision floats."""
    return abs(reported - wanted) <= 5e-7 + 1e-6 * abs(wanted)


def parse_log(text: str, cell: str, output: str, load: float, senses: dict[str, str]) -> dict[tuple, Figures]:
    """Delay and slew per (calculator, pin, input edge, output edge, slew) from an OpenSTA log."""
    complaints = [line.strip() for line in text.splitlines() if COMPLAINT.search(line)]
    if complaints:
        raise PrimaError(f"OpenSTA complained: {'; '.join(complaints[:5])}")
    found, key, inputs = {}, None, 0
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.rstrip()
        where = f"log line {number}"
        marker = MARKER.fullmatch(line)
        if marker:
            close_point(found, key, inputs)
            calculator, pin, edge, out_edge, slew = marker.groups()
            if calculator not in CALCULATORS.values():
                raise PrimaError(f"{where}: calculator {calculator} was not asked for")
            if pin not in senses:
                raise PrimaError(f"{where}: no arc from {pin}")
            if out_edge not in output_edges(senses[pin], edge):
                raise PrimaError(f"{where}: output edge {out_edge} does not follow the arc sense")
            key, inputs = (calculator, pin, edge, out_edge, float(slew)), 0
            if key in found:
                raise PrimaError(f"{where}: point reported twice: {line}")
            continue
        driver = DRIVER_LINE.fullmatch(line)
        if driver and key is not None:
            cap, slew, delay, _, mark, pin, cell_name = driver.groups()
            if (pin, cell_name) != (output, cell) or key in found:
                raise PrimaError(f"{where}: unexpected driver line: {line.strip()}")
            if not same(float(cap), load):
                raise PrimaError(f"{where}: OpenSTA sees {cap} pF, not the {load:g} pF load")
            if mark != EDGE_MARK[key[3]]:
                raise PrimaError(f"{where}: output edge {mark} is not the {key[3]} edge asked for")
            found[key] = Figures(float(delay), float(slew))
            continue
        source = INPUT_LINE.fullmatch(line)
        if source and key is not None:
            _, slew, _, time, mark, pin = source.groups()
            if pin != key[1] or mark != EDGE_MARK[key[2]] or not same(float(slew), key[4]) or float(time) != 0:
                raise PrimaError(f"{where}: input is not the requested edge: {line.strip()}")
            inputs += 1
            continue
        if any(pattern.fullmatch(line) for pattern in BOILERPLATE):
            continue
        raise PrimaError(f"{where}: cannot parse: {line.strip()}")
    close_point(found, key, inputs)
    return found


def close_point(found: dict, key: tuple | None, inputs: int) -> None:
    if key is None:
        return
    if key not in found:
        raise PrimaError(f"no driver line for {' '.join(map(str, key))}")
    if inputs != 1:
        raise PrimaError(f"{inputs} input lines for {' '.join(map(str, key))}")


def run_sta(plan: CellPlan, folder: Path, related: str, load_number: int, load: float,
            scale: float = 1.0, calculators=tuple(CALCULATORS)) -> dict[tuple, Figures]:
    """Every tie-off of one related pin at one load, merged."""
    ties = plan.ties.get(related) or [(plan.sides[related], None)]
    found = {}
    for number, (tie, pairs) in enumerate(ties):
        tag = f"_{number}" if len(ties) > 1 else ""
        found.update(run_tie(plan, folder, related, load_number, load, scale, calculators, tie, pairs, tag))
    return found


def run_tie(plan: CellPlan, folder: Path, related: str, load_number: int, load: float, scale: float,
            calculators, tie: dict, pairs, tag: str) -> dict[tuple, Figures]:
    """The SPEF capacitor is the load times scale, for a library whose capacitance unit is scale times larger."""
    executable = shutil.which("sta")
    if executable is None:
        raise PrimaError("OpenSTA (sta) is not on PATH")
    design = f"prima_{plan.cell.removeprefix(kit_module.LIBRARY + '__')}_{related.lower()}{tag}"
    files = {"design": design, "verilog": f"{design}.v", "spef": f"{design}_{load_number}.spef"}
    (folder / files["verilog"]).write_text(verilog_text(design, plan.cell, plan.ports, related, tie))
    (folder / files["spef"]).write_text(spef_text(design, plan.ports.outputs[0], load * scale))
    script = folder / f"{design}_{load_number}.tcl"
    script.write_text(sta_script(plan, related, load, files, calculators, pairs))
    log = script.with_suffix(".log")
    with open(log, "w") as stream:
        code = tasks.run([executable, "-no_init", "-no_splash", "-exit", script.name], folder, stream)
    if code != 0:
        raise PrimaError(f"OpenSTA exited with {code}; see {log}")
    try:
        return parse_log(log.read_text(errors="replace"), plan.cell, plan.ports.outputs[0], load * scale,
                         plan.senses)
    except PrimaError as error:
        raise PrimaError(f"{log}: {error}") from error


# ISOLATING TESTS

VARIANTS = {"prima neutral": False, "prima neutral longer step": True}
NEUTRAL = "prima neutral"


def variant_figures(plan: CellPlan, folder: Path, related: str, load_number: int, load: float, name: str) -> dict:
    """prima on a copy of the library that differs only in prima's own artefacts: the weight of its 1e-6 S
    leak, the reach of its first step past the load and, for the second copy, the length of its step."""
    from dataclasses import replace

    from obwire.checks import prima_proof

    where = folder / name.replace(" ", "_") / f"{related}_{load_number}"
    where.mkdir(parents=True, exist_ok=True)
    text = plan.library.read_text()
    found = {}
    try:
        for edge in ("rise", "fall"):
            largest = prima_proof.first_step_limit(plan.library, plan.cell, plan.ports.outputs[0], related, edge,
                                                   load)
            copy = where / edge / plan.library.name
            copy.parent.mkdir(exist_ok=True)
            copy.write_text(prima_proof.neutral_library(text, largest, edge, VARIANTS[name]))
            timed = run_sta(replace(plan, library=copy), copy.parent, related, load_number, load,
                            prima_proof.LEAK_SCALE, ("prima",))
            found.update({key: value for key, value in timed.items() if key[0] == "prima" and key[3] == edge})
    except prima_proof.ProofError as error:
        raise PrimaError(f"{plan.library}: {error}") from error
    return found


def sta_figures(plan: CellPlan, folder: Path) -> dict[tuple, Figures]:
    """One OpenSTA run per related pin and load."""
    figures = {}
    for related in plan.sides:
        for load_number, load in enumerate(plan.loads[related]):
            for key, value in run_sta(plan, folder, related, load_number, load).items():
                figures[key + (load,)] = value
    return figures


def lookup(figures: dict, calculator: str, point: Point) -> Figures:
    key = (CALCULATORS[calculator], point.related, point.input_edge, point.output_edge, float(f"{point.slew:.9g}"),
           point.load)
    if key not in figures:
        raise PrimaError(f"OpenSTA reported nothing for {calculator} at {describe(point)}")
    return figures[key]


# VERDICT

def group_key(point: Point) -> tuple:
    return point.cell, point.related, point.input_edge


def groups(rows: list[Row]) -> dict[tuple, list[Row]]:
    result = {}
    for row in rows:
        result.setdefault(group_key(row.point), []).append(row)
    return result


def spoken(values: list[str]) -> str:
    return values[0] if len(values) == 1 else f"{', '.join(values[:-1])} and {values[-1]}"


def pending_reason(rows: list[Row]) -> str:
    misses = [row for row in rows if not row.agrees("prima")]
    slews = sorted({row.point.slew for row in misses})
    if all(not row.agrees("prima") for row in rows if row.point.slew >= slews[0]):
        where = f"at slews of {slews[0]:.3g} ns and over"
    else:
        where = f"at slews of {spoken([f'{slew:.3g}' for slew in slews])} ns"
    row, comparison = worst(misses, "prima")
    figures = (f"{100 * FRACTION:g} percent or {1000 * ABSOLUTE:g} ps {where} (worst {comparison.name} "
               f"{1000 * comparison.difference:+.0f} ps at {row.point.slew:.3g} ns, {1000 * row.point.load:.3g} fF)")
    unexplained = [member for member in misses if not isolating_variant(member)]
    if not unexplained:
        causes = sorted({isolating_variant(member) for member in misses})
        return (f"tool: OpenSTA prima misses {figures}, while the written vector integrated into its own load "
                f"meets ngspice at grid points and every miss is met by "
                f"{spoken([CAUSE_TEXT[cause] for cause in causes])}; NLDM stands in, because ccs_ceff reads NLDM "
                f"on a lumped load")
    tried = [member for member in unexplained if NEUTRAL in member.figures]
    if not tried:
        return (f"open CCS miss: prima misses {figures}, and no copy with its own artefacts neutralised was "
                f"timed, so the miss is not shown to be OpenSTA's")
    row = max(tried, key=lambda member: abs(member.figures[NEUTRAL].delay - member.reference.delay))
    neutral = row.figures[NEUTRAL]
    return (f"open CCS miss: prima misses {figures}; with its leak, first step and step neutralised it still "
            f"reads {1000 * neutral.delay:.0f} ps against ngspice {1000 * row.reference.delay:.0f} ps at "
            f"{row.point.slew:.3g} ns, {1000 * row.point.load:.3g} fF, so the miss is not shown to be OpenSTA's, "
            f"though the written vector integrated into its own load meets ngspice at grid points and NLDM meets "
            f"it on every row")


CAUSE_TEXT = {"prima neutral": "prima with its 1e-6 S driver-node leak a thousandth as large and its first "
                                "step kept from vectors past the load",
              "prima neutral longer step": "the same with its step 4 times longer"}


def isolating_variant(row: Row) -> str | None:
    """The first copy of the library on which prima meets ngspice at this row, if any."""
    for name in VARIANTS:
        if name in row.figures and row.agrees(name):
            return name
    return None


def pending_key(key: tuple) -> str:
    cell, related, input_edge = key
    return f"{PENDING_KEY}:{cell}/{related}/{input_edge}"


def judge(rows: list[Row]) -> Verdict:
    """ccs_ceff and dmp gate. A prima miss is held against the tool only where our own vectors are good."""
    gate_misses = [row for row in rows if not row.passes]
    tool, vectors = [], []
    for key, members in groups(rows).items():
        if all(row.agrees("prima") for row in members):
            continue
        gridded = [row for row in members if row.point.grid]
        bad = [row for row in gridded if not row.agrees(OWN)]
        if gridded and not bad:
            tool.append((pending_key(key), pending_reason(members)))
        elif not gridded:
            vectors.append(f"{pending_key(key)}: prima misses and there is no grid row to test the vectors")
        else:
            row, comparison = worst(bad, OWN)
            vectors.append(f"{pending_key(key)}: prima misses and the written vector's own integral misses "
                           f"ngspice by {error_text(comparison)} ({comparison.name}) at {describe(row.point)}")
    width = max((len(key) for key, _ in tool), default=0)
    return Verdict(gate_misses, [f"{key.ljust(width)}   {reason}" for key, reason in tool], vectors)


# REPORT

def describe(point: Point) -> str:
    return (f"{point.cell} {point.related}->{point.output} {point.input_edge} to {point.output_edge} "
            f"slew {point.slew:g} ns load {point.load:g} pF")


def error_text(comparison: Comparison) -> str:
    percent = 100 * comparison.difference / comparison.reference if comparison.reference else float("inf")
    flag = "" if comparison.passes else " MISS"
    return f"{1000 * comparison.difference:+.1f} ps {percent:+.1f}%{flag}"


def figure_text(comparison: Comparison) -> str:
    flag = "" if comparison.passes else " MISS"
    difference = round(1000 * comparison.difference, 1) + 0.0     # no "-0.0"
    return f"{1000 * comparison.value:.1f} ({difference:+.1f}){flag}"


SOURCES = (OWN, "ccs_ceff", "dmp", "prima")
COLUMNS = ["cell", "arc", "edges", "point", "side state", "slew (ns)", "load (pF)", "ngspice delay",
           "ngspice slew"] + [
    f"{source} {name}" for source in SOURCES for name in ("delay", "slew")]


def row_cells(row: Row) -> list[str]:
    point = row.point
    cells = [point.cell.removeprefix(kit_module.LIBRARY + "__"), f"{point.related}->{point.output}",
             f"{point.input_edge} to {point.output_edge}", "grid" if point.grid else "mid", state_text(row),
             f"{point.slew:.6g}",
             f"{point.load:.6g}",
             f"{1000 * row.reference.delay:.1f}", f"{1000 * row.reference.slew:.1f}"]
    for source in SOURCES:
        if source in row.figures:
            cells += [figure_text(comparison) for comparison in row.comparisons(source)]
        else:
            cells += ["-", "-"]
    return cells


def state_text(row: Row) -> str:
    """The reference's side state, with its own input edge where that is not the row's."""
    text = states_module.text(row.state)
    if row.state in row.point.states and row.point.edge_of(row.state) != row.point.input_edge:
        text += f" ({row.point.related} {row.point.edge_of(row.state)})"
    return text


def text_table(rows: list[Row]) -> str:
    body = [COLUMNS] + [row_cells(row) for row in rows]
    widths = [max(len(line[k]) for line in body) for k in range(len(COLUMNS))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(line, widths)) for line in body)


def fallback_note(rows: list[Row]) -> str:
    equal = sum(row.figures["ccs_ceff"] == row.figures["dmp"] for row in rows)
    if equal == len(rows):
        return ("ccs_ceff reported exactly the dmp figures on every row. OpenSTA's ccs_ceff reads the current "
                "vectors only when the reduced pi model has a resistance, and a one-capacitor SPEF has none, "
                "so on this load it is a second NLDM reading and not a CCS one.")
    return f"ccs_ceff reported exactly the dmp figures on {equal} of {len(rows)} rows."


def summary_lines(rows: list[Row], verdict: Verdict) -> list[str]:
    lines = [f"{len(rows) - len(verdict.gate_misses)} of {len(rows)} rows pass on ccs_ceff and dmp.",
             f"prima agrees on {sum(row.agrees('prima') for row in rows)} of {len(rows)} rows."]
    row, comparison = worst(rows, *GATING)
    lines.append(f"The largest gating error is the {comparison.source} {comparison.name} at {describe(row.point)}, "
                 f"{error_text(comparison)}.")
    gridded = [row for row in rows if row.point.grid]
    if gridded:
        row, comparison = worst(gridded, OWN)
        lines.append(f"The largest own-integral error is the {comparison.name} at {describe(row.point)}, "
                     f"{error_text(comparison)}.")
    lines.append(fallback_note(rows))
    return lines


def gate_miss(row: Row) -> str:
    misses = [comparison for comparison in row.comparisons(*GATING) if not comparison.passes]
    return f"{describe(row.point)}: " + ", ".join(
        f"{comparison.source} {comparison.name} {error_text(comparison)}" for comparison in misses)


def markdown(rows: list[Row], verdict: Verdict) -> str:
    lines = ["# prima check", "",
             "OpenSTA times each written CCS library on a one-capacitor SPEF with three delay calculators "
             "(prima, ccs_ceff and dmp_ceff_elmore), and ngspice runs the kit netlist of the same cell on the "
             "same capacitor with the library's input ramp. Mid rows sit at the midpoints of the first, a middle "
             "and the last interval of the slew axis. Grid rows sit on a stored slew and the stored load nearest "
             f"{1000 * GRID_LOAD:g} fF, where nothing is interpolated, and there we also integrate the written "
             "vector into its own load (own).", "",
             "The side inputs of each ngspice run hold the state that the stored tables carry at the grid points "
             "the lookup weights. Where those points carry more than one state, every one of them is run and "
             "the slowest by delay is the reference, as the written table holds the slowest state at each point. "
             "OpenSTA's netlist ties the side inputs to one sensitising state, because the written arcs have no "
             "when condition.", "",
             "## Bound and verdict", "",
             f"- A figure agrees when it is within {100 * FRACTION:g} percent or {1000 * ABSOLUTE:g} ps of "
             "ngspice, whichever is larger.",
             "- ccs_ceff and dmp gate. Any miss of theirs fails the check.",
             "- A prima miss is held against OpenSTA only where the own integral agrees with ngspice on every "
             "grid row of the same arc and input edge. It then goes on the pending list and does not fail the "
             "check. Otherwise it is a miss of our vectors and fails the check.", "",
             "## Results", "",
             "Each figure is in ps, with its error against ngspice in parentheses.", "",
             "| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    lines += ["| " + " | ".join(row_cells(row)) + " |" for row in rows]
    lines += [""] + summary_lines(rows, verdict)
    lines += ["", "## Pending rows", ""]
    if verdict.pending:
        lines += ["These prima misses stand on the pending list:", "", "```"] + verdict.pending + ["```"]
    else:
        lines.append("prima raised no pending row.")
    if verdict.gate_misses or verdict.vector_misses:
        lines += ["", "## Failures", ""]
        lines += [f"- {gate_miss(row)}" for row in verdict.gate_misses]
        lines += [f"- {miss}" for miss in verdict.vector_misses]
    return "\n".join(lines) + "\n"


# MAIN

def compare(paths, kit_name: str, build: Path) -> list[Row]:
    libraries = library_paths(paths, build)
    session.ngspice()
    if shutil.which("sta") is None:
        raise PrimaError("OpenSTA (sta) is not on PATH")
    kit = kit_module.open_kit(kit_name)
    corner = find_corner(CORNER)
    plans = [plan_cell(path, kit, corner.vdd, states_module.tables_path(build, corner.short, path.stem))
             for path in libraries]
    owns = {plan.cell: integrate_grid(plan, corner.vdd) for plan in plans}
    folders, jobs = {}, []
    for plan in plans:
        folder = build / "runs" / corner.short / plan.cell / "prima"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        folders[plan.cell] = folder
        jobs += reference_jobs(plan, corner, kit.transistor_models(folder, corner.process), folder)
    reference = {}
    for figures in tasks.map_threads(lambda pair: simulate(*pair), jobs, len(plans), "prima", "sessions"):
        reference.update(figures)
    rows = []
    for plan in plans:
        figures = sta_figures(plan, folders[plan.cell])
        for point in plan.points:
            found = {name: lookup(figures, name, point) for name in CALCULATORS}
            if point.grid:
                found[OWN] = owns[plan.cell][point]
            state, figures_at = slowest_reference(point, reference)
            rows.append(Row(point, figures_at, found, state))

        # Where prima misses, it runs again on copies that differ only in prima's own artefacts.
        missed = {(row.point.related, row.point.load) for row in rows
                  if row.point.cell == plan.cell and not row.agrees("prima")}
        for related, load in sorted(missed):
            number = plan.loads[related].index(load)
            for name in VARIANTS:
                found = variant_figures(plan, folders[plan.cell], related, number, load, name)
                for row in rows:
                    point = row.point
                    if (point.cell, point.related, point.load) == (plan.cell, related, load):
                        key = ("prima", point.related, point.input_edge, point.output_edge,
                               float(f"{point.slew:.9g}"))
                        if key not in found:
                            raise PrimaError(f"OpenSTA reported nothing for {name} at {describe(point)}")
                        row.figures[name] = found[key]
    return rows


def cpu_seconds() -> float:
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def write_reports(rows: list[Row], verdict: Verdict, folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / "prima.md"
    report.write_text(markdown(rows, verdict))
    (folder / "prima_pending.txt").write_text("".join(line + "\n" for line in verdict.pending))
    return report


def listed_cell(line: str, prefix: str = PENDING_KEY) -> str | None:
    """The cell of a row, or of a message that starts with its key, under a prefix; None for any other line."""
    key = line.split(maxsplit=1)[0] if line.split() else ""
    if not key.startswith(prefix + ":"):
        return None
    return key.removeprefix(prefix + ":").split("/", 1)[0]


def listing_errors(pending: list[str], listing: Path, prefix: str = PENDING_KEY) -> list[str]:
    """Every miss a check holds as pending must stand on the pending list under its prefix, and no other row."""
    if not listing.is_file():
        return [f"{listing} is missing"]
    listed = set()
    for line in listing.read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#") and words[0].startswith(prefix + ":"):
            listed.add(words[0])
    found = {line.split()[0] for line in pending}
    errors = [f"{key} misses but is not listed" for key in sorted(found - listed)]
    errors += [f"{key} is listed but no longer misses; remove the row" for key in sorted(listed - found)]
    return errors


def stale_reasons(pending: list[str], listing: Path, prefix: str = PENDING_KEY) -> list[str]:
    """A listed miss must carry the figures measured now, so that a row cannot grow worse unseen."""
    if not listing.is_file():
        return []                # listing_errors reports the missing file
    listed = {}
    for line in listing.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith(prefix + ":"):
            listed[words[0]] = " ".join(words[1].split()) if len(words) > 1 else ""
    errors = []
    for line in pending:
        key, reason = line.split(None, 1)
        reason = " ".join(reason.split())
        if key in listed and not listed[key].startswith(reason):
            errors.append(f"{key} is listed with other figures; measured now: {reason}")
    return errors


def main(paths=None, kit_name: str = kit_module.KIT_NAME, build: Path = Path("build")) -> int:
    for stale in ("prima.md", "prima_pending.txt"):
        (Path(build) / "reports" / stale).unlink(missing_ok=True)
    try:
        rows = compare(paths, kit_name, Path(build))
        verdict = judge(rows)
        summary = summary_lines(rows, verdict)
        report = write_reports(rows, verdict, Path(build) / "reports")
    except (PrimaError, kit_module.KitError, liberty_read.LibertyError, session.SimulationError,
            raw.RawError, measure.MeasureError, characterise.CharacterisationError, arcs_module.ArcError,
            logic.LogicError, states_module.StateError, OSError) as error:
        print(f"prima: FAIL: {error}")
        return 1
    print(text_table(rows))
    print()
    print("\n".join(summary))
    print()
    print(f"prima misses held against OpenSTA ({len(verdict.pending)}), ready for signoff/pending:")
    for line in verdict.pending:
        print(f"  {line}")
    for row in verdict.gate_misses:
        print(f"gate miss: {gate_miss(row)}")
    for miss in verdict.vector_misses:
        print(f"vector miss: {miss}")
    # Rows of cells outside this run
    # A cell built outside the CI sample keeps its rows while CI times the sample alone.
    timed = {row.point.cell for row in rows}
    listing = [error for error in listing_errors(verdict.pending, PENDING_LIST)
               + stale_reasons(verdict.pending, PENDING_LIST) if listed_cell(error) in timed | {None}]
    for error in listing:
        print(f"pending list: {error}")
    passes = verdict.passes and not listing
    print(f"prima: {'PASS' if passes else 'FAIL'}, {len(rows) - len(verdict.gate_misses)} of {len(rows)} "
          f"rows within {100 * FRACTION:g} percent or {1000 * ABSOLUTE:g} ps on ccs_ceff and dmp, "
          f"{len(verdict.vector_misses)} prima misses on our vectors, {len(verdict.pending)} pending rows; "
          f"table in {report}; cpu {cpu_seconds():.1f} s")
    return 0 if passes else 1
