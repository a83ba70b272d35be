import math
from dataclasses import dataclass
from pathlib import Path

from obwire.kit import open_kit
from obwire.wires import draw, spef, techlef
from obwire.wires.draw import WireSpec
from obwire.wires.network import NetworkError, RCNetwork
from obwire.wires.techlef import TechLef

R_BOUND = 0.01
C_BOUND = 0.02
FEMTOFARAD = 1e-15


class ExtractionCheckError(Exception):
    pass


@dataclass(frozen=True)
class Estimate:
    resistance: float            # ohm
    capacitance: float           # F


@dataclass(frozen=True)
class Row:
    name: str
    resistance: float            # ohm, extracted root to far end
    capacitance: float           # F, extracted total
    nominal: Estimate
    low: Estimate                # min tech LEF
    high: Estimate               # max tech LEF
    problem: str | None = None   # why the network gave no figures
    spread: tuple[str, ...] = () # segments and nodes off their share of the totals

    @property
    def resistance_error(self) -> float:
        return 100.0 * (self.resistance / self.nominal.resistance - 1.0)

    @property
    def capacitance_error(self) -> float:
        return 100.0 * (self.capacitance / self.nominal.capacitance - 1.0)

    @property
    def resistance_passes(self) -> bool:
        return self.problem is None and within(self.resistance, self.nominal.resistance, R_BOUND)

    @property
    def capacitance_passes(self) -> bool:
        return self.problem is None and within(self.capacitance, self.nominal.capacitance, C_BOUND)

    @property
    def passes(self) -> bool:
        return self.resistance_passes and self.capacitance_passes and not self.spread


def within(value: float, expected: float, bound: float) -> bool:
    """False for a NaN or infinite value as well as for a miss."""
    return abs(value / expected - 1.0) <= bound


# HAND CALCULATION

def estimate(spec: WireSpec, tech: TechLef) -> Estimate:
    if not (spec.width > 0 and spec.length > 0 and math.isfinite(spec.width) and math.isfinite(spec.length)):
        raise ExtractionCheckError(f"{spec.name}: width {spec.width} um and length {spec.length} um must be positive")
    layer = tech.layer(spec.layer)
    resistance = layer.sheet_resistance * spec.length / spec.width
    capacitance = (layer.area_capacitance * spec.width * spec.length
                   + layer.edge_capacitance * 2.0 * (spec.length + spec.width))
    return Estimate(resistance, capacitance)


# ROWS

def spread(spec: WireSpec, network: RCNetwork, tech: TechLef) -> list[str]:
    """Each segment against its own hand R, and each node against its share of the net C by length."""
    if set(network.positions) != set(network.nodes):
        return ["the network has no position for every node, so its spread cannot be checked"]
    sheet = tech.layer(spec.layer).sheet_resistance
    span = max(network.positions.values()) - min(network.positions.values())
    shares = dict.fromkeys(network.nodes, 0.0)
    problems = []
    for resistor in network.resistors:
        length = abs(network.positions[resistor.second] - network.positions[resistor.first])
        expected = sheet * length / spec.width
        if not within(resistor.ohms, expected, R_BOUND):
            problems.append(f"segment {resistor.first}-{resistor.second} is {resistor.ohms:.4g} ohm against "
                            f"{expected:.4g} ohm for {length:.4g} um")
        shares[resistor.first] += length / span / 2
        shares[resistor.second] += length / span / 2
    total = network.total_capacitance
    for node, share in shares.items():
        found = network.capacitors.get(node, 0.0)
        if not within(found, share * total, C_BOUND):
            problems.append(f"node {node} holds {found / FEMTOFARAD:.4g} fF against {share * total / FEMTOFARAD:.4g} "
                            f"fF by length")
    return problems


def rows(wires: list[tuple[WireSpec, RCNetwork]], nominal: TechLef, low: TechLef, high: TechLef) -> list[Row]:
    result = []
    for spec, network in wires:
        estimates = (estimate(spec, nominal), estimate(spec, low), estimate(spec, high))
        try:
            figures = (network.total_resistance, network.total_capacitance)
            problem, problems = None, tuple(spread(spec, network, nominal))
        except NetworkError as error:
            figures = (math.nan, math.nan)
            problem, problems = str(error), ()
        result.append(Row(spec.name, *figures, *estimates, problem, problems))
    return result


def passes(table: list[Row]) -> bool:
    return bool(table) and all(row.passes for row in table)


# REPORT

def _mark(good: bool) -> str:
    return "pass" if good else "FAIL"


def format_table(table: list[Row]) -> str:
    lines = [f"{'wire':<20} {'R ohm':>9} {'hand R':>9} {'error':>8} {'min R':>9} {'max R':>9}  "
             f"{'C fF':>8} {'hand C':>8} {'error':>8} {'min C':>8} {'max C':>8}  R     C"]
    for row in table:
        line = (f"{row.name:<20} {row.resistance:9.2f} {row.nominal.resistance:9.2f} {row.resistance_error:+7.3f}% "
                f"{row.low.resistance:9.2f} {row.high.resistance:9.2f}  "
                f"{row.capacitance / FEMTOFARAD:8.3f} {row.nominal.capacitance / FEMTOFARAD:8.3f} "
                f"{row.capacitance_error:+7.3f}% {row.low.capacitance / FEMTOFARAD:8.3f} "
                f"{row.high.capacitance / FEMTOFARAD:8.3f}  "
                f"{_mark(row.resistance_passes)}  {_mark(row.capacitance_passes)}")
        if row.problem:
            line += f"  {row.problem}"
        for problem in row.spread[:3]:
            line += f"\n    {problem}"
        if len(row.spread) > 3:
            line += f"\n    and {len(row.spread) - 3} more segments or nodes off their share"
        lines.append(line)
    return "\n".join(lines)


def verdict(table: list[Row]) -> str:
    limits = (f"{R_BOUND * 100:g} % of hand R and {C_BOUND * 100:g} % of hand C from the nominal tech LEF, "
              f"on the whole wire and on each segment and node")
    if not table:
        return "extraction: FAIL, no wires to check"
    misses = [row.name for row in table if not row.passes]
    if misses:
        return f"extraction: FAIL, {len(misses)} of {len(table)} wires outside {limits} ({', '.join(misses)})"
    return f"extraction: PASS, {len(table)} wires within {limits}"


def markdown(table: list[Row], run: str, failures: list[str] = (), final: str | None = None) -> str:
    lines = ["# Extracted wires against the tech LEF", "",
             f"Written by `obwire check extraction` from {run}. Extracted R is drv to far through the segment "
             f"resistors of Magic's `.res.ext`, and C is the net capacitance of its `.ext`, both as read back from "
             f"the written SPEF. The hand calculation uses RPERSQ, CPERSQDIST and EDGECAPACITANCE of the nominal "
             f"tech LEF. The min and max tech LEFs give the range. Bounds: {R_BOUND * 100:g} percent on R, "
             f"{C_BOUND * 100:g} percent on C. The same bounds hold each segment's R to its own length and each "
             f"node's C to its share of the net C by the lengths of its segments.", "",
             "| Wire | R (ohm) | LEF R | R error | LEF R range | C (fF) | LEF C | C error | LEF C range | |",
             "|---|---:|---:|---:|---|---:|---:|---:|---|---|"]
    for row in table:
        lines.append(
            f"| {row.name} | {row.resistance:.2f} | {row.nominal.resistance:.2f} | {row.resistance_error:+.3f} % | "
            f"{row.low.resistance:.2f} to {row.high.resistance:.2f} | {row.capacitance / FEMTOFARAD:.3f} | "
            f"{row.nominal.capacitance / FEMTOFARAD:.3f} | {row.capacitance_error:+.3f} % | "
            f"{row.low.capacitance / FEMTOFARAD:.3f} to {row.high.capacitance / FEMTOFARAD:.3f} | "
            f"{'pass' if row.passes else 'FAIL'} |")
    if table and all(row.low.capacitance == row.nominal.capacitance == row.high.capacitance for row in table):
        lines += ["", "The min and max tech LEFs carry the nominal capacitance coefficients, so only R has a range."]
    lines += [""] + [f"- Not read: {failure}" for failure in failures] + ([""] if failures else [])
    lines += [final or verdict(table), ""]
    return "\n".join(lines)


# COMMAND

def main(build: Path, kit_name: str, run: str = "the current build") -> int:
    """Every drawn wire, as read back from its written SPEF."""
    (build / "reports" / "extraction.md").unlink(missing_ok=True)
    kit = open_kit(kit_name)
    try:
        nominal, low, high = (techlef.read(kit.tech_lef(variant)) for variant in ("nom", "min", "max"))
    except techlef.TechLefError as error:
        print(f"extraction: FAIL, {error}")
        return 1

    wires, failures = [], []
    for spec in draw.WIRES:
        path = build / "spef" / f"{spec.name}.spef"
        try:
            network, info = spef.read_spef(path)
        except spef.SpefError as error:
            failures.append(f"{spec.name}: {error}")
            continue
        if info.net != spec.name:
            failures.append(f"{path}: net {info.net}, expected {spec.name}")
            continue
        wires.append((spec, network))

    table = rows(wires, nominal, low, high)
    print(format_table(table))
    for failure in failures:
        print(f"  {failure}")
    final = (f"extraction: FAIL, {len(failures)} of {len(draw.WIRES)} wires not read" if failures
             else verdict(table))
    report = build / "reports" / "extraction.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(markdown(table, run, failures, final))
    print(final)
    return 0 if passes(table) and not failures else 1
