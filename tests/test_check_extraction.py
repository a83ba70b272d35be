import pytest

from obwire.checks import extraction
from obwire.kit import open_kit
from obwire.wires.draw import WireSpec
from obwire.wires.network import RCNetwork, Resistor
from obwire.wires.techlef import read

SPEC = WireSpec("met1", 0.14, 2000.0)
LINKS = 10


@pytest.fixture(scope="module")
def techs():
    kit = open_kit()
    return tuple(read(kit.tech_lef(variant)) for variant in ("nom", "min", "max"))


def chain(name, ohms, farads, links=LINKS):
    """Equal resistors from drv to far, with the capacitance split evenly over the nodes."""
    nodes = ["drv"] + [f"t{index}" for index in range(1, links)] + ["far"]
    resistors = [Resistor(first, second, ohms / links) for first, second in zip(nodes, nodes[1:])]
    return RCNetwork(name, "drv", "far", resistors, {node: farads / len(nodes) for node in nodes})


def check(techs, r_factor=1.0, c_factor=1.0, spec=SPEC):
    hand = extraction.estimate(spec, techs[0])
    network = chain(spec.name, r_factor * hand.resistance, c_factor * hand.capacitance)
    return extraction.rows([(spec, network)], *techs)


# BOUNDS

@pytest.mark.parametrize("factor, passes", [(1.0101, False), (0.9899, False), (1.0099, True), (0.9901, True)])
def test_resistance_bound(techs, factor, passes):
    [row] = check(techs, r_factor=factor)
    assert row.resistance_passes is passes
    assert row.capacitance_passes
    assert extraction.passes([row]) is passes


@pytest.mark.parametrize("factor, passes", [(1.0201, False), (0.9799, False), (1.0199, True), (0.9801, True)])
def test_capacitance_bound(techs, factor, passes):
    [row] = check(techs, c_factor=factor)
    assert row.capacitance_passes is passes
    assert row.resistance_passes
    assert extraction.passes([row]) is passes


def test_row_figures(techs):
    [row] = check(techs, r_factor=1.005, c_factor=0.99)
    assert row.resistance_error == pytest.approx(0.5)
    assert row.capacitance_error == pytest.approx(-1.0)
    assert row.low.resistance == pytest.approx(1500.0)             # 0.105 ohm/sq
    assert row.high.resistance == pytest.approx(2071.4286, rel=1e-6)   # 0.145 ohm/sq


# VERDICT

def test_empty_list_fails(techs):
    assert extraction.rows([], *techs) == []
    assert not extraction.passes([])
    assert extraction.verdict([]).startswith("extraction: FAIL")


@pytest.mark.parametrize("order", [(1.0, 1.02), (1.02, 1.0)])
def test_one_miss_fails_in_either_order(techs, order):
    table = [row for factor in order for row in check(techs, r_factor=factor)]
    assert not extraction.passes(table)
    assert extraction.verdict(table).startswith("extraction: FAIL, 1 of 2 wires")


def test_broken_network_fails(techs):
    network = chain(SPEC.name, 1785.0, 169e-15)
    network.resistors.pop(4)
    [row] = extraction.rows([(SPEC, network)], *techs)
    assert row.problem and not row.passes
    assert "not connected" in extraction.format_table([row])


def test_table_and_pass_verdict(techs):
    wide = WireSpec("met2", 0.42, 500.0)
    table = check(techs) + check(techs, spec=wide)
    lines = extraction.format_table(table).splitlines()
    assert len(lines) == 3
    assert lines[1].startswith("met1_w0p14_l2000") and " 1785.71 " in lines[1] and " 169.497 " in lines[1]
    assert extraction.verdict(table).startswith("extraction: PASS, 2 wires")
