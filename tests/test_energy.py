import math

import numpy as np
import pytest
from scipy import integrate

from obwire.ladder import energy
from obwire.ladder.histograms import ladder
from obwire.wires.network import RCNetwork, Resistor

SWING = 1.8                  # V
OHMS = 250.0
FARADS = 20e-15
TAU = OHMS * FARADS
RATIOS = (1e-6, 1e-2, 0.5, 1.0, 2.688, 10.0, 1e3)   # rise time over RC
FIVE_OHMS = (120.0, 35.0, 480.0, 60.0, 210.0)
FIVE_FARADS = (8e-15, 30e-15, 2e-15, 15e-15, 40e-15)


def section(root_farads=0.0):
    network = ladder("one", [OHMS], [FARADS])
    network.capacitors["drv"] = root_farads
    return network


def five_sections(root_farads=0.0):
    network = ladder("five", FIVE_OHMS, FIVE_FARADS)
    network.capacitors["drv"] = root_farads
    return network


def random_ladder(seed, order):
    generator = np.random.default_rng(seed)
    return ladder(f"random{seed}", 10.0 ** generator.uniform(1, 3, order), 10.0 ** generator.uniform(-15, -13, order))


def section_energy(rise_time, ohms=OHMS, farads=FARADS, swing=SWING):
    """i^2 R of one RC section over the ramp and the settling after it, integrated in units of RC."""
    tau = ohms * farads
    ratio = rise_time / tau
    during = integrate.quad(lambda u: (swing / ratio * -math.expm1(-u)) ** 2,
                            0.0, ratio, epsabs=0.0, epsrel=1e-13, limit=200)[0]
    left = swing / ratio * -math.expm1(-ratio)
    after = integrate.quad(lambda u: (left * math.exp(-u)) ** 2, 0.0, math.inf, epsabs=0.0, epsrel=1e-13,
                           limit=200)[0]
    return farads * (during + after)


def tree_sums(network):
    """Resistor and node sums of Section IV and VI-A, walked on the tree."""
    parent = network.parents()
    farads = {node: network.capacitors.get(node, 0.0) for node in parent}
    behind = dict.fromkeys(parent, 0.0)
    for node in parent:
        walk = node
        while walk != network.root:
            behind[walk] += farads[node]
            walk = parent[walk][0]
    total = sum(farads.values())
    path = {node: network.path_resistance(node) for node in parent}
    equivalent = sum(parent[node][1] * behind[node] ** 2 for node in parent) / total
    elmore = sum(farads[node] * path[node] for node in parent)
    single = sum(path[node] * farads[node] ** 2 for node in parent) / total
    return equivalent, elmore, single


def assert_same_modes(found, reference):
    order, reference_order = np.argsort(found.time_constants), np.argsort(reference.time_constants)
    assert np.array(found.residues)[order] == pytest.approx(np.array(reference.residues)[reference_order], rel=1e-12)
    assert np.array(found.time_constants)[order] == pytest.approx(
        np.array(reference.time_constants)[reference_order], rel=1e-12)


# RAMP FUNCTION

@pytest.mark.parametrize("ratio", RATIOS)
def test_one_section_against_integral(ratio):
    assert energy.modal_energy(section(), ratio * TAU, SWING) == pytest.approx(section_energy(ratio * TAU), rel=1e-10)


def test_one_section_limits():
    step = FARADS * SWING ** 2 / 2
    assert energy.modal_energy(section(), 0.0, SWING) == step
    assert energy.modal_energy(section(), 1e-9 * TAU, SWING) == pytest.approx(step, rel=1e-9)
    slow = 1e7 * TAU
    assert energy.modal_energy(section(), slow, SWING) == pytest.approx(SWING ** 2 * OHMS * FARADS ** 2 / slow,
                                                                         rel=2e-7)


@pytest.mark.parametrize("scale", [1 - 1e-9, 1.0, 1 + 1e-9])
def test_ramp_factor_across_series_limit(scale):
    x = energy.SERIES_LIMIT * scale
    exact = section_energy(x * TAU) / (FARADS * SWING ** 2 / 2)
    assert energy.ramp_factor(x) == pytest.approx(exact, rel=1e-12)


def test_ramp_factor_far_arguments():
    assert energy.ramp_factor(1e-300) == 1.0
    assert energy.ramp_factor(1e300) == pytest.approx(2e-300, rel=1e-15)
    values = energy.ramp_factor(np.logspace(-12, 12, 2401))
    assert np.all(np.diff(values) < 0)


# APPROXIMATING FUNCTION

def test_approximation_matches_both_limits():
    assert energy.approximation_error(1e-8) == pytest.approx(0.0, abs=1e-8)
    assert energy.approximation_error(1e8) == pytest.approx(0.0, abs=2e-8)
    assert 1e8 * energy.approximate_ramp_factor(1e8) == pytest.approx(1e8 * energy.ramp_factor(1e8), rel=1e-7)


def test_approximation_error_is_negative():
    errors = energy.approximation_error(np.logspace(-8, 8, 1601))
    assert np.all(errors < 0)


def test_approximation_bound_is_the_grid_worst():
    argument, value = energy.approximation_bound()
    grid = np.logspace(-8, 8, 160001)
    errors = energy.approximation_error(grid)
    assert value <= errors.min() + 1e-12
    assert argument == pytest.approx(grid[np.argmin(errors)], rel=1e-3)
    assert value == pytest.approx(-0.1223078, abs=1e-7)


@pytest.mark.xfail(strict=True, reason="recomputed bound of eq. 10 is 12.23 percent at x = 2.688, "
                                       "above the paper's 12 percent")
def test_approximation_bound_below_paper_figure():
    assert abs(energy.approximation_bound()[1]) < 0.12


def test_approximation_bound_at_grid_edge_fails(monkeypatch):
    monkeypatch.setattr(energy, "BOUND_GRID", (-8.0, 0.3, 1001))
    with pytest.raises(energy.EnergyError, match="grid edge"):
        energy.approximation_bound()


# MODES

def test_residues_sum_to_capacitance_behind_resistors():
    network = five_sections(root_farads=50e-15)
    found = energy.modes(network)
    assert len(found.residues) == 5
    assert all(residue > 0 for residue in found.residues)
    assert energy.capacitance_behind_resistors(network) == pytest.approx(sum(FIVE_FARADS), rel=1e-15)
    assert found.capacitance == pytest.approx(sum(FIVE_FARADS), rel=1e-12)


def test_residue_time_products_match_equivalent_time_constant():
    network = five_sections()
    found = energy.modes(network)
    products = sum(residue * tau for residue, tau in zip(found.residues, found.time_constants))
    assert products == pytest.approx(energy.equivalent_time_constant(network) * sum(FIVE_FARADS), rel=1e-12)
    assert sum(found.time_constants) == pytest.approx(energy.elmore_time_constant(network), rel=1e-12)


def test_root_capacitor_changes_nothing():
    bare, loaded = five_sections(), five_sections(root_farads=1e-12)
    assert_same_modes(energy.modes(loaded), energy.modes(bare))
    times = np.logspace(-4, 4, 17) * energy.equivalent_time_constant(bare)
    for function in (energy.modal_energy, energy.first_order_energy, energy.simplified_energy,
                     energy.elmore_energy, energy.single_capacitance_energy):
        assert function(loaded, times, SWING) == pytest.approx(function(bare, times, SWING), rel=1e-12)


def test_hidden_mode_is_dropped():
    network = RCNetwork("fork", "drv", "far",
                        [Resistor("drv", "a", 100.0), Resistor("a", "far", 300.0), Resistor("a", "b", 300.0)],
                        {"a": 5e-15, "far": 10e-15, "b": 10e-15})
    found = energy.modes(network)
    assert len(found.residues) == 2
    assert all(residue > 0 for residue in found.residues)
    assert found.capacitance == pytest.approx(25e-15, rel=1e-12)


def test_modal_energy_against_transient():
    network = ladder("three", [50.0, 400.0, 150.0], [40e-15, 5e-15, 20e-15])
    ohms = np.array([resistor.ohms for resistor in network.resistors])
    farads = np.array([40e-15, 5e-15, 20e-15])
    rise_time = energy.equivalent_time_constant(network)

    def slope(t, state):
        volts = state[:3]
        upstream = np.concatenate([[SWING * min(t / rise_time, 1.0)], volts[:-1]])
        current = (upstream - volts) / ohms
        charging = (current - np.concatenate([current[1:], [0.0]])) / farads
        return np.concatenate([charging, [np.sum(current ** 2 * ohms)]])

    ramp = integrate.solve_ivp(slope, (0.0, rise_time), np.zeros(4), method="Radau", rtol=1e-11, atol=1e-26,
                               max_step=rise_time / 50)
    settle = integrate.solve_ivp(slope, (rise_time, rise_time + 60 * energy.elmore_time_constant(network)),
                                 ramp.y[:, -1], method="Radau", rtol=1e-11, atol=1e-26)
    assert energy.modal_energy(network, rise_time, SWING) == pytest.approx(settle.y[-1, -1], rel=1e-7)


# TIME CONSTANTS

@pytest.mark.parametrize("sections", [1, 2, 5, 10])
def test_uniform_ladder_closed_sums(sections):
    network = ladder("uniform", [OHMS] * sections, [FARADS] * sections)
    assert energy.equivalent_time_constant(network) == pytest.approx(
        TAU * (sections + 1) * (2 * sections + 1) / 6, rel=1e-12)
    assert energy.elmore_time_constant(network) == pytest.approx(TAU * sections * (sections + 1) / 2, rel=1e-12)
    assert energy.single_capacitance_time_constant(network) == pytest.approx(TAU * (sections + 1) / 2, rel=1e-12)


@pytest.mark.parametrize("seed", [3, 4, 5])
def test_time_constants_against_tree_sums(seed):
    network = random_ladder(seed, 7)
    network.resistors.append(Resistor("n3", "tap", 75.0))
    network.capacitors["tap"] = 12e-15
    network.resistors.append(Resistor("n5", "bare", 90.0))
    equivalent, elmore, single = tree_sums(network)
    assert energy.equivalent_time_constant(network) == pytest.approx(equivalent, rel=1e-12)
    assert energy.elmore_time_constant(network) == pytest.approx(elmore, rel=1e-12)
    assert energy.single_capacitance_time_constant(network) == pytest.approx(single, rel=1e-12)


# MODELS

def test_first_order_is_exact_for_one_section():
    times = np.concatenate([[0.0], np.logspace(-4, 4, 33) * TAU])
    assert energy.first_order_energy(section(), times, SWING) == pytest.approx(
        energy.modal_energy(section(), times, SWING), rel=1e-13)


@pytest.mark.parametrize("seed", [11, 12, 13])
def test_elmore_above_and_single_capacitance_below(seed):
    network = random_ladder(seed, 6)
    times = np.logspace(-4, 4, 81) * energy.equivalent_time_constant(network)
    exact = energy.modal_energy(network, times, SWING)
    assert np.all(energy.elmore_energy(network, times, SWING) >= exact * (1 - 1e-12))

    slow = 1e6 * energy.elmore_time_constant(network)
    path = {node: network.path_resistance(node) for node in network.capacitors}
    paper = SWING ** 2 / slow * sum(path[node] * farads ** 2 for node, farads in network.capacitors.items())
    assert energy.single_capacitance_energy(network, slow, SWING) == pytest.approx(paper, rel=2e-6)
    assert paper < energy.modal_energy(network, slow, SWING)


def test_single_capacitance_is_no_bound_for_fast_ramps():
    network = ladder("two", [100.0, 200.0], [10e-15, 20e-15])
    fast = 0.01 * energy.equivalent_time_constant(network)
    assert energy.single_capacitance_energy(network, fast, SWING) > energy.modal_energy(network, fast, SWING)


@pytest.mark.parametrize("function", [energy.first_order_energy, energy.simplified_energy])
def test_models_meet_modal_energy_at_both_limits(function):
    network = five_sections()
    tau = energy.equivalent_time_constant(network)
    for ratio in (1e-7, 1e7):
        exact = energy.modal_energy(network, ratio * tau, SWING)
        assert function(network, ratio * tau, SWING) == pytest.approx(exact, rel=1e-6)


def test_first_order_never_underestimates():
    for seed in range(20, 30):
        network = random_ladder(seed, 4)
        times = np.logspace(-4, 4, 81) * energy.equivalent_time_constant(network)
        exact = energy.modal_energy(network, times, SWING)
        assert np.all(energy.first_order_energy(network, times, SWING) >= exact * (1 - 1e-12))


# LOOPS AND ZERO CAPACITANCE

def test_parallel_resistors_match_their_reduction():
    looped = RCNetwork("loop", "drv", "far",
                       [Resistor("drv", "a", 100.0), Resistor("a", "far", 300.0), Resistor("a", "far", 600.0)],
                       {"a": 10e-15, "far": 25e-15})
    reduced = ladder("reduced", [100.0, 200.0], [10e-15, 25e-15])
    check_same(looped, reduced)


def test_loop_through_bare_node_matches_its_reduction():
    looped = RCNetwork("triangle", "drv", "far",
                       [Resistor("drv", "m", 100.0), Resistor("m", "far", 200.0), Resistor("drv", "far", 600.0),
                        Resistor("far", "end", 50.0)],
                       {"far": 10e-15, "end": 30e-15})
    reduced = ladder("reduced", [200.0, 50.0], [10e-15, 30e-15])
    check_same(looped, reduced)


def check_same(network, reference):
    assert_same_modes(energy.modes(network), energy.modes(reference))
    times = np.logspace(-4, 4, 17) * energy.equivalent_time_constant(reference)
    for function in (energy.modal_energy, energy.first_order_energy, energy.elmore_energy,
                     energy.single_capacitance_energy):
        assert function(network, times, SWING) == pytest.approx(function(reference, times, SWING), rel=1e-12)


# BAD INPUT

def test_floating_node_fails():
    network = ladder("float", [100.0, 100.0], [1e-15, 1e-15])
    network.resistors.append(Resistor("x", "y", 10.0))
    with pytest.raises(energy.EnergyError, match="not connected to drv: x, y"):
        energy.modes(network)


def test_zero_resistance_fails():
    with pytest.raises(energy.EnergyError, match="n1-far is 0.0 ohm"):
        energy.modal_energy(ladder("short", [100.0, 0.0], [1e-15, 1e-15]), 1e-12, SWING)


def test_singular_conductance_fails():
    with pytest.raises(energy.EnergyError, match="conductance matrix is singular"):
        energy.modes(ladder("stiff", [1e18, 1e-3], [1e-15, 1e-15]))


def test_no_capacitance_behind_resistors_fails():
    network = ladder("bare", [100.0], [0.0])
    network.capacitors["drv"] = 1e-15
    with pytest.raises(energy.EnergyError, match="no capacitance behind any resistor"):
        energy.equivalent_time_constant(network)


def test_garbled_capacitance_fails():
    with pytest.raises(energy.EnergyError, match="capacitance nan F on far"):
        energy.modes(ladder("nan", [100.0, 100.0], [1e-15, math.nan]))


@pytest.mark.parametrize("rise_time", [-1e-12, math.nan, math.inf, []])
def test_bad_rise_time_fails(rise_time):
    with pytest.raises(energy.EnergyError, match="rise time"):
        energy.modal_energy(section(), rise_time, SWING)


@pytest.mark.parametrize("swing", [0.0, -1.0, math.nan])
def test_bad_swing_fails(swing):
    with pytest.raises(energy.EnergyError, match="swing"):
        energy.first_order_energy(section(), 1e-12, swing)


@pytest.mark.parametrize("found", [energy.Modes((), ()), energy.Modes((1e-15,), ()),
                                   energy.Modes((1e-15, -1e-16), (1e-12, 2e-12))])
def test_bad_modes_fail(found):
    with pytest.raises(energy.EnergyError):
        energy.modal_energy(found, 1e-12, SWING)
