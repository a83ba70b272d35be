import math
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

from obwire.checks import prima_proof
from obwire.checks.sta import NetFigures

ROOT = Path(__file__).resolve().parents[1]
SAMPLE = ROOT / "samples" / "sky130_fd_sc_hd__buf_8.tt.lib"
BUF = "sky130_fd_sc_hd__buf_8"
MIRROR_TOLERANCE = 0.0001    # ns

TABLE = '''
                fall_transition ("delay_template") {
                    index_1("0.01, 0.03, 0.1");
                    index_2("0.001, 0.01, 0.5");
                    values("0.02, 0.05, 1.01", \\
                           "0.03, 0.06, 1.03", \\
                           "0.05, 0.09, 1.10");
                }
                rise_transition ("delay_template") {
                    index_1("0.01, 0.03, 0.1");
                    index_2("0.001, 0.01, 0.5");
                    values("0.02, 0.05, 2.01", \\
                           "0.03, 0.06, 2.03", \\
                           "0.05, 0.09, 2.10");
                }
'''


@dataclass(frozen=True)
class Trace:
    nodes: dict
    matrices: dict
    times: tuple = field(default_factory=tuple)


# DRIVE RESISTANCE AND STEP

def test_drive_resistance_at_zero_slew_and_largest_load():
    # 1.01 ns at 10 ps and 1.03 ns at 30 ps extrapolate to 1.0 ns at zero slew, over 0.5 pF.
    assert prima_proof.drive_resistance(TABLE, "fall") == pytest.approx(2.0)
    assert prima_proof.drive_resistance(TABLE, "rise") == pytest.approx(4.0)


def test_lengthened_step_changes_only_the_largest_load_of_one_edge():
    longer = prima_proof.lengthen_step(TABLE, "fall", 4.0)
    assert prima_proof.drive_resistance(longer, "fall") == pytest.approx(8.0)
    assert prima_proof.drive_resistance(longer, "rise") == pytest.approx(4.0)
    assert prima_proof.table_rows(longer, longer.index("fall_transition"))[2] == [
        [0.02, 0.05, 4.04], [0.03, 0.06, 4.12], [0.05, 0.09, 4.4]]


def test_step_tables_missing_or_garbled_fail():
    with pytest.raises(prima_proof.ProofError, match="no fall_transition"):
        prima_proof.drive_resistance(TABLE.replace("fall_transition", "fall_power"), "fall")
    with pytest.raises(prima_proof.ProofError, match="not 3 by 3"):
        prima_proof.drive_resistance(TABLE.replace('"0.03, 0.06, 1.03", \\', '"0.03, 0.06", \\'), "fall")


def test_trace_step_needs_enough_steps():
    assert prima_proof.trace_step(Trace({}, {}, tuple(0.5 + 0.001 * k for k in range(21)))) == pytest.approx(0.001)
    with pytest.raises(prima_proof.ProofError, match="too few"):
        prima_proof.trace_step(Trace({}, {}, (0.5, 0.501)))


# REPLAY

def lumped_case(current_ma=0.18, farads=10e-15, edge="rise", step=0.0005):
    # prima's unreduced one-node network: the node with its 1e-6 S, and the port row that copies it.
    g = [[prima_proof.LEAK, 0.0], [1.0, -1.0]]
    c = [[farads, 0.0], [0.0, 0.0]]
    b = [[1.0], [0.0]]
    trace = Trace({"u_drv/X": 0, "u_rcv/A": 0}, {"G": g, "C": c, "B": b},
                  tuple(0.1 + step * k for k in range(400)))
    time = np.array([0.0, 0.1, 0.1000001, 1.0])
    sign = 1.0 if edge == "rise" else -1.0
    current = sign * np.array([0.0, 0.0, current_ma, current_ma])
    pin = np.array([0.0, 0.0, 1.8, 1.8]) if edge == "rise" else np.array([1.8, 1.8, 0.0, 0.0])
    figures = NetFigures(0.05, 0.06, 0.05, 0.06)
    return prima_proof.Case("sky130_fd_sc_hd__buf_8", "A", "X", "positive_unate", edge, edge, "met1_w0p14_l100", 0.1,
                            (SAMPLE,), Path("w.spef"), Path("w.v"), Path("w.tcl"), Path("w.log"), (0.01, 0.01),
                            figures, time, pin, current, 0.001, figures, trace, (), figures, figures, 0.1)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_replay_of_a_constant_current_into_one_capacitor(edge):
    # 0.18 mA into 10 fF is 18 V/ns, so 50 percent after 50 ps and 20 to 80 percent in 60 ps. prima's
    # march adds two steps of 0.5 ps: each step takes the current of the step before, and its first
    # step moves half as far, because it starts with both past states equal.
    played = prima_proof.replay(lumped_case(edge=edge), 0.0005, leak=False)
    assert played.pin_delay == pytest.approx(0.05 + 2 * 0.0005, abs=1e-6)
    assert played.pin_slew == pytest.approx(0.06, abs=1e-6)
    assert played.far_arrival == played.pin_delay


def test_replay_leak_slows_a_rise():
    # 1e-6 S on 10 fF is a 10 ns time constant, so a 0.9 V crossing comes a few femtoseconds later.
    case = lumped_case(current_ma=0.018)
    assert prima_proof.replay(case, 0.0005).pin_delay > prima_proof.replay(case, 0.0005, leak=False).pin_delay


def test_replay_needs_the_pins_and_matrices():
    case = lumped_case()
    broken = prima_proof.Case(**{**case.__dict__, "trace": Trace({"u_drv/X": 0}, case.trace.matrices,
                                                                 case.trace.times)})
    with pytest.raises(prima_proof.ProofError, match="names nodes"):
        prima_proof.replay(broken, 0.0005)
    garbled = prima_proof.Case(**{**case.__dict__, "trace": Trace(case.trace.nodes, {"G": [[1.0]]},
                                                                  case.trace.times)})
    with pytest.raises(prima_proof.ProofError, match="lacks C, B"):
        prima_proof.replay(garbled, 0.0005)


def test_replay_is_limited_by_count():
    with pytest.raises(prima_proof.ProofError, match="more than"):
        prima_proof.replay(lumped_case(), 1e-6)


# PROOF

def test_no_trace_is_no_proof():
    case = lumped_case()
    assert prima_proof.prove(prima_proof.Case(**{**case.__dict__, "trace": None})) is None
    assert prima_proof.prove(prima_proof.Case(**{**case.__dict__, "input_time": math.nan})) is None


@pytest.mark.parametrize("value, passes", [(0.0524, True), (0.0526, False), (0.0476, True), (0.0474, False)])
def test_gated_bound_just_past_five_percent(value, passes):
    reference = NetFigures(0.05, 0.06, 0.05, 0.06)
    assert (not prima_proof.gated_misses(NetFigures(value, 0.06, 0.05, 0.06), reference)) is passes


# REPLAY REFERENCE

def with_capacitor_run(case, figures, current_ma=0.09):
    sign = 1.0 if case.output_edge == "rise" else -1.0
    run = prima_proof.CapacitorRun(figures, case.time, case.pin, sign * np.array([0.0, 0.0, current_ma, current_ma]),
                                   case.input_time)
    return prima_proof.Case(**{**case.__dict__, "capacitor": run})


@pytest.mark.parametrize("far_slew", [0.0629, 0.0571])
def test_replay_meets_the_real_receiver_where_its_share_is_under_the_bound(far_slew):
    case = with_capacitor_run(lumped_case(), NetFigures(0.05, 0.06, 0.05, far_slew))
    source, run = prima_proof.replay_source(case)
    assert source is case and run == "ngspice"
    played = prima_proof.replay(source, 0.0005, leak=False)
    assert not prima_proof.gated_misses(played, case.ngspice)


@pytest.mark.parametrize("far_slew", [0.0631, 0.0569])
def test_replay_takes_the_capacitor_run_where_the_share_misses(far_slew):
    case = with_capacitor_run(lumped_case(), NetFigures(0.05, 0.06, 0.05, far_slew))
    source, run = prima_proof.replay_source(case)
    assert source.ngspice == case.capacitor.ngspice and run.endswith("written capacitance")
    assert source.current is case.capacitor.current and source.libraries == case.libraries


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_replay_of_the_capacitor_run_meets_that_run(edge):
    # Half the current of the real run, so 50 percent after 100 ps and 20 to 80 percent in 120 ps.
    case = with_capacitor_run(lumped_case(edge=edge), NetFigures(0.101, 0.12, 0.101, 0.12))
    source, _ = prima_proof.replay_source(case)
    played = prima_proof.replay(source, 0.0005, leak=False)
    assert not prima_proof.gated_misses(played, source.ngspice)
    assert prima_proof.gated_misses(played, case.ngspice)


def test_without_a_capacitor_run_the_replay_keeps_the_real_receiver():
    case = lumped_case()
    source, run = prima_proof.replay_source(case)
    assert source is case and run == "ngspice"


# MIRROR TEST

def chain(name, ohms, farads, links=10):
    from obwire.wires.network import RCNetwork, Resistor

    nodes = ["drv"] + [f"t{index}" for index in range(1, links)] + ["far"]
    resistors = [Resistor(first, second, ohms / links) for first, second in zip(nodes, nodes[1:])]
    return RCNetwork(name, "drv", "far", resistors, {node: farads / len(nodes) for node in nodes})


def test_mirror_replaces_each_falling_group_and_negates_the_current():
    text = SAMPLE.read_text()
    mirrored = prima_proof.mirror_library(text)
    falling = mirrored[mirrored.index("output_current_fall"):]
    rising = text[text.index("output_current_rise"):text.index("output_current_fall")]
    first_fall = re.search(r'values\("([^"]*)"', falling).group(1).split(",")
    first_rise = re.search(r'values\("([^"]*)"', rising).group(1).split(",")
    assert [float(value) for value in first_fall] == pytest.approx([-float(value) for value in first_rise])
    cell_fall = mirrored[mirrored.index("cell_fall"):mirrored.index("rise_transition")]
    cell_rise = mirrored[mirrored.index("cell_rise"):mirrored.index("cell_fall")]
    assert cell_fall.replace("cell_fall", "cell_rise") == cell_rise


def test_mirror_of_a_library_without_timing_fails():
    with pytest.raises(prima_proof.ProofError, match="no timing group"):
        prima_proof.mirror_library("library (x) { }")


# The 1e-6 S that prima places from the driver node to ground speeds a fall and slows a rise. It is
# 1.8 uA at the rail, against the tens of uA that the sample's coarse grid (0.01 and 14.09 ns, 0.5 fF and
# 5 pF) interpolates at 1.5 ns or at 180 fF, so there the mirrored fall reads early. These cases stand as
# listed misses of prima's edge symmetry.
def leak_miss(text):
    return pytest.mark.xfail(strict=True, reason=f"prima's 1e-6 S driver-node leak: {text}")


@pytest.mark.parametrize("name, ohms, farads, slew", [
    ("w100", 89.3, 8.49e-15, 0.1),
    pytest.param("w100", 89.3, 8.49e-15, 1.5, marks=leak_miss("mirrored fall 118.9 ps against rise 126.2 ps")),
    pytest.param("w2000", 1785.7, 169.5e-15, 0.1, marks=leak_miss("mirrored fall 1780.3 ps against rise 1806.3 ps")),
    pytest.param("w2000", 1785.7, 169.5e-15, 1.5, marks=leak_miss("mirrored fall 1789.4 ps against rise 1817.6 ps")),
])
def test_prima_times_both_edges_of_a_mirrored_library_alike(tmp_path, name, ohms, farads, slew):
    from obwire import kit as kit_module
    from obwire.checks import sta
    from obwire.wires.spef import Pin, write_spef

    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    library = tmp_path / SAMPLE.name
    library.write_text(prima_proof.mirror_library(SAMPLE.read_text()))
    # prima stops on a library without VDD in its voltage_map, so the receiver's shipped copy gains one.
    shipped = kit_module.open_kit().liberty("tt_025C_1v80").read_text()
    receiver = tmp_path / "receiver.lib"
    shipped = shipped.replace('voltage_map("VSS", 0.0000000000);',
                              'voltage_map("VSS", 0.0000000000);\n    voltage_map("VDD", 1.8);', 1)
    # The receiver's library holds the receiver alone, because OpenSTA takes buf_8's drive resistance, and
    # with it prima's step, from the first library that holds buf_8. Its A pin gets its rise capacitance on
    # both edges, so that both edges see the same net load.
    start = shipped.index(f'cell ("{sta.RECEIVER}")')
    cell = shipped[start:prima_proof.group_span(shipped, start)]
    rise = re.search(r"rise_capacitance : ([0-9.]+);", cell).group(1)
    cell = re.sub(r"fall_capacitance : [0-9.]+;", f"fall_capacitance : {rise};", cell, count=1)
    receiver.write_text(shipped[:shipped.index("cell (")] + cell + "\n}\n")

    # met1 at 0.14 um, as extracted
    spef = write_spef(tmp_path / f"{name}.spef", chain(name, ohms, farads), f"{name}_tb", name,
                      Pin("u_drv", "X", BUF), Pin("u_rcv", "A", sta.RECEIVER))
    timing = sta.time_arc(spef, BUF, "A", [library, receiver], [slew], tmp_path / name)
    rise = timing.figures[("prima", slew, "rise")]
    fall = timing.figures[("prima", slew, "fall")]
    assert [fall.pin_delay, fall.pin_slew, fall.far_arrival, fall.far_slew] == pytest.approx(
        [rise.pin_delay, rise.pin_slew, rise.far_arrival, rise.far_slew], abs=MIRROR_TOLERANCE)


# TEST WITHOUT THE LEAK

def test_without_leak_scales_capacitance_and_current_units():
    text = 'library (x) {\n    current_unit : "1mA";\n    capacitive_load_unit (1, "pf");\n}\n'
    scaled = prima_proof.without_leak(text)
    assert 'capacitive_load_unit (1000, "pf");' in scaled and 'current_unit : "1A";' in scaled


@pytest.mark.parametrize("text", ['current_unit : "1uA";\ncapacitive_load_unit (1, "pf");',
                                  'current_unit : "1mA";\ncapacitive_load_unit (1, "ff");', ""])
def test_without_leak_refuses_other_units(text):
    with pytest.raises(prima_proof.ProofError, match="does not state"):
        prima_proof.without_leak(text)
