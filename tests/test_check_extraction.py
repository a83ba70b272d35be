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


def chain(name, ohms, farads, links=LINKS, length=SPEC.length):
    """Equal segments from drv to far, with half a segment's capacitance on each end."""
    nodes = ["drv"] + [f"t{index}" for index in range(1, links)] + ["far"]
    resistors = [Resistor(first, second, ohms / links) for first, second in zip(nodes, nodes[1:])]
    capacitors = {node: farads / links for node in nodes}
    capacitors["drv"] = capacitors["far"] = farads / links / 2
    positions = {node: length * index / links for index, node in enumerate(nodes)}
    return RCNetwork(name, "drv", "far", resistors, capacitors, positions)


def check(techs, r_factor=1.0, c_factor=1.0, spec=SPEC):
    hand = extraction.estimate(spec, techs[0])
    network = chain(spec.name, r_factor * hand.resistance, c_factor * hand.capacitance, length=spec.length)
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


# SPREAD OVER THE SEGMENTS

def test_capacitance_moved_half_a_segment_downstream_fails(techs):
    hand = extraction.estimate(SPEC, techs[0])
    network = chain(SPEC.name, hand.resistance, hand.capacitance)
    share = hand.capacitance / LINKS / 2
    network.capacitors["drv"] -= share
    network.capacitors["t1"] += share
    [row] = extraction.rows([(SPEC, network)], *techs)
    assert row.resistance_passes and row.capacitance_passes and not row.passes
    assert any(problem.startswith("node drv holds") for problem in row.spread)


@pytest.mark.parametrize("factor, passes", [(1.0101, False), (0.9899, False), (1.0099, True)])
def test_one_segment_against_its_own_length(techs, factor, passes):
    hand = extraction.estimate(SPEC, techs[0])
    network = chain(SPEC.name, hand.resistance, hand.capacitance)
    first = network.resistors[0]
    network.resistors[0] = Resistor(first.first, first.second, first.ohms * factor)
    [row] = extraction.rows([(SPEC, network)], *techs)
    assert (not row.spread) is passes


def test_node_capacitance_just_past_two_percent(techs):
    hand = extraction.estimate(SPEC, techs[0])
    for factor, passes in ((1.0199, True), (1.03, False)):
        network = chain(SPEC.name, hand.resistance, hand.capacitance)
        network.capacitors["t5"] *= factor
        [row] = extraction.rows([(SPEC, network)], *techs)
        assert (not any(problem.startswith("node t5") for problem in row.spread)) is passes


def test_network_without_positions_fails(techs):
    hand = extraction.estimate(SPEC, techs[0])
    network = chain(SPEC.name, hand.resistance, hand.capacitance)
    network.positions.clear()
    [row] = extraction.rows([(SPEC, network)], *techs)
    assert not row.passes and "no position" in row.spread[0]
