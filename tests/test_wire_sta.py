import shutil
from pathlib import Path

import pytest

from obwire.wires import sta
from obwire.wires.network import RCNetwork, Resistor
from obwire.wires.spef import Pin, write_spef

ROOT = Path(__file__).resolve().parents[1]
DRIVER_CELL = "sky130_fd_sc_hd__buf_8"
RECEIVER = Pin("u_rcv", sta.RECEIVER_PIN, sta.RECEIVER_CELL)
# The shipped library is read only for the receiver's pin A. It holds a buf_8 as well, which the
# testbench shadows by reading the sample last.
LIBRARIES = [ROOT / "samples" / "sky130_fd_sc_hd__buf_8.tt.lib",
             Path("/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")]
FEMTO = 1e-15


@pytest.fixture
def opensta():
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")


def wire(tmp_path, driver_pin="X") -> Path:
    """Three 100 ohm segments with 10, 20, 20 and 10 fF on the nodes."""
    nodes = ["drv", "t1", "t2", "far"]
    network = RCNetwork("ladder", "drv", "far",
                        [Resistor(first, second, 100.0) for first, second in zip(nodes, nodes[1:])],
                        dict(zip(nodes, [10 * FEMTO, 20 * FEMTO, 20 * FEMTO, 10 * FEMTO])))
    return write_spef(tmp_path / "w1.spef", network, "wire_tb", "w1", Pin("u_drv", driver_pin, DRIVER_CELL),
                      RECEIVER)


def test_wire_is_annotated_and_moves_the_delay(tmp_path, opensta):
    timing = sta.run_testbench(wire(tmp_path), DRIVER_CELL, LIBRARIES, tmp_path / "sta")
    assert timing.annotation.annotated("u_drv/X")
    assert timing.wire_capacitance == pytest.approx(0.06, rel=1e-5)
    assert timing.driver_library == LIBRARIES[0].resolve()
    for edge in sta.EDGES:
        assert timing.after[edge] > timing.before[edge] + 0.005


def test_missing_driver_pin_fails_the_run(tmp_path, opensta):
    with pytest.raises(sta.StaError, match="pin u_drv:Z not found"):
        sta.run_testbench(wire(tmp_path, driver_pin="Z"), DRIVER_CELL, LIBRARIES, tmp_path / "sta")


def test_missing_opensta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sta.StaError, match="not on PATH"):
        sta.run_testbench(wire(tmp_path), DRIVER_CELL, LIBRARIES, tmp_path / "sta")


# LOG CHECKS

SHIPPED = LIBRARIES[1]
GOOD_LOG = f"""HOLDS {SHIPPED}
HOLDS {LIBRARIES[0]}
LINKED {SHIPPED}
DELAY before rise 0.040381
DELAY before fall 0.081851
ANNOTATION
Found 2 unannotated drivers.
 driver_in
 u_rcv/Y
Found 0 partially unannotated drivers.
NET
Net w1
 Pin capacitance: 0.002331-0.002551
 Wire capacitance: 0.060000
 Total capacitance: 0.062331-0.062551
 Number of drivers: 1
 Number of loads: 1
 Number of pins: 2

Driver pins
 u_drv/X output (sky130_fd_sc_hd__buf_8)

Load pins
 u_rcv/A input (sky130_fd_sc_hd__nor3_1) 0.002331-0.002551

DELAY after rise 0.091414
DELAY after fall 0.102746
"""
UNANNOTATED = ("Found 2 unannotated drivers.\n driver_in\n", "Found 3 unannotated drivers.\n driver_in\n u_drv/X\n")
NO_WIRE = ("Wire capacitance: 0.060000", "Wire capacitance: 0.000000")
SAME_RISE = ("after rise 0.091414", "after rise 0.040381")


def judged(text: str) -> None:
    sta.judge(sta.parse_log(text), "w1", sta.DRIVERS[DRIVER_CELL], 0.06, LIBRARIES[0])


def test_good_log_passes():
    judged(GOOD_LOG)


# The silent read is all three faults at once, as read_spef -path gives them.
@pytest.mark.parametrize("faults, message", [
    ([UNANNOTATED, NO_WIRE, SAME_RISE], "u_drv/X is not fully annotated"),
    ([UNANNOTATED], "u_drv/X is not fully annotated"),
    ([NO_WIRE], "sees 0 pF of wire"),
    ([SAME_RISE], "rise driver delay stays at 0.040381 ns"),
    ([(f"HOLDS {LIBRARIES[0]}\n", "")], "driver is timed from"),
    ([("Found 0 partially", "Found 1 partially")], "counts 1 partially unannotated drivers and lists 0"),
    ([("NET\n", "NET\nNet w1 is open\n")], "cannot parse net report"),
    ([("DELAY after fall 0.102746\n", "")], "no driver delay reported for after fall"),
    ([("Found 0 partially", "Warning 1652: w1.spef line 31, pin u_drv:Z not found.\nFound 0 partially")],
     "OpenSTA complained"),
])
def test_bad_log_fails(faults, message):
    text = GOOD_LOG
    for old, new in faults:
        assert text.count(old) == 1
        text = text.replace(old, new)
    with pytest.raises(sta.StaError, match=message):
        judged(text)


def test_library_path_holding_the_word_error_is_no_complaint():
    text = GOOD_LOG.replace(f"HOLDS {SHIPPED}\n", f"HOLDS /tmp/error_tree/warning/{SHIPPED.name}\n")
    assert sta.parse_log(text).holders[0].name == SHIPPED.name
    with pytest.raises(sta.StaError, match="OpenSTA complained"):
        sta.parse_log(text.replace("DELAY before rise", "Warning: late\nDELAY before rise"))
