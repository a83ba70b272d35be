import pytest

from obwire.checks import prima, states
from obwire.liberty.read import Table
from stored_states import A21OI, A21OI_SUBCIRCUIT, LOADS, a21oi_arcs, a21oi_library, uniform, write_tables

CELL = "sky130_fd_sc_hd__nor3_1"
SENSES = {"B": "negative_unate"}
LOAD = 0.075  # pF
REFERENCE = (0.2, 0.1)  # ns

LOG = """POINT prima B rise fall 0.0165253
Startpoint: B (input port)
Endpoint: Y (output port)
Path Group: unconstrained
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
                           0.000000    0.000000 ^ input external delay
   0.002025    0.016525    0.000000    0.000000 ^ B (in)
   0.075000    0.322432    0.257937    0.257937 v u_drv/Y (sky130_fd_sc_hd__nor3_1)
               0.322432    0.000000    0.257937 v Y (out)
                                       0.257937   data arrival time
---------------------------------------------------------------------------------------
(Path is unconstrained)

"""

CCS_CEFF_LOG = """POINT ccs_ceff B rise fall 7.40589
Startpoint: B (input port)
Endpoint: Y (output port)
Path Group: unconstrained
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
                           0.000000    0.000000 ^ input external delay
   0.002021    7.405890    0.000000    0.000000 ^ B (in)
   0.075000    1.500867    1.240879    1.240879 v u_drv/Y (sky130_fd_sc_hd__nor3_1)
               1.500867    0.000000    1.240879 v Y (out)
                                       1.240879   data arrival time
---------------------------------------------------------------------------------------
(Path is unconstrained)

"""


def parse(text):
    return prima.parse_log(text, CELL, "Y", LOAD, SENSES)


def row(prima_figures=REFERENCE, ccs_ceff=REFERENCE, dmp=REFERENCE, own=None, reference=REFERENCE,
        slew=0.05, load=LOAD, related="A", edge="rise"):
    point = prima.Point(CELL, related, "Y", edge, "fall", slew, load, grid=own is not None)
    figures = {"prima": prima.Figures(*prima_figures), "ccs_ceff": prima.Figures(*ccs_ceff),
               "dmp": prima.Figures(*dmp)}
    if own is not None:
        figures[prima.OWN] = prima.Figures(*own)
    return prima.Row(point, prima.Figures(*reference), figures)


# BOUND

@pytest.mark.parametrize("value, passes", [
    (0.1049, True), (0.0951, True), (0.1051, False), (0.0949, False),      # 5 percent of 100 ps
    (0.0219, True), (0.0181, True), (0.0221, False), (0.0179, False),      # 2 ps on 20 ps
])
def test_bound(value, passes):
    reference = 0.1 if value > 0.05 else 0.02
    assert prima.Comparison("delay", value, reference).passes is passes


def test_row_fails_on_slew_alone():
    assert row(dmp=(0.2, 0.1)).passes
    assert not row(dmp=(0.2, 0.106)).passes


# VERDICT

@pytest.mark.parametrize("delay, passes", [(0.2099, True), (0.2101, False), (0.1899, False)])
def test_ccs_ceff_miss_just_past_five_percent_fails(delay, passes):
    verdict = prima.judge([row(ccs_ceff=(delay, 0.1))])
    assert verdict.passes is passes
    assert len(verdict.gate_misses) == (0 if passes else 1)


def test_prima_miss_alone_does_not_gate_a_row():
    missed = row(prima_figures=(0.3, 0.1))
    assert missed.passes and not missed.agrees("prima")


def neutralised(member, *figures):
    """The row with prima's figures on the two neutral copies of the library."""
    for name, value in zip(prima.VARIANTS, figures):
        member.figures[name] = prima.Figures(*value)
    return member


def test_prima_miss_on_good_vector_is_held_against_the_tool():
    rows = [row(prima_figures=(0.205, 0.1), slew=0.05),
            neutralised(row(prima_figures=(-0.755, 0.1), slew=7.40589, load=0.01), REFERENCE, (0.3, 0.1)),
            neutralised(row(prima_figures=(0.3, 0.1), own=(0.201, 0.1), slew=6.841847, load=0.0827),
                        (0.3, 0.1), REFERENCE)]
    verdict = prima.judge(rows)
    assert verdict.passes
    assert not verdict.vector_misses
    assert len(verdict.pending) == 1
    key, reason = verdict.pending[0].split(maxsplit=1)
    assert key == f"prima:{CELL}/A/rise"
    assert reason == ("tool: OpenSTA prima misses 5 percent or 2 ps at slews of 6.84 ns and over "
                      "(worst delay -955 ps at 7.41 ns, 10 fF), while the written vector integrated into its own "
                      "load meets ngspice at grid points and every miss is met by prima with its 1e-6 S "
                      "driver-node leak a thousandth as large and its first step kept from vectors past the load "
                      "and the same with its step 4 times longer; NLDM stands in, because ccs_ceff reads NLDM on "
                      "a lumped load")


def test_prima_miss_that_the_neutral_copies_keep_is_an_open_miss():
    rows = [neutralised(row(prima_figures=(-0.755, 0.1), slew=7.40589, load=0.01), (0.2106, 0.1), (0.2106, 0.1)),
            row(prima_figures=(0.3, 0.1), own=(0.201, 0.1), slew=6.841847, load=0.0827)]
    verdict = prima.judge(rows)
    assert verdict.passes and len(verdict.pending) == 1
    reason = verdict.pending[0].split(maxsplit=1)[1]
    assert reason.startswith("open CCS miss: ") and "still reads 211 ps against ngspice 200 ps at 7.41 ns" in reason


def test_pending_lists_slews_that_are_not_a_run():
    rows = [row(prima_figures=(0.3, 0.1), slew=1.7447),
            row(slew=7.40589),
            row(prima_figures=(0.3, 0.1), own=REFERENCE, slew=6.841847)]
    assert "at slews of 1.74 and 6.84 ns (worst" in prima.judge(rows).pending[0]


@pytest.mark.parametrize("own", [(0.2101, 0.1), (0.2, 0.0949)])
def test_prima_miss_on_bad_vector_fails(own):
    rows = [row(prima_figures=(0.3, 0.1), slew=1.7447),
            row(prima_figures=(0.3, 0.1), own=REFERENCE, slew=1.5),
            row(prima_figures=(0.3, 0.1), own=own, slew=6.841847)]
    verdict = prima.judge(rows)
    assert not verdict.passes
    assert not verdict.pending
    assert len(verdict.vector_misses) == 1 and "own integral misses" in verdict.vector_misses[0]


def test_prima_miss_without_grid_row_fails():
    verdict = prima.judge([row(prima_figures=(0.3, 0.1))])
    assert not verdict.passes and "no grid row" in verdict.vector_misses[0]


def test_groups_are_judged_apart():
    rows = [row(prima_figures=(0.3, 0.1), own=REFERENCE, related="A"),
            row(prima_figures=(0.3, 0.1), own=(0.3, 0.1), related="B")]
    verdict = prima.judge(rows)
    assert [line.split()[0] for line in verdict.pending] == [f"prima:{CELL}/A/rise"]
    assert verdict.vector_misses[0].startswith(f"prima:{CELL}/B/rise")


# CHOICES

def test_chosen_slews():
    axis = [0.01, 0.03, 0.07, 0.15, 0.31, 0.63]
    assert prima.chosen_slews(axis) == [0.02, 0.11, 0.47]


def test_chosen_slews_single_interval():
    assert prima.chosen_slews([0.01, 0.03]) == [0.02]
    with pytest.raises(prima.PrimaError):
        prima.chosen_slews([0.01])


def test_grid_slews_open_the_sampled_intervals():
    axis = [0.01, 0.03, 0.07, 0.15, 0.31, 0.63]
    assert prima.grid_slews(axis) == [0.07, 0.31]
    assert prima.grid_slews([0.01, 0.03]) == [0.01]


def test_nearest_load():
    assert prima.nearest_load([0.0005, 0.052195, 0.08272695, 0.1132589], 0.075) == 0.08272695


@pytest.mark.parametrize("slew, load", [(0.0099, 0.05), (1.0001, 0.05), (0.5, 0.00049), (0.5, 0.5001)])
def test_outside_axes_fails(slew, load):
    table = Table("t", [0.01, 0.1, 1.0], [0.0005, 0.05, 0.5], [[0.0] * 3] * 3)
    prima.check_axes(table, 0.01, 0.0005, "inv")
    prima.check_axes(table, 1.0, 0.5, "inv")
    with pytest.raises(prima.PrimaError, match="outside the axis"):
        prima.check_axes(table, slew, load, "inv")


def test_sensitising_sides():
    assert prima.sensitising_sides("(!A&!B&!C)", ["A", "B", "C"], "B") == {"A": 0, "C": 0}
    with pytest.raises(prima.PrimaError):
        prima.sensitising_sides("(A^B)", ["A", "B"], "A")


# WORST

def test_worst_in_both_orders():
    small, large = row(prima_figures=(0.201, 0.1)), row(prima_figures=(0.2, 0.103))
    for rows in ([small, large], [large, small]):
        picked, comparison = prima.worst(rows, "prima")
        assert picked is large and comparison.name == "slew"


def test_worst_uses_share_of_bound():
    # 3 ps on a 20 ps slew (bound 2 ps) outweighs 4 ps on a 200 ps delay (bound 10 ps)
    reference = (0.2, 0.02)
    slow = row(dmp=(0.204, 0.02), ccs_ceff=reference, reference=reference)
    fast = row(dmp=(0.2, 0.023), ccs_ceff=reference, reference=reference)
    for rows in ([slow, fast], [fast, slow]):
        picked, comparison = prima.worst(rows, *prima.GATING)
        assert picked is fast and comparison.source == "dmp"


def test_worst_across_calculators_in_both_orders():
    first = row(ccs_ceff=(0.209, 0.1))
    second = row(dmp=(0.2, 0.104))
    for rows in ([first, second], [second, first]):
        picked, comparison = prima.worst(rows, *prima.GATING)
        assert picked is first and comparison.source == "ccs_ceff"


# OWN INTEGRAL

def test_own_figures_of_a_flat_current():
    # 1 V/ns from t = 1 ns: a ramp that reaches 0.9 V at 1.9 ns and spends 1.08 ns from 20 to 80 percent
    class Header:
        thresholds = {"output_threshold_pct_fall": 50, "slew_lower_threshold_pct_fall": 20,
                      "slew_upper_threshold_pct_fall": 80}
        slew_derate_from_library = 1.0

    vector = prima.Vector(0.5, (1.0, 3.0), (-1.0, -1.0))
    figures = prima.own_figures(vector, "fall", 1.8, Header)
    assert figures.delay == pytest.approx(1.4)
    assert figures.slew == pytest.approx(1.08)


def test_swing_time_solves_inside_a_segment():
    # Rate rising from 0 to 2 V/ns over 1 ns sweeps t^2 volts
    assert prima.swing_time([0.0, 1.0], [0.0, 2.0], 0.25) == pytest.approx(0.5)
    with pytest.raises(prima.PrimaError, match="never"):
        prima.swing_time([0.0, 1.0], [0.0, 2.0], 1.5)


# OPENSTA LOG

def test_log_parses():
    figures = parse(LOG)
    assert figures == {("prima", "B", "rise", "fall", 0.0165253): prima.Figures(0.257937, 0.322432)}


def test_ccs_ceff_log_parses():
    figures = parse(CCS_CEFF_LOG + LOG)
    assert figures[("ccs_ceff", "B", "rise", "fall", 7.40589)] == prima.Figures(1.240879, 1.500867)
    assert len(figures) == 2


def test_unknown_calculator_fails():
    with pytest.raises(prima.PrimaError, match="not asked for"):
        parse(CCS_CEFF_LOG.replace("POINT ccs_ceff", "POINT arnoldi"))


@pytest.mark.parametrize("line", [
    "Warning: prima_nor3_1_b.v line 4, module sky130_fd_sc_hd__nor3_1 not found.",
    "Error: prima_nor3_1_b_0.tcl, 12 invalid command name \"report_point\"",
])
def test_log_complaint_fails(line):
    with pytest.raises(prima.PrimaError, match="complained"):
        parse(line + "\n" + LOG)


@pytest.mark.parametrize("old, new", [
    ("   0.075000    0.322432    0.257937    0.257937 v u_drv/Y",
     "   0.075000    0.322432    0.2579x7    0.257937 v u_drv/Y"),
    ("(Path is unconstrained)", "No paths found."),
])
def test_unparsed_line_fails(old, new):
    with pytest.raises(prima.PrimaError, match="cannot parse"):
        parse(LOG.replace(old, new))


def test_wrong_load_fails():
    with pytest.raises(prima.PrimaError, match="not the 0.075 pF load"):
        parse(LOG.replace("   0.075000    0.322432", "   0.076000    0.322432"))


def test_an_output_edge_against_the_unate_sense_fails():
    with pytest.raises(prima.PrimaError, match="output edge rise does not follow the arc sense"):
        parse(LOG.replace("POINT prima B rise fall", "POINT prima B rise rise"))


def test_a_driver_edge_other_than_the_one_asked_for_fails():
    with pytest.raises(prima.PrimaError, match=r"output edge \^ is not the fall edge asked for"):
        parse(LOG.replace("0.257937 v u_drv/Y", "0.257937 ^ u_drv/Y"))


@pytest.mark.parametrize("edge, mark", [("rise", "^"), ("fall", "v")])
def test_a_non_unate_arc_reports_either_output_edge_from_one_input_edge(edge, mark):
    text = (LOG.replace("POINT prima B rise fall", f"POINT prima B rise {edge}")
            .replace("0.257937 v u_drv/Y", f"0.257937 {mark} u_drv/Y")
            .replace("0.257937 v Y (out)", f"0.257937 {mark} Y (out)"))
    figures = prima.parse_log(text, CELL, "Y", LOAD, {"B": "non_unate"})
    assert figures == {("prima", "B", "rise", edge, 0.0165253): prima.Figures(0.257937, 0.322432)}


def test_missing_driver_line_fails():
    with pytest.raises(prima.PrimaError, match="no driver line"):
        parse("\n".join(line for line in LOG.splitlines() if "u_drv/Y" not in line))


# REPORTS

def test_reports_carry_the_pending_rows(tmp_path):
    rows = [row(prima_figures=(0.3, 0.1), own=REFERENCE)]
    verdict = prima.judge(rows)
    report = prima.write_reports(rows, verdict, tmp_path)
    pending = (tmp_path / "prima_pending.txt").read_text().splitlines()
    assert pending == verdict.pending and len(pending) == 1
    assert pending[0] in report.read_text()


# MAIN

def test_missing_library_fails(tmp_path, capsys):
    assert prima.main([str(tmp_path / "sky130_fd_sc_hd__buf_8.lib")], build=tmp_path) == 1
    assert "library missing" in capsys.readouterr().out


def lumped_table(monkeypatch):
    """A cell table with buf_8 in the CI sample and nand2_1 built outside it, both timed on a lumped load."""
    from obwire.cells import table
    cells = (table.Cell("sky130_fd_sc_hd__buf_8", library=True, ci=True, lumped=True),
             table.Cell("sky130_fd_sc_hd__nand2_1", library=True, lumped=True))
    names = table.names
    monkeypatch.setattr(table, "names", lambda option: names(option, cells))


def test_a_built_cell_outside_the_ci_sample_is_timed_only_where_written(tmp_path, monkeypatch, capsys):
    lumped_table(monkeypatch)
    folder = tmp_path / "lib" / prima.CORNER
    folder.mkdir(parents=True)
    (folder / "sky130_fd_sc_hd__buf_8.lib").write_text("")
    assert prima.library_paths(None, tmp_path) == [folder / "sky130_fd_sc_hd__buf_8.lib"]
    assert "sky130_fd_sc_hd__nand2_1 not built here" in capsys.readouterr().out
    (folder / "sky130_fd_sc_hd__nand2_1.lib").write_text("")
    assert len(prima.library_paths(None, tmp_path)) == 2


def test_a_missing_library_of_the_ci_sample_fails(tmp_path, monkeypatch):
    lumped_table(monkeypatch)
    with pytest.raises(prima.PrimaError, match="library missing: .*buf_8.lib"):
        prima.library_paths(None, tmp_path)


def test_listed_cell_reads_rows_and_messages():
    assert prima.listed_cell("prima:sky130_fd_sc_hd__inv_1/A/rise  tool: a reason") == "sky130_fd_sc_hd__inv_1"
    assert prima.listed_cell("prima:sky130_fd_sc_hd__inv_1/A/rise misses but is not listed") == \
        "sky130_fd_sc_hd__inv_1"
    assert prima.listed_cell("receivers:sky130_fd_sc_hd__inv_1/A/rise  a reason") is None
    assert prima.listed_cell("signoff/pending is missing") is None
    assert prima.listed_cell("") is None


# PENDING LIST

def test_listing_matches(tmp_path):
    listing = tmp_path / "pending"
    listing.write_text("# prima\nprima:x/A/rise   tool: reason\nrelease1:build:wires  not built\n")
    assert prima.listing_errors(["prima:x/A/rise tool: reason"], listing) == []


def test_listing_missing_row_fails(tmp_path):
    listing = tmp_path / "pending"
    listing.write_text("release1:build:wires  not built\n")
    assert prima.listing_errors(["prima:x/A/rise tool: reason"], listing) == ["prima:x/A/rise misses but is not listed"]


def test_listing_stale_row_fails(tmp_path):
    listing = tmp_path / "pending"
    listing.write_text("prima:x/A/rise   tool: reason\n")
    assert prima.listing_errors([], listing) == ["prima:x/A/rise is listed but no longer misses; remove the row"]


def test_listing_absent_file_fails(tmp_path):
    assert prima.listing_errors([], tmp_path / "pending") == [f"{tmp_path / 'pending'} is missing"]


def test_nan_never_passes():
    assert not prima.Comparison("delay", float("nan"), 0.1).passes
    assert not prima.Comparison("delay", 0.1, float("nan")).passes


# SIDE STATES

LOW, HIGH = (("A1", 0), ("A2", 0)), (("A1", 1), ("A2", 0))


class Kit:
    def subcircuit(self, cell):
        assert cell == A21OI
        return A21OI_SUBCIRCUIT


def two_state_rows():
    """B1 falling: A1 low on the first two slews, A1 high on the last."""
    rows = uniform(dict(LOW))
    rows[2] = [dict(HIGH) for _ in LOADS]
    return rows


def a21oi_plan(tmp_path, stored=None):
    library = tmp_path / f"{A21OI}.lib"
    library.write_text(a21oi_library())
    tables = write_tables(tmp_path / "tables" / f"{A21OI}.json", A21OI,
                          stored if stored is not None else a21oi_arcs(two_state_rows()))
    return prima.plan_cell(library, Kit(), 1.8, tables)


def test_two_state_arc_runs_the_state_of_each_point(tmp_path):
    plan = a21oi_plan(tmp_path)
    found = {(point.related, point.input_edge, point.slew, point.load, point.grid): point.states
             for point in plan.points}
    assert found[("B1", "rise", 0.5, 0.05, True)] == (LOW,)
    assert found[("B1", "rise", 0.255, 0.075, False)] == (LOW,)
    assert found[("B1", "rise", 1.0, 0.075, False)] == (LOW, HIGH)
    assert found[("B1", "rise", 1.0, 0.01, False)] == (LOW, HIGH)
    assert found[("B1", "fall", 1.0, 0.075, False)] == (LOW,)
    assert found[("A1", "rise", 1.0, 0.075, False)] == ((("A2", 1), ("B1", 0)),)
    assert plan.sides["B1"] == dict(LOW)
    two = [point for point in plan.points if len(point.states) == 2]
    assert len(two) == 2


@pytest.mark.parametrize("delays, slowest", [((0.301, 0.3), LOW), ((0.3, 0.301), HIGH)])
def test_reference_is_the_slowest_delay_and_the_largest_slew_of_the_point_states(delays, slowest):
    point = prima.Point(A21OI, "B1", "Y", "rise", "fall", 1.0, 0.075, states=(LOW, HIGH))
    figures = {(point, LOW): prima.Figures(delays[0], 0.2), (point, HIGH): prima.Figures(delays[1], 0.1)}
    state, reference = prima.slowest_reference(point, figures)
    # The delay is the slowest state's and the slew the largest of them all, LOW's 0.2 ns
    assert state == slowest and reference == prima.Figures(0.301, 0.2)
    swapped = prima.Point(A21OI, "B1", "Y", "rise", "fall", 1.0, 0.075, states=(HIGH, LOW))
    figures = {(swapped, state): value for (_, state), value in figures.items()}
    assert prima.slowest_reference(swapped, figures)[0] == slowest


def test_reference_missing_a_state_fails():
    point = prima.Point(A21OI, "B1", "Y", "rise", "fall", 1.0, 0.075, states=(LOW, HIGH))
    with pytest.raises(prima.PrimaError, match="ran 1 of its 2 side states"):
        prima.slowest_reference(point, {(point, LOW): prima.Figures(0.3, 0.1)})


def test_tables_without_the_state_fail(tmp_path):
    stored = a21oi_arcs(two_state_rows())
    del stored[2]["worst_state"]["fall"]
    with pytest.raises(states.StateError, match="worst_state must hold"):
        a21oi_plan(tmp_path, stored)


def test_main_without_stored_states_fails_before_any_run(tmp_path, monkeypatch, capsys):
    def never(*arguments):
        raise AssertionError("the check ran a library it should have refused")

    monkeypatch.setattr(prima, "simulate", never)
    monkeypatch.setattr(prima, "run_sta", never)
    library = tmp_path / "lib" / "tt" / f"{A21OI}.lib"
    library.parent.mkdir(parents=True)
    library.write_text(a21oi_library())
    assert prima.main([str(library)], build=tmp_path) == 1
    assert "prima: FAIL:" in (out := capsys.readouterr().out) and "no stored tables" in out


def test_stored_arc_missing_fails(tmp_path):
    with pytest.raises(prima.PrimaError, match="B1->Y has no stored side states"):
        a21oi_plan(tmp_path, a21oi_arcs()[:2])
