import shutil
from pathlib import Path

import numpy as np
import pytest

from obwire.checks import pi
from obwire.checks.prima import Figures
from obwire.cli import wire_spef
from obwire.ladder.moments import PiModel, pi_model
from obwire.wires import draw
from obwire.wires.network import RCNetwork, Resistor
from obwire.wires.spef import read_spef

SAMPLE = Path(__file__).resolve().parents[1] / "samples" / "met1_w0p14_l100.spef"
BUF = "sky130_fd_sc_hd__buf_8"


def chain(name, ohms=1000.0, farads=100e-15, links=10):
    nodes = ["drv"] + [f"t{index}" for index in range(1, links)] + ["far"]
    resistors = [Resistor(first, second, ohms / links) for first, second in zip(nodes, nodes[1:])]
    return RCNetwork(name, "drv", "far", resistors, {node: farads / len(nodes) for node in nodes})


def write_wires(folder, skip=None):
    folder.mkdir(parents=True, exist_ok=True)
    for spec in draw.WIRES:
        if spec.name != skip:
            (folder / f"{spec.name}.spef").write_text(wire_spef(chain(spec.name)))


def row(pin_delay=0.1, far_delay=0.2, wire="met1_w0p14_l500"):
    point = pi.Point(BUF, wire, 0.01, "rise", "rise")
    return pi.Row(point, Figures(0.1, 0.05), Figures(pin_delay, 0.05), Figures(0.2, 0.08),
                  Figures(far_delay, 0.08), 1e-13, 1e-13, 0.001)


# BOUND

@pytest.mark.parametrize("value, passes", [
    (0.1049, True), (0.0951, True), (0.1051, False), (0.0949, False),      # 5 percent of 100 ps
    (0.0219, True), (0.0181, True), (0.0221, False), (0.0179, False),      # 2 ps on 20 ps
])
def test_bound(value, passes):
    reference = 0.1 if value > 0.05 else 0.02
    assert pi.within(value, reference) is passes
    assert pi.Comparison("pin slew", value, reference).passes is passes


def test_nan_misses():
    assert not pi.within(float("nan"), 0.1)
    assert not pi.within(0.1, float("nan"))
    assert not pi.Comparison("pin slew", 0.1, float("nan")).passes


@pytest.mark.parametrize("pin_delay, far_delay, passes", [(0.1049, 0.2, True), (0.1051, 0.2, False),
                                                         (0.1, 0.2101, False), (0.1, 0.1899, False)])
def test_row_fails_on_pin_or_far_end(pin_delay, far_delay, passes):
    assert row(pin_delay, far_delay).passes is passes


# WORST

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_pick(order):
    rows = [row(pin_delay=0.103, wire="met1_w0p14_l100"), row(far_delay=0.208, wire="met1_w0p14_l2000")]
    rows = [rows[k] for k in order]
    found, comparison = pi.worst(rows)
    assert found.point.wire == "met1_w0p14_l2000" and comparison.name == "far delay"
    assert pi.worst_rows(rows, 1)[0].point.wire == "met1_w0p14_l2000"
    found, comparison = pi.worst(rows, "pin delay")
    assert found.point.wire == "met1_w0p14_l100"


def test_no_rows_fail():
    with pytest.raises(pi.PiCheckError):
        pi.worst([])
    with pytest.raises(pi.PiCheckError, match="no playback rows"):
        pi.play([], 1)


# MOMENTS

def test_sample_moments_pass():
    network, _ = read_spef(SAMPLE)
    found = pi.moment_row("met1_w0p14_l100", network)
    assert found.passes
    assert found.largest <= pi.MOMENT_TOLERANCE


def test_pi_without_far_capacitance_fails():
    network = chain("met1_w0p14_l2000")
    model = pi_model(network)
    assert pi.moment_row(network.name, network, model).passes
    dropped = pi.moment_row(network.name, network, PiModel(model.near, model.resistance, 0.0))
    assert not dropped.passes
    assert dropped.differences["total C"] > 0.5


def test_wires_read(tmp_path):
    write_wires(tmp_path)
    assert list(pi.read_wires(tmp_path)) == [spec.name for spec in draw.WIRES]


def test_missing_spef_fails(tmp_path, capsys):
    write_wires(tmp_path / "spef", skip="met2_w0p42_l500")
    with pytest.raises(pi.PiCheckError, match="met2_w0p42_l500.spef is missing"):
        pi.read_wires(tmp_path / "spef")
    assert pi.main(tmp_path, 1) == 1
    assert "pi: FAIL" in capsys.readouterr().out


def test_garbled_spef_fails(tmp_path, capsys):
    write_wires(tmp_path / "spef")
    path = tmp_path / "spef" / "met1_w0p42_l100.spef"
    path.write_text(path.read_text().replace("*RES", "*RES\n1 met1_w0p42_l100:1 ohms"))
    with pytest.raises(pi.PiCheckError, match="met1_w0p42_l100.spef line"):
        pi.read_wires(tmp_path / "spef")
    assert pi.main(tmp_path, 1) == 1
    assert "pi: FAIL" in capsys.readouterr().out


def test_wrong_net_fails(tmp_path):
    write_wires(tmp_path)
    shutil.copy(tmp_path / "met1_w0p14_l100.spef", tmp_path / "met1_w0p14_l500.spef")
    with pytest.raises(pi.PiCheckError, match="holds net met1_w0p14_l100"):
        pi.read_wires(tmp_path)


# STEP CONTROL

@pytest.mark.parametrize("slew", pi.SLEWS)
def test_ramp_breakpoints(slew):
    ratio = 1 / 0.6
    values = np.array(pi.ramp(0.0, 1.8, slew, ratio)).reshape(-1, 2)
    times, volts = values[2:, 0] / 1e-9, values[2:, 1]
    assert np.diff(times).max() <= slew / pi.STEPS_PER_EDGE * (1 + 1e-9)
    assert np.interp(0.8 * 1.8, volts, times) - np.interp(0.2 * 1.8, volts, times) == pytest.approx(slew)


# PLAYBACK

def test_playback_on_sample(tmp_path):
    network, _ = read_spef(SAMPLE)
    bench = pi.open_bench(tmp_path / "bench")
    job = pi.Job(bench, bench.drivers[BUF], "met1_w0p14_l100", network, pi_model(network), tmp_path / "run",
                 slews=(0.01,))
    rows = pi.simulate(job)
    assert [(found.point.input_edge, found.point.output_edge) for found in rows] == [("rise", "rise"),
                                                                                    ("fall", "fall")]
    for found in rows:
        assert found.passes, [pi.error_text(comparison) for comparison in found.comparisons()]
        assert 0 < found.pin.delay < found.far.delay
        assert found.energy > 0 and found.energy_pi > 0
    assert not list(tmp_path.glob("run/**/*.raw"))


def test_coarse_step_fails(tmp_path, monkeypatch):
    # a tenth of the margin makes tmax ten times a 60th of the table's transition
    monkeypatch.setattr(pi, "STEP_MARGIN", 0.15)
    network, _ = read_spef(SAMPLE)
    bench = pi.open_bench(tmp_path / "bench")
    job = pi.Job(bench, bench.drivers[BUF], "met1_w0p14_l100", network, pi_model(network), tmp_path / "run",
                 slews=(0.01,))
    with pytest.raises(pi.PiCheckError, match="coarser than"):
        pi.simulate(job)


def test_pending_key_names_driver_wire_edge_and_slew():
    point = pi.Point(BUF, "met1_w0p14_l2000", 0.01, "fall", "fall")
    assert pi.pending_key(point) == f"pi:{BUF}/met1_w0p14_l2000/A_fall_0.01ns"


def test_pending_list_must_match_the_misses(tmp_path):
    listing = tmp_path / "pending"
    listing.write_text("prima:x/A/rise tool: other check\npi:a/w/A_fall_0.01ns reason\n")
    assert pi.listing_errors(["pi:a/w/A_fall_0.01ns reason"], listing, pi.PENDING_KEY) == []
    assert pi.listing_errors([], listing, pi.PENDING_KEY) == [
        "pi:a/w/A_fall_0.01ns is listed but no longer misses; remove the row"]
    assert pi.listing_errors(["pi:a/w/A_rise_0.01ns reason", "pi:a/w/A_fall_0.01ns reason"], listing,
                             pi.PENDING_KEY) == ["pi:a/w/A_rise_0.01ns misses but is not listed"]


def test_listed_miss_must_carry_todays_figures(tmp_path):
    listing = tmp_path / "pending"
    listing.write_text("pi:a/w/A_fall_0.01ns  misses: pin slew -4.99 ps (-7.65 percent); step halved\n")
    assert pi.stale_reasons(["pi:a/w/A_fall_0.01ns misses: pin slew -4.99 ps (-7.65 percent)"], listing, pi.PENDING_KEY) == []
    assert pi.stale_reasons(["pi:a/w/A_fall_0.01ns misses: pin slew -5.81 ps (-8.94 percent)"], listing, pi.PENDING_KEY) == [
        "pi:a/w/A_fall_0.01ns is listed with other figures; measured now: misses: pin slew -5.81 ps (-8.94 percent)"]
    assert pi.stale_reasons(["pi:a/w/A_rise_0.01ns misses: x"], listing, pi.PENDING_KEY) == []
