import re
from dataclasses import replace
from pathlib import Path

import pytest

from obwire.cells import arcs, characterise
from obwire.checks import prima
from obwire.corners import corner as find_corner
from obwire.liberty import read

SMALL = Path(__file__).parent / "cases" / "liberty" / "small.lib"
NOR3 = "sky130_fd_sc_hd__nor3_1"
SUBCIRCUIT = f".subckt {NOR3} A B C VGND VNB VPB VPWR Y\n.ends\n"
FLAT = ([0.01, 1.5], [0.001, 0.1], [[0.2, 0.2], [0.2, 0.2]])      # ns everywhere
THRESHOLDS = {f"{name}_{edge}": value for edge in ("rise", "fall")
              for name, value in (("slew_lower_threshold_pct", 20.0), ("input_threshold_pct", 50.0),
                                  ("output_threshold_pct", 50.0), ("slew_upper_threshold_pct", 80.0))}


def setting(ratio=1.0 / 0.6):
    return characterise.Setting(NOR3, "tt", "tt", 1.8, 25.0, "models.spice", "cell.spice", THRESHOLDS, 1.0, ratio)


def job(points, steps=characterise.STEPS, settle=FLAT):
    arc = arcs.Arc("A", "Y", "negative_unate", [arcs.Candidate((("B", 0), ("C", 1)), "rise", "fall")])
    ports = arcs.ports(SUBCIRCUIT, ["Y"])
    return characterise.Job(setting(), "run", ports, arc, [0], points, {"rise": settle, "fall": settle}, steps)


# EXPECTED TRANSITION

def test_expected_transition_interpolates_and_keeps_its_floor():
    table = ([0.0, 1.0], [0.0, 1.0], [[0.0, 0.1], [0.2, 0.3]])
    assert characterise.expected_transition(table, 0.5, 0.5) == pytest.approx(0.15)
    assert characterise.expected_transition(table, 0.0, 0.0199) == characterise.SMALLEST_TRANSITION
    assert characterise.expected_transition(table, 0.0, 0.0201) == pytest.approx(0.00201)


# A cell whose last slew interval flattens the load slope, so bilinear extrapolation past both ends turns
# negative at (5, 5) (9 - 24 - 36 + 40 = -11 ns).
CROSSED = ([1.0, 2.0], [1.0, 2.0], [[1.0, 3.0], [2.0, 2.5]])


def test_expected_transition_past_both_ends_follows_each_axis():
    assert characterise.expected_transition(CROSSED, 5.0, 5.0) == pytest.approx(2.5 + 0.5 * 3.0)
    assert characterise.expected_transition(CROSSED, 2.0, 5.0) == pytest.approx(4.0)


def test_expected_transition_is_unchanged_inside_and_along_one_axis():
    assert characterise.expected_transition(CROSSED, 1.5, 1.5) == pytest.approx(2.125)
    assert characterise.expected_transition(CROSSED, 1.0, 4.0) == pytest.approx(1.0 + 2.0 * 3.0)
    assert characterise.expected_transition(CROSSED, 4.0, 1.0) == pytest.approx(2.0 + 1.0 * 2.0)


def test_expected_transition_never_falls_along_an_axis_past_its_end():
    # Along the slew axis the load column at 2 falls from 3 to 2.5, so past the end it holds 2.5.
    assert characterise.expected_transition(CROSSED, 2.000001, 2.0) == pytest.approx(2.5)
    assert characterise.expected_transition(CROSSED, 9.0, 2.0) == pytest.approx(2.5)


def test_expected_transition_holds_the_edge_before_the_start():
    assert characterise.expected_transition(CROSSED, 0.5, 0.5) == pytest.approx(1.0)


@pytest.mark.parametrize("table", [([1.0], [1.0, 2.0], [[1.0, 2.0]]),
                                   ([2.0, 1.0], [1.0, 2.0], [[1.0, 2.0], [1.0, 2.0]]),
                                   ([1.0, 2.0], [1.0, 2.0], [[1.0, 2.0]]),
                                   ([1.0, 2.0], [1.0, 2.0], [[1.0, 2.0], [1.0, float("nan")]])],
                         ids=["one slew", "falling slews", "short rows", "not a number"])
def test_expected_transition_refuses_a_garbled_table(table):
    with pytest.raises(characterise.CharacterisationError):
        characterise.expected_transition(table, 1.5, 1.5)


def test_stop_time_past_both_ends_covers_the_extended_edge():
    point = characterise.session_points(job([(0, 5.0, 5.0)], settle=CROSSED), 1.0)[0]
    assert point.tstop == pytest.approx((0.05 + 5.0 / 0.6 + 6 * 4.0 + 0.1) * 1e-9)
    assert point.tmax == pytest.approx(4.0 / 40 * 1e-9)


# STEPS

def test_characteriser_step_follows_the_output_alone():
    slow, fast = characterise.session_points(job([(0, 1.5, 0.05), (0, 0.01, 0.05)]), 1.0)
    assert slow.tmax == fast.tmax == pytest.approx(0.2 / 40 * 1e-9)
    assert slow.tstop == pytest.approx((0.05 + 2.5 + 6 * 0.2 + 0.1) * 1e-9)
    assert characterise.session_points(job([(0, 1.5, 0.05)]), 4.0)[0].tstop == pytest.approx(
        (0.05 + 2.5 + 4 * (6 * 0.2 + 0.1)) * 1e-9)


@pytest.mark.parametrize("transition, step", [(0.0201, 0.000201), (0.0199, 0.0002)])
def test_characteriser_step_just_past_its_floor(transition, step):
    table = ([0.01, 1.5], [0.001, 0.1], [[transition, transition], [transition, transition]])
    point = characterise.session_points(job([(0, 0.01, 0.05)], settle=table), 1.0)[0]
    assert point.tmax == pytest.approx(step * 1e-9)


def test_prima_step_follows_the_faster_of_ramp_and_output():
    slow, fast = characterise.session_points(job([(0, 1.5, 0.05), (0, 0.01, 0.05)], prima.STEPS), 1.0)
    assert slow.tmax == pytest.approx(0.2 / 100 * 1e-9)
    assert fast.tmax == pytest.approx(0.01 / 0.6 / 100 * 1e-9)
    assert slow.tstop == pytest.approx((0.05 + 2.5 + 10 * 0.2 + 0.2) * 1e-9)


def test_session_points_set_ramp_load_and_sides():
    point = characterise.session_points(job([(0, 0.6, 0.05)]), 1.0)[0]
    assert point.params == {}
    ramp = re.fullmatch(r"alter @vin\[pwl\]=\[ (.*) \]", point.alters[0]).group(1).split()
    corners = [(float(time), float(volts)) for time, volts in zip(ramp[::2], ramp[1::2])]
    assert corners[:2] == [(0.0, 0.0), (5e-11, 0.0)] and corners[-1] == (pytest.approx(1.05e-09), 1.8)
    assert all(volts == pytest.approx(1.8 * (time - 5e-11) / 1e-09) for time, volts in corners[1:])
    assert len(corners) == 34
    assert point.alters[1:] == ["alter cload c=5e-14", "alter vside_b dc=0", "alter vside_c dc=1.8"]


# PRIMA ON THE ARC DECK

def prima_plan(extra=()):
    """A and C of nor3_1, with `extra` states added to A's points at 1 ns."""
    header = read.read_header(SMALL)
    ports = arcs.ports(SUBCIRCUIT, ["Y"])
    sides = {"A": {"B": 0, "C": 0}, "C": {"A": 0, "B": 0}}
    points = [prima.Point(NOR3, related, "Y", edge, "fall" if edge == "rise" else "rise", slew, 0.075,
                          states=(tuple(sides[related].items()),) + (tuple(extra) if (related, slew) == ("A", 1.0)
                                                                     else ()))
              for related in ("A", "C") for edge in ("rise", "fall") for slew in (0.05, 1.0)]
    transitions = {(related, edge): FLAT for related in sides for edge in ("rise", "fall")}
    return prima.CellPlan(NOR3, Path("unused.lib"), header, ports, SUBCIRCUIT, sides,
                          {"A": "negative_unate", "C": "negative_unate"}, points, transitions)


def test_prima_runs_one_arc_deck_session_per_related_pin(tmp_path):
    plan = prima_plan()
    jobs = prima.reference_jobs(plan, find_corner("tt"), tmp_path / "models.spice", tmp_path)
    assert [job.arc.related for job, _ in jobs] == ["A", "C"]
    for job, runs in jobs:
        assert [(c.input_edge, c.output_edge) for c in job.arc.candidates] == [("rise", "fall"), ("fall", "rise")]
        assert all(dict(c.side) == plan.sides[job.arc.related] for c in job.arc.candidates)
        assert [(job.arc.candidates[k].input_edge, slew, load) for k, slew, load in job.points] == [
            (point.input_edge, point.slew, point.load) for point, _ in runs]
        assert job.steps == prima.STEPS
        deck = characterise.arc_deck(job, characterise.session_points(job, 1.0))
        assert re.search(rf"^vin pin_{job.arc.related.lower()} 0 pwl", deck, re.M)
        assert deck.count("\ntran ") == len(runs)
    assert sum(len(runs) for _, runs in jobs) == len(plan.points)


def test_prima_runs_every_state_a_point_carries(tmp_path):
    other = (("B", 0), ("C", 1))
    plan = prima_plan(extra=[other])
    jobs = dict((job.arc.related, (job, runs)) for job, runs in
                prima.reference_jobs(plan, find_corner("tt"), tmp_path / "models.spice", tmp_path))
    job, runs = jobs["A"]
    assert len(runs) == 6
    assert sorted((point.input_edge, point.slew, state) for point, state in runs if point.slew == 1.0) == [
        ("fall", 1.0, (("B", 0), ("C", 0))), ("fall", 1.0, other),
        ("rise", 1.0, (("B", 0), ("C", 0))), ("rise", 1.0, other)]
    for (k, slew, load), (point, state) in zip(job.points, runs):
        candidate = job.arc.candidates[k]
        assert (candidate.side, candidate.input_edge, slew) == (state, point.input_edge, point.slew)
    alters = [point.alters for point in characterise.session_points(job, 1.0)]
    assert sum("alter vside_c dc=1.8" in lines for lines in alters) == 2


def test_prima_point_without_a_state_fails(tmp_path):
    plan = prima_plan()
    plan.points[0] = replace(plan.points[0], states=())
    with pytest.raises(prima.PrimaError, match="no side state"):
        prima.reference_jobs(plan, find_corner("tt"), tmp_path / "models.spice", tmp_path)


# A CELL WITH TWO OUTPUTS

FA = "sky130_fd_sc_hd__fa_1"
FA_SUBCIRCUIT = f".subckt {FA} A B CIN VGND VNB VPB VPWR COUT SUM\n.ends\n"


def two_output_job(output, other_load):
    arc = arcs.Arc("A", output, "non_unate", [arcs.Candidate((("B", 0), ("CIN", 0)), "rise", "rise")])
    ports = arcs.ports(FA_SUBCIRCUIT, ["COUT", "SUM"])
    return characterise.Job(replace(setting(), cell=FA), "run", ports, arc, [0], [(0, 0.6, 0.05)],
                            {"rise": FLAT, "fall": FLAT}, other_load=other_load)


@pytest.mark.parametrize("output, other", [("SUM", "COUT"), ("COUT", "SUM")])
def test_the_output_not_timed_carries_the_smallest_load(output, other):
    job = two_output_job(output, 0.0005)
    deck = characterise.arc_deck(job, characterise.session_points(job, 1.0))
    assert re.search(rf"^vload pin_{output.lower()} load_node 0$", deck, re.M)
    assert re.findall(r"^cother_(\w+) (\S+) 0 (\S+)$", deck, re.M) == [(other.lower(), f"pin_{other.lower()}",
                                                                        "5e-16")]
    assert f"* {other} is not timed here and carries the table's smallest load, 0.5 fF" in deck


@pytest.mark.parametrize("other_load", [None, 0.0, -0.0005], ids=["none", "zero", "negative"])
def test_an_unloaded_second_output_is_refused(other_load):
    job = two_output_job("SUM", other_load)
    with pytest.raises(characterise.CharacterisationError, match="COUT need a load"):
        characterise.arc_deck(job, characterise.session_points(job, 1.0))


def test_a_single_output_gets_no_second_load():
    deck = characterise.arc_deck(job([(0, 0.6, 0.05)]), characterise.session_points(job([(0, 0.6, 0.05)]), 1.0))
    assert "cother" not in deck
