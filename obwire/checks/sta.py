import math
import re
import shutil
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from obwire import kit as kit_module
from obwire import measure, tasks
from obwire.cells import arcs as arcs_module
from obwire.cells import characterise, grid, logic
from obwire.checks import pi, prima_proof
from obwire.checks.prima import (ABSOLUTE, FRACTION, Comparison, PrimaError, cpu_seconds, listing_errors,
                                 output_edge, read_vectors, sensitising_sides, stale_reasons)
from obwire.cli import DEFAULT_CELLS as CELLS
from obwire.corners import Corner
from obwire.corners import corner as find_corner
from obwire.liberty import read as liberty_read
from obwire.spice import raw, session
from obwire.text import NUMBER, TclTemplate
from obwire.wires import draw
from obwire.wires import sta as testbench
from obwire.wires.network import RCNetwork
from obwire.wires.spef import Pin, SpefError, read_spef, spef_text

CORNER = "tt"
RECEIVER = testbench.RECEIVER_CELL
RECEIVER_PIN = testbench.RECEIVER_PIN
RECEIVER_TIES = testbench.RECEIVER_TIES
EDGES = ("rise", "fall")
SAMPLE_WIRES = ("met1_w0p14_l100", "met1_w0p14_l2000", "met2_w0p14_l100", "met2_w0p14_l2000")
EVERY_WIRE_ARC = "A"         # this arc of every cell also runs on the other wires
SWEEP_SLEWS = (0.01, 0.1, 0.5, 1.5)      # ns, added to each arc's own slews by --all
PROBE_CELLS = ("sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__nor3_1")    # the earlier 192-row probe
CALCULATORS = ("prima", "dmp_ceff_elmore", "ccs_ceff")
SHORT = {"prima": "prima", "dmp_ceff_elmore": "dmp", "ccs_ceff": "ccs_ceff"}
STAND_IN = "dmp_ceff_elmore"             # gates a row whose prima miss is proven OpenSTA's
GATED = ("driver delay", "far arrival", "far slew")
PIN_SLEW = "pin slew"
STEPS_PER_EDGE = 40          # largest step against the expected pin transition and the input slew
STOP_RETRY = 4.0             # stop time factor of the one retry
AGAINST_LIMIT = 0.0001       # V, prima's driver voltage may move this far against the edge in a step
CROSSING_TOLERANCE = 0.006   # V, prima prints crossings to 10 mV
ATTRIBUTION = 0.0006         # ns, prima prints its gate delay to 1 ps
STA_TIMEOUT = 600            # s
CAPACITOR = "crcv"           # the receiver's stand-in in the second ngspice run
RUN_NAMES = {False: "", True: ", receiver as its capacitance"}
PENDING_KEY = "sta"
PIN_SLEW_KEY = "sta_pin_slew"
PENDING_LIST = Path("signoff/pending")
FIGURES_TEMPLATE = Path(__file__).resolve().parents[2] / "sta" / "figures.tcl"
SHOWN = 8                    # worst rows printed


class StaCheckError(Exception):
    pass


# FIGURES

@dataclass(frozen=True)
class NetFigures:
    pin_delay: float         # ns, input 50 percent to driver pin 50 percent
    pin_slew: float          # ns
    far_arrival: float       # ns, input 50 percent to far end 50 percent
    far_slew: float          # ns


@dataclass(frozen=True)
class Trace:
    blocks: int              # prima timings of this edge inside the query
    steps: int
    against: float           # V, the largest step of the driver voltage against the edge
    crossings: tuple         # (V, ns) of the far node, in the order printed
    least_ceff: float        # pF
    largest_ceff: float      # pF
    gate_delay: float        # ns, as the last block printed it
    nodes: dict = field(default_factory=dict)        # pin -> node number, of the last block
    matrices: dict = field(default_factory=dict)     # title -> rows, prima's network as the last block printed it
    times: tuple = ()        # ns, the step times of the last block


@dataclass(frozen=True)
class ArcTiming:
    wire: testbench.WireTiming
    figures: dict            # (calculator, slew, output edge) -> NetFigures
    traces: dict             # (slew, output edge) -> Trace


def comparisons(figures: NetFigures, reference: NetFigures, source: str) -> list[Comparison]:
    return [Comparison("driver delay", figures.pin_delay, reference.pin_delay, source),
            Comparison(PIN_SLEW, figures.pin_slew, reference.pin_slew, source),
            Comparison("far arrival", figures.far_arrival, reference.far_arrival, source),
            Comparison("far slew", figures.far_slew, reference.far_slew, source)]


def gated(figures: NetFigures, reference: NetFigures, source: str) -> list[Comparison]:
    return [comparison for comparison in comparisons(figures, reference, source) if comparison.name in GATED]


def receiver_shares(real: NetFigures, capacitor: NetFigures) -> dict[str, float]:
    """The real receiver's own share of each gated figure, in ns: the real-receiver run less the capacitor run."""
    return {comparison.name: comparison.reference - comparison.value
            for comparison in gated(capacitor, real, "ngspice")}


# SLEWS

def second_differences(axis, values) -> list[float]:
    return [((values[k + 2] - values[k + 1]) / (axis[k + 2] - axis[k + 1])
             - (values[k + 1] - values[k]) / (axis[k + 1] - axis[k])) / (axis[k + 2] - axis[k])
            for k in range(len(axis) - 2)]


def chord_errors(axis, tables) -> list[float]:
    """Width squared over 8 times the largest second divided difference of every window holding the interval."""
    axis = [float(value) for value in axis]
    if len(axis) < 3 or any(b <= a for a, b in zip(axis, axis[1:])):
        raise StaCheckError(f"slew axis {axis} must rise and hold three points or more")
    largest = [0.0] * (len(axis) - 2)        # per window of three points
    for table in tables:
        rows = np.asarray(table, dtype=float)
        if rows.shape[0] != len(axis):
            raise StaCheckError(f"a table holds {rows.shape[0]} slew rows for a {len(axis)}-point axis")
        for column in rows.T:
            for window, value in enumerate(second_differences(axis, column)):
                largest[window] = max(largest[window], abs(value))
    errors = []
    for interval in range(len(axis) - 1):
        windows = [window for window in (interval - 1, interval) if 0 <= window < len(largest)]
        width = axis[interval + 1] - axis[interval]
        errors.append(width * width / 8 * max(largest[window] for window in windows))
    return errors


def arc_slews(axis, tables) -> tuple[float, float]:
    """The middle of the most curved interval short of the last, and the middle of the last."""
    errors = chord_errors(axis, tables)
    middles = grid.midpoints(axis)
    curved = 0
    for interval, error in enumerate(errors[:-1]):
        if error > errors[curved]:
            curved = interval
    return middles[curved], middles[-1]


# PLAN

@dataclass(frozen=True)
class ArcPlan:
    cell: str
    related: str
    output: str
    sense: str
    sides: dict              # side pin -> level
    library: Path            # the driver's own written library
    header: liberty_read.Header
    ports: arcs_module.Ports
    netlist: Path
    slews: tuple             # ns
    transitions: dict        # output edge -> written (slews, loads, values)
    currents: dict           # output edge -> (slews, loads) of the written output_current vectors

    @property
    def short(self) -> str:
        return self.cell.removeprefix(kit_module.LIBRARY + "__")

    def driver(self) -> pi.Driver:
        return pi.Driver(self.cell, self.ports, self.netlist, self.sides, self.sense, self.transitions)


@dataclass(frozen=True)
class Receiver:
    library: Path
    ports: arcs_module.Ports
    netlist: Path
    capacitance: float       # pF, the written capacitance of the receiver pin
    edges: dict              # far-end edge -> pF, the pin's written rise_capacitance and fall_capacitance

    def instance(self, far: str) -> str:
        sides = {pin: 0 for pin in RECEIVER_TIES}
        cell = pi.Driver(RECEIVER, self.ports, self.netlist, sides, "", {})
        return pi.instance(cell, "rcv", RECEIVER_PIN, {RECEIVER_PIN: far})


@dataclass
class Job:
    arc: ArcPlan
    receiver: Receiver
    wire: str
    network: RCNetwork
    spef: Path
    folder: Path
    corner: Corner
    models: Path


@dataclass(frozen=True)
class Point:
    cell: str
    related: str
    output: str
    wire: str
    slew: float              # ns
    input_edge: str
    output_edge: str


def written_library(build: Path, cell: str) -> Path:
    path = build / "lib" / CORNER / f"{cell}.lib"
    if not path.is_file():
        raise StaCheckError(f"written library missing: {path} (write it with obwire lib)")
    return path


def vector_axes(path: Path, cell: str, output: str) -> dict:
    """(related, edge) -> (slews, loads) over the written output_current vectors."""
    try:
        vectors = read_vectors(path, cell, output)
    except PrimaError as error:
        raise StaCheckError(str(error)) from error
    axes = {}
    for related, edge, slew, load in vectors:
        slews, loads = axes.setdefault((related, edge), (set(), set()))
        slews.add(slew)
        loads.add(load)
    return {key: (sorted(slews), sorted(loads)) for key, (slews, loads) in axes.items()}


def plan_arcs(path: Path, kit, folder: Path, vdd: float, sweep: bool = False) -> list[ArcPlan]:
    """Every timing arc of one written library, with its own slews."""
    cell = path.stem
    header, cells = liberty_read.read_library(path, [cell])
    if abs(header.voltage_map.get("VDD", math.nan) - vdd) > 1e-9:
        raise StaCheckError(f"{path}: voltage_map VDD must be {vdd} V for prima")
    written = cells[cell]
    outputs = [pin.name for pin in written.pins.values() if pin.direction == "output"]
    if len(outputs) != 1:
        raise StaCheckError(f"{path}: {cell} has {len(outputs)} outputs; the check drives one")
    subcircuit = kit.subcircuit(cell)
    ports = arcs_module.ports(subcircuit, outputs)
    netlist = folder / f"{cell}.spice"
    netlist.write_text(subcircuit)
    axes = vector_axes(path, cell, outputs[0])
    arcs = []
    for arc in written.arcs:
        where = f"{path}: {cell} {arc.related_pin}->{arc.pin}"
        function = written.pins[arc.pin].function
        if not function:
            raise StaCheckError(f"{where}: {arc.pin} has no function")
        if any(plan.related == arc.related_pin for plan in arcs):
            raise StaCheckError(f"{where}: a second arc from {arc.related_pin}")
        missing = [name for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
                   if name not in arc.tables]
        if missing:
            raise StaCheckError(f"{where}: no {', '.join(missing)} table")
        rise, fall = arc.tables["cell_rise"], arc.tables["cell_fall"]
        if rise.index_1 != fall.index_1:
            raise StaCheckError(f"{where}: cell_rise and cell_fall have different slew axes")
        slews = arc_slews(rise.index_1, [rise.values, fall.values])
        if sweep:
            slews = tuple(dict.fromkeys(slews + SWEEP_SLEWS))
        sense = arc.timing_sense
        output_edge(sense, "rise")           # refuses a non-unate arc
        transitions = {edge: (arc.tables[f"{edge}_transition"].index_1, arc.tables[f"{edge}_transition"].index_2,
                              arc.tables[f"{edge}_transition"].values) for edge in EDGES}
        currents = {}
        for edge in EDGES:
            if (arc.related_pin, edge) not in axes:
                raise StaCheckError(f"{where}: no output_current_{edge} vectors")
            currents[edge] = axes[(arc.related_pin, edge)]
        arcs.append(ArcPlan(cell, arc.related_pin, arc.pin, sense,
                            sensitising_sides(function, ports.inputs, arc.related_pin), path, header, ports,
                            netlist.resolve(), tuple(slews), transitions, currents))
    if not arcs:
        raise StaCheckError(f"{path}: {cell} has no timing arcs")
    return arcs


def receiver_capacitances(path: Path) -> tuple[float, dict]:
    """The receiver pin's written capacitance, and its rise_capacitance and fall_capacitance by far-end edge."""
    _, cells = liberty_read.read_library(path, [RECEIVER])
    pin = cells[RECEIVER].pins.get(RECEIVER_PIN)
    if pin is None:
        raise StaCheckError(f"{path}: {RECEIVER} has no pin {RECEIVER_PIN}")
    values = {"capacitance": pin.capacitance, "rise_capacitance": pin.rise_capacitance,
              "fall_capacitance": pin.fall_capacitance}
    missing = [name for name, value in values.items() if value is None]
    if missing:
        raise StaCheckError(f"{path}: {RECEIVER} pin {RECEIVER_PIN} has no {' or '.join(missing)}")
    return pin.capacitance, {edge: values[f"{edge}_capacitance"] for edge in EDGES}


def open_receiver(path: Path, kit, folder: Path) -> Receiver:
    capacitance, edges = receiver_capacitances(path)
    subcircuit = kit.subcircuit(RECEIVER)
    ports = arcs_module.ports(subcircuit, [testbench.RECEIVER_OUTPUT])
    netlist = folder / f"{RECEIVER}.spice"
    netlist.write_text(subcircuit)
    return Receiver(path, ports, netlist.resolve(), capacitance, edges)


def capacitor_farads(receiver: Receiver, point: Point) -> float:
    """The receiver pin's written capacitance for the point's far-end edge, which is the output edge, in F."""
    return receiver.edges[point.output_edge] * 1e-12


def arc_wires(arc: ArcPlan, sweep: bool) -> list[str]:
    if sweep or arc.related == EVERY_WIRE_ARC:
        return [spec.name for spec in draw.WIRES]
    return list(SAMPLE_WIRES)


def driver_spef(source: Path, path: Path, cell: str, output: str) -> RCNetwork:
    """The written wire again, naming the driver's own output pin."""
    try:
        network, info = read_spef(source)
        origin = {**dict(info.origin), "date": info.date} if info.origin else None
        path.write_text(spef_text(network, info.design, info.net, Pin("u_drv", output, cell),
                                  Pin("u_rcv", RECEIVER_PIN, RECEIVER), origin))
    except SpefError as error:
        raise StaCheckError(str(error)) from error
    return network


def plan_jobs(build: Path, kit, corner, folder: Path, sweep: bool) -> list[Job]:
    receiver = open_receiver(written_library(build, RECEIVER), kit, folder)
    models = kit.transistor_models(folder, corner.process)
    jobs = []
    for cell in CELLS:
        for arc in plan_arcs(written_library(build, cell), kit, folder, corner.vdd, sweep):
            for wire in arc_wires(arc, sweep):
                source = build / "spef" / f"{wire}.spef"
                if not source.is_file():
                    raise StaCheckError(f"{source} is missing (write it with obwire wires)")
                where = folder / arc.short / arc.related / wire
                where.mkdir(parents=True, exist_ok=True)
                spef = where / f"{wire}.spef"
                network = driver_spef(source, spef, cell, arc.output)
                jobs.append(Job(arc, receiver, wire, network, spef.resolve(), where, corner, models))
    return jobs


# NGSPICE REFERENCE

@dataclass
class Waveform:
    time: np.ndarray         # ns
    pin: np.ndarray          # V at the driver pin
    current: np.ndarray      # mA from the driver into the wire
    input_time: float = math.nan     # ns, the input's 50 percent crossing


@dataclass
class Reference:
    figures: NetFigures
    waveform: Waveform
    step: float              # ns, largest time step
    stop: float              # ns


def bench(job: Job) -> pi.Bench:
    return pi.Bench(job.corner, job.arc.header, characterise.ramp_ratio(job.arc.header), job.models, {})


def step_limits(job: Job, point: Point) -> tuple[float, float]:
    """Largest step and stop time in ns."""
    load = job.network.total_capacitance + job.receiver.capacitance * 1e-12
    expected = pi.transition_estimate(job.arc.driver(), point.output_edge, point.slew, load)
    wire = job.network.total_resistance * job.network.total_capacitance / 1e-9
    ratio = characterise.ramp_ratio(job.arc.header)
    return (min(expected, point.slew) / STEPS_PER_EDGE,
            pi.T_START + point.slew * ratio + pi.SETTLE * (expected + wire))


def nodes(job: Job) -> dict:
    return {"input": arcs_module.node(job.arc.related), "pin": arcs_module.node(job.arc.output),
            "far": pi.far_node(job.network, "w")}


def reference_deck(job: Job, points: list[session.Point], first_ramp: list[float],
                   capacitor: float | None = None) -> str:
    """The deck of the real receiver, or where capacitor (F) is given, of a plain capacitor in its place."""
    arc, names = job.arc, nodes(job)
    includes = [f'.include "{job.models}"', f'.include "{arc.netlist}"']
    if capacitor is None and arc.cell != RECEIVER:
        includes.append(f'.include "{job.receiver.netlist}"')
    pwl = " ".join(f"{value:.9g}" for value in first_ramp)
    vectors = [f"v({names['input']})", f"v({names['pin']})", f"v({names['far']})", "i(vdrv)"]
    load, receiver = f"{RECEIVER} {RECEIVER_PIN}", job.receiver.instance(names["far"])
    if capacitor is not None:
        load, receiver = f"the written capacitance of {load}", f"{CAPACITOR} {names['far']} 0 {capacitor:.9g}"
    return session.render(
        "sta.sp", title=f"{arc.cell} {arc.related} to {arc.output} on {job.wire} into {load}",
        includes="\n".join(includes), temperature=job.corner.temperature, seed=session.SEED, vdd=job.corner.vdd,
        source=f"vin {names['input']} 0 pwl({pwl})",
        driver=pi.instance(arc.driver(), "drv", arc.related, {arc.output: names["pin"]}),
        driver_output=names["pin"], root=f"w_{job.network.nodes.index(job.network.root)}",
        wire="\n".join(pi.wire_lines(job.network, "w")), receiver=receiver,
        points=session.control_lines(points, vectors))


def reference_figures(time, signals: dict, point: Point, setting: pi.Bench) -> NetFigures:
    """Figures from the input, pin and far-end waveforms, time in ns."""
    t_in = pi.input_time(time, signals["input"], point, setting)
    pin = pi.edge_figures(time, signals["pin"], t_in, point.output_edge, setting)
    far = pi.edge_figures(time, signals["far"], t_in, point.output_edge, setting)
    return NetFigures(pin.delay, pin.slew, far.delay, far.slew)


def reduce_reference(plot, job: Job, point: Point) -> NetFigures:
    signals = {name: plot[f"v({node})"] for name, node in nodes(job).items()}
    return reference_figures(plot["time"] * 1e9, signals, point, bench(job))


def job_points(job: Job) -> list[Point]:
    arc = job.arc
    return [Point(arc.cell, arc.related, arc.output, job.wire, slew, edge, output_edge(arc.sense, edge))
            for slew in arc.slews for edge in EDGES]


def simulate(job: Job, capacitor: bool = False) -> dict[Point, Reference]:
    """One session of every slew and edge, and one more for the points that need it.

    A point that did not settle runs again with 4 times the stop time. A point whose pin transition came out
    faster than the table predicted, so that it holds fewer than 40 steps, runs again with a step of a 60th of it.
    With capacitor the receiver is a capacitor of the pin's written capacitance for each point's far-end edge.
    """
    vdd = job.corner.vdd
    names = nodes(job)
    folder = job.folder / ("ngspice_capacitor" if capacitor else "ngspice")
    if folder.exists():
        shutil.rmtree(folder)
    pending = {point: (*step_limits(job, point), 1.0) for point in job_points(job)}
    found = {}
    ratio = characterise.ramp_ratio(job.arc.header)
    for attempt in range(2):
        runs, ramps, loads, order = [], [], [], list(pending)
        for point in order:
            step, stop, stretch = pending[point]
            start = 0.0 if point.input_edge == "rise" else vdd
            values = pi.ramp(start, vdd - start, point.slew, ratio)
            alters = [f"alter @vin[pwl]=[ {' '.join(f'{value:.9g}' for value in values)} ]"]
            if capacitor:
                loads.append(capacitor_farads(job.receiver, point))
                alters.append(f"alter @{CAPACITOR}[capacitance]={loads[-1]:.9g}")
            runs.append(session.Point(f"p{len(runs):04d}", {}, step * 1e-9, stop * stretch * 1e-9, step * 1e-9,
                                      alters))
            ramps.append(values)
        where = folder / f"try{attempt}"
        raws = session.run(reference_deck(job, runs, ramps[0], loads[0] if capacitor else None), where, runs)
        again = {}
        for point, run in zip(order, runs):
            plot = raw.read_single(raws[run.name])
            step, stop, stretch = pending[point]
            if not all(measure.settled(plot[f"v({names[node]})"], vdd, point.output_edge) for node in ("pin", "far")):
                again[point] = (step, stop, stretch * STOP_RETRY)
                continue
            try:
                figures = reduce_reference(plot, job, point)
            except measure.MeasureError as error:
                raise StaCheckError(f"{describe(point)}{RUN_NAMES[capacitor]}: {error}; raw kept in "
                                    f"{raws[run.name]}") from error
            if figures.pin_slew < STEPS_PER_EDGE * step:
                again[point] = (figures.pin_slew / (STEPS_PER_EDGE * pi.STEP_MARGIN), stop, stretch)
                raws[run.name].unlink()
                continue
            time = plot["time"] * 1e9
            waveform = Waveform(time, np.array(plot[f"v({names['pin']})"]), plot["i(vdrv)"] * 1e3,
                                pi.input_time(time, plot[f"v({names['input']})"], point, bench(job)))
            found[point] = Reference(figures, waveform, step, stop * stretch)
            raws[run.name].unlink()
        if not again:
            shutil.rmtree(folder)
            return {point: found[point] for point in job_points(job)}
        pending = again
    raise StaCheckError(f"{job.arc.cell} {job.arc.related} on {job.wire}{RUN_NAMES[capacitor]}: {len(pending)} "
                        f"points did not settle within 1 percent of the rail at {STOP_RETRY:g} times the stop time, "
                        f"or held fewer than {STEPS_PER_EDGE} steps over the pin transition on the retry; raw kept in "
                        f"{folder}")


# OPENSTA

def driver_from_library(path: Path, cell: str, related: str) -> tuple[testbench.Driver, str]:
    """The testbench's driver and the arc's sense, from the written Liberty alone."""
    _, cells = liberty_read.read_library(path, [cell])
    written = cells[cell]
    arcs = [arc for arc in written.arcs if arc.related_pin == related]
    if len(arcs) != 1:
        raise StaCheckError(f"{path}: {cell} has {len(arcs)} arcs from {related}")
    arc = arcs[0]
    function = written.pins[arc.pin].function
    if not function:
        raise StaCheckError(f"{path}: {cell} {arc.pin} has no function")
    inputs = [pin.name for pin in written.pins.values() if pin.direction == "input"]
    sides = sensitising_sides(function, inputs, related)
    low = tuple(pin for pin, level in sides.items() if not level)
    high = tuple(pin for pin, level in sides.items() if level)
    return testbench.Driver(related, arc.pin, low, high), arc.timing_sense


def figures_script(cell: str, related: str, output: str, slews) -> str:
    if not FIGURES_TEMPLATE.is_file():
        raise StaCheckError(f"OpenSTA template missing: {FIGURES_TEMPLATE}")
    points = [f"report_figures {calculator} {slew:.9g}" for calculator in CALCULATORS for slew in slews]
    try:
        return TclTemplate(FIGURES_TEMPLATE.read_text()).substitute(
            cell=cell, related=related, output=output, input_port=testbench.INPUT_PORT,
            receiver_pin=RECEIVER_PIN, points="\n".join(points))
    except (KeyError, ValueError) as error:
        raise StaCheckError(f"OpenSTA template: placeholder {error} has no value") from error


def time_arc(spef: Path, cell: str, related: str, libraries, slews, folder: Path) -> ArcTiming:
    """OpenSTA on one arc and one SPEF: every calculator's figures at every slew, and prima's trace summaries.

    The first library is the driver's own and is read last; the receiver's follows it in the list.
    """
    libraries = [Path(path) for path in libraries]
    if not libraries:
        raise StaCheckError("no Liberty library given")
    if shutil.which("sta") is None:
        raise StaCheckError("OpenSTA (sta) is not on PATH")
    driver, _ = driver_from_library(libraries[0], cell, related)
    script = figures_script(cell, related, driver.output, slews)
    try:
        timing = testbench.run_testbench(spef, cell, libraries, folder, driver=driver, figures=script,
                                         timeout=STA_TIMEOUT)
    except testbench.StaError as error:
        raise StaCheckError(str(error)) from error
    try:
        header = liberty_read.read_header(libraries[0])
        levels = threshold_levels(header)
        figures, traces = parse_figures(timing.figures, cell, slews, levels)
    except StaCheckError as error:
        raise StaCheckError(f"{timing.log}: {error}") from error
    return ArcTiming(timing, figures, traces)


# OPENSTA LOG

BEGIN = re.compile(rf"BEGIN (\S+) ({NUMBER})")
END = re.compile(rf"END (\S+) ({NUMBER})")
FIGURE = re.compile(rf"FIGURE (\S+) ({NUMBER}) (rise|fall) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})")
TRACE = {
    "block": re.compile(r"ccs_dcalc: (\S+) ([\^v])"),
    "node": re.compile(r"ccs_dcalc: pin (\S+) node (\d+)"),
    "title": re.compile(r"G|C|B|Vq|G~|C~|B~"),
    "matrix": re.compile(rf"\|(?:\s+{NUMBER})+\s*\|"),
    "step": re.compile(rf"ccs_dcalc: time step ({NUMBER})"),
    "sample": re.compile(rf"ccs_dcalc: ({NUMBER}) ceff ({NUMBER}) VDrvr ({NUMBER}) Idrvr ({NUMBER})"),
    "cross": re.compile(rf"ccs_measure: node (\d+) cross ({NUMBER}) ({NUMBER})"),
    "gate": re.compile(rf"ccs_dcalc: (\S+) gate delay ({NUMBER}) slew ({NUMBER})"),
    "load": re.compile(rf"ccs_dcalc: load (\S+) ([\^v]) delay ({NUMBER}) slew ({NUMBER})"),
}
MARK_EDGE = {"^": "rise", "v": "fall"}
COMPLAINT = re.compile(r"error|warning", re.I)


@dataclass
class Block:
    edge: str
    nodes: dict = field(default_factory=dict)        # pin -> node number
    samples: list = field(default_factory=list)      # (ns, pF, V, mA)
    crossings: list = field(default_factory=list)    # (node, V, ns)
    gate: tuple | None = None                        # (delay, slew) in ns
    load: tuple | None = None
    matrices: dict = field(default_factory=dict)     # title -> rows
    title: str | None = None


def threshold_levels(header: liberty_read.Header) -> dict:
    """Output edge -> the far node's lower, middle and upper threshold in V."""
    vdd = header.voltage_map.get("VDD")
    if vdd is None:
        raise StaCheckError("the library has no VDD in its voltage_map")
    thresholds = header.thresholds
    return {edge: tuple(thresholds[f"{name}_pct_{edge}"] / 100 * vdd for name in
                        ("slew_lower_threshold", "output_threshold", "slew_upper_threshold")) for edge in EDGES}


def trace_line(blocks: list[Block], line: str, cell: str, where: str) -> None:
    if found := TRACE["block"].fullmatch(line):
        if found.group(1) != cell:
            raise StaCheckError(f"{where}: prima timed {found.group(1)}, not {cell}")
        blocks.append(Block(MARK_EDGE[found.group(2)]))
        return
    if not blocks:
        raise StaCheckError(f"{where}: cannot parse: {line}")
    block = blocks[-1]
    if found := TRACE["node"].fullmatch(line):
        block.nodes[found.group(1)] = int(found.group(2))
    elif found := TRACE["sample"].fullmatch(line):
        block.samples.append(tuple(float(value) for value in found.groups()))
    elif found := TRACE["cross"].fullmatch(line):
        block.crossings.append((int(found.group(1)), float(found.group(2)), float(found.group(3))))
    elif found := TRACE["gate"].fullmatch(line):
        block.gate = (float(found.group(2)), float(found.group(3)))
    elif found := TRACE["load"].fullmatch(line):
        block.load = (found.group(1), MARK_EDGE[found.group(2)], float(found.group(3)), float(found.group(4)))
    elif TRACE["title"].fullmatch(line):
        block.title = line
        block.matrices[line] = []
    elif TRACE["matrix"].fullmatch(line):
        if block.title is None:
            raise StaCheckError(f"{where}: a matrix row without a title: {line}")
        block.matrices[block.title].append(tuple(float(value) for value in line.strip("| ").split()))
    elif not TRACE["step"].fullmatch(line):
        raise StaCheckError(f"{where}: cannot parse: {line}")


def summarise(blocks: list[Block], edge: str) -> Trace | None:
    own = [block for block in blocks if block.edge == edge]
    if not own:
        return None
    sign = 1.0 if edge == "rise" else -1.0
    against, steps, ceffs = 0.0, 0, []
    for block in own:
        # Only the march up to the far node's last threshold crossing moves a figure, so moves after it
        # are not held against the edge.
        far_node = block.nodes.get(f"u_rcv/{RECEIVER_PIN}")
        last = max((at for node, _, at in block.crossings if node == far_node), default=math.inf)
        voltages = [sample[2] for sample in block.samples if sample[0] <= last]
        # Moves are rounded, so that one step of the printed 0.1 mV reads as exactly the limit.
        for earlier, later in zip(voltages, voltages[1:]):
            against = max(against, round(sign * (earlier - later), 9))
        steps += len(block.samples)
        ceffs += [sample[1] for sample in block.samples]
    last = own[-1]
    far = last.nodes.get(f"u_rcv/{RECEIVER_PIN}")
    if far is None or last.gate is None or not ceffs:
        raise StaCheckError(f"prima's {edge} trace lacks the far node, its gate delay or its steps")
    crossings = tuple((level, at) for node, level, at in last.crossings if node == far)
    return Trace(len(own), steps, against, crossings, min(ceffs), max(ceffs), last.gate[0], dict(last.nodes),
                 {title: tuple(rows) for title, rows in last.matrices.items()},
                 tuple(sample[0] for sample in last.samples))


def parse_figures(text: str, cell: str, slews, levels: dict) -> tuple[dict, dict]:
    """Every line is one the figures script prints or a prima trace line; anything else stops the run."""
    complaints = [line.strip() for line in text.splitlines() if COMPLAINT.search(line)]
    if complaints:
        raise StaCheckError(f"OpenSTA complained: {'; '.join(complaints[:5])}")
    figures, traces, open_query, blocks = {}, {}, None, []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.rstrip()
        where = f"figures line {number}"
        if not line:
            continue
        if found := BEGIN.fullmatch(line):
            if open_query is not None:
                raise StaCheckError(f"{where}: a query opens inside {open_query}")
            open_query, blocks = (found.group(1), float(found.group(2))), []
            if open_query[0] not in CALCULATORS:
                raise StaCheckError(f"{where}: calculator {open_query[0]} was not asked for")
            continue
        if open_query is None:
            raise StaCheckError(f"{where}: cannot parse: {line}")
        if found := FIGURE.fullmatch(line):
            calculator, slew, edge = found.group(1), float(found.group(2)), found.group(3)
            if (calculator, slew) != open_query:
                raise StaCheckError(f"{where}: figures of {calculator} at {slew:g} ns inside another query")
            key = (calculator, slew, edge)
            if key in figures:
                raise StaCheckError(f"{where}: figures reported twice: {line}")
            figures[key] = NetFigures(*(float(value) for value in found.groups()[3:]))
            continue
        if found := END.fullmatch(line):
            calculator, slew = found.group(1), float(found.group(2))
            if (calculator, slew) != open_query:
                raise StaCheckError(f"{where}: {line} closes another query")
            if calculator == "prima":
                for edge in EDGES:
                    traces[(slew, edge)] = summarise(blocks, edge)
            elif blocks:
                raise StaCheckError(f"{where}: a prima trace inside a {calculator} query")
            open_query = None
            continue
        trace_line(blocks, line, cell, where)
    if open_query is not None:
        raise StaCheckError(f"the query of {open_query[0]} at {open_query[1]:g} ns never closed")
    wanted = [(calculator, float(f"{slew:.9g}"), edge) for calculator in CALCULATORS for slew in slews
              for edge in EDGES]
    missing = [f"{calculator} {edge} at {slew:g} ns" for calculator, slew, edge in wanted if (calculator, slew, edge)
               not in figures]
    if missing:
        raise StaCheckError(f"no figures for {', '.join(missing[:6])}")
    for (slew, edge), trace in traces.items():
        if trace is not None and abs(trace.gate_delay - figures[("prima", slew, edge)].pin_delay) > ATTRIBUTION:
            raise StaCheckError(f"prima's {edge} trace at {slew:g} ns ends at gate delay {trace.gate_delay:g} ns, "
                                f"the pin arrival read {figures[('prima', slew, edge)].pin_delay:g} ns")
    return figures, traces


# GUARDS

def trace_problems(trace: Trace | None, edge: str, levels: tuple) -> list[str]:
    if trace is None:
        return [f"prima printed no {edge} trace"]
    problems = []
    if trace.against > AGAINST_LIMIT:
        problems.append(f"prima's driver voltage moves {1000 * trace.against:.1f} mV against the {edge} in one step")
    for level in levels:
        if not any(abs(crossed - level) <= CROSSING_TOLERANCE for crossed, _ in trace.crossings):
            problems.append(f"prima's far node never crosses {level:.2f} V")
    return problems


def axis_problems(currents: tuple, load: tuple, slew: float) -> list[str]:
    """The load OpenSTA reports and the slew must lie inside the output_current axes of the arc and edge."""
    slews, loads = currents
    problems = []
    for value in dict.fromkeys(load):
        try:
            grid.within_axes(slews, loads, slew, value)
        except grid.AxisError as error:
            problems.append(f"{error}; OpenSTA would fall back to NLDM there")
    return problems


# ROWS

@dataclass
class Files:
    libraries: tuple
    spef: Path
    verilog: Path
    script: Path
    log: Path


@dataclass
class Row:
    point: Point
    sense: str
    reference: NetFigures    # ngspice with the real receiver
    capacitor: NetFigures    # ngspice with the receiver as its written capacitance
    figures: dict            # calculator -> NetFigures
    trace: Trace | None
    problems: list           # prima trace guards
    axes: list               # axis guards, never proven
    load: tuple              # pF
    waveform: Waveform
    capacitor_waveform: Waveform
    step: float              # ns
    files: Files
    proof: prima_proof.Proof | None = None

    def comparisons(self, calculator: str) -> list[Comparison]:
        return comparisons(self.figures[calculator], self.reference, calculator)

    def agrees(self, calculator: str) -> bool:
        return all(comparison.passes for comparison in gated(self.figures[calculator], self.reference, calculator))

    def meets_capacitor(self, calculator: str) -> bool:
        return all(comparison.passes for comparison in gated(self.figures[calculator], self.capacitor, calculator))

    @property
    def shares(self) -> dict[str, float]:
        return receiver_shares(self.reference, self.capacitor)

    @property
    def receiver_miss(self) -> bool:
        """The gating calculator meets the run with the receiver as its capacitance but misses the real one."""
        return self.meets_capacitor(self.gate) and not self.agrees(self.gate)

    @property
    def prima_holds(self) -> bool:
        return self.agrees("prima") and not self.problems

    @property
    def gate(self) -> str:
        return STAND_IN if self.proof is not None else "prima"

    @property
    def passes(self) -> bool:
        if self.axes:
            return False
        return self.prima_holds or (self.proof is not None and self.agrees(STAND_IN))

    @property
    def usage(self) -> float:
        return max(comparison.usage for comparison in gated(self.figures[self.gate], self.reference, self.gate))

    def pin_slew(self) -> Comparison:
        return self.comparisons(self.gate)[1]


def case(row: Row) -> prima_proof.Case:
    point, files, second = row.point, row.files, row.capacitor_waveform
    return prima_proof.Case(
        point.cell, point.related, point.output, row.sense, point.input_edge, point.output_edge, point.wire,
        point.slew, files.libraries, files.spef, files.verilog, files.script, files.log, row.load, row.reference,
        row.waveform.time, row.waveform.pin, row.waveform.current, row.step, row.figures["prima"], row.trace,
        tuple(row.problems), row.figures["dmp_ceff_elmore"], row.figures["ccs_ceff"], row.waveform.input_time,
        prima_proof.CapacitorRun(row.capacitor, second.time, second.pin, second.current, second.input_time))


def judge_prima(row: Row, prove=None) -> None:
    """Ask the proof hook about every row where prima misses or its trace fails a guard."""
    prove = prove or prima_proof.prove
    if row.axes or row.prima_holds:
        return
    proof = prove(case(row))
    if proof is not None and not proof.reason.startswith(prima_proof.TOOL_REASON):
        raise StaCheckError(f"{describe(row.point)}: a proof's reason must start with "
                            f"'{prima_proof.TOOL_REASON}': {proof.reason}")
    row.proof = proof


def measure_job(job: Job) -> list[Row]:
    references = simulate(job)
    capacitors = simulate(job, capacitor=True)
    arc = job.arc
    libraries = [arc.library] + ([job.receiver.library] if job.receiver.library != arc.library else [])
    timing = time_arc(job.spef, arc.cell, arc.related, libraries, arc.slews, job.folder / "sta")
    levels = threshold_levels(arc.header)
    files = Files(tuple(path.resolve() for path in libraries), job.spef, timing.wire.verilog, timing.wire.script,
                  timing.wire.log)
    rows = []
    for point, reference in references.items():
        slew = float(f"{point.slew:.9g}")
        figures = {calculator: timing.figures[(calculator, slew, point.output_edge)] for calculator in CALCULATORS}
        trace = timing.traces.get((slew, point.output_edge))
        rows.append(Row(point, arc.sense, reference.figures, capacitors[point].figures, figures, trace,
                        trace_problems(trace, point.output_edge, levels[point.output_edge]),
                        axis_problems(arc.currents[point.output_edge], timing.wire.total_capacitance, point.slew),
                        timing.wire.total_capacitance, reference.waveform, capacitors[point].waveform,
                        reference.step, files))
    # Each job proves its own rows, in its own folder, so the proofs share the pool's workers.
    for row in rows:
        judge_prima(row)
    return rows


def measure_all(jobs: list[Job], workers: int) -> list[Row]:
    results = tasks.map_jobs(measure_job, jobs, workers, "sta", "arc and wire sessions",
                             (StaCheckError, session.SimulationError, raw.RawError, measure.MeasureError, KeyError,
                              OSError), StaCheckError, lambda job: f"{job.arc.cell} {job.arc.related} on {job.wire}")
    rows = [row for result in results for row in result]
    if not rows:
        raise StaCheckError("no rows")
    return rows


# VERDICT

def worst(rows: list[Row], calculator: str, names=GATED) -> tuple[Row, Comparison]:
    """The comparison that uses the largest share of its bound."""
    pairs = [(row, comparison) for row in rows for comparison in row.comparisons(calculator)
             if comparison.name in names]
    if not pairs:
        raise StaCheckError("no rows to compare")
    return max(pairs, key=lambda pair: pair[1].usage)


def key_of(prefix: str, point: Point) -> str:
    return f"{prefix}:{point.cell}/{point.related}/{point.output_edge}"


def grouped(rows: list[Row], prefix: str) -> dict[str, list[Row]]:
    result = {}
    for row in rows:
        result.setdefault(key_of(prefix, row.point), []).append(row)
    return result


def proven_lines(rows: list[Row]) -> list[str]:
    lines = []
    for key, members in grouped([row for row in rows if row.proof is not None], PENDING_KEY).items():
        row, comparison = worst(members, "prima")
        lines.append(f"{key}  {row.proof.reason}; {len(members)} rows stand on {SHORT[STAND_IN]}, worst prima "
                     f"{comparison.name} {error_text(comparison)} at {describe(row.point)}")
    return lines


def pin_slew_lines(rows: list[Row]) -> list[str]:
    lines = []
    for key, members in grouped([row for row in rows if not row.pin_slew().passes], PIN_SLEW_KEY).items():
        row = max(members, key=lambda member: member.pin_slew().usage)
        comparison = row.pin_slew()
        lines.append(f"{key}  {SHORT[comparison.source]} pin slew misses {100 * FRACTION:g} percent or "
                     f"{1000 * ABSOLUTE:g} ps on {len(members)} rows, worst {ps(comparison.value)} ps against "
                     f"ngspice {ps(comparison.reference)} ps ({error_text(comparison)}) at {describe(row.point)}")
    return lines


@dataclass
class Verdict:
    failed: list             # rows that fail the gate or a guard
    proven: list             # pending lines of proven prima rows
    pin_slew: list           # pending lines of pin slew misses
    listing: list            # differences from the pending list

    @property
    def passes(self) -> bool:
        return not self.failed and not self.listing


def judge(rows: list[Row], listing: Path | None = PENDING_LIST) -> Verdict:
    proven, slews = proven_lines(rows), pin_slew_lines(rows)
    differences = []
    if listing is not None:
        for prefix, lines in ((PENDING_KEY, proven), (PIN_SLEW_KEY, slews)):
            differences += listing_errors(lines, listing, prefix) + stale_reasons(lines, listing, prefix)
    return Verdict([row for row in rows if not row.passes], proven, slews, differences)


def failure_text(row: Row) -> str:
    parts = list(row.axes) + list(row.problems)
    parts += [f"{SHORT[comparison.source]} {comparison.name} {error_text(comparison)}"
              for comparison in gated(row.figures["prima"], row.reference, "prima") if not comparison.passes]
    if row.proof is not None:
        parts += [f"{SHORT[STAND_IN]} {comparison.name} {error_text(comparison)}"
                  for comparison in gated(row.figures[STAND_IN], row.reference, STAND_IN) if not comparison.passes]
    return f"{describe(row.point)}: " + ", ".join(parts)


# REPORT

def describe(point: Point) -> str:
    return (f"{point.cell.removeprefix(kit_module.LIBRARY + '__')} {point.related}->{point.output} on {point.wire}, "
            f"input {point.input_edge} at {point.slew:g} ns")


def ps(value: float) -> str:
    return f"{1000 * value:.1f}"


def error_text(comparison: Comparison) -> str:
    # The share is of the reference's size, so that a late figure reads positive where a delay is negative.
    flag = "" if comparison.passes else " MISS"
    difference = round(1000 * comparison.difference, 1) + 0.0     # no "-0.0"
    share = 100 * comparison.difference / abs(comparison.reference) if comparison.reference else math.inf
    return f"{difference:+.1f} ps {round(share, 1) + 0.0:+.1f}%{flag}"


def counts(rows: list[Row]) -> dict[str, int]:
    return {calculator: sum(row.agrees(calculator) for row in rows) for calculator in CALCULATORS}


def capacitor_counts(rows: list[Row]) -> dict[str, int]:
    return {calculator: sum(row.meets_capacitor(calculator) for row in rows) for calculator in CALCULATORS}


def shares_text(row: Row) -> str:
    return ", ".join(f"{name} {1000 * share:+.1f} ps" for name, share in row.shares.items())


def receiver_lines(rows: list[Row]) -> list[str]:
    return [f"{describe(row.point)}: {SHORT[row.gate]} meets the capacitor run and misses the real receiver, "
            f"whose share is {shares_text(row)}" for row in rows if row.receiver_miss]


def counts_text(rows: list[Row]) -> str:
    return ", ".join(f"{SHORT[calculator]} {count}" for calculator, count in counts(rows).items())


def trace_text(row: Row) -> str:
    if row.trace is None:
        return "none"
    trace = row.trace
    crossed = " ".join(f"{level:.2f}" for level, _ in trace.crossings) or "none"
    return (f"{1000 * trace.against:.1f} mV against, far crosses {crossed} V, "
            f"ceff {1000 * trace.least_ceff:.0f} to {1000 * trace.largest_ceff:.0f} fF")


def verdict_text(row: Row) -> str:
    if row.passes:
        return "pass" if row.proof is None else f"proven, {SHORT[STAND_IN]} stands in"
    return "FAIL"


COLUMNS = (["cell", "arc", "wire", "slew (ns)", "input", "ngspice delay", "pin slew", "far arrival", "far slew"]
           + [f"cap {name}" for name in ("delay", "far arrival", "far slew")]
           + [f"receiver share {name}" for name in ("delay", "far arrival", "far slew")]
           + [f"{SHORT[calculator]} {name}" for calculator in CALCULATORS
              for name in ("delay", "pin slew", "far arrival", "far slew")]
           + ["prima trace", "load (fF)", "verdict"])


def row_cells(row: Row) -> list[str]:
    point = row.point
    cells = [point.cell.removeprefix(kit_module.LIBRARY + "__"), f"{point.related}->{point.output}", point.wire,
             f"{point.slew:.4g}", point.input_edge]
    cells += [ps(value) for value in (row.reference.pin_delay, row.reference.pin_slew, row.reference.far_arrival,
                                      row.reference.far_slew)]
    cells += [ps(value) for value in (row.capacitor.pin_delay, row.capacitor.far_arrival, row.capacitor.far_slew)]
    cells += [f"{1000 * share:+.1f}" for share in row.shares.values()]
    for calculator in CALCULATORS:
        cells += [f"{ps(comparison.value)} ({error_text(comparison)})" for comparison in row.comparisons(calculator)]
    load = "-".join(dict.fromkeys(f"{1000 * value:.2f}" for value in row.load))
    return cells + [trace_text(row), load, verdict_text(row)]


def worst_lines(rows: list[Row]) -> list[str]:
    lines = []
    for calculator in CALCULATORS:
        for name in GATED + (PIN_SLEW,):
            row, comparison = worst(rows, calculator, (name,))
            lines.append(f"Worst {SHORT[calculator]} {name}: {error_text(comparison)} at {describe(row.point)}.")
    return lines


def subset(rows: list[Row]) -> list[Row]:
    """The rows of the earlier 192-row probe: arc A of buf_8 and nor3_1, 12 wires, four slews, both edges."""
    return [row for row in rows if row.point.cell in PROBE_CELLS and row.point.related == EVERY_WIRE_ARC
            and any(math.isclose(row.point.slew, slew) for slew in SWEEP_SLEWS)]


def markdown(rows: list[Row], verdict: Verdict, run: str, sweep: bool) -> str:
    command = "obwire check sta --all" if sweep else "obwire check sta"
    slews = ("the middle of the last interval of the written slew axis and the middle of the most curved other "
             "interval" + (f", plus {', '.join(f'{slew:g}' for slew in SWEEP_SLEWS)} ns" if sweep else ""))
    wires = ("all 12 wires" if sweep else f"{', '.join(SAMPLE_WIRES)}, and arc {EVERY_WIRE_ARC} also on the other "
             "8 wires")
    lines = [f"# OpenSTA against ngspice{' (sweep)' if sweep else ''}", "",
             f"Written by `{command}` from {run}.", "",
             "OpenSTA 3.1.0 times each written cell library driving an extracted wire into "
             f"{RECEIVER.removeprefix(kit_module.LIBRARY + '__')} input {RECEIVER_PIN}"
             f"{' (the other inputs tied low)' if RECEIVER_TIES else ''}, "
             "with the prima, dmp_ceff_elmore and ccs_ceff delay calculators. ngspice runs the kit netlists of the "
             "same driver and receiver on the full extracted network, with the side inputs at the sensitising state "
             "and the library's input ramp. A second ngspice run replaces the receiver by a capacitor of the pin's "
             "written rise_capacitance for a rising far end and fall_capacitance for a falling one, which is the "
             "receiver as the Liberty and the SPEF describe it to OpenSTA. Every timing arc runs on "
             f"{wires}, at {slews}, on both input edges. Delays and arrivals run from the input's 50 percent "
             "crossing, and slews are taken between the header's slew thresholds and divided by the derate.", "",
             "## Bounds", "",
             f"- prima's driver delay, far arrival and far slew must be within {100 * FRACTION:g} percent or "
             f"{1000 * ABSOLUTE:g} ps of ngspice, whichever is larger. This is the gate.",
             "- The driver-pin slew is reported. Its misses stand on the pending list by name with their error.",
             "- A row fails when the load OpenSTA reports on the net or the input slew lies outside the "
             "output_current axes of the arc and edge, because OpenSTA would then time it from NLDM.",
             f"- A row fails when prima's driver voltage moves against the edge by more than {1000 * AGAINST_LIMIT:g} "
             "mV between steps, or when its far node never crosses one of the three thresholds.",
             f"- A prima miss fails unless it is proven OpenSTA's. A proven row then stands on the pending list and "
             f"{SHORT[STAND_IN]} is held to the same bound on that row. dmp and ccs_ceff are reported on every row.",
             "- The run with the receiver as its capacitance is reported beside the gate, never in it. The "
             "receiver's share of a figure is the real-receiver run less the capacitor run.",
             "", "## Counts", "",
             "| calculator | rows within bound on driver delay, far arrival and far slew | the same against the "
             "receiver as its capacitance |", "|---|---:|---:|"]
    against = capacitor_counts(rows)
    lines += [f"| {SHORT[calculator]} | {count} of {len(rows)} | {against[calculator]} of {len(rows)} |"
              for calculator, count in counts(rows).items()]
    if sweep:
        part = subset(rows)
        lines += ["", f"On the {len(part)} rows of arc {EVERY_WIRE_ARC} at "
                  f"{', '.join(f'{slew:g}' for slew in SWEEP_SLEWS)} ns: {counts_text(part)}."]
    asked = [row for row in rows if not row.axes and not row.prima_holds]
    proven = sum(row.proof is not None for row in asked)
    lines += ["", f"{sum(row.passes for row in rows)} of {len(rows)} rows pass the gate and the guards. "
              f"{sum(bool(row.problems) for row in rows)} rows fail a prima trace guard and "
              f"{sum(bool(row.axes) for row in rows)} an axis guard. The proof hook was asked about {len(asked)} "
              f"rows where prima missed or failed a trace guard, and proved {proven}.", "",
              f"On {sum(row.receiver_miss for row in rows)} rows prima, or {SHORT[STAND_IN]} on a proven row, meets "
              "the run with the receiver as its capacitance but misses the real-receiver run.", "", "## Worst rows", ""]
    lines += [f"- {line}" for line in worst_lines(rows)]
    lines += ["", "## Rows that miss by the receiver's share", ""]
    lines += [f"- {line}." for line in receiver_lines(rows)] or ["None."]
    lines += ["", "## Rows", "",
              "ngspice figures are in ps, those marked cap from the run with the receiver as its capacitance. The "
              "receiver's share is the real-receiver figure less the capacitor figure. Each calculator's figure is in "
              "ps with its error against ngspice with the real receiver. The "
              "prima trace gives the largest step of the driver voltage against the edge, the far node's "
              "threshold crossings and the range of the effective capacitance.", "",
              "| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    lines += ["| " + " | ".join(row_cells(row)) + " |" for row in rows]
    lines += ["", "## Pending rows", ""]
    pending = verdict.proven + verdict.pin_slew
    lines += (["```"] + pending + ["```"]) if pending else ["None."]
    if verdict.failed or verdict.listing:
        lines += ["", "## Failures", ""]
        lines += [f"- {failure_text(row)}" for row in verdict.failed]
        lines += [f"- pending list: {error}" for error in verdict.listing]
    return "\n".join(lines) + "\n"


def text_table(rows: list[Row]) -> str:
    columns = (["cell", "arc", "wire", "slew", "input", "gate"]
               + [f"{SHORT[c]} {n}" for c in CALCULATORS for n in ("delay", "far", "far slew")]
               + [f"receiver {n}" for n in ("delay", "far", "far slew")])
    body = [columns]
    for row in rows:
        point = row.point
        cells = [point.cell.removeprefix(kit_module.LIBRARY + "__"), point.related, point.wire, f"{point.slew:.4g}",
                 point.input_edge, SHORT[row.gate]]
        for calculator in CALCULATORS:
            cells += [error_text(comparison) for comparison in gated(row.figures[calculator], row.reference,
                                                                        calculator)]
        cells += [f"{1000 * share:+.1f} ps" for share in row.shares.values()]
        body.append(cells)
    widths = [max(len(line[k]) for line in body) for k in range(len(columns))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(line, widths)) for line in body)


# MAIN

def main(build: Path = Path("build"), jobs: int | None = None, run: str = "the current build",
         kit_name: str = kit_module.KIT_NAME, sweep: bool = False) -> int:
    started = clock.monotonic()
    build = Path(build)
    report = build / "reports" / ("sta_sweep.md" if sweep else "sta.md")
    report.unlink(missing_ok=True)
    try:
        if shutil.which("sta") is None:
            raise StaCheckError("OpenSTA (sta) is not on PATH")
        session.ngspice()
        kit = kit_module.open_kit(kit_name)
        corner = find_corner(CORNER)
        folder = build / "runs" / corner.short / ("sta_sweep" if sweep else "sta")
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        rows = measure_all(plan_jobs(build, kit, corner, folder, sweep), pi.workers(jobs))
        # The sweep reaches rows the pending list does not hold, so only the CI sample is held to the list.
        verdict = judge(rows, None if sweep else PENDING_LIST)
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(markdown(rows, verdict, run, sweep))
    except (StaCheckError, kit_module.KitError, liberty_read.LibertyError, session.SimulationError,
            characterise.CharacterisationError, arcs_module.ArcError, logic.LogicError, PrimaError,
            raw.RawError, OSError) as error:
        print(f"sta: FAIL: {error}")
        return 1

    print(text_table(sorted(rows, key=lambda row: row.usage, reverse=True)[:SHOWN]))
    print()
    print("\n".join(worst_lines(rows)))
    if sweep:
        part = subset(rows)
        print(f"Rows within bound on the {len(part)}-row subset: {counts_text(part)}.")
    for row in verdict.failed:
        print(f"fail: {failure_text(row)}")
    pending = verdict.proven + verdict.pin_slew
    print(f"sta pending rows ({len(pending)}){'' if sweep else f', each of which must stand on {PENDING_LIST}'}:")
    for line in pending:
        print(f"  {line}")
    for error in verdict.listing:
        print(f"pending list: {error}")
    for line in receiver_lines(rows):
        print(f"receiver share: {line}")
    gate = sum(row.passes for row in rows)
    held = "" if sweep else " on the pending list" if not verdict.listing else " against a pending list that differs"
    line = (f"sta: {'PASS' if verdict.passes else 'FAIL'}, {gate} of {len(rows)} rows within "
            f"{100 * FRACTION:g} percent or {1000 * ABSOLUTE:g} ps on driver delay, far arrival and far slew "
            f"with the guards held (within bound: {counts_text(rows)}), "
            f"{sum(bool(row.problems) for row in rows)} prima trace guard failures, "
            f"{sum(bool(row.axes) for row in rows)} axis guard failures, {len(verdict.proven)} proven prima keys, "
            f"{len(verdict.pin_slew)} pin slew keys{held}, {sum(row.receiver_miss for row in rows)} rows meeting "
            f"the receiver as its capacitance but missing the real one; report in {report}; cpu {cpu_seconds():.1f} s, "
            f"wall {clock.monotonic() - started:.0f} s")
    with open(report, "a") as stream:
        stream.write("\n" + line + "\n")
    print(line)
    return 0 if verdict.passes else 1
