import types

import pytest

from obwire.cells import arcs, characterise, receivers

SLEWS = [1.0, 2.0, 3.0, 4.0, 5.0]           # probed at 1, 3 and 5
LOW, MIDDLE, HIGH = 1.0, 1.5, 2.0
TRANSITION = 0.5                             # ns, flat, so only the delay decides
GENTLE = {1.0: 0.45, 2.0: 0.35, 3.0: 0.25, 4.0: 0.02, 5.0: -0.15}     # ns at the middle, small at slew 4
CROSSING = {1.0: 0.45, 2.0: 0.35, 3.0: 0.1, 4.0: -0.1, 5.0: -0.3}     # ns, through zero between slews 3 and 4


def arc():
    return arcs.Arc("A", "X", "positive_unate", [arcs.Candidate((), "rise", "rise"), arcs.Candidate((), "fall", "fall")])


def result(candidate, slew, load, delay):
    return characterise.Result(candidate, slew, load, delay, TRANSITION, 0.0, [], [], 0.0,
                               receivers.Receiver(0.002, 0.002))


def plan_across_loads(middle_values, bulge):
    """A load interval whose middle lies `bulge` ns above the straight line at every slew, and whose
    middle values are `middle_values`."""
    plan = characterise.ArcPlan(arc(), list(SLEWS), [LOW, HIGH], {})
    for slew, value in middle_values.items():
        for candidate in (0, 1):
            plan.results[(candidate, slew, LOW)] = result(candidate, slew, LOW, value - bulge - 0.05)
            plan.results[(candidate, slew, HIGH)] = result(candidate, slew, HIGH, value - bulge + 0.05)
            if slew in characterise.sampled(SLEWS):
                plan.results[(candidate, slew, MIDDLE)] = result(candidate, slew, MIDDLE, value)
    return plan


def plan_across_slews(middle_values, bulge):
    """The same surface with the axes swapped, for the slew interval's split."""
    plan = characterise.ArcPlan(arc(), [LOW, HIGH], list(SLEWS), {})
    for load, value in middle_values.items():
        for candidate in (0, 1):
            plan.results[(candidate, LOW, load)] = result(candidate, LOW, load, value - bulge - 0.05)
            plan.results[(candidate, HIGH, load)] = result(candidate, HIGH, load, value - bulge + 0.05)
            if load in characterise.sampled(SLEWS):
                plan.results[(candidate, MIDDLE, load)] = result(candidate, MIDDLE, load, value)
    return plan


def test_sampled_takes_every_other_point_and_the_last():
    assert characterise.sampled(SLEWS) == [1.0, 3.0, 5.0]
    assert characterise.sampled(SLEWS[:4]) == [1.0, 3.0, 4.0]


@pytest.mark.parametrize("values", [GENTLE, CROSSING])
@pytest.mark.parametrize("bulge, split", [(0.00081, True), (-0.00081, True), (0.00079, False), (-0.00079, False)])
def test_small_value_between_probes_holds_the_absolute_floor(values, bulge, split):
    # Every probe reads its error against 2 percent of 100 ps or more, so only the floor at the point
    # between probes, or at the zero crossing, can split the interval.
    probes = characterise.sampled(SLEWS)
    assert characterise.load_split(plan_across_loads(values, bulge), LOW, MIDDLE, probes) is split
    assert characterise.slew_split(plan_across_slews(values, bulge), LOW, MIDDLE, probes) is split


@pytest.mark.parametrize("bulge, split", [(0.00201, True), (-0.00201, True), (0.00199, False), (-0.00199, False)])
def test_large_values_hold_two_percent(bulge, split):
    values = {slew: 0.1 for slew in SLEWS}    # 2 percent of 100 ps is 2 ps
    probes = characterise.sampled(SLEWS)
    assert characterise.load_split(plan_across_loads(values, bulge), LOW, MIDDLE, probes) is split


def test_error_between_probes_is_interpolated():
    # The probe at slew 3 misses by 1.6 ps and the one at 5 by nothing, so slew 4, where the
    # value is 20 ps, is read as 0.8 ps off, on its floor.
    plan = plan_across_loads(GENTLE, 0.0)
    for candidate in (0, 1):
        plan.results[(candidate, 3.0, MIDDLE)] = result(candidate, 3.0, MIDDLE, GENTLE[3.0] + 0.00159)
    assert not characterise.load_split(plan, LOW, MIDDLE, characterise.sampled(SLEWS))
    for candidate in (0, 1):
        plan.results[(candidate, 3.0, MIDDLE)] = result(candidate, 3.0, MIDDLE, GENTLE[3.0] + 0.00163)
    assert characterise.load_split(plan, LOW, MIDDLE, characterise.sampled(SLEWS))


# LAST ROUND

JUMP_LOAD = 5.2        # pF, off every midpoint that three rounds of bisection from 1, 4, 7 and 10 reach


def stepped(jump):
    """Figures that are straight in both axes except for a step in the transition at JUMP_LOAD."""
    def figures(candidate, slew, load):
        delay = 0.01 + 0.001 * slew + 0.001 * load
        transition = 0.01 + 0.001 * slew + 0.001 * load + (jump if load > JUMP_LOAD else 0.0)
        return characterise.Result(candidate, slew, load, delay, transition, 0.0, [0.0, 1.0], [0.0, 1.0], 0.0,
                                   receivers.Receiver(0.002, 0.002), energy=0.0)
    return figures


def refine_on(monkeypatch, tmp_path, figures):
    def simulate_points(cells, wanted, build, tag, workers, effort):
        for cell in cells:
            for plan in cell.arcs:
                for point in wanted.get(id(plan), set()):
                    plan.results.setdefault(point, figures(*point))

    monkeypatch.setattr(characterise, "simulate_points", simulate_points)
    slews, loads = [1.0, 2.0, 3.0], [1.0, 4.0, 7.0, 10.0]
    plan = characterise.ArcPlan(arc(), list(slews), list(loads), {}, set(slews[:-1]), set(loads[:-1]))
    for point in characterise.all_points(plan, slews, loads):
        plan.results[point] = figures(*point)
    setting = characterise.Setting("cell", "tt", "tt", 1.8, 25.0, "", "", {}, 1.0, 1.0 / 0.6)
    ports = arcs.Ports(["A", "X"], ["A"], ["X"])
    cell = characterise.CellPlan(setting, ports, None, {}, [plan], None)
    notes, left_out = characterise.refine([cell], tmp_path, 1, characterise.Effort())
    return notes, left_out, plan, cell


def test_refinement_that_ends_on_a_step_past_the_bound_leaves_the_arc_out_by_name(monkeypatch, tmp_path):
    # The step stays inside one interval after every round, so its middle misses by half the step, 2.01 ps.
    notes, left_out, plan, cell = refine_on(monkeypatch, tmp_path, stepped(0.00402))
    assert [missed.text.split(" (")[0] for missed in left_out] == ["cell A->X rise_transition misses -2.01 ps"]
    assert left_out[0].miss.text.endswith("pF")
    cell.leakage = types.SimpleNamespace(states=[], cell_power=lambda: 0.0)
    stored = characterise.tables(cell, left_out)
    assert stored["left_out"] == [{"related": "A", "output": "X", "reason": left_out[0].miss.text}]
    assert [(arc["related"], arc["output"]) for arc in stored["arcs"]] == [("A", "X")]


def test_refinement_that_ends_on_a_step_within_the_bound_passes(monkeypatch, tmp_path):
    notes, left_out, plan, cell = refine_on(monkeypatch, tmp_path, stepped(0.00398))
    assert len(plan.loads) > 4 and notes
    assert left_out == []


@pytest.mark.parametrize("misses", [{1.0: 0.003, 5.0: 0.005}, {1.0: 0.005, 5.0: 0.003}], ids=["later", "earlier"])
def test_the_last_check_names_the_largest_miss_in_either_order(misses):
    plan = plan_across_loads({slew: 0.02 for slew in SLEWS}, 0.0)
    for slew, miss in misses.items():
        for candidate in (0, 1):
            plan.results[(candidate, slew, MIDDLE)] = result(candidate, slew, MIDDLE, 0.02 - miss)
    found = characterise.interval_miss(plan, "load", LOW, MIDDLE, characterise.sampled(SLEWS),
                                       characterise.ARC_FRACTION, characterise.ARC_ABSOLUTE)
    worst = max(misses, key=misses.get)
    assert found.text.startswith("cell_rise misses +5.00 ps (2.50 times its bound)")
    assert found.text.endswith(f"at {worst:g} ns, {MIDDLE:g} pF")


@pytest.mark.parametrize("low, high, share", [(0.3, -0.1, 0.75), (-0.1, 0.3, 0.25), (0.2, 0.2, 0.5),
                                              (0.3, 0.1, 1.0), (0.1, 0.3, 0.0)])
def test_meeting_share_is_held_to_the_interval(low, high, share):
    assert characterise.meeting_share(low, high) == pytest.approx(share)
