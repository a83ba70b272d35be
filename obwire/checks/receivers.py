import math
import shutil
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from obwire import kit as kit_module
from obwire import measure, tasks
from obwire.cells import arcs as arcs_module
from obwire.cells import characterise, grid, receivers
from obwire.checks import states as states_module
from obwire.checks.prima import listing_errors, stale_reasons
from obwire.corners import corner as find_corner
from obwire.liberty import read as liberty_read
from obwire.spice import raw, session
from obwire.text import replace_text

CORNER = "tt"
FRACTION = 0.05             # written C1 and C2 against the pin
FLOOR = 0.0001              # pF, where it is larger than FRACTION
MODEL_FRACTION = 0.002      # the model run must read its own figures back this closely
MODEL_FLOOR = 0.000002      # pF
LAG = 0.3                   # series R times the pin capacitance, over the full source ramp
STEPS_PER_EDGE = 2000       # largest step is the full ramp plus R C over this
SETTLE_LAGS = 6             # stop time past the ramp, in R C
T_START = 0.05              # ns before the ramp starts
CLIP = 0.001                # pF, cclip in the model deck
SEARCH = 1000.0             # the capacitance search runs this far either side of the pin capacitance
TIME_UNIT = "1ns"
LOAD_UNIT = (1.0, "pf")
EDGES = ("rise", "fall")
TABLES = {"c1": "receiver_capacitance1_{edge}", "c2": "receiver_capacitance2_{edge}"}
REPORT = "receivers.md"
PENDING_KEY = "receivers"
PENDING_LIST = Path("signoff/pending")


class ReceiverCheckError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    """The receiver tables of one arc and input edge, as written."""
    cell: str
    related: str
    output: str
    edge: str
    slews: tuple
    loads: tuple
    c1: tuple               # pF, rows by slew
    c2: tuple
    pin_capacitance: float  # pF, the pin's capacitance attribute
    sense: str

    @property
    def place(self) -> str:
        return f"{self.cell.removeprefix(kit_module.LIBRARY + '__')} {self.related}->{self.output} {self.edge}"


@dataclass(frozen=True)
class Probe:
    slew: float             # ns, the pin's under the written model
    source_slew: float      # ns
    load: float             # pF
    resistance: float       # kohm
    corners: tuple          # (ns, V) of the source
    table: receivers.Receiver   # written, at the probe's slew and load
    states: tuple = ()      # side states the stored tables carry at the grid points the lookup weights
    state: tuple | None = None  # the one the pin is driven in
    outputs: tuple = ()     # the output edge each of the states gave when its receiver was taken


@dataclass(frozen=True)
class Crossings:
    first: float            # ns, first slew threshold
    middle: float           # delay threshold
    second: float           # second slew threshold


@dataclass(frozen=True)
class Row:
    arc: Arc
    probe: Probe
    pin_slew: float                 # ns, of the real pin behind the resistor
    pin: receivers.Receiver         # the C1 and C2 that give the real pin's crossings
    model: receivers.Receiver       # the same, read from the model run

    @property
    def table(self) -> receivers.Receiver:
        return self.probe.table

    @property
    def misses(self) -> list[str]:
        return [name for name in ("c1", "c2") if misses(getattr(self.table, name), getattr(self.pin, name))]

    @property
    def model_misses(self) -> list[str]:
        return [name for name in ("c1", "c2")
                if abs(getattr(self.model, name) - getattr(self.table, name))
                > max(MODEL_FRACTION * getattr(self.table, name), MODEL_FLOOR)]


@dataclass
class Job:
    label: str
    folder: str
    deck: str
    points: list[session.Point]
    node: str               # the vector whose crossings are measured
    vdd: float
    edge: str
    levels: tuple           # fractions of VDD, in the order the edge crosses them


# BOUND

def bound(reference: float) -> float:
    return max(FRACTION * abs(reference), FLOOR)


def misses(written: float, reference: float) -> bool:
    return abs(written - reference) > bound(reference)


def percent(written: float, reference: float) -> float:
    return (written / reference - 1.0) * 100.0


# WRITTEN LIBRARY

def finite_rows(rows, where: str) -> tuple:
    values = np.asarray(rows, dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ReceiverCheckError(f"{where}: holds a value that is not a positive number")
    return tuple(tuple(float(v) for v in row) for row in rows)


def written_arcs(path: Path, cell: str) -> tuple[liberty_read.Header, list[Arc]]:
    """Every arc and input edge of one written library with its C1 and C2 tables, which must all be there."""
    header, cells = liberty_read.read_library(path, [cell])
    if header.time_unit != TIME_UNIT or tuple(header.capacitive_load_unit) != LOAD_UNIT:
        raise ReceiverCheckError(f"{path}: units {header.time_unit} and {header.capacitive_load_unit}, "
                                 f"the check reads {TIME_UNIT} and {LOAD_UNIT}")
    found = []
    for arc in cells[cell].arcs:
        capacitance = cells[cell].pins[arc.related_pin].capacitance
        if capacitance is None or not capacitance > 0:
            raise ReceiverCheckError(f"{path}: pin {arc.related_pin} has no positive capacitance")
        for edge in EDGES:
            tables = {}
            for key, pattern in TABLES.items():
                name = pattern.format(edge=edge)
                where = f"{path}: {cell} {arc.related_pin}->{arc.pin} {name}"
                table = arc.tables.get(name)
                if table is None:
                    raise ReceiverCheckError(f"{where}: table missing")
                if len(table.index_1) < 2 or len(table.index_2) < 2:
                    raise ReceiverCheckError(f"{where}: needs two slews and two loads or more")
                tables[key] = table
            first, second = tables["c1"], tables["c2"]
            if (first.index_1, first.index_2) != (second.index_1, second.index_2):
                raise ReceiverCheckError(f"{path}: {cell} {arc.related_pin}->{arc.pin} {edge}: C1 and C2 tables "
                                         f"have different axes")
            found.append(Arc(cell, arc.related_pin, arc.pin, edge, tuple(first.index_1), tuple(first.index_2),
                             finite_rows(first.values, f"{path}: {cell} C1 {edge}"),
                             finite_rows(second.values, f"{path}: {cell} C2 {edge}"), capacitance,
                             arc.timing_sense))
    if not found:
        raise ReceiverCheckError(f"{path}: {cell} has no timing arcs")
    return header, found


def table_figures(arc: Arc, slew: float, load: float) -> receivers.Receiver:
    try:
        grid.within_axes(arc.slews, arc.loads, slew, load)
    except grid.AxisError as error:
        raise ReceiverCheckError(f"{arc.place}: {error}") from error
    return receivers.Receiver(grid.bilinear(arc.slews, arc.loads, arc.c1, slew, load),
                              grid.bilinear(arc.slews, arc.loads, arc.c2, slew, load))


# PROBES

def probe_values(axis) -> list[float]:
    """An axis's first point and the middles of the interval holding its geometric centre and of its last interval."""
    axis = [float(value) for value in axis]
    centre = math.sqrt(axis[0] * axis[-1])
    middle = max(k for k in range(len(axis) - 1) if axis[k] <= centre)
    return sorted({axis[0], (axis[middle] + axis[middle + 1]) / 2, (axis[-2] + axis[-1]) / 2})


def source(arc: Arc, slew: float, vdd: float, thresholds: dict, ratio: float) -> tuple[float, tuple]:
    """The series resistance (kohm) and source corners for a source ramp of this slew."""
    full = slew * ratio
    return LAG * full / arc.pin_capacitance, tuple(receivers.ramp(T_START, full, vdd, arc.edge, thresholds))


def probes(arc: Arc, vdd: float, thresholds: dict, ratio: float, derate: float) -> list[Probe]:
    """Probes across both axes of an arc, each behind a resistor whose R C is 0.3 of the full source ramp.

    The pin then keeps the source's ramp, lagged and rounded at its start, which is the shape the figures were
    characterised with, while the lag is long enough for each crossing to sum the capacitance over most of its
    window. A smaller resistor reads the capacitance near each threshold alone, and a larger one leaves a slow
    tail during which the output's swing feeds back through the Miller capacitance and changes the charge.
    The source slew is set so that the written model gives the pin the probe's slew, and the tables are read at
    that slew, as STA reads them at the slew its own model gives the pin.
    """
    levels = receivers.levels(thresholds, arc.edge)
    found = []
    for slew in probe_values(arc.slews):
        for load in probe_values(arc.loads):
            table = table_figures(arc, slew, load)

            def pin_slew(source_slew):
                resistance, corners = source(arc, source_slew, vdd, thresholds, ratio)
                crossings = model_crossings(corners, resistance, table, vdd, levels)
                return (crossings.second - crossings.first) / derate - slew

            source_slew = root(pin_slew, slew / 4, slew * 4, f"{arc.place}: a source slew that gives the pin "
                               f"{slew:g} ns at {load:g} pF")
            found.append(Probe(slew, source_slew, load, *source(arc, source_slew, vdd, thresholds, ratio), table))
    return found


# RC MODEL

def model_crossing(corners, tau: float, start_time: float, start_volts: float, level: float) -> float:
    """When a node behind R C first reaches level, charged from start_volts at start_time by the PWL source."""
    times = [time for time, _ in corners]
    volts = [value for _, value in corners]
    if tau <= 0:
        raise ReceiverCheckError(f"R C must be positive, not {tau:g} ns")
    sign = 1.0 if level > start_volts else -1.0
    k = max(0, int(np.searchsorted(times, start_time, side="right")) - 1)
    time, value = start_time, start_volts
    while True:
        source = float(np.interp(time, times, volts))

        # Last corner
        # Past the ramp the source is flat and the node settles exponentially towards it.
        if k >= len(times) - 1:
            if (source - level) * sign <= 0:
                raise ReceiverCheckError(f"the source settles at {source:g} V and never brings the node to {level:g} V")
            return time + tau * math.log((source - value) / (source - level))

        end = times[k + 1]
        slope = (volts[k + 1] - volts[k]) / (end - times[k]) if end > times[k] else 0.0

        def node(at, time=time, value=value, source=source, slope=slope):
            return (source + slope * (at - time) - slope * tau
                    + (value - source + slope * tau) * math.exp(-(at - time) / tau))

        if (node(end) - level) * sign >= 0:
            return brentq(lambda at: node(at) - level, time, end, xtol=1e-12, rtol=1e-12)
        time, value, k = end, node(end), k + 1


def model_crossings(corners, resistance: float, figures: receivers.Receiver, vdd: float,
                    levels: tuple) -> Crossings:
    """Crossings of a node behind the resistor that holds C1 up to the delay threshold and C2 after it."""
    start = corners[0][1]
    first = model_crossing(corners, resistance * figures.c1, 0.0, start, levels[0] * vdd)
    middle = model_crossing(corners, resistance * figures.c1, 0.0, start, levels[1] * vdd)
    second = model_crossing(corners, resistance * figures.c2, middle, levels[1] * vdd, levels[2] * vdd)
    return Crossings(first, middle, second)


def root(function, low: float, high: float, wanted: str) -> float:
    if function(low) * function(high) > 0:
        raise ReceiverCheckError(f"no {wanted} between {low:g} and {high:g}")
    return brentq(function, low, high, xtol=1e-15, rtol=1e-10)


def solve_capacitance(crossing, target: float, scale: float) -> float:
    return root(lambda capacitance: crossing(capacitance) - target, scale / SEARCH, scale * SEARCH,
                f"capacitance in pF that gives the crossing at {target:g} ns")


def fitted(probe: Probe, crossings: Crossings, vdd: float, levels: tuple, scale: float) -> receivers.Receiver:
    """The C1 and then C2 behind the probe's resistor that reproduce the crossings of the delay and second thresholds.

    C1 holds from the start of the edge, as STA applies it, so the node reaches the delay threshold at the
    measured time. C2 then starts there and brings the node to the second threshold.
    """
    start = probe.corners[0][1]
    middle, second = levels[1] * vdd, levels[2] * vdd
    c1 = solve_capacitance(
        lambda c: model_crossing(probe.corners, probe.resistance * c, 0.0, start, middle), crossings.middle, scale)
    c2 = solve_capacitance(
        lambda c: model_crossing(probe.corners, probe.resistance * c, crossings.middle, middle, second),
        crossings.second, scale)
    return receivers.Receiver(c1, c2)


# SESSIONS

def run_times(probe: Probe, tau: float) -> tuple[float, float, float]:
    """Step, stop time and largest step of a run, in seconds."""
    full = probe.corners[-1][0] - probe.corners[1][0]
    step = (full + tau) / STEPS_PER_EDGE * 1e-9
    return step, (T_START + full + SETTLE_LAGS * tau) * 1e-9, step


def ramp_alter(probe: Probe) -> str:
    values = [value for time, volts in probe.corners for value in (time * 1e-9, volts)]
    return f"alter @vin[pwl]=[ {' '.join(f'{value:.9g}' for value in values)} ]"


def crossings_of(job: Job) -> list[Crossings]:
    folder = Path(job.folder)
    if folder.exists():
        shutil.rmtree(folder)
    raws = session.run(job.deck, folder, job.points)
    found = []
    for point in job.points:
        plot = raw.read_single(raws[point.name])
        time = plot["time"] * 1e9
        try:
            marks = [measure.crossing(time, plot[job.node], level * job.vdd, job.edge) for level in job.levels]
        except measure.MeasureError as error:
            raise ReceiverCheckError(f"{job.label} {point.name}: {error}; raw kept in {folder}") from error
        found.append(Crossings(*marks))
    shutil.rmtree(folder)
    return found


def arc_plan(arc: Arc, plan: characterise.CellPlan) -> characterise.ArcPlan:
    matches = [p for p in plan.arcs if (p.arc.related, p.arc.output) == (arc.related, arc.output)]
    if len(matches) != 1:
        raise ReceiverCheckError(f"{arc.place}: the kit netlist has {len(matches)} such arcs")
    return matches[0]


def side_alters(arc: Arc, plan: characterise.CellPlan, probe: Probe, vdd: float) -> list[str]:
    """The probe's side state, which must be one in which the kit netlist's related pin switches the output."""
    sensitising = {c.side for c in arc_plan(arc, plan).arc.candidates if c.input_edge == arc.edge}
    if probe.state not in sensitising:
        raise ReceiverCheckError(f"{arc.place} at {probe.slew:g} ns, {probe.load:g} pF: side state "
                                 f"{probe.state} is not one of the kit netlist's sensitising states")
    return [f"alter vside_{pin.lower()} dc={level * vdd:.9g}" for pin, level in probe.state]


def run_folder(folder: Path, arc: Arc, kind: str) -> str:
    """One folder for each cell, arc, edge and kind of run, since the pool runs them side by side."""
    return str(folder / arc.cell / f"{arc.related}_{arc.output}_{arc.edge}_{kind}")


def pin_job(arc: Arc, plan: characterise.CellPlan, folder: Path, vdd: float, levels: tuple,
            probes_list: list[Probe]) -> Job:
    points = []
    for number, probe in enumerate(probes_list):
        tau = probe.resistance * arc.pin_capacitance
        alters = [ramp_alter(probe), f"alter rpin r={probe.resistance * 1e3:.9g}",
                  f"alter cload c={probe.load * 1e-12:.9g}"] + side_alters(arc, plan, probe, vdd)
        points.append(session.Point(f"p{number:03d}", {}, *run_times(probe, tau), alters))
    node = f"v({arcs_module.node(arc.related)})"
    setting = plan.setting
    side_sources = "\n".join(f"vside_{pin.lower()} {arcs_module.node(pin)} 0 0"
                             for pin in plan.ports.inputs if pin != arc.related)
    deck = session.render(
        "receivers.sp", cell=arc.cell, related=arc.related, models=setting.models, netlist=setting.netlist,
        temperature=setting.temperature, seed=session.SEED, vdd=vdd, start=probes_list[0].corners[0][1],
        related_node=arcs_module.node(arc.related), side_sources=side_sources,
        instance_nodes=" ".join(arcs_module.node(pin) for pin in plan.ports.order),
        output_node=arcs_module.node(arc.output),
        other_loads=characterise.other_loads(arc.cell, plan.ports, arc.output,
                                             min(arc_plan(arc, plan).shipped_loads)),
        points=session.control_lines(points, [node]))
    return Job(f"{arc.place} pin", run_folder(folder, arc, "pin"), deck, points, node,
               vdd, arc.edge, levels)


def model_job(arc: Arc, folder: Path, vdd: float, levels: tuple, probes_list: list[Probe]) -> Job:
    points = []
    for number, probe in enumerate(probes_list):
        table = probe.table
        tau = probe.resistance * max(table.c1, table.c2)
        alters = [ramp_alter(probe), f"alter rmodel r={probe.resistance * 1e3:.9g}",
                  f"alter cbase c={table.c2 * 1e-12:.9g}", f"alter vgain dc={(table.c1 - table.c2) / CLIP:.9g}"]
        points.append(session.Point(f"p{number:03d}", {}, *run_times(probe, tau), alters))
    deck = session.render("receiver_model.sp", edge=arc.edge, seed=session.SEED, start=probes_list[0].corners[0][1],
                          clip="min" if arc.edge == "rise" else "max", threshold=f"{levels[1] * vdd:.9g}",
                          points=session.control_lines(points, ["v(model)"]))
    return Job(f"{arc.place} model", run_folder(folder, arc, "model"), deck, points,
               "v(model)", vdd, arc.edge, levels)


# SIDE STATES

def stored_states(path: Path, cell: str, build: Path) -> dict:
    """The side states of the cell's stored tables, which must be the tables this Liberty was written from."""
    pins = liberty_read.read_cells(path, [cell])[cell].pins.values()
    inputs = [pin.name for pin in pins if pin.direction == "input"]
    functions = {pin.name: pin.function for pin in pins if pin.direction == "output"}
    missing = [name for name, function in functions.items() if not function]
    if missing:
        raise ReceiverCheckError(f"{path}: {cell} {', '.join(missing)} has no function")
    tables = states_module.tables_path(build, find_corner(CORNER).short, cell)
    return states_module.read_states(path, tables, cell, inputs, functions)


def with_states(arc: Arc, probes_list: list[Probe], stored: dict) -> list[Probe]:
    """Each probe with the states, and their output edges, that the stored receiver tables name around it."""
    if (arc.related, arc.output) not in stored:
        raise ReceiverCheckError(f"{arc.place}: the stored tables hold no side states for the arc")
    arc_states = stored[(arc.related, arc.output)]
    arc_states.match_axes(arc.slews, arc.loads, arc.place)
    found = []
    for probe in probes_list:
        causes = arc_states.receiver_causes(arc.edge, probe.slew, probe.load)
        found.append(replace(probe, states=tuple(state for state, _ in causes),
                             outputs=tuple(edge for _, edge in causes)))
    return found


def driven(case) -> "Case":
    """The case with each probe once for every state its pin is driven in, in the order the states are stored.

    The receiver tables took each of C1 and C2 at its largest over the stored causes, so the pin is driven in
    every one of them and the reference takes the same largest.
    """
    found = []
    for probe in case.probes:
        if not probe.states:
            raise ReceiverCheckError(f"{case.arc.place} at {probe.slew:g} ns, {probe.load:g} pF: no side state")
        if len(probe.outputs) != len(probe.states):
            raise ReceiverCheckError(f"{case.arc.place} at {probe.slew:g} ns, {probe.load:g} pF: "
                                     f"{len(probe.states)} states and {len(probe.outputs)} output edges")
        found += [replace(probe, state=state) for state in dict.fromkeys(probe.states)]
    return replace(case, probes=tuple(found))


def largest(rows: list[Row]) -> Row:
    """One probe's row over the states it was driven in: each of C1, C2 and the pin slew at its largest.

    The row keeps the state of the largest C2, which is the figure that misses most often.
    """
    if not rows:
        raise ReceiverCheckError("a probe was driven in no state")
    top = max(rows, key=lambda row: row.pin.c2)
    pin = receivers.Receiver(max(row.pin.c1 for row in rows), max(row.pin.c2 for row in rows))
    return replace(top, pin=pin, pin_slew=max(row.pin_slew for row in rows))


# COMPARISON

@dataclass(frozen=True)
class Case:
    arc: Arc
    levels: tuple           # fractions of VDD, in the order the edge crosses them
    derate: float
    probes: tuple


def cell_plans(cells: list[str], folder: Path, kit_name: str) -> dict[str, characterise.CellPlan]:
    kit = kit_module.open_kit(kit_name)
    corner = find_corner(CORNER)
    shipped_header, shipped = liberty_read.read_library(kit.liberty(corner.name), cells)
    return {cell: characterise.plan_cell(kit, corner, shipped_header, shipped[cell], folder, kit.subcircuit(cell))
            for cell in cells}


def simulate(cases: list[Case], build: Path, workers: int, kit_name: str, vdd: float) -> list[tuple[list, list]]:
    """Crossings of the real pin and of the written model at every probe of every case."""
    folder = build / "runs" / find_corner(CORNER).short / "receivers"
    plans = cell_plans(sorted({case.arc.cell for case in cases}), folder, kit_name)
    # The written model does not depend on the side state, so it runs once for each probe
    jobs, models = [], []
    for case in cases:
        models.append(list(dict.fromkeys(replace(probe, state=None) for probe in case.probes)))
        jobs.append(pin_job(case.arc, plans[case.arc.cell], folder, vdd, case.levels, list(case.probes)))
        jobs.append(model_job(case.arc, folder, vdd, case.levels, models[-1]))
    runs = tasks.map_processes(crossings_of, jobs, workers, "receivers", "sessions", [len(job.points) for job in jobs])
    found = []
    for case, unique, pins, crossings in zip(cases, models, runs[0::2], runs[1::2]):
        by_probe = dict(zip(unique, crossings))
        found.append((pins, [by_probe[replace(probe, state=None)] for probe in case.probes]))
    return found


def compare(paths: list[Path], build: Path, workers: int, kit_name: str) -> list[Row]:
    corner = find_corner(CORNER)
    cases = []
    for path in paths:
        cell = Path(path).stem
        header, arcs = written_arcs(Path(path), cell)
        if abs(header.nom_voltage - corner.vdd) > 1e-9:
            raise ReceiverCheckError(f"{path}: nom_voltage {header.nom_voltage} V, the {corner.name} corner is "
                                     f"{corner.vdd} V")
        ratio = characterise.ramp_ratio(header)
        derate = header.slew_derate_from_library
        stored = stored_states(Path(path), cell, build)
        for arc in arcs:
            found = probes(arc, corner.vdd, header.thresholds, ratio, derate)
            cases.append(Case(arc, receivers.levels(header.thresholds, arc.edge), derate,
                              tuple(with_states(arc, found, stored))))
    cases = [driven(case) for case in cases]

    groups = {}
    for case, (pins, models) in zip(cases, simulate(cases, build, workers, kit_name, corner.vdd)):
        for probe, pin, model in zip(case.probes, pins, models):
            row = Row(case.arc, probe, (pin.second - pin.first) / case.derate,
                      fitted(probe, pin, corner.vdd, case.levels, case.arc.pin_capacitance),
                      fitted(probe, model, corner.vdd, case.levels, case.arc.pin_capacitance))
            groups.setdefault((case.arc, probe.slew, probe.load), []).append(row)
    return [largest(rows) for rows in groups.values()]


# REPORT

def row_place(row: Row) -> str:
    return (f"{row.arc.place} at {row.probe.slew:.4g} ns, {row.probe.load:.4g} pF "
            f"(source {row.probe.source_slew:.4g} ns through {row.probe.resistance:.4g} kohm)")


def miss_line(row: Row, name: str) -> str:
    written, pin = getattr(row.table, name), getattr(row.pin, name)
    return (f"{row_place(row)}: {name.upper()} written {written * 1e3:.4f} fF, pin {pin * 1e3:.4f} fF "
            f"({percent(written, pin):+.2f} percent, bound {bound(pin) * 1e3:.4f} fF)")


def model_line(row: Row, name: str) -> str:
    return (f"{row_place(row)}: the model run reads {name.upper()} {getattr(row.model, name) * 1e3:.4f} fF "
            f"against its written {getattr(row.table, name) * 1e3:.4f} fF")


def state_text(probe: Probe, arc: Arc) -> str:
    """The probe's side state, with the output edge it gives where the arc's sense does not say."""
    text = states_module.text(probe.state)
    if arc.sense == "non_unate" and probe.state in probe.states:
        text += f" ({arc.output} {probe.outputs[probe.states.index(probe.state)]})"
    return text


def table_lines(rows: list[Row]) -> list[str]:
    lines = ["| Arc | Side state | Probe slew (ns) | Source slew (ns) | R (kohm) | Load (pF) | Pin slew (ns) | "
             "C1 written (fF) | C1 pin (fF) | C1 error (%) | C2 written (fF) | C2 pin (fF) | C2 error (%) | |",
             "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|"]
    for row in rows:
        mark = "MISS " + " ".join(name.upper() for name in row.misses) if row.misses else ""
        lines.append(f"| {row.arc.place} | {state_text(row.probe, row.arc)} | {row.probe.slew:.4g} | "
                     f"{row.probe.source_slew:.4g} | {row.probe.resistance:.4g} | {row.probe.load:.4g} | "
                     f"{row.pin_slew:.4g} | {row.table.c1 * 1e3:.4f} | {row.pin.c1 * 1e3:.4f} | "
                     f"{percent(row.table.c1, row.pin.c1):+.2f} | {row.table.c2 * 1e3:.4f} | {row.pin.c2 * 1e3:.4f} | "
                     f"{percent(row.table.c2, row.pin.c2):+.2f} | {mark} |")
    return lines


def worst(rows: list[Row], name: str) -> Row:
    return max(rows, key=lambda row: abs(getattr(row.table, name) - getattr(row.pin, name))
               / bound(getattr(row.pin, name)))


def write_report(rows: list[Row], path: Path, label: str, verdict: str) -> Path:
    heading = ["# Receiver capacitances against the pin", "",
               f"Written by `obwire check receivers` from {label}. Each probe drives the kit netlist's pin from a "
               f"straight ramp through a series resistor whose R times the pin capacitance is {LAG:g} times the full "
               f"ramp, and the source slew is set so that the written model gives the pin the probe's slew. C1 and "
               f"C2 of the pin are the capacitances that, behind the same resistor, reach the delay threshold and "
               f"then the second slew threshold at the pin's own times, C1 holding from the start of the edge. The "
               f"written figures are read at the probe's slew and load, and must match within "
               f"{100 * FRACTION:g} percent or {1000 * FLOOR:g} fF. A second run drives the written C1 and C2 "
               f"model and must read its own figures back within {100 * MODEL_FRACTION:g} percent. The pin is "
               f"driven in every side state whose C1 and C2 the stored tables took the largest of, and its C1 and C2 "
               f"are each the largest over them; the table names the state of the largest C2.", ""]
    return replace_text(path, "\n".join(heading + table_lines(rows) + ["", verdict]) + "\n")


def pending_lines(rows: list[Row]) -> list[str]:
    """One line for each cell, pin and input edge that misses, giving every miss it holds."""
    found = {}
    for row in rows:
        key = f"{PENDING_KEY}:{row.arc.cell}/{row.arc.related}/{row.arc.edge}"
        for name in row.misses:
            found.setdefault(key, []).append(
                f"{name.upper()} {percent(getattr(row.table, name), getattr(row.pin, name)):+.2f} percent at "
                f"{row.probe.slew:.4g} ns, {row.probe.load:.4g} pF")
    return [f"{key}  the written C1 and C2 miss {100 * FRACTION:g} percent or {1000 * FLOOR:g} fF against the pin "
            f"behind a series resistor: {'; '.join(figures)}" for key, figures in sorted(found.items())]


def listed_cell(line: str) -> str | None:
    """The cell of a receivers row or of a message that starts with one, None for any other line."""
    key = line.split(maxsplit=1)[0] if line.split() else ""
    if not key.startswith(PENDING_KEY + ":"):
        return None
    return key.removeprefix(PENDING_KEY + ":").split("/", 1)[0]


def listed_keys(listing: Path) -> list[str]:
    if not listing.is_file():
        return []
    return [line.split()[0] for line in listing.read_text().splitlines() if listed_cell(line)]


def main(paths, build: Path = Path("build"), jobs: int | None = None, label: str = "",
         kit_name: str = kit_module.KIT_NAME, listing: Path = PENDING_LIST) -> int:
    build = Path(build)
    (build / "reports" / REPORT).unlink(missing_ok=True)
    paths = [Path(path) for path in paths]
    if not paths:
        print("receivers: FAIL, no Liberty files to check (write them with obwire lib or obwire write)")
        return 1
    try:
        rows = compare(paths, build, max(1, jobs or 1), kit_name)
    except (ReceiverCheckError, kit_module.KitError, liberty_read.LibertyError, session.SimulationError,
            raw.RawError, measure.MeasureError, characterise.CharacterisationError, arcs_module.ArcError,
            states_module.StateError, OSError) as error:
        print(f"receivers: FAIL: {error}")
        return 1

    print("\n".join(table_lines(rows)))
    for name in ("c1", "c2"):
        print(f"worst {name.upper()}: {miss_line(worst(rows, name), name)}")
    report = build / "reports" / REPORT
    model_problems = [model_line(row, name) for row in rows for name in row.model_misses]
    if model_problems:
        for line in model_problems:
            print(f"  {line}")
        verdict = (f"receivers: FAIL, the C1 and C2 model run misses its own figures on {len(model_problems)} "
                   f"values, so the comparison cannot be trusted")
        write_report(rows, report, label, verdict)
        print(f"{verdict}; table in {report}")
        return 1

    pending = pending_lines(rows)
    missed = sum(bool(row.misses) for row in rows)
    print(f"receivers misses ({len(pending)}), each of which must stand on {listing}:")
    for line in pending:
        print(f"  {line}")
    # Rows of cells outside this run
    # A cell that is built outside the CI sample keeps its rows while CI checks the sample alone, so its
    # rows are neither confirmed nor dropped here, and they are counted in the output.
    checked = {row.arc.cell for row in rows}
    problems = [problem for problem in listing_errors(pending, Path(listing), PENDING_KEY)
                + stale_reasons(pending, Path(listing), PENDING_KEY) if listed_cell(problem) in checked | {None}]
    unjudged = sorted(key for key in listed_keys(Path(listing)) if listed_cell(key) not in checked)
    if unjudged:
        print(f"pending list: {len(unjudged)} receivers rows of cells not checked here are left as they stand: "
              f"{', '.join(unjudged)}")
    for problem in problems:
        print(f"pending list: {problem}")
    passes = not problems
    verdict = (f"receivers: {'PASS' if passes else 'FAIL'}, {len(rows) - missed} of {len(rows)} probes within "
               f"{100 * FRACTION:g} percent or {1000 * FLOOR:g} fF on C1 and C2, {len(pending)} pins and edges "
               f"missing {'as listed' if passes else 'against a pending list that differs'}")
    write_report(rows, report, label, verdict)
    print(f"{verdict}; table in {report}")
    return 0 if passes else 1
