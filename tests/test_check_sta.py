import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from obwire import kit as kit_module
from obwire import measure
from obwire.checks import pi, prima_proof, sta
from obwire.corners import corner as find_corner
from obwire.liberty import read as liberty_read
from obwire.wires import sta as testbench
from obwire.wires.network import RCNetwork, Resistor
from obwire.wires.spef import Pin, write_spef

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sta"
SAMPLE = ROOT / "samples" / "sky130_fd_sc_hd__buf_8.tt.lib"
SHIPPED = kit_module.open_kit().liberty("tt_025C_1v80")
BUF = "sky130_fd_sc_hd__buf_8"
REFERENCE = (0.1, 0.05, 0.12, 0.06)      # ns: driver delay, pin slew, far arrival, far slew
HEADER = liberty_read.read_header(SAMPLE)
LEVELS = sta.threshold_levels(HEADER)
FIGURE_INDEX = {"driver delay": 0, "pin slew": 1, "far arrival": 2, "far slew": 3}


def row(prima=REFERENCE, dmp=REFERENCE, reference=REFERENCE, capacitor=None, wire="met1_w0p14_l100", slew=0.1,
        related="A", edge="rise", problems=(), axes=()):
    point = sta.Point(BUF, related, "X", wire, slew, edge, edge)
    figures = {"prima": sta.NetFigures(*prima), "dmp_ceff_elmore": sta.NetFigures(*dmp),
               "ccs_ceff": sta.NetFigures(*REFERENCE)}
    empty = np.zeros(2)
    files = sta.Files((SAMPLE,), Path("w.spef"), Path("w.v"), Path("w.tcl"), Path("w.log"))
    return sta.Row(point, "positive_unate", sta.NetFigures(*reference), sta.NetFigures(*(capacitor or reference)),
                   figures, None, list(problems), list(axes), (0.0105, 0.0105), sta.Waveform(empty, empty, empty),
                   sta.Waveform(empty, empty, empty), 0.001, files)


def changed(name, value, base=REFERENCE):
    values = list(base)
    values[FIGURE_INDEX[name]] = value
    return tuple(values)


def tail(text=None):
    _, figures = testbench.split_log(text or (CASES / "good.log").read_text(), True)
    return figures


def parse(text):
    return sta.parse_figures(text, BUF, [0.1], LEVELS)


# GATE

@pytest.mark.parametrize("name", sta.GATED)
@pytest.mark.parametrize("reference, value, passes", [
    (0.1, 0.1049, True), (0.1, 0.1051, False), (0.1, 0.0951, True), (0.1, 0.0949, False),      # 5 percent
    (0.02, 0.0219, True), (0.02, 0.0221, False), (0.02, 0.0181, True), (0.02, 0.0179, False),  # 2 ps
])
def test_gate_just_past_each_bound(name, reference, value, passes):
    base = changed(name, reference)
    assert row(prima=changed(name, value, base), reference=base).passes is passes


def test_pin_slew_is_listed_not_gated(tmp_path):
    missed = row(prima=changed("pin slew", 0.06))
    assert missed.passes
    lines = sta.pin_slew_lines([missed])
    assert lines[0].startswith(f"sta_pin_slew:{BUF}/A/rise  prima pin slew misses")
    listing = tmp_path / "pending"
    listing.write_text("")
    assert not sta.judge([missed], listing).passes
    listing.write_text(lines[0] + "\n")
    assert sta.judge([missed], listing).passes


@pytest.mark.parametrize("order", [1, -1])
def test_worst_row_in_both_orders(order):
    small = row(prima=changed("far slew", 0.063), wire="met1_w0p14_l100")
    large = row(prima=changed("far slew", 0.066), wire="met2_w0p14_l100")
    found, comparison = sta.worst([small, large][::order], "prima")
    assert found is large and comparison.name == "far slew"


# PROOF

def test_proof_hook_decides_nothing_yet():
    missed = row(prima=changed("far slew", 0.07))
    sta.judge_prima(missed)
    assert missed.proof is None and not missed.passes


@pytest.mark.parametrize("dmp, passes", [(REFERENCE, True), (changed("far arrival", 0.1261), False)])
def test_proven_row_stands_on_dmp(dmp, passes):
    missed = row(prima=changed("far slew", 0.07), dmp=dmp)
    sta.judge_prima(missed, lambda case: prima_proof.Proof("tool: OpenSTA prima misreads the fall"))
    assert missed.passes is passes
    assert sta.proven_lines([missed])[0].startswith(f"sta:{BUF}/A/rise  tool: OpenSTA prima misreads the fall")


def test_proof_with_another_reason_fails():
    missed = row(prima=changed("far slew", 0.07))
    with pytest.raises(sta.StaCheckError, match="must start with"):
        sta.judge_prima(missed, lambda case: prima_proof.Proof("our vectors"))


def test_axis_failure_is_never_proven():
    outside = row(axes=["load 0.6 pF lies outside the axis"])
    sta.judge_prima(outside, lambda case: pytest.fail("the hook was asked"))
    assert not outside.passes


# RECEIVER AS ITS CAPACITANCE

def receiver_library(tmp_path, rise="0.002021228", fall="0.002034844"):
    """The sample's buf_8 renamed to the receiver, whose input is also A, with the given pin capacitances."""
    text = SAMPLE.read_text().replace(f'cell ("{BUF}")', f'cell ("{sta.RECEIVER}")', 1)
    for name, value in (("rise_capacitance", rise), ("fall_capacitance", fall)):
        lines = re.findall(rf"\b{name} : [0-9.e-]+;", text)
        assert len(lines) == 1
        text = text.replace(lines[0], "" if value is None else f"{name} : {value};")
    path = tmp_path / "receiver.lib"
    path.write_text(text)
    return path


def sample_capacitance() -> float:
    return float(re.search(r"\n\s*capacitance : ([0-9.e-]+);", SAMPLE.read_text()).group(1))


@pytest.mark.parametrize("rise, fall", [(0.002021228, 0.002034844), (0.002034844, 0.002021228)])
def test_capacitor_follows_the_far_end_edge(tmp_path, rise, fall):
    capacitance, edges = sta.receiver_capacitances(receiver_library(tmp_path, f"{rise}", f"{fall}"))
    assert capacitance == sample_capacitance() and edges == {"rise": rise, "fall": fall}
    receiver = sta.Receiver(tmp_path / "receiver.lib", None, tmp_path / "receiver.spice", capacitance, edges)
    for input_edge, far_edge, written in (("rise", "rise", rise), ("fall", "rise", rise), ("rise", "fall", fall),
                                          ("fall", "fall", fall)):
        point = sta.Point(BUF, "A", "X", "met1_w0p14_l100", 0.1, input_edge, far_edge)
        assert sta.capacitor_farads(receiver, point) == pytest.approx(written * 1e-12, rel=1e-12)


@pytest.mark.parametrize("missing", ["rise", "fall"])
def test_receiver_without_an_edge_capacitance_fails_naming_the_pin(tmp_path, missing):
    path = receiver_library(tmp_path, **{missing: None})
    with pytest.raises(sta.StaCheckError, match=f"{sta.RECEIVER} pin A has no {missing}_capacitance"):
        sta.receiver_capacitances(path)


def test_receiver_library_without_the_receiver_fails(tmp_path):
    with pytest.raises(liberty_read.LibertyError):
        sta.receiver_capacitances(SAMPLE)


@pytest.mark.parametrize("real, capacitor, share", [(0.1336, 0.1441, -0.0105), (0.1441, 0.1336, 0.0105)])
def test_receiver_share_is_real_less_capacitor(real, capacitor, share):
    found = row(reference=changed("far slew", real), capacitor=changed("far slew", capacitor)).shares
    assert list(found) == list(sta.GATED)
    assert found["far slew"] == pytest.approx(share, abs=1e-12)
    assert found["driver delay"] == 0.0 and found["far arrival"] == 0.0


@pytest.mark.parametrize("prima, counted", [
    (changed("far slew", 0.0669), True),           # within 5 percent of the capacitor run's 0.07 ns
    (changed("far slew", 0.0736), False),          # just past it
    (REFERENCE, False),                            # meets the real receiver
])
def test_rows_missed_by_the_receiver_share(prima, counted):
    missed = row(prima=prima, capacitor=changed("far slew", 0.07))
    assert missed.receiver_miss is counted
    assert bool(sta.receiver_lines([missed])) is counted


def test_proven_row_counts_the_stand_in_against_the_capacitor():
    proven = row(prima=changed("far slew", 0.09), dmp=changed("far slew", 0.07), capacitor=changed("far slew", 0.07))
    assert not proven.receiver_miss
    sta.judge_prima(proven, lambda case: prima_proof.Proof("tool: OpenSTA prima misreads the fall"))
    assert proven.receiver_miss and not proven.passes


def test_case_carries_the_capacitor_run():
    found = sta.case(row(capacitor=changed("driver delay", 0.11)))
    assert found.capacitor.ngspice.pin_delay == 0.11 and found.ngspice.pin_delay == 0.1


# SLEWS

AXIS = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]


def kinked(first: float, second: float) -> list[list[float]]:
    """One load column with a kink of `first` at node 1 and of `second` at node 4."""
    values = []
    for x in AXIS:
        values.append([first * max(x - 1, 0) + second * max(x - 4, 0)])
    return values


@pytest.mark.parametrize("first, second, middle", [(2.0, 1.0, 0.5), (1.0, 2.0, 3.5), (1.0, 1.0, 0.5)])
def test_most_curved_interval_in_both_orders(first, second, middle):
    assert sta.arc_slews(AXIS, [kinked(first, second)]) == (middle, 5.5)


def test_last_interval_is_not_the_curved_one():
    table = [[max(x - 5, 0) * 10] for x in AXIS]
    assert sta.arc_slews(AXIS, [table])[0] == 4.5


def test_curvature_reads_both_tables():
    assert sta.arc_slews(AXIS, [kinked(1.0, 0.0), kinked(0.0, 3.0)])[0] == 3.5


def test_short_axis_fails():
    with pytest.raises(sta.StaCheckError, match="three points"):
        sta.arc_slews([0.0, 1.0], [[[0.0], [1.0]]])


# GUARDS

@pytest.mark.parametrize("slew, load, fails", [
    (0.01, 0.0105, False), (0.0099, 0.0105, True), (14.0864, 0.0105, True), (0.01, 5.0001, True),
    (0.01, 0.00049, True)])
def test_axes_just_outside(slew, load, fails):
    axes = ([0.01, 14.08633], [0.0005, 5.0])
    assert bool(sta.axis_problems(axes, (load, load), slew)) is fails


def test_highest_reported_load_is_tested():
    assert sta.axis_problems(([0.01, 1.0], [0.0005, 0.01]), (0.009, 0.0101), 0.1)


@pytest.mark.parametrize("voltage, fails", [("0.4999", False), ("0.4998", True)])
def test_driver_trace_against_the_edge(voltage, fails):
    text = tail().replace("VDrvr 0.9500", f"VDrvr {voltage}")
    _, traces = parse(text)
    problems = sta.trace_problems(traces[(0.1, "rise")], "rise", LEVELS["rise"])
    assert bool(problems) is fails


def test_prima_far_end_stopping_at_70_percent_fails():
    text = tail().replace("ccs_measure: node 1 cross 1.44 0.092\n", "")
    _, traces = parse(text)
    problems = sta.trace_problems(traces[(0.1, "rise")], "rise", LEVELS["rise"])
    assert problems == ["prima's far node never crosses 1.44 V"]
    assert not sta.trace_problems(traces[(0.1, "fall")], "fall", LEVELS["fall"])


def test_missing_trace_fails():
    assert sta.trace_problems(None, "rise", LEVELS["rise"]) == ["prima printed no rise trace"]


def test_ngspice_far_end_stopping_at_70_percent_fails():
    corner = find_corner("tt")
    setting = pi.Bench(corner, HEADER, 1 / 0.6, Path("models"), {})
    point = sta.Point(BUF, "A", "X", "met1_w0p14_l100", 0.1, "rise", "rise")
    ramp = pi.ramp(0.0, corner.vdd, 0.1, setting.ratio)
    time = np.linspace(0, 2.0, 4001)
    signals = {"input": np.interp(time, np.array(ramp[0::2]) * 1e9, ramp[1::2]),
               "pin": corner.vdd * (1 - np.exp(-np.clip(time - 0.1, 0, None) / 0.05))}
    signals["far"] = signals["pin"].copy()
    figures = sta.reference_figures(time, signals, point, setting)
    assert figures.far_arrival == pytest.approx(figures.pin_delay)
    signals["far"] = 0.7 * signals["pin"]
    with pytest.raises(measure.MeasureError, match="rail"):
        sta.reference_figures(time, signals, point, setting)


# OPENSTA LOG

def test_good_log_reads():
    log, figures = testbench.read_testbench((CASES / "good.log").read_text(), "met1_w0p14_l100",
                                            testbench.Driver("A", "X", ()), 0.008486,
                                            Path("/lib/tt/sky130_fd_sc_hd__buf_8.lib"), figures=True)
    assert log.total == [(0.010507, 0.010521)]
    values, traces = parse(figures)
    assert values[("dmp_ceff_elmore", 0.1, "fall")].far_slew == 0.01848
    assert traces[(0.1, "rise")].crossings == ((0.36, 0.066), (0.9, 0.08), (1.44, 0.092))
    assert (traces[(0.1, "fall")].least_ceff, traces[(0.1, "fall")].largest_ceff) == (0.006, 0.01)


def test_partially_annotated_net_fails():
    with pytest.raises(testbench.StaError, match="u_drv/X is not fully annotated"):
        testbench.read_testbench((CASES / "partial.log").read_text(), "met1_w0p14_l100",
                                 testbench.Driver("A", "X", ()), 0.008486,
                                 Path("/lib/tt/sky130_fd_sc_hd__buf_8.lib"), figures=True)


@pytest.mark.parametrize("old, new, message", [
    ("VDrvr 0.5000 Idrvr", "VDrvr nan Idrvr", "cannot parse"),
    ("ccs_measure: node 0 cross 0.36 0.065", "ccs_measure: node 0 crossed 0.36 0.065", "cannot parse"),
    ("FIGURE ccs_ceff 0.1 fall 0.119797 0.019090 0.120322 0.019320\n", "", "no figures for ccs_ceff fall"),
    ("FIGURE prima 0.1 rise 0.085449", "FIGURE prima 0.1 rise ", "cannot parse"),
    ("END dmp_ceff_elmore 0.1\n", "", "opens inside"),
    ("BEGIN ccs_ceff 0.1\n", "BEGIN ccs_ceff 0.1\nWarning: 1652 pin not found\n", "complained"),
    ("FIGURE prima 0.1 rise 0.085449", "FIGURE prima 0.1 rise 0.087449", "gate delay"),
])
def test_garbled_or_missing_figures_fail(old, new, message):
    text = tail()
    assert text.count(old) == 1
    with pytest.raises(sta.StaCheckError, match=message):
        parse(text.replace(old, new))


def test_missing_opensta_fails_naming_it(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert sta.main(tmp_path) == 1
    assert "OpenSTA (sta) is not on PATH" in capsys.readouterr().out
    with pytest.raises(sta.StaCheckError, match="OpenSTA"):
        sta.time_arc(tmp_path / "w.spef", BUF, "A", [SAMPLE], [0.1], tmp_path)


def test_driver_from_library():
    driver, sense = sta.driver_from_library(SAMPLE, BUF, "A")
    assert (driver, sense) == (testbench.Driver("A", "X", (), ()), "positive_unate")


def test_opensta_run_is_read_whole(tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    nodes = ["drv", "t1", "t2", "far"]
    network = RCNetwork("w1", "drv", "far", [Resistor(a, b, 100.0) for a, b in zip(nodes, nodes[1:])],
                        dict(zip(nodes, [10e-15, 20e-15, 20e-15, 10e-15])))
    spef = write_spef(tmp_path / "w1.spef", network, "wire_tb", "w1", Pin("u_drv", "X", BUF),
                      Pin("u_rcv", "A", sta.RECEIVER))
    # prima stops on a library without VDD in its voltage_map, so the receiver's shipped copy gains one.
    receiver = tmp_path / "receiver.lib"
    receiver.write_text(SHIPPED.read_text().replace('voltage_map("VSS", 0.0000000000);',
                                                    'voltage_map("VSS", 0.0000000000);\n    voltage_map("VDD", 1.8);', 1))
    timing = sta.time_arc(spef, BUF, "A", [SAMPLE, receiver], [0.1, 1.0], tmp_path / "sta")
    assert len(timing.figures) == 12 and len(timing.traces) == 4
    # the wire's 60 fF and the shipped inv_1 A fall_capacitance, the smaller of its two edges
    assert timing.wire.total_capacitance[0] == pytest.approx(0.06 + 0.002214, abs=1e-5)
    dmp = timing.figures[("dmp_ceff_elmore", 0.1, "rise")]
    assert dmp.far_arrival > dmp.pin_delay > 0


# MOVES AGAINST THE EDGE

def fall_block(late_move):
    block = sta.Block("fall", {"u_drv/X": 0, f"u_rcv/{sta.RECEIVER_PIN}": 1})
    voltages = [1.8, 1.5, 1.0, 0.5, 0.2, 0.1]
    if late_move:
        voltages += [0.1002, 0.05]                      # after the far node's last crossing at 1.004 ns
    else:
        voltages[2] = 1.5002                            # before it
    block.samples = [(1.0 + 0.001 * k, 0.01, volts, -0.1) for k, volts in enumerate(voltages)]
    block.crossings = [(1, 1.44, 1.0015), (1, 0.9, 1.0025), (1, 0.36, 1.004)]
    block.gate = (0.1, 0.05)
    return block


def test_a_move_against_the_edge_after_the_far_end_settles_is_not_held():
    trace = sta.summarise([fall_block(late_move=True)], "fall")
    assert trace.against == 0.0
    assert not sta.trace_problems(trace, "fall", (0.36, 0.9, 1.44))


def test_a_move_against_the_edge_before_the_far_end_settles_fails():
    trace = sta.summarise([fall_block(late_move=False)], "fall")
    assert trace.against == pytest.approx(0.0002)
    assert any("against the fall" in problem for problem in sta.trace_problems(trace, "fall", (0.36, 0.9, 1.44)))
