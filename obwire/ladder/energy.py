# Method of M. Alioto, G. Palumbo and M. Poli, "Evaluation of Energy Consumption in RC Ladder Circuits
# Driven by a Ramp Input", IEEE Trans. VLSI Systems 12(10), October 2004.
import math
from dataclasses import dataclass

import numpy as np
from scipy import linalg, optimize

from obwire.wires.network import NetworkError, RCNetwork

SERIES_LIMIT = 1e-2          # below this argument f(x) is taken from its series
HIDDEN_MODE = 1e-14          # residue, relative to the total, of a mode the root cannot excite
BOUND_GRID = (-8.0, 8.0, 16001)   # log10 of the argument range, points


class EnergyError(Exception):
    pass


@dataclass(frozen=True)
class Modes:
    residues: tuple[float, ...]          # F
    time_constants: tuple[float, ...]    # s

    @property
    def capacitance(self) -> float:
        return math.fsum(self.residues)


# RAMP FUNCTION

def ramp_factor(x):
    """Energy of one admittance mode under a ramp, over its step energy (Section II, eq. 9)."""
    x = np.asarray(x, dtype=float)
    small = x < SERIES_LIMIT
    large = np.where(small, 1.0, x)
    direct = 2.0 / large * (1.0 + np.expm1(-large) / large)
    tiny = np.where(small, x, 0.0)
    series = 1.0 + tiny * (-1.0 / 3 + tiny * (1.0 / 12 + tiny * (-1.0 / 60 + tiny * (1.0 / 360 - tiny / 2520))))
    value = np.where(small, series, direct)
    return float(value) if value.ndim == 0 else value


def approximate_ramp_factor(x):
    """Eq. 10 of the paper, exact at the step and slow-ramp limits."""
    x = np.asarray(x, dtype=float)
    value = 1.0 / (1.0 + x / 2.0)
    return float(value) if value.ndim == 0 else value


def approximation_error(x):
    x = np.asarray(x, dtype=float)
    value = approximate_ramp_factor(x) / ramp_factor(x) - 1.0
    return float(value) if np.ndim(value) == 0 else value


def approximation_bound() -> tuple[float, float]:
    """Argument and value of the error of largest magnitude over 0 < x < infinity."""
    exponents = np.linspace(*BOUND_GRID)
    errors = np.abs(approximation_error(10.0 ** exponents))
    index = int(np.argmax(errors))
    if index in (0, len(exponents) - 1):
        raise EnergyError(f"approximation error is largest at the grid edge, x = {10.0 ** exponents[index]:g}")

    result = optimize.minimize_scalar(lambda exponent: -abs(approximation_error(10.0 ** exponent)),
                                      bounds=(exponents[index - 1], exponents[index + 1]), method="bounded",
                                      options={"xatol": 1e-12})
    argument = float(10.0 ** result.x)
    return argument, approximation_error(argument)


# NETWORK MATRICES

@dataclass(frozen=True)
class _Reduced:
    capacitances: np.ndarray     # F, nodes with capacitance behind a resistor
    conductance: np.ndarray      # S, Kron reduced, root grounded
    resistance: np.ndarray       # ohm, inverse of the conductance


def _reduce(network: RCNetwork) -> _Reduced:
    try:
        network.validate()
    except NetworkError as error:
        raise EnergyError(str(error)) from error

    # conductance matrix with the root as ground
    inner = [node for node in network.nodes if node != network.root]
    index = {node: position for position, node in enumerate(inner)}
    conductance = np.zeros((len(inner), len(inner)))
    for resistor in network.resistors:
        siemens = 1.0 / resistor.ohms
        ends = [index.get(resistor.first), index.get(resistor.second)]
        for end in ends:
            if end is not None:
                conductance[end, end] += siemens
        if None not in ends:
            conductance[ends[0], ends[1]] -= siemens
            conductance[ends[1], ends[0]] -= siemens

    eigenvalues = linalg.eigvalsh(conductance)
    if not eigenvalues[0] > eigenvalues[-1] * len(inner) * np.finfo(float).eps:
        raise EnergyError(f"{network.name}: conductance matrix is singular "
                          f"(eigenvalues {eigenvalues[0]:.3g} to {eigenvalues[-1]:.3g} S)")

    # Kron reduction of nodes without capacitance
    farads = np.array([network.capacitors.get(node, 0.0) for node in inner])
    kept = farads > 0
    if not kept.any():
        raise EnergyError(f"{network.name}: no capacitance behind any resistor")
    reduced = conductance[np.ix_(kept, kept)]
    if not kept.all():
        dropped = ~kept
        reduced = reduced - conductance[np.ix_(kept, dropped)] @ linalg.solve(
            conductance[np.ix_(dropped, dropped)], conductance[np.ix_(dropped, kept)], assume_a="pos")
        reduced = (reduced + reduced.T) / 2
    return _Reduced(farads[kept], reduced, linalg.inv(reduced, check_finite=True))


def modes(network: RCNetwork) -> Modes:
    """Residues and time constants of the input admittance Y(s) = sum k s / (1 + s tau)."""
    reduced = _reduce(network)
    try:
        eigenvalues, vectors = linalg.eigh(reduced.conductance, np.diag(reduced.capacitances))
    except linalg.LinAlgError as error:
        raise EnergyError(f"{network.name}: eigenproblem failed: {error}") from error
    if not eigenvalues[0] > 0:
        raise EnergyError(f"{network.name}: eigenvalue {eigenvalues[0]:.3g} 1/s is not positive")

    # Vectors come normalised to x' C x = 1, so each residue is the squared charge the mode draws
    # from the root. Modes hidden from the root (equal branches) keep a rounding-level residue and are
    # dropped, so every residue that remains is positive.
    residues = (reduced.capacitances @ vectors) ** 2
    visible = residues > HIDDEN_MODE * reduced.capacitances.sum()
    return Modes(tuple(residues[visible].tolist()), tuple((1.0 / eigenvalues[visible]).tolist()))


# TIME CONSTANTS

# For a tree the resistance matrix holds, at (j, k), the resistance shared by the root paths to j and
# k, so the quadratic forms below are the resistor sums of the paper. The matrix form also holds for
# networks with resistor loops.

def capacitance_behind_resistors(network: RCNetwork) -> float:
    return float(math.fsum(_reduce(network).capacitances))


def equivalent_time_constant(network: RCNetwork) -> float:
    """Sum of R_j C_Rj^2 over the resistors, over C (Section IV, eq. 13)."""
    reduced = _reduce(network)
    farads = reduced.capacitances
    return float(farads @ reduced.resistance @ farads / farads.sum())


def elmore_time_constant(network: RCNetwork) -> float:
    """Sum of C_k R_path(k) over the nodes, the sum of the admittance's time constants (Section VI-A, eq. 16)."""
    reduced = _reduce(network)
    return float(np.diag(reduced.resistance) @ reduced.capacitances)


def single_capacitance_time_constant(network: RCNetwork) -> float:
    """Sum of R_path(k) C_k^2 over C, each capacitance charged alone (Section VI-A, eq. 20)."""
    reduced = _reduce(network)
    farads = reduced.capacitances
    return float(np.diag(reduced.resistance) @ farads ** 2 / farads.sum())


# ENERGY

def _rise_times(rise_time) -> np.ndarray:
    times = np.asarray(rise_time, dtype=float)
    if times.size == 0 or not np.all(np.isfinite(times)) or np.any(times < 0):
        raise EnergyError(f"rise time must be finite and not negative, got {rise_time!r}")
    return times


def _swing(swing) -> float:
    volts = float(swing)
    if not (math.isfinite(volts) and volts > 0):
        raise EnergyError(f"swing must be finite and positive, got {swing!r}")
    return volts


def _first_order(capacitance, time_constant, rise_time, swing, factor=ramp_factor):
    times = _rise_times(rise_time)
    value = 0.5 * capacitance * _swing(swing) ** 2 * factor(times / time_constant)
    return float(value) if np.ndim(value) == 0 else value


def modal_energy(network_or_modes, rise_time, swing):
    """Energy in the resistors for a ramp of 0 to swing volts (Section II, eq. 8), J."""
    found = network_or_modes if isinstance(network_or_modes, Modes) else modes(network_or_modes)
    if not found.residues or len(found.residues) != len(found.time_constants):
        raise EnergyError(f"modes are empty or unmatched: {found!r}")
    residues = np.array(found.residues)
    time_constants = np.array(found.time_constants)
    if not (np.all(residues > 0) and np.all(time_constants > 0) and np.all(np.isfinite(time_constants))):
        raise EnergyError(f"residues and time constants must be positive: {found!r}")

    times = _rise_times(rise_time)
    factors = ramp_factor(np.multiply.outer(times, 1.0 / time_constants))
    value = 0.5 * _swing(swing) ** 2 * (factors @ residues)
    return float(value) if np.ndim(value) == 0 else value


def first_order_energy(network: RCNetwork, rise_time, swing):
    """Section IV, eq. 14."""
    return _first_order(capacitance_behind_resistors(network), equivalent_time_constant(network), rise_time, swing)


def simplified_energy(network: RCNetwork, rise_time, swing):
    """Section IV, eq. 15."""
    return _first_order(capacitance_behind_resistors(network), equivalent_time_constant(network), rise_time,
                        swing, approximate_ramp_factor)


def elmore_energy(network: RCNetwork, rise_time, swing):
    """Eq. 14 with the Elmore time constant, an upper bound at every rise time (Section VI-A)."""
    return _first_order(capacitance_behind_resistors(network), elmore_time_constant(network), rise_time, swing)


def single_capacitance_energy(network: RCNetwork, rise_time, swing):
    """Eq. 14 with the single-capacitance time constant, a lower bound for slow ramps (Section VI-A, eq. 20)."""
    return _first_order(capacitance_behind_resistors(network), single_capacitance_time_constant(network),
                        rise_time, swing)
