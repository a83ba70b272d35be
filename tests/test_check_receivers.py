from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from obwire.cells import arcs, characterise, receivers
from obwire.checks import prima
from obwire.checks import receivers as check
from obwire.checks import states
from stored_states import (A21OI, LOADS, MUX, NEGATIVE, POSITIVE, a21oi_arcs, a21oi_library, mux_arcs, mux_library,
                           stamped, uniform, write_tables)

CASES = Path(__file__).resolve().parent / "cases" / "receivers"
CELL = "sky130_fd_sc_hd__inv_1"
LIBRARY = CASES / f"{CELL}.lib"      # rise C1 and C2 of 4 to 6.1 fF, fall of 0.8 to 1.6 fF, corners all differ
VDD = 1.8
THRESHOLDS = {f"{name}_{edge}": value for edge in ("rise", "fall")
              for name, value in (("slew_lower_threshold_pct", 20.0), ("input_threshold_pct", 50.0),
                                  ("slew_upper_threshold_pct", 80.0))}


def prepare(tmp_path, text=None, listing="# nothing pending\n", cell=CELL, stored=None):
    """A written library in a build folder, with the stored tables it was written from."""
    build = tmp_path / "build"
    (build / "lib" / "tt").mkdir(parents=True)
    path = build / "lib" / "tt" / f"{cell}.lib"
    path.write_text(stamped(LIBRARY.read_text()) if text is None else text)
    if stored is None:
        stored = [{"related": "A", "output": "Y", "sense": "negative_unate", "slews": [0.01, 1.5],
                   "loads": [0.0005, 0.181284],
                   "worst_state": {"rise": uniform({}, [0.01, 1.5], [0.0005, 0.181284]),
                                   "fall": uniform({}, [0.01, 1.5], [0.0005, 0.181284])}}]
    write_tables(states.tables_path(build, "tt", cell), cell, stored)
    (tmp_path / "pending").write_text(listing)
    return build, path


def run(tmp_path, monkeypatch, pin=lambda edge, table: table, model=lambda edge, table: table, **files):
    """The check with ngspice replaced by RC models of the pin and of the written figures."""
    build, path = prepare(tmp_path, **files)
    calls = []

    def simulate(cases, build, workers, kit_name, vdd):
        calls.append(cases)
        return [([check.model_crossings(probe.corners, probe.resistance, pin(case.arc.edge, probe.table), vdd,
                                        case.levels) for probe in case.probes],
                 [check.model_crossings(probe.corners, probe.resistance, model(case.arc.edge, probe.table), vdd,
                                        case.levels) for probe in case.probes]) for case in cases]

    monkeypatch.setattr(check, "simulate", simulate)
    status = check.main([path], build, 1, "a test", listing=tmp_path / "pending")
    return status, calls


def shifted(edge, name, change):
    """Pin figures equal to the written ones but for one capacitance on one edge."""
    def pin(probe_edge, table):
        if probe_edge != edge:
            return table
        values = {"c1": table.c1, "c2": table.c2}
        values[name] = change(values[name])
        return receivers.Receiver(**values)
    return pin


# BOUND

def test_written_figures_pass(tmp_path, monkeypatch, capsys):
    status, calls = run(tmp_path, monkeypatch)
    out = capsys.readouterr().out
    assert status == 0 and "receivers: PASS, 8 of 8 probes" in out
    report = (tmp_path / "build" / "reports" / "receivers.md").read_text().splitlines()
    assert len(calls) == 1 and report[-1].startswith("receivers: PASS, 8 of 8 probes")


@pytest.mark.parametrize("edge, name, change, passes", [
    ("rise", "c1", lambda written: written / 1.0501, False),     # written 5.01 percent above the pin
    ("rise", "c1", lambda written: written / 1.0499, True),
    ("rise", "c1", lambda written: written / 0.9499, False),     # written 5.01 percent below the pin
    ("rise", "c1", lambda written: written / 0.9501, True),
    ("rise", "c2", lambda written: written / 1.0501, False),
    ("rise", "c2", lambda written: written / 0.9499, False),
    ("fall", "c1", lambda written: written - 0.0001001, False),   # written 0.1001 fF above the pin
    ("fall", "c1", lambda written: written - 0.0000999, True),
    ("fall", "c1", lambda written: written + 0.0001001, False),   # written 0.1001 fF below the pin
    ("fall", "c1", lambda written: written + 0.0000999, True),
    ("fall", "c2", lambda written: written - 0.0001001, False),
    ("fall", "c2", lambda written: written + 0.0001001, False),
])
def test_bound(tmp_path, monkeypatch, capsys, edge, name, change, passes):
    status, _ = run(tmp_path, monkeypatch, pin=shifted(edge, name, change))
    out = capsys.readouterr().out
    assert status == (0 if passes else 1)
    assert ("MISS" in out) is not passes
    if not passes:
        assert f"receivers:{CELL}/A/{edge} misses but is not listed" in out
        assert f"{name.upper()} " in out.split(f"receivers:{CELL}/A/{edge}  ")[1]


def test_bound_rules():
    assert check.bound(0.004) == pytest.approx(0.0002)          # 5 percent above 2 fF
    assert check.bound(0.001) == pytest.approx(0.0001)          # 0.1 fF below it
    assert check.misses(0.0042002, 0.004) and check.misses(0.0037998, 0.004)
    assert not check.misses(0.0041998, 0.004) and not check.misses(0.0038002, 0.004)


def test_swapped_c1_and_c2_fail(tmp_path, monkeypatch, capsys):
    status, _ = run(tmp_path, monkeypatch, pin=lambda edge, table: receivers.Receiver(table.c2, table.c1))
    out = capsys.readouterr().out
    assert status == 1
    assert f"receivers:{CELL}/A/rise misses" in out and f"receivers:{CELL}/A/fall misses" in out
    report = (tmp_path / "build" / "reports" / "receivers.md").read_text().splitlines()
    assert report[-1].startswith("receivers: FAIL, 0 of 8 probes")


def test_listed_miss_passes_and_must_agree(tmp_path, monkeypatch, capsys):
    pin = shifted("rise", "c2", lambda written: written * 1.2)
    run(tmp_path, monkeypatch, pin=pin)
    line = next(line.strip() for line in capsys.readouterr().out.splitlines()
                if line.strip().startswith(f"receivers:{CELL}/A/rise"))
    assert "C2 -16.67 percent at 0.01 ns, 0.0005 pF" in line
    status, _ = run(tmp_path / "listed", monkeypatch, pin=pin, listing=line + "\n")
    assert status == 0 and "as listed" in capsys.readouterr().out
    status, _ = run(tmp_path / "stale", monkeypatch, pin=pin, listing=line.replace("-16.67", "-16.60") + "\n")
    assert status == 1 and "is listed with other figures" in capsys.readouterr().out


def test_listed_row_that_passes_must_go(tmp_path, monkeypatch, capsys):
    status, _ = run(tmp_path, monkeypatch, listing=f"receivers:{CELL}/A/fall  an old miss\n")
    assert status == 1 and "no longer misses; remove the row" in capsys.readouterr().out


def test_model_run_that_misses_its_own_figures_fails(tmp_path, monkeypatch, capsys):
    status, _ = run(tmp_path, monkeypatch, model=lambda edge, table: receivers.Receiver(table.c1 * 1.01, table.c2))
    out = capsys.readouterr().out
    assert status == 1 and "cannot be trusted" in out


# WRITTEN LIBRARY

def no_simulation(*arguments):
    raise AssertionError("the check simulated a library it should have refused")


@pytest.mark.parametrize("edit, says", [
    (lambda text: text.replace("receiver_capacitance2_fall", "receiver_capacitance9_fall"), "table missing"),
    (lambda text: text.replace('receiver_capacitance1_fall ("del_1_2_2") {', 'receiver_capacitance1_fall ("del_1_2_2") {{'),
     "parse failed"),
    (lambda text: text.replace('"0.0009000000, 0.0008000000"', '"0.0009000000, 0.0008000000, 0.0007"'),
     "does not match"),
    (lambda text: text.replace('"0.0052000000, 0.0050000000"', '"0.0052000000, nan"'), "not a positive number"),
    (lambda text: text.replace('"0.0052000000, 0.0050000000"', '"0.0052000000, -0.005"'), "not a positive number"),
    (lambda text: text.replace('"0.0052000000, 0.0050000000"', '"0.0052000000, 0.00x5"'), "expected a number"),
])
def test_garbled_or_missing_receivers_fail(tmp_path, monkeypatch, capsys, edit, says):
    monkeypatch.setattr(check, "simulate", no_simulation)
    build, path = prepare(tmp_path, text=edit(stamped(LIBRARY.read_text())))
    assert check.main([path], build, 1, "a test", listing=tmp_path / "pending") == 1
    out = capsys.readouterr().out
    assert "receivers: FAIL:" in out and says in out


def test_library_without_any_receiver_group_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(check, "simulate", no_simulation)
    build, path = prepare(tmp_path, text=stamped((CASES.parent / "liberty" / "small.lib").read_text()))
    assert check.main([path], build, 1, "a test") == 1
    assert "receiver_capacitance1_rise: table missing" in capsys.readouterr().out


def test_no_library_fails(tmp_path, capsys):
    assert check.main([], tmp_path, 1, "a test") == 1
    assert "receivers: FAIL, no Liberty files" in capsys.readouterr().out


def test_missing_library_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(check, "simulate", no_simulation)
    assert check.main([tmp_path / f"{CELL}.lib"], tmp_path, 1, "a test") == 1
    assert "not found" in capsys.readouterr().out


# RC MODEL

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_model_crossings_against_a_numerical_integration(edge):
    corners = receivers.ramp(0.05, 0.2, VDD, edge, THRESHOLDS)
    resistance, figures = 20.0, receivers.Receiver(0.004, 0.006)      # kohm, pF: R C of 80 and 120 ps
    levels = receivers.levels(THRESHOLDS, edge)
    times, volts = zip(*corners)

    def slope(time, node):
        capacitance = figures.c1 if (node[0] - levels[1] * VDD) * (1 if edge == "rise" else -1) < 0 else figures.c2
        return [(np.interp(time, times, volts) - node[0]) / (resistance * capacitance)]

    solution = solve_ivp(slope, (0.0, 1.5), [volts[0]], max_step=1e-4, rtol=1e-10, atol=1e-12, dense_output=True)
    grid = np.linspace(0.0, 1.5, 150001)
    numeric = solution.sol(grid)[0]
    found = check.model_crossings(corners, resistance, figures, VDD, levels)
    for name, level in zip(("first", "middle", "second"), levels):
        crossing = grid[np.argmax((numeric - level * VDD) * (1 if edge == "rise" else -1) >= 0)]
        assert getattr(found, name) == pytest.approx(crossing, abs=2e-5)


def test_fitted_returns_the_capacitances_behind_the_crossings():
    corners = tuple(receivers.ramp(0.05, 0.1, VDD, "fall", THRESHOLDS))
    figures = receivers.Receiver(0.0017, 0.0021)
    probe = check.Probe(0.06, 0.06, 0.001, 30.0, corners, figures)
    levels = receivers.levels(THRESHOLDS, "fall")
    crossings = check.model_crossings(corners, 30.0, figures, VDD, levels)
    found = check.fitted(probe, crossings, VDD, levels, 0.002)
    assert found.c1 == pytest.approx(0.0017, rel=1e-8) and found.c2 == pytest.approx(0.0021, rel=1e-8)


def test_crossing_the_source_never_reaches_fails():
    corners = receivers.ramp(0.05, 0.1, VDD, "rise", THRESHOLDS)
    with pytest.raises(check.ReceiverCheckError, match="never brings"):
        check.model_crossing(corners, 10.0, 0.0, 0.0, 2.0)


def test_probes_cover_both_axes():
    assert check.probe_values([0.01, 0.02, 0.1, 1.0, 10.0]) == [0.01, 0.55, 5.5]     # centre 0.316 in 0.1 to 1
    assert check.probe_values([0.01, 1.5]) == [0.01, 0.755]


def test_probe_source_gives_the_model_pin_the_probe_slew():
    _, arcs = check.written_arcs(LIBRARY, CELL)
    for arc in arcs:
        for probe in check.probes(arc, VDD, THRESHOLDS, 1 / 0.6, 1.0):
            levels = receivers.levels(THRESHOLDS, arc.edge)
            crossings = check.model_crossings(probe.corners, probe.resistance, probe.table, VDD, levels)
            assert crossings.second - crossings.first == pytest.approx(probe.slew, rel=1e-6)
            full = probe.corners[-1][0] - probe.corners[1][0]
            assert probe.resistance * arc.pin_capacitance == pytest.approx(check.LAG * full)


def test_crossing_no_capacitance_can_give_fails():
    corners = tuple(receivers.ramp(0.05, 0.1, VDD, "rise", THRESHOLDS))
    probe = check.Probe(0.06, 0.06, 0.001, 30.0, corners, receivers.Receiver(0.002, 0.002))
    levels = receivers.levels(THRESHOLDS, "rise")
    with pytest.raises(check.ReceiverCheckError, match="no capacitance in pF"):
        check.fitted(probe, check.Crossings(0.01, 0.02, 0.03), VDD, levels, 0.002)     # before the ramp starts


def test_arcs_of_two_cells_on_the_same_pins_run_in_their_own_folders(tmp_path):
    # nor3_1 and inv_1 both have an arc A to Y, and the pool runs them at once.
    arcs = [check.Arc(cell, "A", "Y", "rise", (), (), (), (), 0.002, "negative_unate")
            for cell in ("sky130_fd_sc_hd__nor3_1", "sky130_fd_sc_hd__inv_1")]
    folders = {check.run_folder(tmp_path, arc, kind) for arc in arcs for kind in ("pin", "model")}
    assert len(folders) == 4


# SIDE STATES

LOW, HIGH = (("A1", 0), ("A2", 0)), (("A1", 1), ("A2", 0))


def two_state_rows():
    """B1 falling output, so B1 rising input: A1 low on the first two slews, A1 high on the last."""
    rows = uniform(dict(LOW))
    rows[2] = [dict(HIGH) for _ in LOADS]
    return rows


def by_state(scales):
    """A simulate that gives the pin of a probe with several states the written figures scaled by
    scales[state] = (c1, c2), and every other pin the written figures."""
    calls = []

    def simulate(cases, build, workers, kit_name, vdd):
        calls.append(cases)
        found = []
        for case in cases:
            pins, models = [], []
            for probe in case.probes:
                c1, c2 = scales[probe.state] if len(probe.states) > 1 else (1.0, 1.0)
                pin = receivers.Receiver(probe.table.c1 * c1, probe.table.c2 * c2)
                pins.append(check.model_crossings(probe.corners, probe.resistance, pin, vdd, case.levels))
                models.append(check.model_crossings(probe.corners, probe.resistance, probe.table, vdd, case.levels))
            found.append((pins, models))
        return found
    return simulate, calls


def run_states(tmp_path, monkeypatch, scales, **files):
    simulate, calls = by_state(scales)
    build, path = prepare(tmp_path, **files)
    monkeypatch.setattr(check, "simulate", simulate)
    return check.main([path], build, 1, "a test", listing=tmp_path / "pending"), calls


@pytest.mark.parametrize("scales", [{LOW: (1.04, 0.9), HIGH: (0.9, 1.04)}, {LOW: (0.9, 1.04), HIGH: (1.04, 0.9)}],
                         ids=["C1 of LOW", "C1 of HIGH"])
def test_a_probe_with_two_states_is_driven_in_both_and_takes_each_largest(tmp_path, monkeypatch, capsys, scales):
    # Either state alone misses by 10 percent on one capacitance; the largest of each meets the written tables.
    status, calls = run_states(tmp_path, monkeypatch, scales, text=a21oi_library(), cell=A21OI,
                               stored=a21oi_arcs(two_state_rows()))
    assert status == 0, capsys.readouterr().out
    driven = [(case.arc.related, case.arc.edge, probe.slew, probe.load, probe.state)
              for case in calls[0] for probe in case.probes]
    both = [item for item in driven if item[:3] == ("B1", "rise", 1.0)]
    assert len(both) == 2 * 3 and {item[4] for item in both} == {LOW, HIGH}
    assert len(driven) == 3 * 2 * 9 + 3
    report = (tmp_path / "build" / "reports" / "receivers.md").read_text()
    wider = LOW if scales[LOW][1] > 1 else HIGH
    assert f"| B1->Y rise | {states.text(wider)} | 1 |" in report.replace("a21oi_2 ", "")


def test_a_probe_that_misses_in_every_state_still_misses(tmp_path, monkeypatch, capsys):
    status, _ = run_states(tmp_path, monkeypatch, {LOW: (0.9, 0.9), HIGH: (0.94, 0.9)}, text=a21oi_library(),
                           cell=A21OI, stored=a21oi_arcs(two_state_rows()))
    assert status == 1 and "receivers:sky130_fd_sc_hd__a21oi_2/B1/rise misses but is not listed" in \
        capsys.readouterr().out


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["wider second", "wider first"])
def test_largest_takes_each_capacitance_and_keeps_the_state_of_the_largest_c2(order):
    arc = side_arc()
    probe = check.Probe(0.06, 0.06, 0.001, 30.0, (), receivers.Receiver(0.002, 0.002), (LOW, HIGH))
    rows = [check.Row(arc, replace(probe, state=LOW), 0.05, receivers.Receiver(0.003, 0.001), probe.table),
            check.Row(arc, replace(probe, state=HIGH), 0.07, receivers.Receiver(0.002, 0.004), probe.table)]
    found = check.largest([rows[k] for k in order])
    assert found.pin == receivers.Receiver(0.003, 0.004) and found.pin_slew == 0.07 and found.probe.state == HIGH


def test_largest_of_no_rows_fails():
    with pytest.raises(check.ReceiverCheckError, match="driven in no state"):
        check.largest([])


def test_receivers_without_stored_states_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(check, "simulate", no_simulation)
    stored = a21oi_arcs(two_state_rows())
    del stored[2]["worst_state"]
    build, path = prepare(tmp_path, text=a21oi_library(), cell=A21OI, stored=stored)
    assert check.main([path], build, 1, "a test", listing=tmp_path / "pending") == 1
    assert "receivers: FAIL:" in (out := capsys.readouterr().out) and "worst_state must hold" in out


def test_receivers_of_a_library_written_from_other_tables_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(check, "simulate", no_simulation)
    build, path = prepare(tmp_path)
    path.write_text(stamped(LIBRARY.read_text(), revision="fedcba9"))
    assert check.main([path], build, 1, "a test", listing=tmp_path / "pending") == 1
    assert "write the Liberty again" in capsys.readouterr().out


def side_plan():
    candidates = [arcs.Candidate(state, "rise", "fall") for state in (LOW, HIGH)]
    arc = arcs.Arc("B1", "Y", "negative_unate", candidates)
    return SimpleNamespace(arcs=[SimpleNamespace(arc=arc)])


def side_arc():
    return check.Arc(A21OI, "B1", "Y", "rise", (0.01, 1.5), (0.0005, 0.18), ((1, 1), (1, 1)), ((1, 1), (1, 1)),
                     0.004, "negative_unate")


def test_pin_is_driven_in_the_probe_state():
    probe = check.Probe(0.06, 0.06, 0.001, 30.0, (), receivers.Receiver(0.002, 0.002), (LOW, HIGH), HIGH)
    assert check.side_alters(side_arc(), side_plan(), probe, 1.8) == ["alter vside_a1 dc=1.8", "alter vside_a2 dc=0"]


@pytest.mark.parametrize("state", [None, (("A1", 1), ("A2", 1)), (("A1", 0),)])
def test_pin_state_the_netlist_does_not_sensitise_fails(state):
    probe = check.Probe(0.06, 0.06, 0.001, 30.0, (), receivers.Receiver(0.002, 0.002), (LOW,), state)
    with pytest.raises(check.ReceiverCheckError, match="not one of the kit netlist's sensitising states"):
        check.side_alters(side_arc(), side_plan(), probe, 1.8)


def test_probe_without_a_state_fails(tmp_path):
    probe = check.Probe(0.06, 0.06, 0.001, 30.0, (), receivers.Receiver(0.002, 0.002))
    case = check.Case(side_arc(), (0.2, 0.5, 0.8), 1.0, (probe,))
    with pytest.raises(check.ReceiverCheckError, match="no side state"):
        check.driven(case)


def test_rows_of_a_cell_not_checked_are_left_as_they_stand(tmp_path, monkeypatch, capsys):
    other = "receivers:sky130_fd_sc_hd__nor3_1/A/fall  a miss of a cell outside this run"
    status, _ = run(tmp_path, monkeypatch, listing=other + "\n")
    out = capsys.readouterr().out
    assert status == 0 and "1 receivers rows of cells not checked here" in out and "nor3_1/A/fall" in out
    status, _ = run(tmp_path / "both", monkeypatch, listing=f"{other}\nreceivers:{CELL}/A/fall  an old miss\n")
    assert status == 1 and f"receivers:{CELL}/A/fall is listed but no longer misses" in capsys.readouterr().out


def test_missing_pending_list_still_fails(tmp_path, monkeypatch, capsys):
    build, path = prepare(tmp_path)
    monkeypatch.setattr(check, "simulate", lambda cases, *rest: [
        ([check.model_crossings(p.corners, p.resistance, p.table, VDD, case.levels) for p in case.probes],) * 2
        for case in cases])
    assert check.main([path], build, 1, "a test", listing=tmp_path / "nowhere") == 1
    assert "is missing" in capsys.readouterr().out


def test_listed_cell_reads_keys_and_messages():
    assert check.listed_cell("receivers:sky130_fd_sc_hd__inv_1/A/rise  a reason") == "sky130_fd_sc_hd__inv_1"
    assert check.listed_cell("receivers:sky130_fd_sc_hd__inv_1/A/rise is listed but no longer misses") == \
        "sky130_fd_sc_hd__inv_1"
    assert check.listed_cell("signoff/pending is missing") is None
    assert check.listed_cell("") is None


# NON-UNATE SELECT

@pytest.mark.parametrize("scales", [{POSITIVE: (1.04, 0.9), NEGATIVE: (0.9, 1.04)},
                                    {POSITIVE: (0.9, 1.04), NEGATIVE: (1.04, 0.9)}], ids=["negative wider", "positive wider"])
def test_a_select_probe_is_driven_in_each_cause_its_receiver_stands_for(tmp_path, monkeypatch, capsys, scales):
    receiver_rise = uniform(dict(POSITIVE))
    receiver_rise[2] = [dict(NEGATIVE) for _ in LOADS]
    status, calls = run_states(tmp_path, monkeypatch, scales, text=mux_library(), cell=MUX,
                               stored=mux_arcs(None, receiver_rise))
    assert status == 0, capsys.readouterr().out
    found = [(case.arc.edge, probe.slew, probe.state) for case in calls[0] for probe in case.probes
             if case.arc.related == "S"]
    assert {state for edge, slew, state in found if (edge, slew) == ("rise", 1.0)} == {POSITIVE, NEGATIVE}
    assert {state for edge, slew, state in found if (edge, slew) == ("rise", 0.255)} == {POSITIVE}
    report = (tmp_path / "build" / "reports" / "receivers.md").read_text()
    wider = POSITIVE if scales[POSITIVE][1] > 1 else NEGATIVE
    output = "rise" if wider == POSITIVE else "fall"
    assert f"| mux2_1 S->X rise | {states.text(wider)} (X {output}) | 1 |" in report


def test_a_select_without_its_receiver_states_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(check, "simulate", no_simulation)
    stored = mux_arcs()
    del stored[2]["receiver_state"]
    status, _ = run(tmp_path, monkeypatch, text=mux_library(), cell=MUX, stored=stored)
    out = capsys.readouterr().out
    assert status == 1 and "receivers: FAIL:" in out and "name no state for its rise receiver tables" in out


# A CELL WITH TWO OUTPUTS

FA = "sky130_fd_sc_hd__fa_1"
FA_STATE = (("B", 0), ("CIN", 0))


def two_output_plan(shipped_loads):
    ports = arcs.ports(f".subckt {FA} A B CIN VGND VNB VPB VPWR COUT SUM\n.ends\n", ["COUT", "SUM"])
    arc = arcs.Arc("A", "SUM", "non_unate", [arcs.Candidate(FA_STATE, "rise", "rise")])
    setting = SimpleNamespace(models="models.spice", netlist="cell.spice", temperature=25.0)
    return SimpleNamespace(setting=setting, ports=ports, arcs=[SimpleNamespace(arc=arc, shipped_loads=shipped_loads)])


def two_output_pin_job(tmp_path, shipped_loads):
    arc = check.Arc(FA, "A", "SUM", "rise", (0.01, 1.5), (0.0005, 0.15), ((1, 1), (1, 1)), ((1, 1), (1, 1)),
                    0.003, "non_unate")
    probe = check.Probe(0.06, 0.06, 0.001, 30.0, ((0.0, 0.0), (0.05, 0.0), (0.15, 1.8)),
                        receivers.Receiver(0.002, 0.002), (FA_STATE,), FA_STATE)
    return check.pin_job(arc, two_output_plan(shipped_loads), tmp_path, VDD, (0.2, 0.5, 0.8), [probe])


def test_the_pin_run_loads_the_output_it_does_not_time(tmp_path):
    deck = two_output_pin_job(tmp_path, [0.0013, 0.0005, 0.15]).deck
    assert "cload pin_sum 0 1f" in deck
    assert "\ncother_cout pin_cout 0 5e-16\n" in deck and "cother_sum" not in deck


def test_the_pin_run_without_a_load_for_the_other_output_fails(tmp_path):
    with pytest.raises(characterise.CharacterisationError, match="COUT need a load"):
        two_output_pin_job(tmp_path, [0.0, 0.15])
