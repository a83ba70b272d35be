import re

import pytest

from obwire.wires.network import RCNetwork, Resistor
from obwire.wires.spef import Pin, SpefError, read_spef, spef_text, write_spef

DRIVER = Pin("u_drv", "X", "sky130_fd_sc_hd__buf_8")
RECEIVER = Pin("u_rcv", "A", "sky130_fd_sc_hd__nor3_1")
FEMTO = 1e-15


def ladder() -> RCNetwork:
    """Three 10 ohm segments with 1, 2, 2 and 1 fF on the nodes."""
    nodes = ["drv", "t1", "t2", "far"]
    return RCNetwork("met1_w0p14_l100", "drv", "far",
                     [Resistor(first, second, 10.0) for first, second in zip(nodes, nodes[1:])],
                     dict(zip(nodes, [1 * FEMTO, 2 * FEMTO, 2 * FEMTO, 1 * FEMTO])),
                     dict(zip(nodes, [0.005, 33.33, 66.665, 99.995])))


def written(tmp_path, text=None):
    path = tmp_path / "wire.spef"
    if text is None:
        write_spef(path, ladder(), "wire_tb", "w1", DRIVER, RECEIVER)
    else:
        path.write_text(text)
    return path


def test_round_trip(tmp_path):
    original = ladder()
    network, info = read_spef(written(tmp_path))
    assert (network.root, network.far) == (original.root, original.far)
    assert network.nodes == original.nodes
    assert [(r.first, r.second) for r in network.resistors] == [(r.first, r.second) for r in original.resistors]
    for read, wrote in zip(network.resistors, original.resistors):
        assert read.ohms == pytest.approx(wrote.ohms, rel=1e-9)
    assert network.capacitors.keys() == original.capacitors.keys()
    for node, farads in original.capacitors.items():
        assert network.capacitors[node] == pytest.approx(farads, rel=1e-9)
    assert network.positions == pytest.approx(original.positions, rel=1e-9)
    assert (info.design, info.net, info.driver, info.receiver) == ("wire_tb", "w1", DRIVER, RECEIVER)


def test_ladder_totals_and_names(tmp_path):
    text = spef_text(ladder(), "wire_tb", "w1", ("u_drv", "X", DRIVER.cell), ("u_rcv", "A", RECEIVER.cell))
    assert "*D_NET w1 0.006\n" in text
    assert "*RES\n1 u_drv:X w1:1 10\n2 w1:1 w1:2 10\n3 w1:2 u_rcv:A 10\n*END" in text

    # 1 + 2 + 2 + 1 fF and 3 x 10 ohm
    network, _ = read_spef(written(tmp_path))
    assert network.total_capacitance == pytest.approx(6 * FEMTO, rel=1e-9)
    assert network.total_resistance == pytest.approx(30.0, rel=1e-9)


KILO_FEMTO = """*SPEF "IEEE 1481-1998"
*DESIGN "wire_tb"
*DATE ""
*VENDOR "obwire"
*PROGRAM "obwire"
*VERSION "0.1.0"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*D_NET w1 6
*CONN
*I u_drv:X O *D sky130_fd_sc_hd__buf_8
*I u_rcv:A I *D sky130_fd_sc_hd__nor3_1
*CAP
1 u_drv:X 1
2 w1:1 2
3 w1:2 2
4 u_rcv:A 1
*RES
1 u_drv:X w1:1 0.01
2 w1:1 w1:2 0.01
3 w1:2 u_rcv:A 0.01
*END
"""


def test_units_are_honoured(tmp_path):
    network, info = read_spef(written(tmp_path, KILO_FEMTO))
    assert (network.root, network.far) == ("u_drv:X", "u_rcv:A")
    assert network.capacitors["w1:2"] == pytest.approx(2 * FEMTO, rel=1e-9)
    assert network.total_capacitance == pytest.approx(6 * FEMTO, rel=1e-9)
    assert network.total_resistance == pytest.approx(30.0, rel=1e-9)
    assert info.total_capacitance == pytest.approx(6 * FEMTO, rel=1e-9)


@pytest.mark.parametrize("old, new, message", [
    ("2 w1:1 w1:2 10\n", "2 w1:1 w1:2 ten\n", "cannot parse resistor"),
    ("*C_UNIT 1 PF\n", "", "header lacks *C_UNIT"),
    ("*D_NET w1 0.006", "*D_NET w1 0.0061", "is not the sum of *CAP"),
    ("3 w1:2 u_rcv:A 10\n", "", "has no resistor"),
    ("*I u_rcv:A I", "*I u_rcv:A O", "one driver (O) and one receiver (I)"),
    ("*END\n", "", "ends before *END"),
])
def test_bad_spef_fails(tmp_path, old, new, message):
    text = written(tmp_path).read_text()
    assert text.count(old) == 1
    with pytest.raises(SpefError, match=re.escape(message)):
        read_spef(written(tmp_path, text.replace(old, new)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpefError, match="no such SPEF file"):
        read_spef(tmp_path / "absent.spef")
