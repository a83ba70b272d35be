import dataclasses
import json
import types
from pathlib import Path

import numpy as np
import pytest

from obwire.liberty import read, write

SMALL = Path(__file__).parent / "cases" / "liberty" / "small.lib"


def written_waveform(tmp_path, slews):
    header = read.read_header(SMALL)
    writer = write.Writer()
    writer.open("library", "waveform_test")
    write.header_lines(writer, header, "tt", header.nom_voltage, {}, slews)
    writer.close()
    path = tmp_path / "waveform.lib"
    path.write_text(writer.text())
    return read.read_header(path).driver_waveform


def test_driver_waveform_on_table_slews(tmp_path):
    # A refined axis holds midpoints and an extension past the kit's last slew of 1.5 ns
    slews = [0.01, 0.755, 1.5, 3.457586]
    wave = written_waveform(tmp_path, slews)

    assert wave.slews == pytest.approx(slews)
    assert wave.voltages == pytest.approx([0.0, 0.5, 1.0])

    # 20 to 80 percent of a straight ramp is 0.6 of its length, so each row ends at slew / 0.6
    for slew, times in zip(slews, wave.times):
        assert times == pytest.approx([0.0, slew / 1.2, slew / 0.6], rel=1e-6)


def test_driver_waveform_keeps_kit_rows(tmp_path):
    wave = written_waveform(tmp_path, [0.01, 1.5])
    assert wave.times[0] == pytest.approx([0.0, 0.0083333333, 0.016666667], rel=1e-6)
    assert wave.times[1] == pytest.approx([0.0, 1.25, 2.5], rel=1e-6)


def test_library_name_per_cell():
    assert write.library_name("tt_025C_1v80", "sky130_fd_sc_hd__nor3_1") == "obwire_tt_025C_1v80__nor3_1"
    assert write.library_name("tt_025C_1v80", "sky130_fd_sc_hd__buf_8") != write.library_name(
        "tt_025C_1v80", "sky130_fd_sc_hd__nor3_1")


# TIMING TYPE

SAMPLE_TABLES = Path(__file__).parent / "cases" / "sample" / "sky130_fd_sc_hd__buf_8.tt.json"


def timing_types(arc_changes: dict) -> list[str]:
    data = json.loads(SAMPLE_TABLES.read_text())
    data["arcs"] = [dict(arc, **arc_changes) for arc in data["arcs"]]
    pins = {"A": read.Pin("A", "input", related_power_pin="VPWR", related_ground_pin="VGND"),
            "X": read.Pin("X", "output", "(A)", related_power_pin="VPWR", related_ground_pin="VGND")}
    shipped = read.Cell(data["cell"], 1.0, None, {}, pins, [])
    writer = write.Writer()
    write.cell_lines(writer, data, shipped, 1.0, {})
    return [line.split(":")[1].strip(" ;") for line in writer.lines if line.strip().startswith("timing_type")]


def test_timing_type_defaults_to_combinational():
    assert timing_types({}) == ["combinational"]


def test_timing_type_comes_from_the_stored_arc():
    assert timing_types({"timing_type": "three_state_enable"}) == ["three_state_enable"]
# POWER AND LEAKAGE

CELL = "sky130_fd_sc_hd__buf_8"
CUT = Path(__file__).parent / "cases" / "sample" / f"{CELL}.tt.json"
RECORD = {"commit": "abc1234", "kit": "sky130A", "corner": "tt_025C_1v80", "simulator": "ngspice-45",
          "written": "2026-12-23T00:00:00Z"}


@pytest.fixture(scope="module")
def shipped():
    from obwire import kit as kit_module

    kit = kit_module.open_kit()
    header, cells = read.read_library(kit.liberty("tt_025C_1v80"), [CELL])
    return header, cells[CELL], kit.cell_area(CELL)


def cut():
    return dict(json.loads(CUT.read_text()), provenance=RECORD)


def group(text: str, start: str) -> str:
    """The text of the first group opened by a line starting with start, up to its closing brace."""
    lines = text.splitlines()
    first = next(k for k, line in enumerate(lines) if line.strip().startswith(start))
    depth, body = 0, []
    for line in lines[first:]:
        body.append(line)
        depth += line.count("{") - line.count("}")
        if depth == 0:
            return "\n".join(body)
    raise AssertionError(f"{start} is never closed")


def test_internal_power_on_the_output_pin(shipped):
    data = cut()
    text = write.liberty_text(data, *shipped)
    pin = group(text, 'pin ("X")')
    power = group(pin, "internal_power")
    assert 'related_pin : "A";' in power
    arc = data["arcs"][0]
    # rise_power holds the table of the rising output, which is the input's rising edge on buf_8
    rise = group(power, "rise_power")
    assert rise.strip().startswith('rise_power ("obwire_delay_2x2_0_power")')
    assert f'values("{write.joined(arc["power"]["rise"][0])}"' in rise
    fall = group(power, "fall_power")
    assert f'values("{write.joined(arc["power"]["fall"][0])}"' in fall
    template = group(text, 'power_lut_template ("obwire_delay_2x2_0_power")')
    assert 'variable_1 : input_transition_time;' in template
    assert f'index_2("{write.joined(arc["loads"])}");' in template


def test_leakage_groups_at_cell_level(shipped):
    data = cut()
    text = write.liberty_text(data, *shipped)
    cell = group(text, f'cell ("{CELL}")')
    head = cell.split('pin ("A")')[0]
    assert f'cell_leakage_power : {write.number(data["leakage"]["cell_leakage_power"])};' in head
    for state in data["leakage"]["states"]:
        assert f'when : "{state["when"]}";\n            value : {write.number(state["power"])};' in head


@pytest.mark.parametrize("garble, words", [
    (lambda data: data.pop("leakage"), "no leakage states"),
    (lambda data: data["leakage"]["states"].pop(), "not one for each"),
    (lambda data: data["arcs"][0].pop("power"), "no rise and fall energy"),
    (lambda data: data["arcs"][0]["power"].pop("fall"), "no rise and fall energy"),
])
def test_missing_power_or_leakage_is_refused(shipped, garble, words):
    data = cut()
    garble(data)
    with pytest.raises(write.WriteError, match=words):
        write.liberty_text(data, *shipped)


def test_other_leakage_unit_is_refused(shipped):
    header, cell, area = shipped
    other = dataclasses.replace(header, leakage_power_unit="1pW")
    with pytest.raises(write.WriteError, match="leakage_power_unit"):
        write.liberty_text(cut(), other, cell, area)


# TWO OUTPUTS

FA = "sky130_fd_sc_hd__fa_1"
FA_INPUTS = ["A", "B", "CIN"]
FA_FUNCTIONS = {"COUT": "(A&B) | (A&CIN) | (B&CIN)", "SUM": "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"}
SENSES = {"COUT": "positive_unate", "SUM": "non_unate"}


def two_output_tables() -> dict:
    """buf_8's cut tables under every arc of fa_1, each delay offset by its own number of ns."""
    data = cut()
    model = data["arcs"][0]
    arcs = []
    for number, (output, related) in enumerate((o, r) for o in ("COUT", "SUM") for r in FA_INPUTS):
        tables = {name: [[value + number + 1 for value in row] for row in table] if name.startswith("cell_")
                  else table for name, table in model["tables"].items()}
        arcs.append(dict(model, related=related, output=output, sense=SENSES[output], tables=tables))
    levels = [dict(zip(FA_INPUTS, (a, b, c))) for a in (0, 1) for b in (0, 1) for c in (0, 1)]
    leakage = {"states": [{"levels": level, "power": 0.01,
                           "when": "&".join(pin if level[pin] else f"!{pin}" for pin in FA_INPUTS)}
                          for level in levels], "cell_leakage_power": 0.01}
    capacitance = data["input_capacitance"]["A"]
    return dict(data, cell=FA, inputs=FA_INPUTS, outputs=["COUT", "SUM"], functions=FA_FUNCTIONS, arcs=arcs,
                leakage=leakage, input_capacitance={pin: capacitance for pin in FA_INPUTS})


def two_output_shipped(header):
    supplies = dict(related_power_pin="VPWR", related_ground_pin="VGND")
    pins = {pin: read.Pin(pin, "input", **supplies) for pin in FA_INPUTS}
    pins.update({pin: read.Pin(pin, "output", FA_FUNCTIONS[pin], **supplies) for pin in ("COUT", "SUM")})
    return read.Cell(FA, 20.0192, None, {}, pins, [])


def written_arcs_under_the_wrong_pin(data: dict, path: Path) -> list[str]:
    """Every written timing group whose pin, sense or delay differs from the stored arc it was written from."""
    _, cells = read.read_library(path, [data["cell"]])
    written = {(arc.related_pin, arc.pin): arc for arc in cells[data["cell"]].arcs}
    wrong = []
    for arc in data["arcs"]:
        key = (arc["related"], arc["output"])
        found = written.pop(key, None)
        if found is None:
            wrong.append(f"{arc['related']}->{arc['output']} is not written under {arc['output']}")
        elif (found.timing_sense != arc["sense"]
              or not np.allclose(found.tables["cell_rise"].values, arc["tables"]["cell_rise"])):
            wrong.append(f"{arc['related']}->{arc['output']} is written with another arc's sense or delay")
    wrong += [f"{related}->{pin} is written but was not stored" for related, pin in written]
    return wrong


def test_each_output_pin_holds_its_own_arcs(tmp_path, shipped):
    header = shipped[0]
    data = two_output_tables()
    path = write.write_library(data, header, two_output_shipped(header), 20.0192, tmp_path)
    assert written_arcs_under_the_wrong_pin(data, path) == []
    text = path.read_text()
    for output in ("COUT", "SUM"):
        pin = group(text, f'pin ("{output}")')
        assert f'function : "{FA_FUNCTIONS[output]}";' in pin
        assert pin.count("\n            timing () {") == 3 and pin.count("internal_power () {") == 3


def test_an_arc_of_sum_written_under_cout_is_found(tmp_path, shipped):
    # The writer's pin selection is patched in a copy of its module to write each output's arcs under the
    # other output, so the SUM arcs land under COUT.
    source = Path(write.__file__).read_text()
    selection = 'arcs = [arc for arc in written if arc["output"] == pin]'
    assert source.count(selection) == 1
    planted = types.ModuleType("planted_write")
    exec(compile(source.replace(selection, selection.replace("== pin", "!= pin")), "planted_write", "exec"),
         planted.__dict__)
    header = shipped[0]
    data = two_output_tables()
    path = planted.write_library(data, header, two_output_shipped(header), 20.0192, tmp_path)
    wrong = written_arcs_under_the_wrong_pin(data, path)
    assert wrong == [f"{related}->{output} is written with another arc's sense or delay"
                     for output in ("COUT", "SUM") for related in FA_INPUTS]
