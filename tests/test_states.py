import json

import pytest

from obwire.checks import states
from obwire.checks.prima import Figures
from stored_states import (A21OI, A21OI_FUNCTION, DATE, LOADS, REVISION, SLEWS, a21oi_arcs, a21oi_library,
                           uniform, write_tables)

LOW = (("A1", 0), ("A2", 0))
HIGH = (("A1", 1), ("A2", 0))
INPUTS = ["A1", "A2", "B1"]
FUNCTIONS = {"Y": A21OI_FUNCTION}


def two_state_rows():
    """B1 falling: A1 low on the first two slews, A1 high on the last."""
    rows = uniform(dict(LOW))
    rows[2] = [dict(HIGH) for _ in LOADS]
    return rows


def stored(tmp_path, arcs=None, library=None, **provenance):
    path = tmp_path / f"{A21OI}.lib"
    path.write_text(library if library is not None else a21oi_library())
    tables = write_tables(tmp_path / "tables" / f"{A21OI}.json", A21OI,
                          arcs if arcs is not None else a21oi_arcs(two_state_rows()), **provenance)
    return path, tables


def read(tmp_path, **files):
    return states.read_states(*stored(tmp_path, **files), A21OI, INPUTS, FUNCTIONS)


# GRID POINTS AROUND A LOOKUP

def test_span_on_the_grid_and_between_points():
    assert states.span(SLEWS, 0.5, "slew") == [1]
    assert states.span(SLEWS, 0.5 * (1 + 0.9e-6), "slew") == [1]
    assert states.span(SLEWS, 0.5 * (1 + 1.1e-6), "slew") == [1, 2]
    assert states.span(SLEWS, 0.2, "slew") == [0, 1]
    assert states.span(SLEWS, 1.4999, "slew") == [1, 2]


@pytest.mark.parametrize("value", [0.0099, 1.5001])
def test_span_outside_the_axis_fails(value):
    with pytest.raises(states.StateError, match="outside the stored axis"):
        states.span(SLEWS, value, "slew")


def test_two_state_arc_gives_each_point_its_own_state(tmp_path):
    arc = read(tmp_path)[("B1", "Y")]
    assert arc.around("fall", 0.5, 0.05) == (LOW,)
    assert arc.around("fall", 1.5, 0.05) == (HIGH,)
    assert arc.around("fall", 1.0, 0.075) == (LOW, HIGH)
    assert arc.around("fall", 0.255, 0.075) == (LOW,)
    assert arc.around("fall", 1.5, 0.01) == (HIGH,)
    assert arc.around("rise", 1.0, 0.075) == (LOW,)


def test_states_are_listed_in_table_order(tmp_path):
    rows = two_state_rows()
    rows[1][2] = dict(HIGH)
    rows[2][1] = dict(LOW)
    arc = read(tmp_path, arcs=a21oi_arcs(rows))[("B1", "Y")]
    assert arc.around("fall", 1.0, 0.075) == (LOW, HIGH)
    rows = uniform(dict(HIGH))
    rows[2] = [dict(LOW) for _ in LOADS]
    arc = read(tmp_path, arcs=a21oi_arcs(rows))[("B1", "Y")]
    assert arc.around("fall", 1.0, 0.075) == (HIGH, LOW)


# SLOWEST

def test_slowest_in_both_orders():
    slow, fast = Figures(0.301, 0.1), Figures(0.3, 0.2)
    assert states.slowest({LOW: slow, HIGH: fast}) == LOW
    assert states.slowest({HIGH: fast, LOW: slow}) == LOW
    assert states.slowest({LOW: fast, HIGH: slow}) == HIGH
    assert states.slowest({HIGH: slow, LOW: fast}) == HIGH


def test_slowest_keeps_the_first_of_equal_delays():
    assert states.slowest({LOW: Figures(0.3, 0.1), HIGH: Figures(0.3, 0.2)}) == LOW
    assert states.slowest({HIGH: Figures(0.3, 0.2), LOW: Figures(0.3, 0.1)}) == HIGH


@pytest.mark.parametrize("figures", [{}, {LOW: Figures(float("nan"), 0.1), HIGH: Figures(0.3, 0.1)}])
def test_slowest_of_nothing_or_a_nan_fails(figures):
    with pytest.raises(states.StateError):
        states.slowest(figures)


def test_receiver_edge_follows_the_sense():
    assert states.receiver_edge("negative_unate", "rise") == "fall"
    assert states.receiver_edge("negative_unate", "fall") == "rise"
    assert states.receiver_edge("positive_unate", "rise") == "rise"
    with pytest.raises(states.StateError, match="non_unate"):
        states.receiver_edge("non_unate", "rise")


# STORED TABLES

def test_tables_file_missing_fails(tmp_path):
    path, tables = stored(tmp_path)
    tables.unlink()
    with pytest.raises(states.StateError, match="no stored tables"):
        states.read_states(path, tables, A21OI, INPUTS, FUNCTIONS)


def test_tables_without_the_state_fail(tmp_path):
    arcs = a21oi_arcs()
    del arcs[2]["worst_state"]
    with pytest.raises(states.StateError, match="B1->Y.*worst_state must hold"):
        read(tmp_path, arcs=arcs)


@pytest.mark.parametrize("edit, says", [
    (lambda arc: arc["worst_state"].pop("fall"), "worst_state must hold"),
    (lambda arc: arc["worst_state"]["fall"].pop(), "is not 3 by 3"),
    (lambda arc: arc["worst_state"]["fall"][0].pop(), "is not 3 by 3"),
    (lambda arc: arc["worst_state"]["fall"][1][1].pop("A2"), "must hold exactly A1, A2"),
    (lambda arc: arc["worst_state"]["fall"][1][1].update(B1=0), "must hold exactly A1, A2"),
    (lambda arc: arc["worst_state"]["fall"][1][1].update(A2=2), "other than 0 or 1"),
    (lambda arc: arc["worst_state"]["fall"][1][1].update(A2=True), "other than 0 or 1"),
    (lambda arc: arc["worst_state"]["fall"][1][1].update(A1=1, A2=1), "does not let B1 switch"),
    (lambda arc: arc.update(slews=[0.01, 1.5, 0.5]), "not a rising axis"),
    (lambda arc: arc.update(related="C"), "not an arc of the written cell"),
])
def test_garbled_states_fail(tmp_path, edit, says):
    arcs = a21oi_arcs(two_state_rows())
    edit(arcs[2])
    with pytest.raises(states.StateError, match=says):
        read(tmp_path, arcs=arcs)


def test_garbled_tables_file_fails(tmp_path):
    path, tables = stored(tmp_path)
    tables.write_text(tables.read_text()[:-5])
    with pytest.raises(states.StateError, match="not a table file"):
        states.read_states(path, tables, A21OI, INPUTS, FUNCTIONS)


def test_tables_of_another_cell_fail(tmp_path):
    path, tables = stored(tmp_path)
    data = json.loads(tables.read_text())
    tables.write_text(json.dumps(dict(data, cell="sky130_fd_sc_hd__nor3_1")))
    with pytest.raises(states.StateError, match="holds no tables of"):
        states.read_states(path, tables, A21OI, INPUTS, FUNCTIONS)


@pytest.mark.parametrize("provenance", [{"commit": "fedcba9"}, {"written": "2026-12-23T12:00:01Z"}])
def test_tables_of_another_run_fail(tmp_path, provenance):
    with pytest.raises(states.StateError, match="write the Liberty again"):
        read(tmp_path, **provenance)


def test_library_without_revision_fails(tmp_path):
    text = a21oi_library().replace(f'    revision : "{REVISION}";\n', "")
    with pytest.raises(states.StateError, match="revision is missing"):
        read(tmp_path, library=text)
    assert DATE in text


def test_written_axes_must_be_the_stored_ones(tmp_path):
    arc = read(tmp_path)[("B1", "Y")]
    arc.match_axes([0.01, 0.5 * (1 + 0.9e-6), 1.5], LOADS, "B1")
    with pytest.raises(states.StateError, match="slew axis"):
        arc.match_axes([0.01, 0.5 * (1 + 1.1e-6), 1.5], LOADS, "B1")
    with pytest.raises(states.StateError, match="load axis"):
        arc.match_axes(SLEWS, LOADS[:2], "B1")


# CARRIED CAUSES

MIDDLE = (("A1", 0), ("A2", 1))


def carried_arcs(fall=None, rise=None):
    arcs = a21oi_arcs(two_state_rows())
    b1 = next(arc for arc in arcs if arc["related"] == "B1")
    b1["carried"] = {"fall": fall if fall is not None else [{"side": dict(side), "input_edge": "rise"}
                                                             for side in (HIGH, MIDDLE, LOW)],
                     "rise": rise if rise is not None else [{"side": dict(LOW), "input_edge": "fall"}]}
    return arcs


def test_carried_causes_stand_for_every_lookup(tmp_path):
    arc = read(tmp_path, arcs=carried_arcs())[("B1", "Y")]
    expected = ((HIGH, "rise"), (MIDDLE, "rise"), (LOW, "rise"))
    assert arc.causes("fall", 0.5, 0.05) == expected
    assert arc.causes("fall", 1.0, 0.075) == expected
    assert arc.causes("rise", 1.0, 0.075) == ((LOW, "fall"),)


@pytest.mark.parametrize("fall, message", [
    ([{"side": dict(HIGH)}], "must hold side and input_edge"),
    ([{"side": dict(HIGH), "input_edge": "fall"}, {"side": dict(LOW), "input_edge": "rise"}],
     "does not give a fall output"),
    ([{"side": dict(HIGH), "input_edge": "rise"}], "A1=0 A2=0, which is not carried"),
    ([], "no causes"),
    ("HIGH", "no causes"),
])
def test_garbled_or_short_carried_causes_fail(tmp_path, fall, message):
    with pytest.raises(states.StateError, match=message):
        read(tmp_path, arcs=carried_arcs(fall=fall))
