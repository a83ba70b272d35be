from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from obwire.ladder import energy
from obwire.wires.network import RCNetwork, Resistor

# Each section's R and C are drawn log-uniform over two decades. Only the ratios between sections
# shape the errors, because the rise time is swept in units of each ladder's own tau_eq.
SEED = 1
COUNT = 200                          # ladders per order
ORDERS = tuple(range(2, 11))
RESISTANCE = (10.0, 1000.0)          # ohm
CAPACITANCE = (1e-15, 1e-13)         # F
RISE_RATIOS = tuple(np.logspace(-4, 4, 81).tolist())   # rise time over tau_eq
SWING = 1.0                          # V, the errors do not depend on it
TOLERANCE = 1e-9                     # relative error taken as rounding when checking a sign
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


@dataclass(frozen=True)
class Population:
    networks: int
    first_order: ModelErrors         # eq. 14
    simplified: ModelErrors          # eq. 15
    elmore_below_modal: int          # points below -TOLERANCE


@dataclass(frozen=True)
class Figures:
    rise_ratios: tuple[float, ...]
    ladders: Population
    extra: Population | None


# RANDOM LADDERS

def ladder(name: str, ohms: Sequence[float], farads: Sequence[float]) -> RCNetwork:
    """Sections of a series resistor followed by a grounded capacitor, driven at drv."""
    if len(ohms) != len(farads) or len(ohms) == 0:
        raise ValueError(f"{name}: {len(ohms)} resistors and {len(farads)} capacitors")
    nodes = ["drv"] + [f"n{index}" for index in range(1, len(ohms))] + ["far"]
    resistors = [Resistor(first, second, float(value)) for first, second, value in zip(nodes, nodes[1:], ohms)]
    return RCNetwork(name, "drv", "far", resistors, dict(zip(nodes[1:], map(float, farads))))


def random_ladders(seed: int = SEED, count: int = COUNT) -> list[RCNetwork]:
    generator = np.random.default_rng(seed)
    ladders = []
    for order in ORDERS:
        for number in range(count):
            ohms = 10.0 ** generator.uniform(*np.log10(RESISTANCE), order)
            farads = 10.0 ** generator.uniform(*np.log10(CAPACITANCE), order)
            ladders.append(ladder(f"order{order}_{number}", ohms, farads))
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
    return ModelErrors(float(errors[worst]), float(errors.min()), tuple(mean.tolist()), float(mean.max()),
                       int((errors < -TOLERANCE).sum()))


def _population(networks: Sequence[RCNetwork]) -> tuple[Population, dict[str, np.ndarray]]:
    if not networks:
        raise ValueError("no networks to survey")
    rows = [relative_errors(network) for network in networks]
    table = {key: np.array([row[key] for row in rows]) for key in rows[0]}
    population = Population(len(networks), model_errors(table["first_order"]), model_errors(table["simplified"]),
                             int((table["elmore"] < -TOLERANCE).sum()))
    return population, table


# FIGURE

def _worst_per_network(errors: np.ndarray) -> np.ndarray:
    return errors[np.arange(len(errors)), np.argmax(np.abs(errors), axis=1)]


def _plot(path: Path, ladders: dict[str, np.ndarray], extra: dict[str, np.ndarray] | None) -> None:
    figure = Figure(figsize=FIGURE_SIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.subplots(1, 2, sharey=True)
    for axis, key, title in zip(axes, ("first_order", "simplified"), ("eq. 14", "eq. 15")):
        axis.hist(100 * _worst_per_network(ladders[key]), bins=BINS, color="tab:blue", label="random ladders")
        if extra is not None:
            axis.plot(100 * _worst_per_network(extra[key]), np.zeros(len(extra[key])), "|", color="tab:red",
                      markersize=14, label="extracted wires")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("worst error over rise time (%)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("networks", fontsize=8)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)


def survey(path: Path, extra: Sequence[RCNetwork] = (), seed: int = SEED, count: int = COUNT) -> Figures:
    """Errors over random ladders and any extra networks, with the histogram PNG written to path.

    This repeats the validation of Section V of "Evaluation of Energy Consumption in RC Ladder Circuits
    Driven by a Ramp Input" on ladders of our own drawing.
    """
    ladders, ladder_table = _population(random_ladders(seed, count))
    extra_population, extra_table = _population(list(extra)) if extra else (None, None)
    _plot(Path(path), ladder_table, extra_table)
    return Figures(RISE_RATIOS, ladders, extra_population)
