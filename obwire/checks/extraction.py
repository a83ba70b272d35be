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
        return self.resistance_passes and self.capacitance_passes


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

def rows(wires: list[tuple[WireSpec, RCNetwork]], nominal: TechLef, low: TechLef, high: TechLef) -> list[Row]:
    result = []
    for spec, network in wires:
        estimates = (estimate(spec, nominal), estimate(spec, low), estimate(spec, high))
        try:
            figures = (network.total_resistance, network.total_capacitance)
            problem = None
        except NetworkError as error:
            figures = (math.nan, math.nan)
            problem = str(error)
        result.append(Row(spec.name, *figures, *estimates, problem))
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
        lines.append(line)
    return "\n".join(lines)


def verdict(table: list[Row]) -> str:
    limits = f"{R_BOUND * 100:g} % of hand R and {C_BOUND * 100:g} % of hand C from the nominal tech LEF"
    if not table:
        return "extraction: FAIL, no wires to check"
    misses = [row.name for row in table if not row.passes]
    if misses:
        return f"extraction: FAIL, {len(misses)} of {len(table)} wires outside {limits} ({', '.join(misses)})"
    return f"extraction: PASS, {len(table)} wires within {limits}"


def markdown(table: list[Row], run: str) -> str:
    lines = ["# Extracted wires against the tech LEF", "",
             f"Written by `obwire check extraction` from {run}. Extracted R is drv to far through the segment "
             f"resistors of Magic's `.res.ext`, and C is the net capacitance of its `.ext`, both as read back from "
             f"the written SPEF. The hand calculation uses RPERSQ, CPERSQDIST and EDGECAPACITANCE of the nominal "
             f"tech LEF. The min and max tech LEFs give the range. Bounds: {R_BOUND * 100:g} percent on R, "
             f"{C_BOUND * 100:g} percent on C.", "",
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
    lines += ["", verdict(table), ""]
    return "\n".join(lines)


# COMMAND

def main(build: Path, kit_name: str, run: str = "the current build") -> int:
    """Every drawn wire, as read back from its written SPEF."""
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
    report = build / "reports" / "extraction.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(markdown(table, run))
    if failures:
        print(f"extraction: FAIL, {len(failures)} of {len(draw.WIRES)} wires not read")
        return 1
    print(verdict(table))
    return 0 if passes(table) else 1
