import pytest

from obwire.cells import arcs, characterise, power, receivers

SHIPPED = [1.0, 2.0]              # ns and pF alike, the shipped grid of every plan below
EXTENDED = [1.0, 2.0, 4.0]
FAST = (("A2", 1), ("B1", 0))      # side states of a21oi_2 A1, named only to tell them apart
SLOW = (("A2", 0), ("B1", 1))


def states(order):
    """Two side states, each with its rising and falling input edge, in the given order."""
    return [arcs.Candidate(side, edge, "fall" if edge == "rise" else "rise") for side in order
            for edge in ("rise", "fall")]


def result(candidate, slew, load, delay):
    # Every figure but the delay carries the state's own mark, so a mixed-up pick shows in each of them.
    mark = delay * 1000.0
    return characterise.Result(candidate, slew, load, delay, mark, 0.0, [0.0, mark], [0.0, mark], mark,
                               receivers.Receiver(mark, mark), energy=mark)


def plan(order, delay, slews=SHIPPED, loads=SHIPPED):
    """An arc plan with every state simulated on the grid, delay(side, slew, load) in ns."""
    arc = arcs.Arc("A1", "Y", "negative_unate", states(order))
    made = characterise.ArcPlan(arc, list(slews), list(loads), {}, shipped_slews=list(SHIPPED),
                                shipped_loads=list(SHIPPED))
    for k, candidate in enumerate(arc.candidates):
        for slew in slews:
            for load in loads:
                made.results[(k, slew, load)] = result(k, slew, load, delay(candidate.side, slew, load))
    return made


def sides(made, chosen):
    return {(made.arc.candidates[k].side, made.arc.candidates[k].input_edge) for k in chosen}


def always_slow(side, slew, load):
    return 0.1 * slew + 0.05 * load + (0.01 if side == SLOW else 0.0)


def crossing(side, slew, load):
    # SLOW is the slower at slew 1 and FAST at slew 2; they meet at slew 1.5.
    return 0.1 + (0.02 * (1.5 - slew) if side == SLOW else 0.02 * (slew - 1.5)) + 0.01 * load


# SLOWEST STATE

@pytest.mark.parametrize("order", [(FAST, SLOW), (SLOW, FAST)], ids=["slow second", "slow first"])
def test_slowest_state_is_kept_in_either_order(order):
    made = plan(order, always_slow)
    assert sides(made, characterise.slowest_states(made)) == {(SLOW, "rise"), (SLOW, "fall")}
    made.kept = characterise.slowest_states(made)
    for edge in ("rise", "fall"):
        picked = characterise.written_at(made, edge, 2.0, 1.0)
        assert made.arc.candidates[picked.delay_state].side == SLOW
        assert picked.transition == pytest.approx(always_slow(SLOW, 2.0, 1.0) * 1000.0)


@pytest.mark.parametrize("order", [(FAST, SLOW), (SLOW, FAST)], ids=["slow second", "slow first"])
def test_states_that_cross_on_the_grid_are_both_kept_and_each_point_takes_its_own(order):
    made = plan(order, crossing)
    made.kept = characterise.slowest_states(made)
    assert sides(made, made.kept) == {(side, edge) for side in (FAST, SLOW) for edge in ("rise", "fall")}

    leakage = power.Leakage(1.8, [power.State((("A1", 0), ("A2", 0), ("B1", 0)), 1e-12)])
    setting = characterise.Setting("cell", "tt", "tt", 1.8, 25.0, "", "", {}, 1.0, 1.0 / 0.6)
    ports = arcs.Ports(["A1", "A2", "B1", "Y"], ["A1", "A2", "B1"], ["Y"])
    cell = characterise.CellPlan(setting, ports, None, {"Y": "!A1"}, [made], leakage)
    written = characterise.tables(cell)["arcs"][0]
    for row, slew in enumerate(SHIPPED):
        side = SLOW if slew == 1.0 else FAST
        for column, load in enumerate(SHIPPED):
            mark = crossing(side, slew, load) * 1000.0
            assert written["worst_state"]["fall"][row][column] == dict(side)
            assert written["tables"]["cell_fall"][row][column] == pytest.approx(mark / 1000.0)
            assert written["tables"]["fall_transition"][row][column] == pytest.approx(mark)
            assert written["currents"]["fall"][row][column]["values"] == [0.0, mark]
            assert written["power"]["fall"][row][column] == pytest.approx(mark)
            assert written["receivers"]["rise"]["c1"][row][column] == pytest.approx(mark)


# EACH FIGURE AT ITS LARGEST

def parted(candidate, slew, load, side):
    # SLOW has the larger delay and C2, FAST the larger transition, energy, current and C1.
    slow = side == SLOW
    delay, transition, energy = (0.30, 0.10, 5.0) if slow else (0.25, 0.16, 7.0)
    mark = 1.0 if slow else 2.0
    receiver = receivers.Receiver(1.0, 3.0) if slow else receivers.Receiver(2.0, 2.0)
    return characterise.Result(candidate, slew, load, delay, transition, 0.05, [0.1, 0.2, 0.3],
                               [0.0, mark, 0.0], mark, receiver, energy=energy)


def parted_plan(order):
    made = plan(order, always_slow)
    for (k, slew, load) in list(made.results):
        made.results[(k, slew, load)] = parted(k, slew, load, made.arc.candidates[k].side)
    return made


@pytest.mark.parametrize("order", [(FAST, SLOW), (SLOW, FAST)], ids=["slow second", "slow first"])
def test_each_table_takes_its_largest_over_the_states_in_either_order(order):
    made = parted_plan(order)
    made.kept = characterise.slowest_states(made)
    assert sides(made, made.kept) == {(side, edge) for side in (FAST, SLOW) for edge in ("rise", "fall")}
    written = characterise.tables(cell_with(made))["arcs"][0]
    for edge in ("rise", "fall"):
        assert written["tables"][f"cell_{edge}"][0][1] == pytest.approx(0.30)
        assert written["tables"][f"{edge}_transition"][0][1] == pytest.approx(0.16)
        assert written["power"][edge][0][1] == pytest.approx(7.0)
        assert written["worst_state"][edge][0][1] == dict(SLOW)
        assert written["transition_state"][edge][0][1] == dict(FAST)

        # FAST's current, 50 ps later, so that it gives SLOW's delay
        vector = written["currents"][edge][0][1]
        assert vector["values"] == [0.0, 2.0, 0.0]
        assert vector["times"] == pytest.approx([0.15, 0.25, 0.35])
        assert vector["reference_time"] == pytest.approx(0.05)
        assert {tuple(sorted(c["side"].items())) for c in written["carried"][edge]} == {FAST, SLOW}

    # C1 and C2 each at their largest, and the state slowest by delay stored beside them
    for edge in ("rise", "fall"):
        assert written["receivers"][edge]["c1"][0][1] == pytest.approx(2.0)
        assert written["receivers"][edge]["c2"][0][1] == pytest.approx(3.0)
        assert written["receiver_state"][edge][0][1]["side"] == dict(SLOW)


def test_a_state_that_has_only_the_largest_transition_is_carried():
    made = parted_plan((FAST, SLOW))
    for (k, slew, load), value in list(made.results.items()):
        if made.arc.candidates[k].side == FAST:
            made.results[(k, slew, load)] = characterise.Result(k, slew, load, 0.25, 0.16, 0.05, [0.1], [0.0],
                                                                1.0, receivers.Receiver(0.5, 0.5), energy=1.0)
    made.kept = characterise.slowest_states(made)
    assert sides(made, made.kept) == {(side, edge) for side in (FAST, SLOW) for edge in ("rise", "fall")}


def test_a_state_whose_delay_is_not_finite_fails():
    made = parted_plan((FAST, SLOW))
    made.results[(0, 1.0, 1.0)] = characterise.Result(0, 1.0, 1.0, float("nan"), 0.1, 0.0, [0.1], [0.0], 1.0,
                                                      receivers.Receiver(0.5, 0.5), energy=1.0)
    with pytest.raises(characterise.CharacterisationError, match="has delay nan"):
        characterise.written_at(made, made.arc.candidates[0].output_edge, 1.0, 1.0)


def cell_with(made):
    leakage = power.Leakage(1.8, [power.State((("A1", 0), ("A2", 0), ("B1", 0)), 1e-12)])
    setting = characterise.Setting("cell", "tt", "tt", 1.8, 25.0, "", "", {}, 1.0, 1.0 / 0.6)
    ports = arcs.Ports(["A1", "A2", "B1", "Y"], ["A1", "A2", "B1"], ["Y"])
    return characterise.CellPlan(setting, ports, None, {"Y": "!A1"}, [made], leakage)


def test_a_state_slower_only_on_the_extended_axes_is_carried():
    # FAST turns slower only at slew 4, past the shipped grid, and is carried all the same.
    def late(side, slew, load):
        return 0.1 + (0.5 if side == FAST and slew > 2.0 else 0.0) + (0.01 if side == SLOW else 0.0)
    made = plan((FAST, SLOW), late, slews=EXTENDED)
    assert sides(made, characterise.slowest_states(made)) == {(side, edge) for side in (FAST, SLOW)
                                                             for edge in ("rise", "fall")}


def test_a_state_not_carried_is_left_out_of_every_pick():
    made = plan((FAST, SLOW), always_slow)
    made.kept = [k for k, c in enumerate(made.arc.candidates) if c.side == FAST]
    picked = characterise.written_at(made, "fall", 1.0, 1.0)
    assert made.arc.candidates[picked.delay_state].side == FAST


def test_a_carried_state_missing_at_a_point_fails():
    made = plan((FAST, SLOW), always_slow)
    made.kept = characterise.slowest_states(made)
    with pytest.raises(characterise.CharacterisationError, match="A2=0 B1=1 rise was not simulated at 4 ns"):
        characterise.worst_input(made, "rise", 4.0, 1.0)


# FLOW

def fake_run(delay):
    """run_jobs with ngspice replaced by delay(side, slew, load), recording each job's points."""
    seen = []

    def run_jobs(jobs, workers, tag=""):
        if jobs:
            seen.append((tag, [(job.arc.key, point) for job in jobs for point in job.points]))
        return [[result(k, slew, load, delay(job.arc.candidates[k].side, slew, load))
                 for k, slew, load in job.points] for job in jobs]
    return run_jobs, seen


def cell_of(plans):
    setting = characterise.Setting("cell", "tt", "tt", 1.8, 25.0, "", "", {}, 1.0, 1.0 / 0.6)
    ports = arcs.Ports(["A1", "A2", "B1", "Y"], ["A1", "A2", "B1"], ["Y"])
    return characterise.CellPlan(setting, ports, None, {}, plans, None)


def test_every_state_takes_the_starting_grid_and_only_the_slowest_go_on(monkeypatch, tmp_path):
    run_jobs, seen = fake_run(always_slow)
    monkeypatch.setattr(characterise, "run_jobs", run_jobs)
    made = plan((FAST, SLOW), always_slow, slews=EXTENDED, loads=EXTENDED)
    made.results.clear()
    notes = characterise.simulate_grid([cell_of([made])], tmp_path, 1, characterise.Effort())

    [(tag, points)] = seen
    assert tag == "grid" and len(points) == 4 * len(EXTENDED) ** 2
    assert sides(made, made.kept) == {(SLOW, "rise"), (SLOW, "fall")}
    assert characterise.all_points(made, EXTENDED, EXTENDED) <= set(made.results)
    assert notes == ["cell A1->Y: 2 of 4 side states carried into refinement (A2=0 B1=1 rise; "
                     "A2=0 B1=1 fall), dropped: A2=1 B1=0 rise; A2=1 B1=0 fall"]


def test_one_state_per_edge_takes_its_whole_grid_at_once(monkeypatch, tmp_path):
    run_jobs, seen = fake_run(always_slow)
    monkeypatch.setattr(characterise, "run_jobs", run_jobs)
    arc = arcs.Arc("A", "Y", "negative_unate", states((FAST,)))
    made = characterise.ArcPlan(arc, list(EXTENDED), list(EXTENDED), {}, shipped_slews=list(SHIPPED),
                                shipped_loads=list(SHIPPED))
    assert characterise.simulate_grid([cell_of([made])], tmp_path, 1, characterise.Effort()) == []
    assert [tag for tag, _ in seen] == ["grid"]
    assert len(seen[0][1]) == 2 * len(EXTENDED) ** 2


# REFINEMENT ACROSS A CHANGE OF STATE

def kinked(side, slew, load):
    # Each state is straight along the load, and the slower of the two is not: 0.2 ns at both ends, 0.15 between.
    return 0.1 + 0.1 * (load - 1.0) if side == FAST else 0.2 - 0.1 * (load - 1.0)


def test_a_change_of_state_between_neighbours_is_refined():
    made = plan((FAST, SLOW), kinked, loads=[1.0, 1.5, 2.0])
    made.loads = [1.0, 2.0]
    made.kept = characterise.slowest_states(made)
    assert characterise.load_split(made, 1.0, 1.5, characterise.sampled(made.slews))

    # Either state alone interpolates exactly, so only the written table asks for the split.
    for side in (FAST, SLOW):
        made.kept = [k for k, c in enumerate(made.arc.candidates) if c.side == side]
        assert not characterise.load_split(made, 1.0, 1.5, characterise.sampled(made.slews))


# ARCS FROM THE TRUTH TABLE

def test_a_pin_that_sensitises_nothing_fails_by_name():
    # Y = !A whatever B is, so no side state lets B through
    with pytest.raises(arcs.ArcError, match="B sensitises no output"):
        arcs.derive_arcs(["A", "B"], {"Y": (True, True, False, False)})


def test_a_truth_table_of_the_wrong_length_fails():
    with pytest.raises(arcs.ArcError, match="3 rows for 2 inputs"):
        arcs.derive_arcs(["A", "B"], {"Y": (True, True, False)})


def test_every_side_state_of_a21oi_b1_is_a_candidate():
    # Y = !(A1 & A2 | B1), with A1 the top bit
    table = tuple(not ((a1 and a2) or b1) for a1 in (0, 1) for a2 in (0, 1) for b1 in (0, 1))
    found = {arc.related: arc for arc in arcs.derive_arcs(["A1", "A2", "B1"], {"Y": table})}
    assert {c.side for c in found["B1"].candidates} == {(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)),
                                                       (("A1", 1), ("A2", 0))}
    assert {c.side for c in found["A1"].candidates} == {(("A2", 1), ("B1", 0))}


# THE LAST CHECK AT A CROSSING

def crossed(side, slew, load):
    # Along the load the two states meet a quarter of the way from 1 to 2 pF, where the kink of their
    # largest lies 2.5 ps under the straight line between the ends, while the middle shows only 1.67 ps.
    t = load - 1.0
    return 0.010 + 0.010 * t if side == FAST else 0.0133333 - 0.0033333 * t


def crossing_plan(order, loads):
    made = plan(order, crossed, slews=[1.0], loads=loads)
    for (k, slew, load), value in list(made.results.items()):
        made.results[(k, slew, load)] = characterise.Result(k, slew, load, value.delay, 0.05, 0.0, [0.1], [0.0],
                                                            1.0, receivers.Receiver(0.5, 0.5), energy=1.0)
    made.slews, made.loads = [1.0], [1.0, 2.0]
    return made


@pytest.mark.parametrize("order", [(FAST, SLOW), (SLOW, FAST)], ids=["slow second", "slow first"])
def test_the_last_check_finds_a_kink_that_the_middle_hides(order):
    made = crossing_plan(order, [1.0, 1.25, 1.5, 2.0])
    found = characterise.state_crossings(made)
    assert {(c.edge, c.name) for c in found} == {("rise", "delay"), ("fall", "delay")}
    assert all(c.share == pytest.approx(0.25, abs=1e-4) and c.point == pytest.approx((1.0, 1.25), abs=1e-4)
               for c in found)
    for crossing in found:
        crossing = characterise.Crossing(crossing.edge, crossing.name, crossing.low, crossing.high, 0.25,
                                         crossing.states)
        miss = characterise.crossing_miss(made, crossing, characterise.ARC_FRACTION, characterise.ARC_ABSOLUTE)
        assert miss is not None and miss.text.startswith(f"cell_{crossing.edge} misses +2.50 ps")
        assert "where two side states cross at 1 ns, 1.25 pF" in miss.text

    # The middle of the same interval reads within the bound
    assert characterise.interval_miss(made, "load", 1.0, 1.5, [1.0], characterise.ARC_FRACTION,
                                      characterise.ARC_ABSOLUTE) is None


def test_a_kink_within_the_bound_passes_the_last_check():
    made = crossing_plan((FAST, SLOW), [1.0, 1.25, 2.0])
    for (k, slew, load), value in list(made.results.items()):
        made.results[(k, slew, load)] = characterise.Result(k, slew, load, value.delay * 0.7, 0.05, 0.0, [0.1], [0.0],
                                                            1.0, receivers.Receiver(0.5, 0.5), energy=1.0)
    for crossing in characterise.state_crossings(made):
        crossing = characterise.Crossing(crossing.edge, crossing.name, crossing.low, crossing.high, 0.25,
                                         crossing.states)
        assert characterise.crossing_miss(made, crossing, characterise.ARC_FRACTION,
                                          characterise.ARC_ABSOLUTE) is None
