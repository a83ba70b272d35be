import math

import pytest

from obwire.checks import energy as check
from obwire.spice import session
from obwire.wires.network import RCNetwork, Resistor

FJ = 1e-15


def row(simulated, modal, ratio=1.0):
    return check.Row("w", ratio, ratio * 1e-12, simulated, modal, modal, modal)


# BOUND

@pytest.mark.parametrize("sign", [1, -1])
def test_three_percent_just_inside_and_just_past(sign):
    reference = 100 * FJ
    assert check.agrees(reference * (1 + sign * 0.0299), reference)
    assert not check.agrees(reference * (1 + sign * 0.0301), reference)


@pytest.mark.parametrize("sign", [1, -1])
def test_one_femtojoule_just_inside_and_just_past(sign):
    reference = 10 * FJ                      # 3 percent is 0.3 fJ, so the floor rules
    assert check.agrees(reference + sign * 0.999 * FJ, reference)
    assert not check.agrees(reference + sign * 1.001 * FJ, reference)


def test_nan_never_agrees():
    assert not check.agrees(math.nan, 1 * FJ)
    assert not row(1 * FJ, math.nan).passes


def test_worst_in_both_orders():
    small, large = row(100 * FJ, 101 * FJ), row(100 * FJ, 102.5 * FJ)
    assert check.worst([small, large]) is large
    assert check.worst([large, small]) is large
    with pytest.raises(check.EnergyCheckError):
        check.worst([])


def test_floor_counts_in_the_worst_pick():
    # 0.9 fJ on 2 fJ is 45 percent but inside the floor; 2.9 percent of 100 fJ is nearer its bound
    assert check.worst([row(2 * FJ, 2.9 * FJ), row(100 * FJ, 102.9 * FJ)]).simulated == 100 * FJ
    assert check.worst([row(100 * FJ, 102.9 * FJ), row(2 * FJ, 2.9 * FJ)]).simulated == 100 * FJ


# LOG

def test_energies_parsed_in_order():
    assert check.parse_energies("ENERGY 1 2e-15\nnoise\nENERGY 0 1e-15\n", 2) == [1e-15, 2e-15]


@pytest.mark.parametrize("text, message", [
    ("ENERGY 0 1e-15\n", "1 of 2"),
    ("ENERGY 0 1e-15\nENERGY 1 $&total\n", "not a number"),
    ("ENERGY 0 1e-15\nENERGY 0 1e-15\n", "twice"),
    ("ENERGY 0 1e-15\nENERGY 1 0\n", "is 0"),
    ("Warning from checkvalid: vector t1 is not available\nENERGY 0 1e-15\nENERGY 1 1e-15\n", "complained"),
    ("", "0 of 2"),
])
def test_garbled_or_missing_energies_fail(text, message):
    with pytest.raises(check.EnergyCheckError, match=message):
        check.parse_energies(text, 2)


def test_spef_names_become_deck_nodes():
    network = RCNetwork("w", "u_drv:X", "u_rcv:A", [Resistor("u_drv:X", "w:1", 5.0), Resistor("w:1", "u_rcv:A", 7.0)],
                        {"w:1": 1e-15, "u_rcv:A": 2e-15})
    assert check.elements(network) == "r1 n0 n1 5\nr2 n1 n2 7\nc1 n1 0 1e-15\nc2 n2 0 2e-15"
    assert check.power_expression(network) == "(v(n0) - v(n1))^2 / 5 + (v(n1) - v(n2))^2 / 7"


# SECOND SIMULATION

def test_one_section_rc_in_ngspice_against_the_closed_form(tmp_path):
    """A 1 kOhm and 100 fF section under ramps of 0.1, 1 and 10 RC, against the closed form."""
    resistance, capacitance, swing = 1000.0, 100e-15, 1.8
    tau = resistance * capacitance
    network = RCNetwork("one", "a", "b", [Resistor("a", "b", resistance)], {"b": capacitance})
    rise_times = [0.1 * tau, tau, 10 * tau]
    text = session.run_batch(check.deck(network, swing, rise_times, tau), tmp_path)
    for rise_time, value in zip(rise_times, check.parse_energies(text, 3)):
        ratio = tau / rise_time
        exact = capacitance * swing ** 2 * ratio * (1 - ratio * (1 - math.exp(-rise_time / tau)))
        assert value == pytest.approx(exact, rel=1e-3)
