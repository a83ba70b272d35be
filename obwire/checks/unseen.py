import csv
import math
from dataclasses import dataclass
from pathlib import Path

from obwire import kit as kit_module
from obwire import measure
from obwire.cells import arcs as arcs_module
from obwire.cells import characterise, grid
from obwire.checks.prima import ABSOLUTE, FRACTION, Comparison, cpu_seconds
from obwire.corners import corner as find_corner
from obwire.liberty import read as liberty_read
from obwire.spice import raw, session

CORNER = "tt"
POINTS = Path("tests") / "cases" / "unseen" / "points.csv"
COLUMNS = ["cell", "arc", "input_edge", "slew_ns", "load_pf", "source"]
EDGES = ("rise", "fall")
TIME_UNIT = "1ns"
LOAD_UNIT = (1.0, "pf")
PENDING_KEY = "unseen"
PENDING_LIST = Path("signoff/pending")


class UnseenError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    cell: str
    related: str
    output: str
    input_edge: str
    slew: float              # ns
    load: float              # pF
    source: str
    line: int = 0            # in the points file

    @property
    def key(self) -> str:
        return f"{PENDING_KEY}:{self.cell}/{self.related}/{self.input_edge}"

    @property
    def place(self) -> str:
        short = self.cell.removeprefix(kit_module.LIBRARY + "__")
        return f"{short} {self.related}->{self.output} {self.input_edge} at {self.slew:g} ns, {self.load:g} pF"


@dataclass(frozen=True)
class Figures:
    delay: float             # ns
    transition: float        # ns


@dataclass(frozen=True)
class Row:
    point: Point
    output_edge: str
    table: Figures           # bilinear lookup in the written Liberty
    reference: Figures       # fresh ngspice

    def comparisons(self) -> list[Comparison]:
        return [Comparison(f"cell_{self.output_edge}", self.table.delay, self.reference.delay, PENDING_KEY),
                Comparison(f"{self.output_edge}_transition", self.table.transition, self.reference.transition,
                           PENDING_KEY)]

    @property
    def passes(self) -> bool:
        return all(comparison.passes for comparison in self.comparisons())


# POINTS FILE

def positive(text: str, name: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise UnseenError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise UnseenError(f"{where}: {name} {text!r} must be a positive number")
    return value


def read_points(path: Path) -> list[Point]:
    if not path.is_file():
        raise UnseenError(f"points file missing: {path}")
    try:
        rows = list(csv.reader(path.read_text().splitlines()))
    except (UnicodeDecodeError, csv.Error) as error:
        raise UnseenError(f"{path}: not a points file ({error})") from error
    if not rows or rows[0] != COLUMNS:
        raise UnseenError(f"{path}: the first line must be {','.join(COLUMNS)}")
    points = []
    for number, fields in enumerate(rows[1:], start=2):
        where = f"{path}:{number}"
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise UnseenError(f"{where}: {len(fields)} fields, expected {len(COLUMNS)}")
        cell, arc, edge, slew, load, source = (field.strip() for field in fields)
        pins = arc.split("->")
        if len(pins) != 2 or not all(pins):
            raise UnseenError(f"{where}: arc {arc!r} is not RELATED->OUTPUT")
        if edge not in EDGES:
            raise UnseenError(f"{where}: input edge {edge!r} is neither rise nor fall")
        if not cell.startswith(kit_module.LIBRARY + "__"):
            raise UnseenError(f"{where}: cell {cell!r} is not a {kit_module.LIBRARY} cell")
        if not source:
            raise UnseenError(f"{where}: the point does not say where it came from")
        points.append(Point(cell, pins[0], pins[1], edge, positive(slew, "slew", where),
                            positive(load, "load", where), source, number))
    if not points:
        raise UnseenError(f"{path}: no points")
    return points


# WRITTEN TABLES

def output_edge(sense: str | None, input_edge: str) -> str:
    if sense == "positive_unate":
        return input_edge
    if sense == "negative_unate":
        return "fall" if input_edge == "rise" else "rise"
    raise UnseenError(f"timing sense {sense!r} is not supported")


def written_cell(path: Path, cell: str) -> liberty_read.Cell:
    header, cells = liberty_read.read_library(path, [cell])
    if header.time_unit != TIME_UNIT or tuple(header.capacitive_load_unit) != LOAD_UNIT:
        raise UnseenError(f"{path}: units {header.time_unit} and {header.capacitive_load_unit}, "
                          f"the check reads {TIME_UNIT} and {LOAD_UNIT}")
    return cells[cell]


def written_arc(cell: liberty_read.Cell, point: Point, path: Path) -> liberty_read.Arc:
    found = [arc for arc in cell.arcs if (arc.related_pin, arc.pin) == (point.related, point.output)]
    if len(found) != 1:
        raise UnseenError(f"{path}: {len(found)} arcs {point.related}->{point.output} in {point.cell}")
    return found[0]


def lookup(arc: liberty_read.Arc, point: Point) -> tuple[str, Figures]:
    """The output edge and the written delay and transition at the point, by bilinear lookup."""
    edge = output_edge(arc.timing_sense, point.input_edge)
    values = []
    for name in (f"cell_{edge}", f"{edge}_transition"):
        table = arc.tables.get(name)
        if table is None:
            raise UnseenError(f"{point.place}: the written arc has no {name} table")
        try:
            grid.within_axes(table.index_1, table.index_2, point.slew, point.load)
        except grid.AxisError as error:
            raise UnseenError(f"{point.place}: {name}: {error}") from error
        values.append(grid.bilinear(table.index_1, table.index_2, table.values, point.slew, point.load))
    return edge, Figures(*values)


def written_figures(points: list[Point], library: Path) -> dict[Point, tuple[str, Figures]]:
    cells, found = {}, {}
    for point in points:
        path = library / f"{point.cell}.lib"
        if point.cell not in cells:
            if not path.is_file():
                raise UnseenError(f"no written Liberty for {point.cell}: {path} (run obwire lib)")
            cells[point.cell] = written_cell(path, point.cell)
        found[point] = lookup(written_arc(cells[point.cell], point, path), point)
    return found


# SIMULATION

def simulate(points: list[Point], edges: dict[Point, str], build: Path, workers: int,
             kit_name: str = kit_module.KIT_NAME) -> dict[Point, Figures]:
    """Fresh ngspice of the kit netlist at each point in every sensitising state, with the characteriser's deck
    and reducer."""
    session.ngspice()
    kit = kit_module.open_kit(kit_name)
    corner = find_corner(CORNER)
    folder = build / "runs" / corner.short / "unseen"
    cells = sorted({point.cell for point in points})
    header, shipped = liberty_read.read_library(kit.liberty(corner.name), cells)
    plans = {cell: characterise.plan_cell(kit, corner, header, shipped[cell], folder, kit.subcircuit(cell))
             for cell in cells}

    arcs = {}
    for point in points:
        matches = [plan for plan in plans[point.cell].arcs
                   if (plan.arc.related, plan.arc.output) == (point.related, point.output)]
        if not matches:
            raise UnseenError(f"{point.place}: the kit netlist has no such arc")
        arcs[point] = matches[0]
    jobs, owners = [], []
    for cell, cell_plan in plans.items():
        for arc_plan in cell_plan.arcs:
            wanted = {(k, point.slew, point.load) for point in points if arcs[point] is arc_plan
                      for k, candidate in enumerate(arc_plan.arc.candidates)
                      if candidate.output_edge == edges[point]}
            for job in characterise.jobs_for(cell_plan, arc_plan, wanted, folder / "runs" / corner.short / cell, "unseen"):
                jobs.append(job)
                owners.append(arc_plan)
    for arc_plan, results in zip(owners, characterise.run_jobs(jobs, workers, "unseen")):
        for result in results:
            arc_plan.results[(result.candidate, result.slew, result.load)] = result
    # Every sensitising state ran, and each figure is its largest over them, as the written tables take it
    figures = {}
    for point in points:
        written = characterise.written_at(arcs[point], edges[point], point.slew, point.load)
        figures[point] = Figures(written.delay, written.transition)
    return figures


# REPORT

def pending_lines(rows: list[Row]) -> list[str]:
    """One line for each arc and input edge that misses, giving every miss it holds."""
    misses = {}
    for row in sorted(rows, key=lambda row: (row.point.key, row.point.slew, row.point.load)):
        for comparison in row.comparisons():
            if not comparison.passes:
                misses.setdefault(row.point.key, []).append(
                    f"{comparison.name} {1000 * comparison.difference:+.2f} ps ({comparison.percent:+.2f} percent) "
                    f"at {row.point.slew:g} ns, {row.point.load:g} pF")
    return [f"{key}  the written table misses fresh ngspice off the grid by more than {100 * FRACTION:g} percent or "
            f"{1000 * ABSOLUTE:g} ps: {'; '.join(figures)}" for key, figures in misses.items()]


def row_line(row: Row) -> str:
    cells = [f"{row.point.place:<44}"]
    for comparison in row.comparisons():
        mark = "" if comparison.passes else "  MISS"
        cells.append(f"{comparison.name} {1000 * comparison.reference:9.3f} ps ngspice, {1000 * comparison.value:9.3f} "
                     f"ps table, {1000 * comparison.difference:+7.3f} ps{mark}")
    return " | ".join(cells)


# MAIN

def main(build: Path = Path("build"), jobs: int | None = None, kit_name: str = kit_module.KIT_NAME,
         points_file: Path = POINTS, listing: Path = PENDING_LIST) -> int:
    build = Path(build)
    try:
        points = read_points(Path(points_file))
        written = written_figures(points, build / "lib" / CORNER)
        edges = {point: edge for point, (edge, _) in written.items()}
        reference = simulate(points, edges, build, max(1, jobs or 1), kit_name)
    except (UnseenError, kit_module.KitError, liberty_read.LibertyError, session.SimulationError, raw.RawError,
            measure.MeasureError, characterise.CharacterisationError, arcs_module.ArcError,
            OSError) as error:
        print(f"unseen: FAIL: {error}")
        return 1

    rows = [Row(point, written[point][0], written[point][1], reference[point]) for point in points]
    for row in rows:
        print(f"{row_line(row)}  ({row.point.source})")
    # An accuracy gate: a miss fails, and no row of the pending list may stand for one
    pending = pending_lines(rows)
    print(f"unseen misses ({len(pending)}), each of which fails the check:")
    for line in pending:
        print(f"  {line}")
    problems = listed_rows(Path(listing))
    for problem in problems:
        print(f"pending list: {problem}")
    passes = not pending and not problems
    within = sum(row.passes for row in rows)
    print(f"unseen: {'PASS' if passes else 'FAIL'}, {within} of {len(rows)} off-grid points within "
          f"{100 * FRACTION:g} percent or {1000 * ABSOLUTE:g} ps on delay and transition, {len(pending)} arcs "
          f"missing; cpu {cpu_seconds():.1f} s")
    return 0 if passes else 1


def listed_rows(listing: Path) -> list[str]:
    """Every unseen row of the pending list, each a problem, and a missing list, which cannot be read."""
    if not listing.is_file():
        return [f"{listing} is missing"]
    return [f"{line.split()[0]} stands on the list, but the off-grid points are an accuracy gate that no row "
            f"may hold" for line in listing.read_text().splitlines() if line.startswith(PENDING_KEY + ":")]
