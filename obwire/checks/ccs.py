import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import Group

from obwire.cells.ccs import swing_crossing
from obwire.liberty.read import LibertyError, _group_name, _number, _numbers, _single, _table, _templates, _text

CHARGE_LIMIT = 2.0  # percent of C_load VDD
TIMING_LIMIT = 5.0  # percent of the NLDM value
TIMING_FLOOR = 0.002  # ns, the bound where it is larger than TIMING_LIMIT
LISTED_FAILURES = 20
EDGE_SIGN = {"rise": 1.0, "fall": -1.0}
NLDM = {"rise": {"delay": "cell_rise", "slew": "rise_transition"},
        "fall": {"delay": "cell_fall", "slew": "fall_transition"}}

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


@dataclass
class Timing:
    name: str       # delay or slew
    table: str      # NLDM table at the same grid point
    vector: float   # ns, from the integrated vector
    written: float  # ns, the table value

    @property
    def error(self) -> float:
        return self.vector - self.written

    @property
    def percent(self) -> float:
        if self.written == 0.0:
            return math.copysign(math.inf, self.error)
        return self.error / abs(self.written) * 100.0

    @property
    def bound(self) -> float:
        return max(TIMING_LIMIT / 100.0 * abs(self.written), TIMING_FLOOR)

    @property
    def usage(self) -> float:
        return abs(self.error) / self.bound

    def describe(self) -> str:
        return f"{self.error * 1e3:+.3f} ps ({self.percent:+.2f} %) against {self.table}"


@dataclass
class VectorCharge:
    path: str
    cell: str
    pin: str
    arc: str
    edge: str
    slew: float       # ns
    load: float       # pF
    swing: float      # V, integrated current over the load
    error: float      # percent, swing against VDD
    wrong_way: float  # V, furthest the running integral goes past the rail the wrong way
    timings: list[Timing] = field(default_factory=list)
    timing_problems: list[str] = field(default_factory=list)  # reasons a figure could not be compared

    def place(self) -> str:
        return (f"{self.cell} pin {self.pin} arc {self.arc} {self.edge}, "
                f"slew {self.slew:.6g} ns, load {self.load:.6g} pF")


@dataclass
class Levels:
    lower: float   # fractions of VDD
    middle: float
    upper: float


@dataclass
class Units:
    time: float         # seconds per time_unit
    current: float      # amperes per current_unit
    voltage: float      # volts per voltage_unit
    capacitance: float  # farads per capacitive_load_unit


# LIBRARY

def _library(path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: Liberty file not found")
    text = path.read_text(encoding="utf-8", errors="replace")
    try:
        library = parse_liberty(text)
    except Exception as error:
        line = getattr(error, "line_num", None)
        place = str(path) if line is None else f"{path}:{line + 1}"
        raise LibertyError(f"{place}: parse failed: {getattr(error, 'e', error)!r}") from error
    if library.group_name != "library":
        raise LibertyError(f"{path}: top group is {library.group_name}, not library")
    return library


def _scale(text: str, base: str, where: str) -> float:
    # Only the base letter may change case, because a capital M would mean mega.
    # The multiple is absent in capacitive_load_unit, whose number stands apart.
    match = re.fullmatch(r"\s*([0-9]+(?:\.[0-9]*)?)?\s*([fpnum]?)(?i:" + base + r")\s*", text)
    if match is None:
        raise LibertyError(f"{where}: unknown unit {text!r}")
    return float(match.group(1) or 1) * PREFIXES[match.group(2)]


def _units(library: Group, path) -> Units:
    where = str(path)

    def unit(key: str, base: str) -> float:
        value = _single(library, key, where)
        if value is None:
            raise LibertyError(f"{path}: library attribute {key} is missing")
        return _scale(_text(value), base, f"{path}: {key}")

    load_unit = _single(library, "capacitive_load_unit", where)
    if load_unit is None:
        raise LibertyError(f"{path}: library attribute capacitive_load_unit is missing")
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise LibertyError(f"{path}: capacitive_load_unit must have a value and a unit")
    multiple = _number(load_unit[0], f"{path}: capacitive_load_unit")
    capacitance = multiple * _scale(_text(load_unit[1]), "f", f"{path}: capacitive_load_unit")

    return Units(
        time=unit("time_unit", "s"),
        current=unit("current_unit", "a"),
        voltage=unit("voltage_unit", "v"),
        capacitance=capacitance,
    )


def _supply(library: Group, path) -> float:
    where = str(path)
    nominal = _single(library, "nom_voltage", where)
    if nominal is None:
        raise LibertyError(f"{path}: library attribute nom_voltage is missing")
    vdd = _number(nominal, f"{path}: nom_voltage")
    if not (math.isfinite(vdd) and vdd > 0):
        raise LibertyError(f"{path}: nom_voltage {vdd} is not a positive voltage")

    for entry in library.get_attributes("voltage_map"):
        if not isinstance(entry, list) or len(entry) != 2:
            raise LibertyError(f"{path}: voltage_map entry {entry!r} must have a name and a voltage")
        if _text(entry[0]) != "VDD":
            continue
        mapped = _number(entry[1], f"{path}: voltage_map VDD")
        if not math.isclose(mapped, vdd, rel_tol=1e-9):
            raise LibertyError(f"{path}: voltage_map VDD is {mapped:g} but nom_voltage is {vdd:g}")
    return vdd


def _levels(library: Group, path) -> tuple[dict[str, Levels], float]:
    where = str(path)

    def fraction(key: str) -> float:
        value = _single(library, key, where)
        if value is None:
            raise LibertyError(f"{path}: library attribute {key} is missing")
        percent = _number(value, f"{path}: {key}")
        if not 0.0 < percent < 100.0:
            raise LibertyError(f"{path}: {key} {percent:g} is not between 0 and 100")
        return percent / 100.0

    levels = {}
    for edge in EDGE_SIGN:
        levels[edge] = Levels(fraction(f"slew_lower_threshold_pct_{edge}"),
                              fraction(f"output_threshold_pct_{edge}"),
                              fraction(f"slew_upper_threshold_pct_{edge}"))
        if levels[edge].lower >= levels[edge].upper:
            raise LibertyError(f"{path}: slew_lower_threshold_pct_{edge} is not below slew_upper_threshold_pct_{edge}")

    derate = _single(library, "slew_derate_from_library", where)
    if derate is None:
        raise LibertyError(f"{path}: library attribute slew_derate_from_library is missing")
    derate = _number(derate, f"{path}: slew_derate_from_library")
    if not (math.isfinite(derate) and derate > 0.0):
        raise LibertyError(f"{path}: slew_derate_from_library {derate:g} is not positive")
    return levels, derate


# VECTORS

def _pins(cell: Group, where: str) -> list[tuple[str, Group]]:
    pins = []
    for child in cell.groups:
        if child.group_name in ("bus", "bundle"):
            raise LibertyError(f"{where}: {child.group_name} groups are not supported")
        if child.group_name == "pin":
            if not child.args:
                raise LibertyError(f"{where}: pin group has no name")
            pins.append((" ".join(_text(arg) for arg in child.args), child))
    return pins


def _axis(vector: Group, key: str, where: str) -> list[float]:
    value = _single(vector, key, where)
    if value is None:
        raise LibertyError(f"{where}: {key} is missing")
    numbers = _numbers(value, f"{where} {key}")
    if not all(math.isfinite(number) for number in numbers):
        raise LibertyError(f"{where}: {key} holds a non-finite number")
    return numbers


def _point(vector: Group, key: str, where: str) -> float:
    numbers = _axis(vector, key, where)
    if len(numbers) != 1:
        raise LibertyError(f"{where}: {key} has {len(numbers)} values, expected one")
    return numbers[0]


def _running_charge(times: list[float], drive: list[float]) -> tuple[float, float]:
    """Total charge and the lowest running charge, both in library units."""
    total = 0.0
    lowest = 0.0
    for k in range(len(times) - 1):
        step = times[k + 1] - times[k]
        start, end = drive[k], drive[k + 1]

        # Dip inside a segment
        # A segment whose drive goes from negative to positive reaches its lowest charge at the
        # zero crossing, between the samples, so that point is checked as well.
        if start < 0.0 < end:
            lowest = min(lowest, total + 0.5 * start * step * start / (start - end))

        total += 0.5 * (start + end) * step
        lowest = min(lowest, total)
    return total, lowest


def _point_tables(timing: Group, edge: str, templates: dict, where: str) -> dict[str, dict]:
    """The NLDM delay and slew tables of one timing group, keyed by written slew and load."""
    tables = {}
    for name in NLDM[edge].values():
        groups = timing.get_groups(name)
        if len(groups) != 1:
            raise LibertyError(f"{where}: {name} table found {len(groups)} times, expected one")
        table = _table(groups[0], templates, where)
        if not all(math.isfinite(value) for row in table.values for value in row):
            raise LibertyError(f"{where}: {name} holds a non-finite number")
        points = {}
        for slew, row in zip(table.index_1, table.values):
            for load, value in zip(table.index_2, row):
                points[(_written(slew), _written(load))] = value
        tables[name] = points
    return tables


def _written(value: float) -> float:
    return float(f"{value:.7g}")


def _vector_timing(record: VectorCharge, times: list[float], drive: list[float], reference: float,
                   levels: Levels, derate: float, vdd: float, tables: dict, point: tuple, to_ns: float) -> None:
    crossings = {}
    for name, fraction in (("lower", levels.lower), ("middle", levels.middle), ("upper", levels.upper)):
        target = (fraction if record.edge == "rise" else 1.0 - fraction) * vdd
        crossings[name] = swing_crossing(times, drive, target)
        if crossings[name] is None:
            record.timing_problems.append(f"integrated voltage never reaches {fraction * 100:g} % of VDD")

    figures = {}
    if crossings["middle"] is not None:
        figures["delay"] = (crossings["middle"] - reference) * to_ns
    if crossings["lower"] is not None and crossings["upper"] is not None:
        figures["slew"] = abs(crossings["upper"] - crossings["lower"]) / derate * to_ns

    for name, value in figures.items():
        table = NLDM[record.edge][name]
        written = tables[table].get(point)
        if written is None:
            record.timing_problems.append(f"{table} has no point at this slew and load")
            continue
        record.timings.append(Timing(name, table, value, written * to_ns))


def _vector_charge(vector: Group, edge: str, units: Units, vdd: float, names: dict, where: str,
                   levels: Levels, derate: float, tables: dict) -> VectorCharge:
    reference = _single(vector, "reference_time", where)
    if reference is None:
        raise LibertyError(f"{where}: reference_time is missing")
    reference = _number(reference, f"{where} reference_time")
    if not math.isfinite(reference):
        raise LibertyError(f"{where}: reference_time is not finite")

    slew = _point(vector, "index_1", where)
    load = _point(vector, "index_2", where)
    times = _axis(vector, "index_3", where)
    currents = _axis(vector, "values", where)
    if len(times) != len(currents):
        raise LibertyError(f"{where}: {len(currents)} values for {len(times)} index_3 times")
    if len(times) < 2:
        raise LibertyError(f"{where}: a vector needs at least two times")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise LibertyError(f"{where}: index_3 times go backwards")
    if load <= 0.0:
        raise LibertyError(f"{where}: load {load:g} is not positive")

    # Charge against C_load VDD
    sign = EDGE_SIGN[edge]
    total, lowest = _running_charge(times, [sign * current for current in currents])
    load_farads = load * units.capacitance
    volts_per_charge = units.current * units.time / load_farads
    swing = total * volts_per_charge
    vdd_volts = vdd * units.voltage

    record = VectorCharge(
        edge=edge,
        slew=slew * units.time / 1e-9,
        load=load_farads / 1e-12,
        swing=swing,
        error=(swing / vdd_volts - 1.0) * 100.0,
        wrong_way=-lowest * volts_per_charge,
        **names,
    )

    # Delay and slew against NLDM
    drive = [sign * current * volts_per_charge for current in currents]
    _vector_timing(record, times, drive, reference, levels, derate, vdd_volts, tables,
                   (_written(slew), _written(load)), units.time / 1e-9)
    return record


def charge_errors(path) -> list[VectorCharge]:
    """One record per output current vector of a written library, or LibertyError if it can't be checked."""
    library = _library(path)
    units = _units(library, path)
    vdd = _supply(library, path)
    levels, derate = _levels(library, path)
    templates = _templates(library, path)

    records = []
    for cell in library.get_groups("cell"):
        cell_name = _group_name(cell, str(path))
        for pin_name, pin in _pins(cell, f"{path}: cell {cell_name}"):
            for timing in pin.get_groups("timing"):
                where = f"{path}: cell {cell_name} pin {pin_name}"
                related = _single(timing, "related_pin", where)
                if related is None:
                    raise LibertyError(f"{where}: timing group without related_pin")
                arc = _text(related)
                when = _single(timing, "when", where)
                if when is not None:
                    arc += f" when {_text(when)}"

                for edge in EDGE_SIGN:
                    groups = timing.get_groups(f"output_current_{edge}")
                    if not groups:
                        continue
                    tables = _point_tables(timing, edge, templates, f"{where} arc {arc}")
                    for group in groups:
                        label = f"{where} arc {arc} output_current_{edge}"
                        vectors = group.get_groups("vector")
                        if not vectors:
                            raise LibertyError(f"{label}: group holds no vector")
                        for number, vector in enumerate(vectors, 1):
                            names = {"path": str(path), "cell": cell_name, "pin": pin_name, "arc": arc}
                            records.append(_vector_charge(vector, edge, units, vdd, names, f"{label} vector {number}",
                                                          levels[edge], derate, tables))

    if not records:
        raise LibertyError(f"{path}: library holds no output_current vectors")
    return records


# RESULTS

def worst(records: list[VectorCharge]) -> VectorCharge:
    return max(records, key=lambda record: abs(record.error))


def worst_timing(records: list[VectorCharge], name: str) -> tuple[VectorCharge, Timing] | None:
    """The delay or slew that uses most of its bound."""
    found = [(record, timing) for record in records for timing in record.timings if timing.name == name]
    if not found:
        return None
    return max(found, key=lambda pair: pair[1].usage)


def vector_failure(record: VectorCharge) -> str | None:
    problems = []
    if abs(record.error) > CHARGE_LIMIT:
        problems.append(f"charge error {record.error:+.3f} % is past {CHARGE_LIMIT:g} %")
    if record.wrong_way > 0.0:
        problems.append(f"running integral passes the rail the wrong way by {record.wrong_way:.4g} V")
    for timing in record.timings:
        if timing.usage > 1.0:
            problems.append(f"{timing.name} misses {timing.table} by {timing.error * 1e3:+.3f} ps "
                            f"({timing.percent:+.2f} %, bound {timing.bound * 1e3:.4g} ps), "
                            f"vector {timing.vector:.6g} ns, table {timing.written:.6g} ns")
    problems.extend(record.timing_problems)
    if not problems:
        return None
    return f"{record.path}: {record.place()}: " + ", ".join(problems)


def check_library(path) -> tuple[list[VectorCharge], list[str]]:
    try:
        records = charge_errors(path)
    except LibertyError as error:
        return [], [str(error)]
    failures = [vector_failure(record) for record in records]
    return records, [failure for failure in failures if failure is not None]


def check(paths) -> list[str]:
    if not paths:
        return ["no Liberty files to check"]
    failures = []
    for path in paths:
        failures.extend(check_library(path)[1])
    return failures


def main(paths) -> int:
    if not paths:
        print("ccs: FAIL, no Liberty files to check (write them with obwire lib or obwire write)")
        return 1

    failures = []
    vector_count = 0
    for path in paths:
        records, library_failures = check_library(path)
        failures.extend(library_failures)
        vector_count += len(records)
        if records:
            chosen = worst(records)
            print(f"{path}: {len(records)} vectors, worst charge error {chosen.error:+.3f} % "
                  f"at {chosen.place()}")
            for name in ("delay", "slew"):
                pair = worst_timing(records, name)
                if pair is None:
                    print(f"{path}: no vector {name} compared")
                else:
                    print(f"{path}: worst {name} error {pair[1].describe()} at {pair[0].place()}")
        else:
            print(f"{path}: not checked")

    for failure in failures[:LISTED_FAILURES]:
        print(f"  {failure}")
    if len(failures) > LISTED_FAILURES:
        print(f"  ... and {len(failures) - LISTED_FAILURES} more")

    if failures:
        print(f"ccs: FAIL, {len(failures)} failures in {len(paths)} libraries")
        return 1
    print(f"ccs: PASS, {vector_count} vectors in {len(paths)} libraries within {CHARGE_LIMIT:g} % of charge "
          f"and {TIMING_LIMIT:g} % or {TIMING_FLOOR * 1e3:g} ps of NLDM delay and slew")
    return 0
