import pytest

from obwire import kit as kit_module
from obwire import measure
from obwire.spice import raw, session

INVERTER = """* obwire model library test
{models}
.include "{netlist}"
vpwr vpwr 0 1.8
va a 0 0.8
x1 a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1
.control
set num_threads=1
set filetype=binary
op
write op.raw v(y) i(vpwr)
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def kit():
    return kit_module.open_kit()


def operating_point(folder, models, kit):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "inv_1.spice"
    netlist.write_text(kit.subcircuit("sky130_fd_sc_hd__inv_1"))
    session.run(INVERTER.format(models=models, netlist=netlist), folder, [])
    plot = raw.read_single(folder / "op.raw")
    return float(plot["v(y)"][0]), float(plot["i(vpwr)"][0])


def test_transistor_models_match_combined_library(kit, tmp_path):
    path = kit.transistor_models(tmp_path / "models", "tt")
    text = path.read_text()
    assert text.count("models_fet.spice") == 1
    assert "corners/tt.spice" not in text

    reduced = operating_point(tmp_path / "reduced", f'.include "{path}"', kit)
    combined = operating_point(tmp_path / "combined", f'.lib "{kit.models}" tt', kit)

    # Half-way input, so the output and the crowbar current move with any model change
    assert 0.2 < reduced[0] < 1.6
    assert reduced == pytest.approx(combined, rel=1e-9)


def test_transistor_models_other_corner_differs(kit, tmp_path):
    tt = kit.transistor_models(tmp_path, "tt").read_text()
    ss = kit.transistor_models(tmp_path, "ss").read_text()
    assert "parameters_fet_ss.spice" in ss and "parameters_fet_tt.spice" not in ss
    assert tt != ss


def test_transistor_models_unknown_section(kit, tmp_path):
    with pytest.raises(kit_module.KitError, match="nokit"):
        kit.transistor_models(tmp_path, "nokit")


def test_unknown_kit_name():
    with pytest.raises(kit_module.KitError, match="nokit"):
        kit_module.open_kit("nokit")


NOR3_EDGE = """* obwire model library test, nor3_1 edge
{models}
.include "{netlist}"
vpwr vpwr 0 1.8
vin a 0 pwl(0 0 50p 0 300p 1.8)
x1 a 0 0 0 0 vpwr vpwr y sky130_fd_sc_hd__nor3_1
cload y 0 20f
.control
set num_threads=1
set filetype=binary
tran 1p 2n 0 2p
write edge.raw v(a) v(y) i(vin)
quit
.endc
.end
"""


def edge(folder, models, kit):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "nor3_1.spice"
    netlist.write_text(kit.subcircuit("sky130_fd_sc_hd__nor3_1"))
    session.run(NOR3_EDGE.format(models=models, netlist=netlist), folder, [])
    plot = raw.read_single(folder / "edge.raw")
    time = plot["time"]
    delay = measure.crossing(time, plot["v(y)"], 0.9, "fall") - measure.crossing(time, plot["v(a)"], 0.9, "rise")
    return delay, measure.charge(time, plot["i(vin)"])


@pytest.mark.parametrize("process", ["tt", "ss", "ff"])
def test_transistor_models_edge_per_corner(kit, tmp_path, process):
    path = kit.transistor_models(tmp_path / "models", process)
    reduced = edge(tmp_path / "reduced", f'.include "{path}"', kit)
    combined = edge(tmp_path / "combined", f'.lib "{kit.models}" {process}', kit)
    assert reduced == pytest.approx(combined, rel=1e-6)
