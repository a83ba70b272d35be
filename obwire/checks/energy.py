import math
import re
from dataclasses import dataclass
from pathlib import Path

from obwire import tasks
from obwire.corners import corner as find_corner
from obwire.ladder import energy, histograms
from obwire.spice import session
from obwire.wires import draw, spef
from obwire.wires.network import RCNetwork

FRACTION = 0.03
FLOOR = 1e-15                # J
RISE_TIMES = [10.0 ** (-2 + 0.5 * step) for step in range(11)]   # in equivalent time constants
DECAY = 1e-9                 # slowest mode left at the end of a run
STEPS = 50                   # time steps over the faster of the ramp and the slowest mode
CORNER = "tt"
FEMTOJOULE = 1e-15
PICOSECOND = 1e-12
ENERGY_LINE = re.compile(r"ENERGY (\d+) (\S+)")
COMPLAINT = re.compile(r"warning|not available|invalid", re.I)


class EnergyCheckError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    wire: str
    ratio: float                 # rise time over the equivalent time constant
    rise_time: float             # s
    simulated: float             # J, ngspice integral of i^2 R
    modal: float                 # J
    first_order: float           # J, the paper's eq. 14
    simplified: float            # J, eq. 15

    @property
    def difference(self) -> float:
        return self.modal - self.simulated

    @property
    def error(self) -> float:
        """Percent of the simulated energy."""
        return 100.0 * self.difference / self.simulated

    @property
    def passes(self) -> bool:
        return agrees(self.modal, self.simulated)

    def model_error(self, value: float) -> float:
        return 100.0 * (value / self.modal - 1.0)


def agrees(value: float, reference: float) -> bool:
    """Within 3 percent of the reference or 1 fJ, whichever is larger; NaN never agrees."""
    return abs(value - reference) <= max(FRACTION * abs(reference), FLOOR)


# DECK

def deck_nodes(network: RCNetwork) -> dict[str, str]:
    """Deck node of every network node, by position, because SPEF names carry colons."""
    return {node: f"n{index}" for index, node in enumerate(network.nodes)}


def elements(network: RCNetwork) -> str:
    names = deck_nodes(network)
    lines = [f"r{index} {names[resistor.first]} {names[resistor.second]} {resistor.ohms:.12g}"
             for index, resistor in enumerate(network.resistors, start=1)]
    lines += [f"c{index} {names[node]} 0 {farads:.12g}"
              for index, (node, farads) in enumerate(network.capacitors.items(), start=1) if farads]
    return "\n".join(lines)


def power_expression(network: RCNetwork) -> str:
    names = deck_nodes(network)
    return " + ".join(f"(v({names[resistor.first]}) - v({names[resistor.second]}))^2 / {resistor.ohms:.12g}"
                      for resistor in network.resistors)


def deck(network: RCNetwork, swing: float, rise_times: list[float], slowest: float) -> str:
    power = power_expression(network)
    points = []
    for index, rise_time in enumerate(rise_times):
        stop = rise_time + slowest * math.log(1.0 / DECAY)
        step = min(rise_time, slowest) / STEPS
        points += [f"alter @vin[pwl]=[ 0 0 {rise_time:.9g} {swing:.9g} ]",
                   f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
                   f"let power = {power}", "let energy = integ(power)", "let total = energy[length(energy) - 1]",
                   f"echo ENERGY {index} $&total", "destroy all"]
    return session.render("energy.sp", name=network.name, swing=f"{swing:.9g}", seed=session.SEED,
                          root=deck_nodes(network)[network.root], elements=elements(network),
                          points="\n".join(points))


def parse_energies(text: str, count: int) -> list[float]:
    complaints = [line.strip() for line in text.splitlines() if COMPLAINT.search(line)]
    if complaints:
        raise EnergyCheckError(f"ngspice complained: {'; '.join(complaints[:3])}")
    found = {}
    for line in text.splitlines():
        match = ENERGY_LINE.fullmatch(line.strip())
        if not match:
            continue
        index = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise EnergyCheckError(f"energy {index} is not a number: {match.group(2)}") from None
        if index in found or not 0 <= index < count:
            raise EnergyCheckError(f"energy {index} reported twice or out of range")
        if not value > 0:
            raise EnergyCheckError(f"energy {index} is {value} J")
        found[index] = value
    if len(found) != count:
        raise EnergyCheckError(f"ngspice reported {len(found)} of {count} energies")
    return [found[index] for index in range(count)]


# ROWS

def wire_rows(network: RCNetwork, swing: float, folder: Path) -> list[Row]:
    modes = energy.modes(network)
    tau = energy.equivalent_time_constant(network)
    rise_times = [ratio * tau for ratio in RISE_TIMES]
    text = session.run_batch(deck(network, swing, rise_times, max(modes.time_constants)), folder)
    simulated = parse_energies(text, len(rise_times))
    return [Row(network.name, ratio, rise_time, value, energy.modal_energy(modes, rise_time, swing),
                energy.first_order_energy(network, rise_time, swing),
                energy.simplified_energy(network, rise_time, swing))
            for ratio, rise_time, value in zip(RISE_TIMES, rise_times, simulated)]


def worst(rows: list[Row]) -> Row:
    """The row farthest past its own bound, as a fraction of that bound."""
    if not rows:
        raise EnergyCheckError("no rows")
    return max(rows, key=lambda row: abs(row.difference) / max(FRACTION * abs(row.simulated), FLOOR))


def picoseconds(seconds: float) -> str:
    """Four significant digits without an exponent."""
    value = seconds / PICOSECOND
    if not (math.isfinite(value) and value > 0):
        raise EnergyCheckError(f"rise time {seconds!r} s is not positive")
    return f"{value:.{max(0, 3 - math.floor(math.log10(value)))}f}"


def markdown(rows: list[Row], run: str) -> str:
    lines = ["# Wire energy under an ideal ramp", "",
             f"Written by `obwire check energy` from {run}. Each extracted wire is driven at its root by an ideal "
             f"ramp of VDD, at rise times from 0.01 to 1000 equivalent time constants, and ngspice integrates "
             f"the power of every resistor until the slowest mode has decayed below {DECAY:g} of its start. The "
             f"modal energy must match within {100 * FRACTION:g} percent or {FLOOR / FEMTOJOULE:g} fJ, whichever "
             f"is larger. The paper's first-order model (eq. 14) and its simplified form (eq. 15) are reported "
             f"against the modal energy, without a bound.", "",
             "| Wire | T / tau_eq | T (ps) | ngspice (fJ) | modal (fJ) | modal error | eq. 14 error | eq. 15 error "
             "| |", "|---|---:|---:|---:|---:|---:|---:|---:|---|"]
    for row in rows:
        lines.append(f"| {row.wire} | {row.ratio:g} | {picoseconds(row.rise_time)} | "
                     f"{row.simulated / FEMTOJOULE:.4f} | {row.modal / FEMTOJOULE:.4f} | {row.error:+.3f} % | "
                     f"{row.model_error(row.first_order):+.2f} % | {row.model_error(row.simplified):+.2f} % | "
                     f"{'pass' if row.passes else 'FAIL'} |")
    floored = [row for row in rows if FRACTION * abs(row.simulated) < FLOOR]
    if floored:
        largest = max(floored, key=lambda row: abs(row.error))
        lines += ["", f"{len(floored)} of {len(rows)} rows lie where {100 * FRACTION:g} percent is less than "
                  f"{FLOOR / FEMTOJOULE:g} fJ, so the floor decides them. Their largest relative error is "
                  f"{largest.error:+.3f} percent ({largest.wire} at {largest.ratio:g} tau_eq)."]
    return "\n".join(lines) + "\n"


# PAPER CLAIMS

PAPER = {"bound": 12.0, "first_order_largest": 25.0, "first_order_mean": 8.0, "simplified_largest": 15.0,
         "simplified_typical": 8.0}           # percent, Sections II and V
PERCENTILE = 0.99


@dataclass(frozen=True)
class Claim:
    name: str
    paper: str
    limit: float                 # percent
    model: str                   # first_order (eq. 14) or simplified (eq. 15)
    average: bool                # decided by the largest mean error over rise time, else by the largest error


CLAIMS = (Claim("eq. 14, largest error", "below 25 %", PAPER["first_order_largest"], "first_order", False),
          Claim("eq. 14, largest mean error over rise time", "below 8 %", PAPER["first_order_mean"], "first_order",
                True),
          Claim("eq. 15, largest error", "within 15 %", PAPER["simplified_largest"], "simplified", False),
          Claim("eq. 15, largest mean error over rise time", "typically 8 %", PAPER["simplified_typical"],
                "simplified", True))


def statistics(population: histograms.Population, claim: Claim) -> dict[str, float]:
    """Percent figures of one population against one claim."""
    model = getattr(population, claim.model)
    if claim.average:
        return {"mean": 100.0 * model.largest_mean}
    return {"largest": 100.0 * model.largest,
            "percentile": 100.0 * histograms.percentile(model.worst, PERCENTILE),
            "past": 100.0 * histograms.share_past(model.worst, claim.limit / 100.0)}


def reach(spreads: list[float], holds: list[bool]) -> str:
    """Where a claim stops holding as the spread grows, in words."""
    if not spreads or len(spreads) != len(holds):
        raise EnergyCheckError(f"{len(spreads)} spreads against {len(holds)} verdicts")
    if all(holds):
        return f"holds up to {histograms.spread_name(spreads[-1])}, the widest spread surveyed"
    stop = holds.index(False)
    if stop == 0:
        text = "fails on uniform ladders already" if spreads[0] == 0 else \
            f"fails at {histograms.spread_name(spreads[0])} already"
    elif spreads[stop - 1] == 0:
        text = "holds on uniform ladders only"
    else:
        text = f"holds up to {histograms.spread_name(spreads[stop - 1])}"
    again = [histograms.spread_name(spread) for spread, held in zip(spreads[stop:], holds[stop:]) if held]
    if again:
        text += (", but holds at " if stop == 0 else ", and again at ") + ", ".join(again)
    return text


def finding(spreads: list[float], values: list[float], limit: float, signed: bool) -> str:
    """reach() with the figures on both sides of the spread where the claim stops."""
    holds = [abs(value) < limit for value in values]
    shown = [f"{value:+.2f}" if signed else f"{value:.2f}" for value in values]
    text = reach(spreads, holds)
    if all(holds):
        worst = max(range(len(values)), key=lambda index: abs(values[index]))
        return f"{text} ({shown[worst]} percent at {histograms.spread_name(spreads[worst])})"
    stop = holds.index(False)
    if stop == 0:
        others = sorted(range(1, len(values)), key=lambda index: abs(values[index]))
        rest = f", {shown[others[0]]} to {shown[others[-1]]} percent at the other spreads" if others else ""
        return f"{text} ({shown[0]} percent there{rest})"
    return (f"{text} ({shown[stop - 1]} percent there, {shown[stop]} percent at "
            f"{histograms.spread_name(spreads[stop])})")


def paper_section(figures: histograms.Figures, bound: tuple[float, float], plot: str) -> str:
    argument, value = bound[0], 100.0 * bound[1]
    ladders, wires = figures.ladders, figures.extra
    if not ladders or any(found.spread is None for found in ladders):
        raise EnergyCheckError("the survey holds no ladders drawn at a known spread")
    spreads = [found.spread for found in ladders]
    drawn = [found.networks for found in ladders if found.spread > 0]
    table = {claim: [statistics(found, claim) for found in ladders] for claim in CLAIMS}

    def column(claim: Claim, key: str) -> list[float]:
        return [row[key] for row in table[claim]]

    def holds(claim: Claim, key: str) -> list[bool]:
        return [abs(figure) < claim.limit for figure in column(claim, key)]

    lines = ["", "## Against the paper's own claims", "",
             "The paper's claims are reported here and are not our bounds. Section V gives no spread of element "
             "values, and the errors of the ladder models grow with the spread, so every claim is reported against "
             f"it. The ladders are of order {histograms.ORDERS[0]} to {histograms.ORDERS[-1]}. Uniform ladders are "
             "one per order, because every uniform ladder of an order has the same errors at the same rise time "
             "over tau_eq. The other ladders have R and C log-uniform over the spread named, "
             f"{drawn[0] if drawn else 0} at each spread (seed {histograms.SEED}, {histograms.COUNT} per order), "
             "and every spread stretches the same draws. Each ladder is swept over "
             f"{len(figures.rise_ratios)} rise times from {figures.rise_ratios[0]:g} to "
             f"{figures.rise_ratios[-1]:g} equivalent time constants, against the modal energy.", "",
             "A ladder's worst error is its error of largest magnitude over rise time. The largest error is the "
             f"worst of these, the {100 * PERCENTILE:g}th percentile is taken by nearest rank over their "
             "magnitudes, and a ladder is past a claim when its worst error is at or beyond the claim. The largest "
             "mean error is the mean magnitude over the ladders at each rise time, largest over rise time. The "
             f"histograms of {', '.join(map(histograms.spread_name, histograms.PLOTTED[:-1]))} and "
             f"{histograms.spread_name(histograms.PLOTTED[-1])} are in `{plot}`.", "",
             "| Claim | Paper | Random ladders | Our wires | |", "|---|---:|---|---:|---|",
             f"| eq. 10 against eq. 9, largest error over the whole argument | below 12 % | "
             f"{value:+.3f} % at x = {argument:.3f} | | "
             f"{'holds' if abs(value) < PAPER['bound'] else 'does not hold'} |"]
    for claim in CLAIMS:
        if claim.average:
            where = f"{reach(spreads, holds(claim, 'mean'))} (largest mean error)"
        else:
            where = (f"{reach(spreads, holds(claim, 'largest'))} (largest error), "
                     f"{reach(spreads, holds(claim, 'percentile'))} ({100 * PERCENTILE:g}th percentile)")
        ours, verdict = "", ""
        if wires:
            figure = statistics(wires, claim)["mean" if claim.average else "largest"]
            ours = f"{figure:.2f} %" if claim.average else f"{figure:+.2f} %"
            verdict = "holds on our wires" if abs(figure) < claim.limit else "does not hold on our wires"
        lines.append(f"| {claim.name} | {claim.paper} | {where} | {ours} | {verdict} |")

    # spread table
    heading, rule = ["Ladders", "Count"], ["---", "---:"]
    for claim in CLAIMS:
        if claim.average:
            heading.append("largest mean")
        else:
            heading += [f"{claim.name.split(',')[0]} largest", f"{100 * PERCENTILE:g}th percentile",
                        f"past {claim.limit:g} %"]
    rule += ["---:"] * (len(heading) - 2)
    lines += ["", "| " + " | ".join(heading) + " |", "|" + "|".join(rule) + "|"]
    rows = [(histograms.spread_name(found.spread), found) for found in ladders]
    if wires:
        rows.append((f"our {wires.networks} wires", wires))
    for label, found in rows:
        cells = [label, str(found.networks)]
        for claim in CLAIMS:
            row = statistics(found, claim)
            if claim.average:
                cells.append(f"{row['mean']:.2f} %")
            else:
                cells += [f"{row['largest']:+.2f} %", f"{row['percentile']:.2f} %", f"{row['past']:.1f} %"]
        lines.append("| " + " | ".join(cells) + " |")

    # deciding statistics
    lines.append("")
    for claim in CLAIMS:
        if claim.average:
            lines.append(f"- {claim.name}, {claim.paper}: the largest mean error decides, and the claim "
                         f"{finding(spreads, column(claim, 'mean'), claim.limit, False)}.")
        else:
            lines.append(f"- {claim.name}, {claim.paper}: the largest error decides, and the claim "
                         f"{finding(spreads, column(claim, 'largest'), claim.limit, True)}. By the "
                         f"{100 * PERCENTILE:g}th percentile it "
                         f"{finding(spreads, column(claim, 'percentile'), claim.limit, False)}.")
    lines += [f"- eq. 14 underestimated the modal energy at "
              f"{sum(found.first_order.underestimates for found in ladders)} ladder points"
              + (f" and {wires.first_order.underestimates} wire points" if wires else "")
              + "; the paper says it always overestimates.",
              f"- The Elmore energy fell below the modal energy at "
              f"{sum(found.elmore_below_modal for found in ladders)} ladder points"
              + (f" and {wires.elmore_below_modal} wire points" if wires else "")
              + "; Section VI-A says it is an upper bound at every rise time.", ""]
    return "\n".join(lines)


# COMMAND

def main(build: Path, jobs: int, run: str = "the current build") -> int:
    swing = find_corner(CORNER).vdd
    for stale in ("energy.md", "energy_histograms.png"):
        (build / "reports" / stale).unlink(missing_ok=True)

    def one(spec):
        try:
            network, _ = spef.read_spef(build / "spef" / f"{spec.name}.spef")
            return wire_rows(network, swing, build / "runs" / "energy" / spec.name)
        except (spef.SpefError, energy.EnergyError, EnergyCheckError, session.SimulationError) as error:
            return f"{spec.name}: {error}"

    results = tasks.map_threads(one, draw.WIRES, jobs, "energy", "wires")
    rows = [row for result in results if isinstance(result, list) for row in result]
    failures = [result for result in results if isinstance(result, str)]
    networks = []
    for spec in draw.WIRES:
        try:
            networks.append(spef.read_spef(build / "spef" / f"{spec.name}.spef")[0])
        except spef.SpefError:
            pass                 # already a failure above

    for result in results:
        if isinstance(result, list):
            chosen = worst(result)
            print(f"{chosen.wire:<20} worst at T = {chosen.ratio:g} tau_eq: ngspice {chosen.simulated / FEMTOJOULE:.4f} "
                  f"fJ, modal {chosen.modal / FEMTOJOULE:.4f} fJ ({chosen.error:+.3f} %)")
    misses = [row for row in rows if not row.passes]
    for row in misses:
        print(f"  {row.wire} at T = {row.ratio:g} tau_eq: modal {row.modal / FEMTOJOULE:.4f} fJ against ngspice "
              f"{row.simulated / FEMTOJOULE:.4f} fJ ({row.error:+.2f} %)")
    for failure in failures:
        print(f"  {failure}")
    report = build / "reports" / "energy.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    plot = report.with_name("energy_histograms.png")
    report.unlink(missing_ok=True)
    plot.unlink(missing_ok=True)
    if failures or misses or not rows:
        verdict = (f"energy: FAIL, {len(misses)} rows past {100 * FRACTION:g} percent or {FLOOR / FEMTOJOULE:g} fJ, "
                   f"{len(failures)} wires not run")
    else:
        verdict = (f"energy: PASS, {len(rows)} rows on {len(draw.WIRES)} wires within {100 * FRACTION:g} percent or "
                   f"{FLOOR / FEMTOJOULE:g} fJ of ngspice")
    try:
        paper = paper_section(histograms.survey(plot, networks), energy.approximation_bound(), plot.name)
    except (energy.EnergyError, EnergyCheckError, ValueError) as error:
        paper = ""
        failures.append(f"paper claims: {error}")
        print(f"  paper claims: {error}")
        verdict = f"energy: FAIL, the paper's claims could not be recomputed: {error}"
    notes = [f"- Not run: {failure}" for failure in failures]
    report.write_text(markdown(rows, run) + "\n".join(["", *notes, verdict, ""]) + paper)
    print(f"{verdict}; table in {report}")
    return 1 if failures or misses or not rows else 0
