import numpy as np
import pytest

from obwire.ladder import moments as moments_module
from obwire.ladder.moments import MomentError, PiModel, admittance_moments, moments, pi_model
from obwire.wires.network import RCNetwork, Resistor


def ladder(sections, resistance=1000.0, capacitance=1e-12, root_capacitance=0.0):
    r, c = resistance / sections, capacitance / sections
    resistors = [Resistor(f"n{i}", f"n{i + 1}", r) for i in range(sections)]
    capacitors = {f"n{i + 1}": c for i in range(sections)}
    if root_capacitance:
        capacitors["n0"] = root_capacitance
    return RCNetwork("ladder", "n0", f"n{sections}", resistors, capacitors)


def matrix_moments(network, count=3):
    """Taylor coefficients of Y(s) = g - b' (G + sC)^-1 b, independent of path tracing."""
    inner = [node for node in network.nodes if node != network.root]
    index = {node: i for i, node in enumerate(inner)}
    size = len(inner)
    conductance, source = np.zeros((size, size)), np.zeros(size)
    for resistor in network.resistors:
        g = 1.0 / resistor.ohms
        for a, b in ((resistor.first, resistor.second), (resistor.second, resistor.first)):
            if a == network.root:
                continue
            conductance[index[a], index[a]] += g
            if b == network.root:
                source[index[a]] += g
            else:
                conductance[index[a], index[b]] -= g
    capacitance = np.diag([network.capacitors.get(node, 0.0) for node in inner])
    inverse = np.linalg.inv(conductance)
    # v(s) = sum_m (-G^-1 C s)^m G^-1 b, and Y(s) = s (C_root + 1' C v(s))
    vector = inverse @ source
    result = []
    for order in range(count):
        result.append(float(np.sum(capacitance @ vector)) + (network.capacitors.get(network.root, 0.0) if order == 0
                                                             else 0.0))
        vector = -inverse @ capacitance @ vector
    return result


# UNIFORM LADDER

@pytest.mark.parametrize("sections", [1, 3, 10])
def test_uniform_ladder_against_closed_sums(sections):
    r, c = 1000.0 / sections, 1e-12 / sections
    # downstream capacitance of section j is (N - j + 1) c
    y2 = -r * c * c * sum(m * m for m in range(1, sections + 1))
    first_voltage = [-r * c * sum(sections - j + 1 for j in range(1, k + 1)) for k in range(1, sections + 1)]
    y3 = sum(r * (sections - j + 1) * c * (-sum(c * first_voltage[l - 1] for l in range(j, sections + 1)))
             for j in range(1, sections + 1))
    assert moments(ladder(sections)) == pytest.approx([1e-12, y2, y3], rel=1e-12)


def test_one_section_by_hand():
    # Y = sC / (1 + sRC) = sC - s^2 R C^2 + s^3 R^2 C^3
    assert moments(ladder(1, 250.0, 2e-15)) == pytest.approx([2e-15, -250.0 * 4e-30, 250.0 ** 2 * 8e-45], rel=1e-12)


def test_matches_the_matrix_series_on_a_tree():
    network = RCNetwork("tree", "a", "d", [Resistor("a", "b", 10.0), Resistor("b", "c", 30.0),
                                           Resistor("b", "d", 20.0), Resistor("d", "e", 5.0)],
                        {"a": 1e-15, "b": 2e-15, "c": 7e-15, "d": 3e-15, "e": 4e-15})
    assert moments(network) == pytest.approx(matrix_moments(network), rel=1e-10)


def test_pi_tends_to_five_sixths_one_sixth_and_twelve_25ths():
    model = pi_model(ladder(400))
    assert model.far / 1e-12 == pytest.approx(5 / 6, abs=2e-3)
    assert model.near / 1e-12 == pytest.approx(1 / 6, abs=2e-3)
    assert model.resistance / 1000.0 == pytest.approx(12 / 25, abs=2e-3)


def test_pi_matches_three_moments_and_keeps_root_capacitance():
    network = ladder(12, root_capacitance=0.2e-12)
    model = pi_model(network)
    assert moments(model.network()) == pytest.approx(moments(network), rel=1e-9)
    assert model.near + model.far == pytest.approx(network.total_capacitance, rel=1e-12)


def test_admittance_moments_names_them():
    values = admittance_moments(ladder(4))
    assert (values.y1, values.y2, values.y3) == tuple(moments(ladder(4)))


# REFUSED INPUTS

def test_resistor_loop_is_refused():
    network = RCNetwork("loop", "a", "c", [Resistor("a", "b", 1.0), Resistor("b", "c", 1.0), Resistor("c", "a", 1.0)],
                        {"b": 1e-15, "c": 1e-15})
    with pytest.raises(MomentError, match="RC tree.*not a tree"):
        moments(network)


def test_floating_node_is_refused():
    network = RCNetwork("floating", "a", "b", [Resistor("a", "b", 1.0), Resistor("c", "d", 1.0)],
                        {"b": 1e-15, "d": 1e-15})
    with pytest.raises(MomentError, match="not connected"):
        moments(network)


def test_no_capacitance_has_no_pi():
    with pytest.raises(MomentError, match="no pi model"):
        pi_model(RCNetwork("bare", "a", "b", [Resistor("a", "b", 1.0)], {}))


def test_pi_network_shape():
    network = PiModel(1e-15, 10.0, 2e-15).network("x")
    assert (network.root, network.far) == ("near", "far")
    assert network.total_capacitance == pytest.approx(3e-15, rel=1e-12)
    assert moments_module.tree_order(network)[0] == ["near", "far"]
