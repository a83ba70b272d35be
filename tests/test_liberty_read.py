import re
from pathlib import Path

import pytest

from obwire.liberty.read import LibertyError, read_cells, read_header, read_library

CASES = Path(__file__).parent / "cases" / "liberty"
SMALL = CASES / "small.lib"
INV = "sky130_fd_sc_hd__inv_1"


def variant(tmp_path, pattern: str, replacement: str = "", count: int = 1) -> Path:
    """A copy of small.lib with `pattern` replaced, which must match exactly `count` times."""
    text = SMALL.read_text()
    changed, made = re.subn(pattern, replacement, text, flags=re.M)
    assert made == count, f"{pattern!r} matched {made} times"
    path = tmp_path / "variant.lib"
    path.write_text(changed)
    return path


# GOOD FILE

def test_header():
    header = read_header(SMALL)

    assert header.library_name == "small_tt_025C_1v80"
    assert header.delay_model == "table_lookup"
    assert (header.time_unit, header.voltage_unit, header.current_unit) == ("1ns", "1V", "1mA")
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.nom_voltage == 1.8
    assert header.nom_temperature == 25.0
    assert header.voltage_map == {"VGND": 0.0, "VPWR": 1.8}
    assert header.operating_conditions == {"name": "tt_025C_1v80", "process": 1.0, "temperature": 25.0,
                                           "voltage": 1.8, "tree_type": "balanced_tree"}
    assert header.thresholds["slew_lower_threshold_pct_rise"] == 20.0
    assert header.thresholds["slew_upper_threshold_pct_fall"] == 80.0
    assert header.slew_derate_from_library == 1.0
    assert header.default_max_transition == 1.5
    assert header.library_features == ["report_delay_calculation"]
    assert set(header.templates) == {"del_1_2_2", "driver_waveform_template"}
    assert header.templates["del_1_2_2"].variables == ["input_net_transition", "total_output_net_capacitance"]

    waveform = header.driver_waveform
    assert waveform.name == "ramp"
    assert waveform.slews == [0.01, 1.5]
    assert waveform.voltages == [0.0, 0.5, 1.0]
    assert waveform.times[1] == [0.0, 1.25, 2.5]


def test_cell():
    header, cells = read_library(SMALL, [INV])
    cell = cells[INV]

    assert cell.area == 3.7536
    assert cell.cell_footprint == "sky130_fd_sc_hd__inv"
    assert cell.pg_pins["VPWR"]["pg_type"] == "primary_power"
    assert cell.pins["A"].direction == "input"
    assert cell.pins["A"].capacitance == 0.002302
    assert cell.pins["A"].rise_capacitance == 0.00239
    assert cell.pins["Y"].function == "(!A)"
    assert cell.pins["Y"].max_capacitance == 0.181284

    [arc] = cell.arcs
    assert (arc.related_pin, arc.pin, arc.timing_sense, arc.timing_type) == ("A", "Y", "negative_unate",
                                                                           "combinational")
    assert set(arc.tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    table = arc.tables["cell_rise"]
    assert table.template == "del_1_2_2"
    assert table.index_1 == [0.01, 1.5]
    assert table.index_2 == [0.0005, 0.181284]
    # values[slew][load]
    assert table.values == [[0.0203433, 1.0383745], [0.1833476, 1.6968695]]


def test_read_cells_takes_one_name():
    assert list(read_cells(SMALL, INV)) == [INV]


# REQUIRED HEADER CONTENT

@pytest.mark.parametrize("attribute", [
    "nom_voltage", "nom_process", "nom_temperature", "delay_model", "time_unit", "current_unit",
    "slew_derate_from_library", "slew_upper_threshold_pct_rise", "input_threshold_pct_fall",
    "default_operating_conditions",
])
def test_missing_library_attribute(tmp_path, attribute):
    path = variant(tmp_path, rf"^    {attribute} : .*\n")
    with pytest.raises(LibertyError, match=attribute):
        read_header(path)


def test_missing_capacitive_load_unit(tmp_path):
    path = variant(tmp_path, r"^    capacitive_load_unit\(.*\n")
    with pytest.raises(LibertyError, match="capacitive_load_unit"):
        read_header(path)


def test_missing_voltage_map(tmp_path):
    path = variant(tmp_path, r"^    voltage_map\(.*\n", count=2)
    with pytest.raises(LibertyError, match="voltage_map"):
        read_header(path)


def test_one_voltage_map_is_enough(tmp_path):
    path = variant(tmp_path, r'^    voltage_map\("VGND".*\n')
    assert read_header(path).voltage_map == {"VPWR": 1.8}


def test_voltage_map_given_twice(tmp_path):
    path = variant(tmp_path, r'^(    voltage_map\("VPWR".*\n)', r"\1\1")
    with pytest.raises(LibertyError, match="voltage_map VPWR"):
        read_header(path)


def test_missing_operating_conditions(tmp_path):
    path = variant(tmp_path, r'^    operating_conditions \("tt_025C_1v80"\) \{\n(?:        .*\n)*    \}\n')
    with pytest.raises(LibertyError, match="operating_conditions"):
        read_header(path)


def test_missing_driver_waveform(tmp_path):
    path = variant(tmp_path, r"^    normalized_driver_waveform .*\n(?:        .*\n)*    \}\n")
    with pytest.raises(LibertyError, match="normalized_driver_waveform"):
        read_header(path)


# TABLE SHAPE

def test_row_one_value_short(tmp_path):
    path = variant(tmp_path, r'values\("0\.0203433000, 1\.0383745000"', 'values("0.0203433000"')
    with pytest.raises(LibertyError, match="cell_rise.*values shape"):
        read_cells(path, [INV])


def test_row_one_value_long(tmp_path):
    path = variant(tmp_path, r'values\("0\.0203433000, 1\.0383745000"', 'values("0.0203433000, 1.0383745000, 2.0"')
    with pytest.raises(LibertyError, match="cell_rise.*values shape"):
        read_cells(path, [INV])


def test_one_row_too_many(tmp_path):
    path = variant(tmp_path, r'"0\.0078064000, 0\.8034127000", \\', r'"0.0078064000, 0.8034127000", "0.01, 0.02", \\')
    with pytest.raises(LibertyError, match="fall_transition.*values shape"):
        read_cells(path, [INV])


def test_index_one_point_short(tmp_path):
    path = variant(tmp_path, r'index_2\("0\.0005000000, 0\.1812840000"\);\n(\s*values\("0\.0143656000)',
                   r'index_2("0.0005000000");\n\1')
    with pytest.raises(LibertyError, match="cell_fall.*values shape"):
        read_cells(path, [INV])


def test_driver_waveform_shape(tmp_path):
    path = variant(tmp_path, r'"0\.0000000000, 1\.2500000000, 2\.5000000000"', '"0.0000000000, 1.2500000000"')
    with pytest.raises(LibertyError, match="normalized_driver_waveform: values shape"):
        read_header(path)


# MISSING FILE AND CELL

def test_missing_file(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(LibertyError, match="absent.lib"):
        read_header(path)
    with pytest.raises(LibertyError, match="absent.lib"):
        read_library(path, [INV])


def test_missing_cell():
    with pytest.raises(LibertyError, match="sky130_fd_sc_hd__inv_2"):
        read_cells(SMALL, ["sky130_fd_sc_hd__inv_2"])


def test_missing_pin_direction(tmp_path):
    path = variant(tmp_path, r'^            direction : "output";\n')
    with pytest.raises(LibertyError, match="pin Y.*direction"):
        read_cells(path, [INV])


def test_missing_cell_area(tmp_path):
    path = variant(tmp_path, r"^        area : .*\n")
    with pytest.raises(LibertyError, match="area"):
        read_cells(path, [INV])
