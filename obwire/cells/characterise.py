import json
import math
import os
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from obwire import measure, provenance, tasks
from obwire.cells import arcs as arcs_module
from obwire.cells import ccs, delay, grid, power, receivers
from obwire.liberty import read as liberty_read
from obwire.spice import raw, session
from obwire.text import replace_text

T_START = 0.05              # ns before the input edge starts
REFINE_ROUNDS = 3           # bisection rounds of the grid
REFINE_FRACTION = 0.02      # an interval is split where interpolation misses by more than
REFINE_ABSOLUTE = 0.0008    # 2 percent or 0.8 ps, 40 percent of the 5 percent or 2 ps arcs bound
ARC_FRACTION = 0.05         # the arcs bound, which every interval must meet when refinement ends
ARC_ABSOLUTE = 0.002
SETTLE_RETRIES = 2
SMALLEST_TRANSITION = 0.002  # ns, floor of the expected transition
VECTORS = ["time", "v({related})", "v({output})", "i(vload)", "i(vin)", "i(vpwr)"]


class CharacterisationError(Exception):
    pass


@dataclass
class Setting:
    cell: str
    corner: str
    process: str
    vdd: float
    temperature: float
    models: str
    netlist: str
    thresholds: dict
    derate: float
    ramp_ratio: float       # full ramp time over the table slew


@dataclass(frozen=True)
class Steps:
    per_transition: float    # largest step is the expected output transition over this
    per_ramp: float | None   # and the input ramp over this, where given
    smallest: float          # ns, floor of the largest step
    settle: float            # stop time past the ramp, in expected output transitions
    margin: float            # ns, added to the stop time


# The ramp's corners are breakpoints, so ngspice shortens its step at the edge by itself and the limit
# follows the output alone. A limit set by a 16.7 ps ramp took 83,000 steps at 5 pF.
STEPS = Steps(per_transition=40, per_ramp=None, smallest=0.0002, settle=6.0, margin=0.1)


@dataclass
class Job:
    setting: Setting
    folder: str
    ports: arcs_module.Ports
    arc: arcs_module.Arc
    candidates: list[int]
    points: list[tuple[int, float, float]]     # candidate index, slew (ns), load (pF)
    settle: dict                               # output edge -> (slews, loads, transitions) that set the steps
    steps: Steps = STEPS
    leakage: power.Leakage | None = None       # static states, for the energy of each point
    other_load: float | None = None            # pF on every output the arc does not time


@dataclass
class Result:
    candidate: int
    slew: float
    load: float
    delay: float
    transition: float
    reference_time: float
    times: list[float]
    currents: list[float]
    input_charge: float
    receiver: receivers.Receiver | None = None    # C1 and C2 of the input edge
    energy: float | None = None    # internal energy, pJ


# DECK

def arc_deck(job: Job, points: list[session.Point]) -> str:
    setting = job.setting
    related, output = job.arc.related, job.arc.output
    sides = [pin for pin in job.ports.inputs if pin != related]
    nodes = [arcs_module.node(pin) for pin in job.ports.order]
    side_params = " ".join(f"side_{pin.lower()}=0" for pin in sides)
    side_sources = "\n".join(f"vside_{pin.lower()} {arcs_module.node(pin)} 0 {{side_{pin.lower()}}}" for pin in sides)
    vectors = [v.format(related=arcs_module.node(related), output=arcs_module.node(output)) for v in VECTORS]
    return session.render(
        "arc.sp", cell=setting.cell, related=related, output=output, models=setting.models,
        process=setting.process, netlist=setting.netlist, temperature=setting.temperature, seed=session.SEED,
        vdd=setting.vdd, t_start=f"{T_START}n", side_params=f".param {side_params}" if sides else "",
        side_sources=side_sources, related_node=arcs_module.node(related), instance_nodes=" ".join(nodes),
        output_node=arcs_module.node(output),
        other_loads=other_loads(setting.cell, job.ports, output, job.other_load),
        points=session.control_lines(points, vectors[1:]))


def other_loads(cell: str, ports: arcs_module.Ports, output: str, load: float | None) -> str:
    """A capacitor on each output that the run does not time, at the smallest load of the arc's table.

    The kit does not say what its own characterisation hung on the other output, so the lightest load of the
    table is taken, which disturbs the timed output least while keeping the node from floating.
    """
    others = [pin for pin in ports.outputs if pin != output]
    if not others:
        return ""
    if load is None or not load > 0:
        raise CharacterisationError(f"{cell} {output}: the outputs {', '.join(others)} need a load, and none "
                                    f"was given")
    lines = [f"* {pin} is not timed here and carries the table's smallest load, {load * 1e3:g} fF" for pin in others]
    lines += [f"cother_{pin.lower()} {arcs_module.node(pin)} 0 {load * 1e-12:.9g}" for pin in others]
    return "\n".join(lines)


def expected_transition(table, slew: float, load: float) -> float:
    """A transition table at a point, carried past its axes along each axis from the nearest edge.

    Bilinear extrapolation past both ends at once carries the cross term of the last cell, which on inv_1
    falls below zero near 8 ns and 1.3 pF, where the edge takes 13.6 ns. So the table is read at the nearest
    point inside, and each axis passed adds its own last-interval slope, taken as no less than zero.
    """
    slews, loads, values = table
    slews, loads = np.asarray(slews, dtype=float), np.asarray(loads, dtype=float)
    values = np.asarray(values, dtype=float)
    if (slews.ndim != 1 or loads.ndim != 1 or slews.size < 2 or loads.size < 2
            or np.any(np.diff(slews) <= 0) or np.any(np.diff(loads) <= 0)):
        raise CharacterisationError(f"transition table axes must rise and hold two points or more: "
                                    f"{slews.tolist()}, {loads.tolist()}")
    if values.shape != (slews.size, loads.size) or not np.all(np.isfinite(values)):
        raise CharacterisationError(f"transition table of shape {values.shape} does not fit its axes "
                                    f"{slews.size} by {loads.size}, or holds a non-finite value")

    inner_slew = float(np.clip(slew, slews[0], slews[-1]))
    inner_load = float(np.clip(load, loads[0], loads[-1]))
    estimate = grid.bilinear(slews, loads, values, inner_slew, inner_load)

    # Past the last slew or load
    if slew > slews[-1]:
        step = grid.bilinear(slews, loads, values, slews[-1], inner_load) - \
            grid.bilinear(slews, loads, values, slews[-2], inner_load)
        estimate += max(step / (slews[-1] - slews[-2]), 0.0) * (slew - slews[-1])
    if load > loads[-1]:
        step = grid.bilinear(slews, loads, values, inner_slew, loads[-1]) - \
            grid.bilinear(slews, loads, values, inner_slew, loads[-2])
        estimate += max(step / (loads[-1] - loads[-2]), 0.0) * (load - loads[-1])
    return max(estimate, SMALLEST_TRANSITION)


def session_points(job: Job, stretch: float) -> list[session.Point]:
    setting, steps = job.setting, job.steps
    points = []
    for number, (index, slew, load) in enumerate(job.points):
        candidate = job.arc.candidates[index]
        ramp = slew * setting.ramp_ratio
        transition = expected_transition(job.settle[candidate.output_edge], slew, load)
        tstop = (T_START + ramp + stretch * (steps.settle * transition + steps.margin)) * 1e-9
        limit = transition / steps.per_transition
        if steps.per_ramp:
            limit = min(limit, ramp / steps.per_ramp)
        tmax = max(limit, steps.smallest) * 1e-9
        corners = receivers.ramp(T_START, ramp, setting.vdd, candidate.input_edge, setting.thresholds)
        ramp_points = [value for time, volts in corners for value in (time * 1e-9, volts)]
        alters = [f"alter @vin[pwl]=[ {' '.join(f'{value:.9g}' for value in ramp_points)} ]",
                  f"alter cload c={load * 1e-12:.9g}"]
        for pin, level in candidate.side:
            alters.append(f"alter vside_{pin.lower()} dc={setting.vdd * level:.9g}")
        points.append(session.Point(f"p{number:04d}", {}, tmax, tstop, tmax, alters))
    return points


# ONE SESSION

def reduce_point(job: Job, point: tuple[int, float, float], plot) -> Result:
    setting = job.setting
    index, slew, load = point
    candidate = job.arc.candidates[index]
    thresholds = delay.Thresholds(setting.thresholds, setting.derate, setting.vdd)
    edge_in, edge_out = candidate.input_edge, candidate.output_edge
    time = plot["time"] * 1e9
    v_in = plot[f"v({arcs_module.node(job.arc.related)})"]
    v_out = plot[f"v({arcs_module.node(job.arc.output)})"]
    t_in = delay.input_time(time, v_in, edge_in, slew, thresholds)
    figures = delay.output_figures(time, v_out, edge_out, t_in, thresholds)
    window = time >= T_START
    vector_t, vector_i = ccs.vector_window(time[window], plot["i(vload)"][window] * 1e3, edge_out)
    level = thresholds.levels(edge_out)
    kept_t, kept_i = ccs.compress_vector(vector_t, vector_i, load, setting.vdd, edge_out,
                                         figures.slew * setting.derate, level.lower, level.middle, level.upper,
                                         delay=figures.delay)
    pin_current = -plot["i(vin)"] * 1e3
    input_charge = measure.charge(time, pin_current)
    receiver = receivers.reduce(time, v_in, pin_current, setting.vdd, edge_in, setting.thresholds)
    energy = power.edge_energy(plot, setting.vdd, load, job.leakage, dict(candidate.side), job.arc.related,
                               edge_in, t_in * 1e-9)
    return Result(index, slew, load, figures.delay, figures.slew, t_in,
                  [float(f"{t:.6g}") for t in kept_t], [float(f"{i:.6g}") for i in kept_i], input_charge,
                  receiver=receiver, energy=energy)


def simulate(job: Job) -> list[Result]:
    folder = Path(job.folder)
    if folder.exists():
        shutil.rmtree(folder)
    pending = list(range(len(job.points)))
    results: dict[int, Result] = {}
    stretch = 1.0
    for attempt in range(SETTLE_RETRIES + 1):
        subset = Job(**{**job.__dict__, "points": [job.points[k] for k in pending]})
        points = session_points(subset, stretch)
        where = folder / f"try{attempt}"
        raws = session.run(arc_deck(subset, points), where, points)
        unsettled = []
        for k, point in zip(pending, points):
            plot = raw.read_single(raws[point.name])
            try:
                results[k] = reduce_point(job, job.points[k], plot)
            except ccs.CompressionError as error:
                raise CharacterisationError(f"{job.setting.cell} {job.arc.key} {job.points[k]}: {error}; "
                                            f"raw kept in {where}") from error
            except measure.MeasureError as error:
                if "not settled" not in str(error):
                    raise CharacterisationError(f"{job.setting.cell} {job.arc.key} {job.points[k]}: {error}; "
                                                f"raw kept in {where}") from error
                unsettled.append(k)
                continue
            raws[point.name].unlink()
        if not unsettled:
            shutil.rmtree(folder)
            return [results[k] for k in range(len(job.points))]
        pending = unsettled
        stretch *= 4.0
    raise CharacterisationError(f"{job.setting.cell} {job.arc.key}: {len(pending)} points never settled "
                                f"within 1 percent of the rail; raw files kept in {folder}")


# PLANNING

@dataclass
class ArcPlan:
    arc: arcs_module.Arc
    slews: list[float]
    loads: list[float]
    settle: dict
    open_slews: set = field(default_factory=set)    # intervals still to probe, by lower end
    open_loads: set = field(default_factory=set)
    results: dict = field(default_factory=dict)     # (candidate, slew, load) -> Result
    pending: tuple = ()      # a refine round's midpoints and probe axes, between its probes and its fill
    shipped_slews: list = field(default_factory=list)    # the shipped grid
    shipped_loads: list = field(default_factory=list)
    kept: list | None = None     # side states carried into refinement, every one until they are chosen

    def states(self) -> list[int]:
        return list(range(len(self.arc.candidates))) if self.kept is None else list(self.kept)


@dataclass
class CellPlan:
    setting: Setting
    ports: arcs_module.Ports
    shipped: liberty_read.Cell
    functions: dict[str, str]
    arcs: list[ArcPlan]
    leakage: power.Leakage


def ramp_ratio(header: liberty_read.Header) -> float:
    """Full ramp time over table slew, from the driver waveform, which must be a straight ramp."""
    wave = header.driver_waveform
    voltages = np.asarray(wave.voltages)
    ratios = set()
    for slew, times in zip(wave.slews, wave.times):
        times = np.asarray(times)
        full = np.interp(1.0, voltages, times) - np.interp(0.0, voltages, times)
        if not np.allclose(times - times[0], voltages * full, rtol=1e-3, atol=1e-6):
            raise CharacterisationError(f"driver waveform at {slew} ns is not a straight ramp")
        ratios.add(round(full / slew, 4))
    if len(ratios) != 1:
        raise CharacterisationError(f"driver waveform ramps differ in shape: {sorted(ratios)}")
    return ratios.pop()


def settle_estimate(shipped_arcs: list[liberty_read.Arc]) -> dict:
    """The shipped transition tables, which set the step and stop time of each run.

    Where the kit writes one arc in several timing groups, the longer transition of each point is taken, so
    that every cause of an output edge settles within its run.
    """
    estimate = {}
    for edge in ("rise", "fall"):
        tables = [shipped_arc.tables[f"{edge}_transition"] for shipped_arc in shipped_arcs]
        first = tables[0]
        values = np.max([np.asarray(table.values, dtype=float) for table in tables], axis=0)
        estimate[edge] = (list(first.index_1), list(first.index_2), values.tolist())
    return estimate


def shipped_sense(matches: list[liberty_read.Arc]) -> str:
    """The sense of one arc as the shipped Liberty gives it, over every timing group it writes for the arc.

    The kit writes mux2_1 S to X as a positive_unate and a negative_unate group with no when, which together
    are one non_unate arc.
    """
    senses = {match.timing_sense for match in matches}
    if len(senses) == 1:
        return senses.pop()
    if senses == {"positive_unate", "negative_unate"}:
        return "non_unate"
    raise CharacterisationError(f"shipped timing groups of senses {sorted(senses)} for one arc")


def plan_arc(cell: str, arc: arcs_module.Arc, inputs: list[str], tables: dict, shipped: liberty_read.Cell) -> ArcPlan:
    """The starting grid and settle estimate of one arc, whose every candidate must sensitise it as it says."""
    try:
        arcs_module.check_candidates(arc, inputs, tables[arc.output])
    except arcs_module.ArcError as error:
        raise CharacterisationError(f"{cell} {error}") from error
    matches = [a for a in shipped.arcs if a.related_pin == arc.related and a.pin == arc.output]
    if not matches:
        raise CharacterisationError(f"{cell} {arc.key} has no shipped arc to take its grid from")
    sense = shipped_sense(matches)
    if sense != arc.sense:
        raise CharacterisationError(f"{cell} {arc.key}: sense {arc.sense}, shipped {sense}")
    table = matches[0].tables["cell_rise"]
    for match in matches:
        other = match.tables["cell_rise"]
        if list(other.index_1) != list(table.index_1) or list(other.index_2) != list(table.index_2):
            raise CharacterisationError(f"{cell} {arc.key}: the shipped timing groups of the arc have different axes")
    slews, loads = grid.starting_grid(table.index_1, table.index_2)
    return ArcPlan(arc, slews, loads, settle_estimate(matches), set(slews[:-1]), set(loads[:-1]),
                   shipped_slews=slews[:len(table.index_1)], shipped_loads=loads[:len(table.index_2)])


def plan_cell(kit, corner, header, shipped: liberty_read.Cell, build: Path, netlist_text: str) -> CellPlan:
    cell = shipped.name
    netlist = build / "netlists" / corner.short / f"{cell}.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(netlist_text)
    models = kit.transistor_models(build / "models", corner.process)
    setting = Setting(cell, corner.short, corner.process, corner.vdd, corner.temperature, str(models),
                      str(netlist.resolve()), dict(header.thresholds), header.slew_derate_from_library,
                      ramp_ratio(header))
    outputs = [pin.name for pin in shipped.pins.values() if pin.direction == "output"]
    cell_ports = arcs_module.ports(netlist_text, outputs)
    deck_values = dict(models=setting.models, process=setting.process, netlist=setting.netlist,
                       temperature=setting.temperature, seed=session.SEED)
    tables = arcs_module.truth_table(build / "runs" / corner.short / cell / "truth", cell, cell_ports, corner.vdd,
                                     **deck_values)
    leakage = power.leakage(build / "runs" / corner.short / cell / "leakage", cell, cell_ports, corner.vdd,
                            **deck_values)
    functions = {}
    for output in outputs:
        shipped_function = shipped.pins[output].function
        if not shipped_function:
            raise CharacterisationError(f"{cell} {output} has no function in the shipped Liberty")
        functions[output] = arcs_module.check_function(cell, output, cell_ports.inputs, tables[output],
                                                       shipped_function)
    plans = []
    for arc in arcs_module.derive_arcs(cell_ports.inputs, tables):
        plans.append(plan_arc(cell, arc, cell_ports.inputs, tables, shipped))
    shipped_keys = {(a.related_pin, a.pin) for a in shipped.arcs}
    ours = {(p.arc.related, p.arc.output) for p in plans}
    if shipped_keys - ours:
        raise CharacterisationError(f"{cell}: no side state of the netlist sensitises the shipped arcs "
                                    f"{', '.join(f'{pin}->{output}' for pin, output in sorted(shipped_keys - ours))}")
    return CellPlan(setting, cell_ports, shipped, functions, plans, leakage)


# POOL

def run_jobs(jobs: list[Job], workers: int, tag: str = "") -> list[list[Result]]:
    if not jobs:
        return []
    return tasks.map_processes(simulate, jobs, workers, f"characterise {tag}".strip(), "sessions",
                               [len(job.points) for job in jobs])


def jobs_for(cell: CellPlan, plan: ArcPlan, points: set, folder: Path, tag: str) -> list[Job]:
    """One session per input edge of an arc; side states loop inside it."""
    jobs = []
    for edge in ("rise", "fall"):
        indexes = [k for k, c in enumerate(plan.arc.candidates) if c.input_edge == edge]
        chosen = sorted((k, s, l) for (k, s, l) in points if k in indexes)
        if chosen:
            name = f"{plan.arc.related}_{plan.arc.output}_{edge}_{tag}"
            jobs.append(Job(cell.setting, str(folder / name), cell.ports, plan.arc, indexes, chosen, plan.settle,
                            leakage=cell.leakage, other_load=min(plan.shipped_loads)))
    return jobs


@dataclass
class Effort:
    sessions: int = 0
    points: int = 0


def simulate_points(cells: list[CellPlan], wanted: dict, build: Path, tag: str, workers: int,
                    effort: Effort) -> None:
    """Simulate the (candidate, slew, load) points wanted for each arc plan, storing the results."""
    jobs, owners = [], []
    for cell in cells:
        folder = build / "runs" / cell.setting.corner / cell.setting.cell
        for plan in cell.arcs:
            points = {p for p in wanted.get(id(plan), set()) if p not in plan.results}
            for job in jobs_for(cell, plan, points, folder, tag):
                jobs.append(job)
                owners.append(plan)
    effort.sessions += len(jobs)
    effort.points += sum(len(job.points) for job in jobs)
    for plan, results in zip(owners, run_jobs(jobs, workers, tag)):
        for result in results:
            plan.results[(result.candidate, result.slew, result.load)] = result


def all_points(plan: ArcPlan, slews, loads) -> set:
    return {(k, s, l) for k in plan.states() for s in slews for l in loads}


def single_state(plan: ArcPlan) -> bool:
    """True where each input edge has one sensitising side state, which is then the slowest everywhere."""
    edges = [candidate.input_edge for candidate in plan.arc.candidates]
    return all(edges.count(edge) <= 1 for edge in ("rise", "fall"))


def describe(candidate: arcs_module.Candidate) -> str:
    sides = " ".join(f"{pin}={level}" for pin, level in candidate.side) or "no side input"
    return f"{sides} {candidate.input_edge}"


# SIDE STATES

def slowest_states(plan: ArcPlan) -> list[int]:
    """Every side state that somewhere on the starting grid has the largest delay or slew of its output edge, or
    the largest delay of its input edge."""
    chosen = set()
    for slew in plan.slews:
        for load in plan.loads:
            for edge in ("rise", "fall"):
                written = written_at(plan, edge, slew, load)
                chosen.update((written.delay_state, written.transition_state))
                chosen.add(worst_input(plan, edge, slew, load).candidate)
    return sorted(chosen)


def simulate_grid(cells: list[CellPlan], build: Path, workers: int, effort: Effort) -> list[str]:
    """Every side state on the whole starting grid, of which only those that are the largest somewhere go on.

    The starting grid is the shipped one with the extended axes, so a state that overtakes only at slews or
    loads past the shipped ones is carried too.
    """
    simulate_points(cells, {id(p): all_points(p, p.slews, p.loads) for c in cells for p in c.arcs},
                    build, "grid", workers, effort)
    notes = []
    for cell in cells:
        for plan in cell.arcs:
            plan.kept = slowest_states(plan)
            if not single_state(plan):
                dropped = [describe(c) for k, c in enumerate(plan.arc.candidates) if k not in plan.kept]
                notes.append(f"{cell.setting.cell} {plan.arc.key}: {len(plan.kept)} of {len(plan.arc.candidates)} "
                             f"side states carried into refinement "
                             f"({'; '.join(describe(plan.arc.candidates[k]) for k in plan.kept)}), dropped: "
                             f"{'; '.join(dropped) or 'none'}")
    return notes


# TABLES

def worst(results: list[Result]) -> Result:
    """The side state and input edge with the largest delay at one table point."""
    if not results:
        raise CharacterisationError("no simulated candidate at a table point")
    return max(results, key=lambda r: r.delay)


def carried_of(plan: ArcPlan, which: str, edge: str, slew: float, load: float) -> list[Result]:
    """The results of every carried side state whose output or input edge (which) is this edge."""
    found = []
    for k in plan.states():
        candidate = plan.arc.candidates[k]
        if getattr(candidate, which) != edge:
            continue
        if (k, slew, load) not in plan.results:
            raise CharacterisationError(f"{plan.arc.key}: side state {describe(candidate)} was not simulated at "
                                        f"{slew:g} ns, {load:g} pF")
        found.append(plan.results[(k, slew, load)])
    return found


def slowest_of(plan: ArcPlan, which: str, edge: str, slew: float, load: float) -> Result:
    return worst(carried_of(plan, which, edge, slew, load))


@dataclass(frozen=True)
class Written:
    """What one table point of an output edge holds, over the side states carried for that edge."""
    delay: float             # the largest delay
    transition: float        # the largest transition, maybe of another state
    energy: float | None     # the largest internal energy
    reference_time: float
    times: list
    currents: list
    delay_state: int         # candidate of the largest delay
    transition_state: int    # candidate of the largest transition, whose current the vector is


def envelope(results: list[Result]) -> Written:
    """Each figure at its largest over the states, and the current of the state with the largest transition.

    Taking each figure's own largest keeps every table continuous where two states cross, and where the state
    of the largest delay also has the largest transition the point is exactly that state's run. The current is
    moved later by the delay it lacks, so the vector gives the written delay and transition with its own charge.
    """
    if not results:
        raise CharacterisationError("no simulated candidate at a table point")
    for result in results:
        if not (math.isfinite(result.delay) and math.isfinite(result.transition)):
            raise CharacterisationError(f"candidate {result.candidate} at {result.slew:g} ns, {result.load:g} pF "
                                        f"has delay {result.delay} and transition {result.transition}")
    slowest = max(results, key=lambda r: r.delay)
    widest = max(results, key=lambda r: r.transition)
    energies = [r.energy for r in results]
    shift = slowest.delay - widest.delay
    times = [float(f"{time + shift:.6g}") for time in widest.times] if shift else list(widest.times)
    return Written(slowest.delay, widest.transition, None if None in energies else max(energies),
                   widest.reference_time, times, list(widest.currents), slowest.candidate, widest.candidate)


def written_at(plan: ArcPlan, output_edge: str, slew: float, load: float) -> Written:
    """The written figures of one output edge at a point of the grid."""
    return envelope(carried_of(plan, "output_edge", output_edge, slew, load))


def worst_input(plan: ArcPlan, input_edge: str, slew: float, load: float) -> Result:
    """The side state with the largest delay among those carried that switch the related pin on this edge."""
    return slowest_of(plan, "input_edge", input_edge, slew, load)


def probe_points(plan: ArcPlan) -> set:
    """The middles of every open interval, each axis at every other point of the other one and at its last."""
    slew_mids = {a: (a + b) / 2 for a, b in zip(plan.slews, plan.slews[1:]) if a in plan.open_slews}
    load_mids = {a: (a + b) / 2 for a, b in zip(plan.loads, plan.loads[1:]) if a in plan.open_loads}
    # The interpolation error moves slowly across the other axis, and probes were half the cost
    probe_loads, probe_slews = sampled(plan.loads), sampled(plan.slews)
    plan.pending = (slew_mids, load_mids, probe_slews, probe_loads)
    return all_points(plan, slew_mids.values(), probe_loads) | all_points(plan, probe_slews, load_mids.values())


def refine(cells: list[CellPlan], build: Path, workers: int,
           effort: Effort) -> tuple[list[str], list["LeftOut"]]:
    """Bisect grid intervals where linear interpolation misses the simulated midpoint.

    After the last round the intervals it split are probed once more, and every arc that still misses the arcs
    bound there is returned with its worst miss, to be left out of the written library.
    """
    notes = []
    for round_number in range(REFINE_ROUNDS):
        probes = {id(plan): probe_points(plan) for cell in cells for plan in cell.arcs}
        if not any(probes.values()):
            break
        simulate_points(cells, probes, build, f"probe{round_number}", workers, effort)
        fill = {}
        for cell in cells:
            for plan in cell.arcs:
                slew_mids, load_mids, probe_slews, probe_loads = plan.pending
                new_slews = [mid for low, mid in slew_mids.items() if slew_split(plan, low, mid, probe_loads)]
                new_loads = [mid for low, mid in load_mids.items() if load_split(plan, low, mid, probe_slews)]
                plan.open_slews = set(new_slews) | {low for low, mid in slew_mids.items() if mid in new_slews}
                plan.open_loads = set(new_loads) | {low for low, mid in load_mids.items() if mid in new_loads}
                plan.slews = sorted(plan.slews + new_slews)
                plan.loads = sorted(plan.loads + new_loads)
                fill[id(plan)] = all_points(plan, plan.slews, plan.loads)
                if new_slews or new_loads:
                    notes.append(f"{cell.setting.cell} {plan.arc.key} round {round_number + 1}: "
                                 f"+{len(new_slews)} slews, +{len(new_loads)} loads")
        simulate_points(cells, fill, build, f"fill{round_number}", workers, effort)

    # Last check
    # The middles of the intervals the last round split, and every place on a grid line where the state of a
    # written figure changes, because the kink there can hold twice the error that the middle shows.
    probes, crossings = {}, {}
    for cell in cells:
        for plan in cell.arcs:
            crossings[id(plan)] = state_crossings(plan)
            probes[id(plan)] = probe_points(plan) | {(k, *crossing.point) for crossing in crossings[id(plan)]
                                                     for k in crossing.states}
    simulate_points(cells, probes, build, "last", workers, effort)
    left_out = []
    for cell in cells:
        for plan in cell.arcs:
            slew_mids, load_mids, probe_slews, probe_loads = plan.pending
            found = [interval_miss(plan, "slew", low, mid, probe_loads, ARC_FRACTION, ARC_ABSOLUTE)
                     for low, mid in slew_mids.items()]
            found += [interval_miss(plan, "load", low, mid, probe_slews, ARC_FRACTION, ARC_ABSOLUTE)
                      for low, mid in load_mids.items()]
            found += [crossing_miss(plan, crossing, ARC_FRACTION, ARC_ABSOLUTE) for crossing in crossings[id(plan)]]
            found = [miss for miss in found if miss is not None]
            if found:
                worst = max(found, key=lambda miss: miss.excess)
                left_out.append(LeftOut(cell.setting.cell, plan.arc.related, plan.arc.output, worst))
    return notes, left_out


@dataclass(frozen=True)
class Miss:
    excess: float            # error over its bound, above 1
    text: str


@dataclass(frozen=True)
class LeftOut:
    cell: str
    related: str
    output: str
    miss: Miss

    @property
    def text(self) -> str:
        return f"{self.cell} {self.related}->{self.output} {self.miss.text}"

    def entry(self) -> dict:
        return {"related": self.related, "output": self.output, "reason": self.miss.text}


def worst_miss(plan: ArcPlan, place, others: list[float], probes: list[float], fraction: float,
               absolute: float) -> Miss | None:
    """The largest miss of linear interpolation across one interval, anywhere along the other axis.

    place(other, end) gives the (slew, load) of the interval's low, high or middle point at one point of the
    other axis, and probes are the points of the other axis where the middle was simulated.
    """
    positions = [k for k, other in enumerate(others) if other in probes]
    worst = None
    for edge in ("rise", "fall"):
        for name, table in (("delay", f"cell_{edge}"), ("transition", f"{edge}_transition")):
            guesses, measured = [], []
            for other in others:
                low, high = (getattr(written_at(plan, edge, *place(other, end)), name) for end in ("low", "high"))
                guesses.append((low + high) / 2)
                if other in probes:
                    measured.append(guesses[-1] - getattr(written_at(plan, edge, *place(other, "middle")), name))
            # The error moves slowly across the other axis, so between probes it is interpolated. The bound
            # does not: where the value passes through zero it falls to the absolute floor, so every point of
            # the other axis and every sign change between two of them is held to its own bound.
            errors = np.interp(np.arange(len(others)), positions, measured)
            values = np.asarray(guesses) - errors
            checks = [(float(e), float(v), others[k]) for k, (v, e) in enumerate(zip(values, errors))]
            for k in range(len(others) - 1):
                a, b = values[k], values[k + 1]
                if a * b < 0:
                    checks.append((float(errors[k] + meeting_share(a, b) * (errors[k + 1] - errors[k])), 0.0,
                                   (others[k] + others[k + 1]) / 2))
            for error, value, other in checks:
                excess = grid.excess(value + error, value, fraction, absolute)
                if excess > 1 and (worst is None or excess > worst.excess):
                    slew, load = place(other, "middle")
                    worst = Miss(excess, f"{table} misses {1000 * error:+.2f} ps ({excess:.2f} times its bound) at "
                                         f"{slew:.6g} ns, {load:.6g} pF")
    return worst


@dataclass(frozen=True)
class Crossing:
    edge: str
    name: str                # delay or transition
    low: tuple               # (slew, load) of the grid line's two ends
    high: tuple
    share: float             # of the way from low to high where the two states' figures meet
    states: tuple            # every carried candidate of the edge, simulated at the point

    @property
    def point(self) -> tuple:
        return tuple(a + self.share * (b - a) for a, b in zip(self.low, self.high))


def state_crossings(plan: ArcPlan) -> list[Crossing]:
    """Each grid-line interval whose ends take a written figure from different states, with the point where the
    straight lines of those two states' figures meet."""
    found = []
    lines = [((s, low), (s, high)) for s in plan.slews for low, high in zip(plan.loads, plan.loads[1:])]
    lines += [((low, l), (high, l)) for l in plan.loads for low, high in zip(plan.slews, plan.slews[1:])]
    for edge in ("rise", "fall"):
        states = tuple(k for k in plan.states() if plan.arc.candidates[k].output_edge == edge)
        if len(states) < 2:
            continue
        for low, high in lines:
            ends = [written_at(plan, edge, *point) for point in (low, high)]
            for name in ("delay", "transition"):
                first, second = (getattr(end, f"{name}_state") for end in ends)
                if first == second:
                    continue
                gap = [getattr(plan.results[(first, *point)], name) - getattr(plan.results[(second, *point)], name)
                       for point in (low, high)]
                found.append(Crossing(edge, name, low, high, meeting_share(*gap), states))
    return found


def meeting_share(low: float, high: float) -> float:
    """Where a straight line from low to high crosses zero, as a share of the way, held to the interval."""
    if low == high:
        return 0.5
    return min(max(low / (low - high), 0.0), 1.0)


def crossing_miss(plan: ArcPlan, crossing: Crossing, fraction: float, absolute: float) -> Miss | None:
    """The written figure, straight along its grid line, against the largest of the states where two meet."""
    table = f"cell_{crossing.edge}" if crossing.name == "delay" else f"{crossing.edge}_transition"
    ends = [getattr(written_at(plan, crossing.edge, *point), crossing.name) for point in (crossing.low, crossing.high)]
    value = ends[0] + crossing.share * (ends[1] - ends[0])
    reference = getattr(written_at(plan, crossing.edge, *crossing.point), crossing.name)
    excess = grid.excess(value, reference, fraction, absolute)
    if excess <= 1:
        return None
    slew, load = crossing.point
    return Miss(excess, f"{table} misses {1000 * (value - reference):+.2f} ps ({excess:.2f} times its bound) where "
                        f"two side states cross at {slew:.6g} ns, {load:.6g} pF")


def interval_miss(plan: ArcPlan, axis: str, low: float, mid: float, probes: list[float], fraction: float,
                  absolute: float) -> Miss | None:
    values = plan.slews if axis == "slew" else plan.loads
    ends = {"low": low, "high": values[values.index(low) + 1], "middle": mid}
    if axis == "slew":
        return worst_miss(plan, lambda load, end: (ends[end], load), plan.loads, probes, fraction, absolute)
    return worst_miss(plan, lambda slew, end: (slew, ends[end]), plan.slews, probes, fraction, absolute)


def sampled(axis: list[float]) -> list[float]:
    """Every other point of an axis, from the first, and its last."""
    return sorted(set(axis[::2]) | {axis[-1]})


def slew_split(plan: ArcPlan, low: float, mid: float, loads: list[float]) -> bool:
    return interval_miss(plan, "slew", low, mid, loads, REFINE_FRACTION, REFINE_ABSOLUTE) is not None


def load_split(plan: ArcPlan, low: float, mid: float, slews: list[float]) -> bool:
    return interval_miss(plan, "load", low, mid, slews, REFINE_FRACTION, REFINE_ABSOLUTE) is not None


def pin_capacitance(plan: ArcPlan, vdd: float) -> dict:
    """Input charge over the swing at the smallest load, averaged over slews, worst side state."""
    capacitance = {}
    load = plan.loads[0]
    for edge in ("rise", "fall"):
        per_state = []
        for k in plan.states():
            if plan.arc.candidates[k].input_edge != edge:
                continue
            charges = [plan.results[(k, s, load)].input_charge for s in plan.slews]
            per_state.append(abs(float(np.mean(charges))) / vdd)
        capacitance[edge] = max(per_state)
    return capacitance


def tables(cell: CellPlan, left_out: list[LeftOut] = ()) -> dict:
    """The reduced tables of one cell, as the writer reads them.

    Every arc is stored, and those that missed at the last check of refinement are named under left_out, which
    the writer leaves out of the Liberty.
    """
    pins = {}
    arcs = []
    for plan in cell.arcs:
        entry = {"related": plan.arc.related, "output": plan.arc.output, "sense": plan.arc.sense,
                 "slews": plan.slews, "loads": plan.loads, "tables": {}, "currents": {}, "worst_state": {},
                 "worst_input_edge": {}, "power": {}}
        entry["transition_state"], entry["transition_input_edge"], entry["carried"] = {}, {}, {}
        for edge in ("rise", "fall"):
            rows = [[written_at(plan, edge, s, l) for l in plan.loads] for s in plan.slews]
            entry["tables"][f"cell_{edge}"] = [[w.delay for w in row] for row in rows]
            entry["tables"][f"{edge}_transition"] = [[w.transition for w in row] for row in rows]
            entry["currents"][edge] = [[{"reference_time": w.reference_time, "times": w.times,
                                         "values": w.currents} for w in row] for row in rows]
            for key, edge_key, pick in (("worst_state", "worst_input_edge", "delay_state"),
                                        ("transition_state", "transition_input_edge", "transition_state")):
                picked = [[plan.arc.candidates[getattr(w, pick)] for w in row] for row in rows]
                entry[key][edge] = [[dict(c.side) for c in row] for row in picked]
                entry[edge_key][edge] = [[c.input_edge for c in row] for row in picked]
            entry["carried"][edge] = [{"side": dict(plan.arc.candidates[k].side),
                                       "input_edge": plan.arc.candidates[k].input_edge}
                                      for k in plan.states() if plan.arc.candidates[k].output_edge == edge]
            if any(w.energy is None for row in rows for w in row):
                raise CharacterisationError(f"{cell.setting.cell} {plan.arc.key}: a {edge} point has no energy")
            entry["power"][edge] = [[w.energy for w in row] for row in rows]

        # Receivers by input edge
        # C1 and C2 are each the largest over the carried causes of the input edge, of either output edge.
        # The cause slowest by delay is stored beside them with its output edge, because on a non-unate arc
        # the input edge does not give the output edge.
        entry["receivers"], entry["receiver_state"] = {}, {}
        for edge in ("rise", "fall"):
            causes = [[carried_of(plan, "input_edge", edge, s, l) for l in plan.loads] for s in plan.slews]
            if any(r.receiver is None for row in causes for found in row for r in found):
                raise CharacterisationError(f"{cell.setting.cell} {plan.arc.key}: "
                                            f"a {edge} input point has no receiver")
            entry["receivers"][edge] = {name: [[max(getattr(r.receiver, name) for r in found) for found in row]
                                               for row in causes] for name in ("c1", "c2")}
            picked = [[worst(found) for found in row] for row in causes]
            entry["receiver_state"][edge] = [[{"side": dict(plan.arc.candidates[r.candidate].side),
                                               "output_edge": plan.arc.candidates[r.candidate].output_edge}
                                              for r in row] for row in picked]
        arcs.append(entry)
        capacitance = pin_capacitance(plan, cell.setting.vdd)
        pin = pins.setdefault(plan.arc.related, {"rise": 0.0, "fall": 0.0})
        pin["rise"] = max(pin["rise"], capacitance["rise"])
        pin["fall"] = max(pin["fall"], capacitance["fall"])
    leakage = {"states": [{"when": state.when, "levels": dict(state.levels), "power": cell.leakage.power(state)}
                          for state in cell.leakage.states],
               "cell_leakage_power": cell.leakage.cell_power()}
    return {"cell": cell.setting.cell, "corner": cell.setting.corner, "vdd": cell.setting.vdd,
            "functions": cell.functions, "inputs": cell.ports.inputs, "outputs": cell.ports.outputs,
            "input_capacitance": pins, "arcs": arcs, "leakage": leakage,
            "left_out": [missed.entry() for missed in left_out if missed.cell == cell.setting.cell]}


def store(data: dict, path: Path) -> None:
    replace_text(path, json.dumps(data))


def characterise(kit, corner, cells: list[str], build: Path, workers: int | None = None,
                 netlists: dict[str, str] | None = None) -> tuple[list[str], Effort]:
    """Characterise cells at one corner; store their reduced tables under build/tables."""
    workers = workers or os.cpu_count() or 1
    simulator = provenance.ngspice_version()
    header, shipped = liberty_read.read_library(kit.liberty(corner.name), cells)
    plans = []
    for cell in cells:
        text = (netlists or {}).get(cell) or kit.subcircuit(cell)
        plans.append(plan_cell(kit, corner, header, shipped[cell], build, text))
    effort = Effort()
    notes = simulate_grid(plans, build, workers, effort)
    refined, left_out = refine(plans, build, workers, effort)
    notes += refined
    for cell in plans:
        print(cell.leakage.summary(cell.setting.cell), flush=True)
        origin = provenance.stamp(kit.name, corner.name, simulator)
        store(dict(tables(cell, left_out), provenance=origin),
              build / "tables" / corner.short / f"{cell.setting.cell}.json")
    return notes, effort
