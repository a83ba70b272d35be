import math
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from obwire.ladder import energy
from obwire.wires.network import RCNetwork, Resistor

# Section R and C are drawn log-uniform over a spread of decades above the least values. Only the
# ratios between sections shape the errors, because the rise time is swept in units of each ladder's
# own tau_eq, so every uniform ladder of an order has the same errors and one per order stands for all.
SEED = 1
COUNT = 200                          # ladders per order and spread
ORDERS = tuple(range(2, 11))
SPREADS = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0)   # decades, zero for uniform ladders
RESISTANCE = 10.0                    # ohm, least section resistance
CAPACITANCE = 1e-15                  # F, least section capacitance
RISE_RATIOS = tuple(np.logspace(-4, 4, 81).tolist())   # rise time over tau_eq
SWING = 1.0                          # V, the errors do not depend on it
TOLERANCE = 1e-9                     # relative error taken as rounding when checking a sign
PLOTTED = (0.5, 1.0, 2.0)            # spreads drawn in the figure
FIGURE_SIZE = (6.0, 3.5)             # in
DPI = 100
BINS = 40


@dataclass(frozen=True)
class ModelErrors:
    largest: float                   # error of largest magnitude, signed
    least: float                     # most negative error
    mean: tuple[float, ...]          # mean magnitude at each rise ratio
    largest_mean: float
    underestimates: int              # points below -TOLERANCE
    worst: tuple[float, ...]         # each network's error of largest magnitude over rise time, signed


@dataclass(frozen=True)
class Population:
    networks: int
    first_order: ModelErrors         # eq. 14
    simplified: ModelErrors          # eq. 15
    elmore_below_modal: int          # points below -TOLERANCE
    spread: float | None = None      # decades, None for networks not drawn here


@dataclass(frozen=True)
class Figures:
    rise_ratios: tuple[float, ...]
    ladders: tuple[Population, ...]  # one per spread, in rising spread
    extra: Population | None


# RANDOM LADDERS

def spread_name(spread: float) -> str:
    if spread == 0:
        return "uniform"
    return f"{spread:g} decade" + ("s" if spread > 1 else "")


def ladder(name: str, ohms: Sequence[float], farads: Sequence[float]) -> RCNetwork:
    """Sections of a series resistor followed by a grounded capacitor, driven at drv."""
    if len(ohms) != len(farads) or len(ohms) == 0:
        raise ValueError(f"{name}: {len(ohms)} resistors and {len(farads)} capacitors")
    nodes = ["drv"] + [f"n{index}" for index in range(1, len(ohms))] + ["far"]
    resistors = [Resistor(first, second, float(value)) for first, second, value in zip(nodes, nodes[1:], ohms)]
    return RCNetwork(name, "drv", "far", resistors, dict(zip(nodes[1:], map(float, farads))))


def random_ladders(spread: float, seed: int = SEED, count: int = COUNT) -> list[RCNetwork]:
    """count ladders of every order, or one uniform ladder per order at a spread of zero.

    Every spread takes the same draws from the seed, so a wider spread stretches the same ladders.
    """
    if not (math.isfinite(spread) and spread >= 0.0):
        raise ValueError(f"spread must be finite and not negative, got {spread!r} decades")
    if count < 0:
        raise ValueError(f"count must not be negative, got {count}")
    generator = np.random.default_rng(seed)
    ladders = []
    for order in ORDERS:
        for number in range(count if spread else min(count, 1)):
            ohms = RESISTANCE * 10.0 ** (spread * generator.uniform(0.0, 1.0, order))
            farads = CAPACITANCE * 10.0 ** (spread * generator.uniform(0.0, 1.0, order))
            ladders.append(ladder(f"spread{spread:g}_order{order}_{number}", ohms, farads))
    return ladders


# ERRORS

def relative_errors(network: RCNetwork, rise_ratios=RISE_RATIOS) -> dict[str, np.ndarray]:
    """Errors of eq. 14, eq. 15 and the Elmore energy against the modal energy, one per rise ratio."""
    times = np.asarray(rise_ratios) * energy.equivalent_time_constant(network)
    exact = energy.modal_energy(network, times, SWING)
    return {
        "first_order": energy.first_order_energy(network, times, SWING) / exact - 1.0,
        "simplified": energy.simplified_energy(network, times, SWING) / exact - 1.0,
        "elmore": energy.elmore_energy(network, times, SWING) / exact - 1.0,
    }


def model_errors(errors: np.ndarray) -> ModelErrors:
    """Figures of one model from its errors, one row per network and one column per rise ratio."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError(f"errors must be a finite table of networks by rise ratios, got shape {errors.shape}")
    worst = np.unravel_index(np.argmax(np.abs(errors)), errors.shape)
    mean = np.abs(errors).mean(axis=0)
    per_network = errors[np.arange(len(errors)), np.argmax(np.abs(errors), axis=1)]
    return ModelErrors(float(errors[worst]), float(errors.min()), tuple(mean.tolist()), float(mean.max()),
                       int((errors < -TOLERANCE).sum()), tuple(per_network.tolist()))


def population(networks: Sequence[RCNetwork], rise_ratios=RISE_RATIOS, spread: float | None = None) -> Population:
    if not networks:
        raise ValueError("no networks to survey")
    rows = [relative_errors(network, rise_ratios) for network in networks]
    table = {key: np.array([row[key] for row in rows]) for key in rows[0]}
    return Population(len(networks), model_errors(table["first_order"]), model_errors(table["simplified"]),
                      int((table["elmore"] < -TOLERANCE).sum()), spread)


# STATISTICS

def _magnitudes(values) -> np.ndarray:
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"values must be a finite, non-empty list, got shape {values.shape}")
    return np.abs(values)


def percentile(values, fraction: float) -> float:
    """Nearest-rank percentile of the magnitudes, the least one that this fraction of them do not exceed."""
    magnitudes = np.sort(_magnitudes(values))
    if not 0.0 < fraction <= 1.0:
        raise ValueError(f"fraction must lie in (0, 1], got {fraction!r}")
    # round first, so that 0.99 of 100 is rank 99 and not 100
    rank = math.ceil(round(fraction * len(magnitudes), 9))
    return float(magnitudes[rank - 1])


def share_past(values, limit: float) -> float:
    """Fraction of the values whose magnitude is at or past the limit."""
    magnitudes = _magnitudes(values)
    if not (math.isfinite(limit) and limit > 0.0):
        raise ValueError(f"limit must be finite and positive, got {limit!r}")
    return float(np.mean(magnitudes >= limit))


# SURVEY

def _plot(path: Path, ladders: Sequence[Population], extra: Population | None) -> None:
    figure = Figure(figsize=FIGURE_SIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.subplots(1, 2, sharey=True)
    for axis, key, title in zip(axes, ("first_order", "simplified"), ("eq. 14", "eq. 15")):
        if ladders:
            worst = [100 * np.array(getattr(found, key).worst) for found in ladders]
            edges = np.histogram_bin_edges(np.concatenate(worst), bins=BINS)
            for found, values in zip(ladders, worst):
                axis.hist(values, bins=edges, histtype="step", label=spread_name(found.spread))
        if extra is not None:
            values = 100 * np.array(getattr(extra, key).worst)
            axis.plot(values, np.zeros(len(values)), "|", color="tab:red", markersize=14, label="extracted wires")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("worst error over rise time (%)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("ladders", fontsize=8)
    if axes[0].get_legend_handles_labels()[0]:
        axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)


def survey(path: Path, extra: Sequence[RCNetwork] = (), seed: int = SEED, count: int = COUNT,
           spreads: Sequence[float] = SPREADS) -> Figures:
    """Errors over random ladders at each spread and over any extra networks, with the histogram PNG.

    This repeats the validation of Section V of "Evaluation of Energy Consumption in RC Ladder Circuits
    Driven by a Ramp Input" on ladders of our own drawing.
    """
    if not spreads or list(spreads) != sorted(set(spreads)):
        raise ValueError(f"spreads must be distinct and rising, got {spreads!r}")
    ladders = tuple(population(random_ladders(spread, seed, count), spread=spread) for spread in spreads)
    wires = population(list(extra)) if extra else None
    _plot(Path(path), [found for found in ladders if found.spread in PLOTTED], wires)
    return Figures(RISE_RATIOS, ladders, wires)
