import pytest

import stored_states
from obwire.cells import arcs, characterise, power, receivers
from obwire.checks import prima, states
from obwire.liberty import read as liberty_read

GRID = [1.0, 2.0]
POSITIVE = stored_states.POSITIVE
NEGATIVE = stored_states.NEGATIVE
INPUTS = ["A0", "A1", "S"]
MUX = tuple(bool(s and a1 or not s and a0) for a0 in (0, 1) for a1 in (0, 1) for s in (0, 1))


def causes(order):
    found = []
    for side in order:
        for edge in ("rise", "fall"):
            output = edge if side == POSITIVE else ("fall" if edge == "rise" else "rise")
            found.append(arcs.Candidate(side, edge, output))
    return found


def result(candidate, slew, load, delay):
    # Every figure carries its cause's own mark, so a pick that takes one figure from another cause shows.
    mark = delay * 1000.0
    return characterise.Result(candidate, slew, load, delay, mark, mark / 10, [0.0, mark], [0.0, -mark], mark,
                               receivers.Receiver(mark, 2 * mark), energy=mark / 100)


def plan(order, delay):
    arc = arcs.Arc("S", "X", "non_unate", causes(order))
    made = characterise.ArcPlan(arc, list(GRID), list(GRID), {}, shipped_slews=list(GRID), shipped_loads=list(GRID))
    for k, candidate in enumerate(arc.candidates):
        for slew in GRID:
            for load in GRID:
                made.results[(k, slew, load)] = result(k, slew, load, delay(candidate, slew, load))
    return made


def written(made):
    leakage = power.Leakage(1.8, [power.State((("A0", 0), ("A1", 0), ("S", 0)), 1e-12)])
    setting = characterise.Setting("mux", "tt", "tt", 1.8, 25.0, "", "", {}, 1.0, 1.0 / 0.6)
    ports = arcs.Ports(["A0", "A1", "S", "X"], INPUTS, ["X"])
    cell = characterise.CellPlan(setting, ports, None, {"X": "(A0&!S) | (A1&S)"}, [made], leakage)
    return characterise.tables(cell)["arcs"][0]


def slower(side):
    """The delay of each cause, with the given side state the slower one on every edge."""
    def delay(candidate, slew, load):
        base = 0.1 * slew + 0.02 * load + (0.01 if candidate.input_edge == "fall" else 0.0)
        return base + (0.05 if candidate.side == side else 0.0)
    return delay


ORDERS = pytest.mark.parametrize("order", [(POSITIVE, NEGATIVE), (NEGATIVE, POSITIVE)],
                                 ids=["positive first", "negative first"])


# SLOWEST CAUSE OF EACH OUTPUT EDGE

@ORDERS
@pytest.mark.parametrize("side", [POSITIVE, NEGATIVE], ids=["positive slower", "negative slower"])
def test_each_output_edge_takes_its_slowest_cause_with_its_own_figures(order, side):
    delay = slower(side)
    made = plan(order, delay)
    made.kept = characterise.slowest_states(made)
    entry = written(made)
    assert entry["sense"] == "non_unate"
    for edge in ("rise", "fall"):
        cause = next(c for c in made.arc.candidates if c.side == side and c.output_edge == edge)
        for row, slew in enumerate(GRID):
            for column, load in enumerate(GRID):
                mark = delay(cause, slew, load) * 1000.0
                assert entry["worst_state"][edge][row][column] == dict(side)
                assert entry["worst_input_edge"][edge][row][column] == cause.input_edge
                assert entry["tables"][f"cell_{edge}"][row][column] == pytest.approx(mark / 1000.0)
                assert entry["tables"][f"{edge}_transition"][row][column] == pytest.approx(mark)
                assert entry["currents"][edge][row][column] == {"reference_time": pytest.approx(mark / 10),
                                                                "times": [0.0, mark], "values": [0.0, -mark]}
                assert entry["power"][edge][row][column] == pytest.approx(mark / 100)


@ORDERS
def test_causes_that_cross_each_take_their_own_points(order):
    # The negative cause is the slower at slew 1 and the positive one at slew 2.
    def delay(candidate, slew, load):
        return 0.2 + (0.03 if (candidate.side == NEGATIVE) == (slew == 1.0) else 0.0) + 0.01 * load
    made = plan(order, delay)
    made.kept = characterise.slowest_states(made)
    assert len(made.kept) == 4
    entry = written(made)
    for row, side in ((0, NEGATIVE), (1, POSITIVE)):
        for edge in ("rise", "fall"):
            cause = next(c for c in made.arc.candidates if c.side == side and c.output_edge == edge)
            assert entry["worst_state"][edge][row] == [dict(side)] * 2
            assert entry["worst_input_edge"][edge][row] == [cause.input_edge] * 2


# RECEIVERS

@ORDERS
@pytest.mark.parametrize("side", [POSITIVE, NEGATIVE], ids=["positive slower", "negative slower"])
def test_each_receiver_names_the_state_and_output_edge_it_came_from(order, side):
    delay = slower(side)
    made = plan(order, delay)
    entry = written(made)
    for edge in ("rise", "fall"):
        cause = next(c for c in made.arc.candidates if c.side == side and c.input_edge == edge)
        mark = delay(cause, 2.0, 1.0) * 1000.0
        assert entry["receiver_state"][edge][1][0] == {"side": dict(side), "output_edge": cause.output_edge}
        assert entry["receivers"][edge]["c1"][1][0] == pytest.approx(mark)
        assert entry["receivers"][edge]["c2"][1][0] == pytest.approx(2 * mark)


# CANDIDATES GIVEN TO THE PLANNER

def test_the_mux_select_is_non_unate_with_both_causes_of_each_edge():
    found = {arc.related: arc for arc in arcs.derive_arcs(INPUTS, {"X": MUX})}
    assert found["S"].sense == "non_unate"
    assert set(found["S"].candidates) == set(causes((POSITIVE, NEGATIVE)))
    assert found["A0"].sense == found["A1"].sense == "positive_unate"
    for arc in found.values():
        arcs.check_candidates(arc, INPUTS, MUX)


def test_a_side_state_that_does_not_sensitise_the_arc_fails_by_name():
    arc = arcs.derive_arcs(INPUTS, {"X": MUX})[2]
    arc.candidates.append(arcs.Candidate((("A0", 1), ("A1", 1)), "rise", "rise"))
    with pytest.raises(arcs.ArcError, match="S->X: side state A0=1 A1=1 does not sensitise the arc"):
        arcs.check_candidates(arc, INPUTS, MUX)


def test_a_candidate_with_the_wrong_output_edge_fails_by_name():
    arc = arcs.Arc("S", "X", "non_unate", [arcs.Candidate(NEGATIVE, "rise", "rise")])
    with pytest.raises(arcs.ArcError, match="side state A0=1 A1=0 gives X a fall edge as S goes rise"):
        arcs.check_candidates(arc, INPUTS, MUX)


def test_a_candidate_missing_a_side_pin_fails():
    arc = arcs.Arc("S", "X", "non_unate", [arcs.Candidate((("A0", 1),), "rise", "fall")])
    with pytest.raises(arcs.ArcError, match="side state A0=1 must hold A0, A1"):
        arcs.check_candidates(arc, INPUTS, MUX)


def shipped_cell(senses):
    table = liberty_read.Table("delay", [0.01, 1.5], [0.0005, 0.17], [[1.0, 2.0], [3.0, 4.0]])
    timing = {name: table for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    found = [liberty_read.Arc("S", "X", sense, "combinational", None, timing) for sense in senses]
    return liberty_read.Cell("sky130_fd_sc_hd__mux2_1", 11.26, None, {}, {}, found)


def test_the_planner_refuses_a_side_state_that_does_not_sensitise_the_arc():
    arc = arcs.derive_arcs(INPUTS, {"X": MUX})[2]
    arc.candidates.insert(0, arcs.Candidate((("A0", 0), ("A1", 0)), "fall", "rise"))
    shipped = shipped_cell(["positive_unate", "negative_unate"])
    with pytest.raises(characterise.CharacterisationError,
                       match="mux2_1 S->X: side state A0=0 A1=0 does not sensitise the arc"):
        characterise.plan_arc(shipped.name, arc, INPUTS, {"X": MUX}, shipped)


@pytest.mark.parametrize("senses", [["positive_unate", "negative_unate"], ["negative_unate", "positive_unate"],
                                    ["non_unate"]])
def test_the_kit_writes_the_select_as_two_unate_groups_or_one_non_unate(senses):
    arc = arcs.derive_arcs(INPUTS, {"X": MUX})[2]
    made = characterise.plan_arc("mux2_1", arc, INPUTS, {"X": MUX}, shipped_cell(senses))
    assert made.arc.sense == "non_unate"


def test_one_unate_shipped_group_for_a_non_unate_arc_fails():
    arc = arcs.derive_arcs(INPUTS, {"X": MUX})[2]
    with pytest.raises(characterise.CharacterisationError, match="sense non_unate, shipped positive_unate"):
        characterise.plan_arc("mux2_1", arc, INPUTS, {"X": MUX}, shipped_cell(["positive_unate"]))


# STORED CAUSES READ BY THE CHECKS

def stored_select(made):
    entry = written(made)
    return dict(entry, slews=list(GRID), loads=list(GRID))


def test_the_checks_read_each_cause_and_receiver_state_back():
    made = plan((POSITIVE, NEGATIVE), slower(NEGATIVE))
    found = states.arc_states(stored_select(made), "mux", INPUTS, {"X": "(A0&!S) | (A1&S)"})

    # Every carried cause stands for each lookup, and the delay rows hold the slower one
    for edge in ("rise", "fall"):
        carried = tuple((c.side, c.input_edge) for c in made.arc.candidates if c.output_edge == edge)
        assert len(carried) == 2 and found.causes(edge, 1.5, 1.5) == carried
        assert {row[0] for row in found.rows[edge]} == {NEGATIVE}
    # The receivers of S rising stand for every carried cause on that input edge, of either output edge
    rising = tuple((c.side, c.output_edge) for edge in ("rise", "fall") for c in made.arc.candidates
                   if c.output_edge == edge and c.input_edge == "rise")
    assert len(rising) == 2 and found.receiver_causes("rise", 1.5, 1.0) == rising


@pytest.mark.parametrize("garble, message", [
    (lambda arc: arc["receiver_state"]["rise"][0][0].update(output_edge="rise"), "gives a fall output, not the stored"),
    (lambda arc: arc["receiver_state"]["rise"][0][0].pop("output_edge"), "must hold side and output_edge"),
    (lambda arc: arc["receiver_state"]["rise"][0][0]["side"].update(A1=1), "does not let S switch"),
    (lambda arc: arc["receiver_state"].pop("fall"), "receiver_state must hold the rise and fall"),
    (lambda arc: arc["receiver_state"]["fall"].pop(), "is not 2 by 2"),
    (lambda arc: arc["worst_input_edge"]["rise"][1].__setitem__(0, "rise"), "names an input edge that its state"),
])
def test_garbled_causes_fail(garble, message):
    arc = stored_select(plan((POSITIVE, NEGATIVE), slower(NEGATIVE)))
    garble(arc)
    with pytest.raises(states.StateError, match=message):
        states.arc_states(arc, "mux", INPUTS, {"X": "(A0&!S) | (A1&S)"})


def test_a_non_unate_arc_without_receiver_states_cannot_drive_its_pin():
    arc = stored_select(plan((POSITIVE, NEGATIVE), slower(NEGATIVE)))
    del arc["receiver_state"], arc["carried"]
    found = states.arc_states(arc, "mux", INPUTS, {"X": "(A0&!S) | (A1&S)"})
    with pytest.raises(states.StateError, match="name no state for its rise receiver tables"):
        found.receiver_causes("rise", 1.0, 1.0)


# PRIMA POINTS OF THE SELECT

class MuxKit:
    def subcircuit(self, cell):
        assert cell == stored_states.MUX
        return stored_states.MUX_SUBCIRCUIT


def rising_edge(side):
    return "rise" if side == POSITIVE else "fall"


@pytest.mark.parametrize("first, second", [(POSITIVE, NEGATIVE), (NEGATIVE, POSITIVE)],
                         ids=["positive on the small slews", "negative on the small slews"])
def test_prima_times_each_select_output_edge_from_both_input_edges_against_every_cause(tmp_path, first, second):
    rows = stored_states.uniform(dict(first))
    rows[2] = [dict(second) for _ in stored_states.LOADS]
    library = tmp_path / f"{stored_states.MUX}.lib"
    library.write_text(stored_states.mux_library())
    tables = stored_states.write_tables(tmp_path / "tables" / f"{stored_states.MUX}.json", stored_states.MUX,
                                        stored_states.mux_arcs(rows))
    plan = prima.plan_cell(library, MuxKit(), 1.8, tables)
    select = [point for point in plan.points if point.related == "S"]
    assert {(point.input_edge, point.output_edge) for point in select} == {
        (edge, out) for edge in ("rise", "fall") for out in ("rise", "fall")}
    for point in select:
        if point.output_edge == "rise" and point.slew == 1.0:
            assert point.states == (first, second)
            assert [point.edge_of(state) for state in point.states] == [rising_edge(first), rising_edge(second)]
        elif point.output_edge == "fall":
            assert point.states == (POSITIVE,) and point.edge_of(POSITIVE) == "fall"
    assert all(not point.edges for point in plan.points if point.related != "S")

    # Each cause's run switches the select on its own edge
    point = next(point for point in select if point.output_edge == "rise" and point.slew == 1.0)
    setting = characterise.Setting(stored_states.MUX, "tt", "tt", 1.8, 25.0, "", "", {}, 1.0, 1.0 / 0.6)
    job, _ = prima.delay_job(setting, plan.ports, "non_unate", {}, [(point, state) for state in point.states],
                             tmp_path)
    assert [(c.side, c.input_edge, c.output_edge) for c in job.arc.candidates] == [
        (first, rising_edge(first), "rise"), (second, rising_edge(second), "rise")]


@pytest.mark.parametrize("delays, slowest", [((0.301, 0.3), POSITIVE), ((0.3, 0.301), NEGATIVE)])
def test_the_select_reference_is_the_slowest_cause_whichever_edge_it_switches(delays, slowest):
    point = prima.Point(stored_states.MUX, "S", "X", "rise", "rise", 1.0, 0.075, states=(POSITIVE, NEGATIVE),
                        edges=("rise", "fall"))
    figures = {(point, POSITIVE): prima.Figures(delays[0], 0.2), (point, NEGATIVE): prima.Figures(delays[1], 0.1)}
    state, reference = prima.slowest_reference(point, figures)
    assert state == slowest and reference == prima.Figures(0.301, 0.2)
    row = prima.Row(point, reference, {}, state)
    assert prima.state_text(row) == states.text(slowest) + ("" if slowest == POSITIVE else " (S fall)")


def test_opensta_times_each_pair_of_select_edges_under_a_tie_off_that_lets_it_through():
    ties = prima.select_ties(stored_states.MUX_FUNCTION, INPUTS, "S")
    assert ties == [({"A0": 0, "A1": 1}, {("rise", "rise"), ("fall", "fall")}),
                    ({"A0": 1, "A1": 0}, {("rise", "fall"), ("fall", "rise")})]
    with pytest.raises(prima.PrimaError, match="A0 does not switch"):
        prima.select_ties(stored_states.MUX_FUNCTION, INPUTS, "A0")
