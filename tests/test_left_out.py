import json
from pathlib import Path

import pytest

from obwire import cli
from obwire.cells import characterise
from obwire.liberty import write
from test_write import CELL, cut, group, shipped, two_output_shipped, two_output_tables
from test_write import written_arcs_under_the_wrong_pin

REASON = "rise_transition misses -2.01 ps (1.01 times its bound) at 2 ns, 5.5 pF"
ROW = (f"arcs:{CELL}/A/X  the refined table still misses 5 percent or 2 ps at the last check of refinement: "
       f"{REASON}")


def left_out(data: dict, *arcs) -> dict:
    return dict(data, left_out=[{"related": related, "output": output, "reason": REASON} for related, output in arcs])


# WRITER

def test_the_only_arc_left_out_keeps_its_input_pin(shipped):
    data = left_out(cut(), ("A", "X"))
    text = write.liberty_text(data, *shipped)
    pin = group(text, 'pin ("A")')
    capacitance = data["input_capacitance"]["A"]
    assert f"capacitance : {write.number((capacitance['rise'] + capacitance['fall']) / 2)};" in pin
    output = group(text, 'pin ("X")')
    assert 'function : "(A)";' in output and "max_capacitance" in output
    cell = group(text, f'cell ("{CELL}")')
    for absent in ("timing ()", "internal_power", "receiver_capacitance", "output_current_rise"):
        assert absent not in cell
    assert 'lu_table_template ("obwire_delay' not in text


def test_a_left_out_arc_leaves_the_other_arcs_of_its_pins(tmp_path, shipped):
    header = shipped[0]
    data = left_out(two_output_tables(), ("B", "SUM"))
    path = write.write_library(data, header, two_output_shipped(header), 20.0192, tmp_path)
    assert written_arcs_under_the_wrong_pin(data, path) == ["B->SUM is not written under SUM"]
    text = path.read_text()
    assert group(text, 'pin ("SUM")').count("internal_power () {") == 2
    assert group(text, 'pin ("COUT")').count("internal_power () {") == 3
    assert 'pin ("B")' in text


def test_leaving_out_an_arc_that_is_not_stored_is_refused(shipped):
    with pytest.raises(write.WriteError, match="leaves out B->X"):
        write.liberty_text(left_out(cut(), ("B", "X")), *shipped)


# PENDING LIST

def listing(tmp_path, *rows) -> Path:
    path = tmp_path / "pending"
    path.write_text("# CELL ARCS LEFT OUT\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_left_out_lines_name_the_arc_and_its_miss():
    assert cli.left_out_lines({CELL: left_out(cut(), ("A", "X"))}) == [ROW]
    assert cli.left_out_lines({CELL: cut()}) == []


@pytest.mark.parametrize("rows, pending, word", [
    ((), [ROW], "misses but is not listed"),
    ((ROW.replace("-2.01", "-2.21"),), [ROW], "is listed with other figures"),
    ((ROW,), [], "is listed but no longer misses"),
])
def test_the_pending_list_must_hold_exactly_the_arcs_left_out(tmp_path, capsys, rows, pending, word):
    problems = cli.left_out_problems(pending, listing(tmp_path, *rows), [CELL])
    assert len(problems) == 1 and word in problems[0]
    assert "lib: FAIL" in capsys.readouterr().out


def test_the_pending_list_passes_when_it_matches(tmp_path, capsys):
    assert cli.left_out_problems([ROW], listing(tmp_path, ROW), [CELL]) == []
    out = capsys.readouterr().out
    assert "arcs left out of the written library (1), each of which must stand on" in out
    assert f"  {ROW}" in out and "FAIL" not in out


def test_rows_of_cells_outside_the_run_are_not_judged(tmp_path):
    other = ROW.replace(CELL, "sky130_fd_sc_hd__nor3_1")
    assert cli.left_out_problems([], listing(tmp_path, other), [CELL]) == []
    assert cli.left_out_problems([], listing(tmp_path, other), [CELL, "sky130_fd_sc_hd__nor3_1"]) != []


def test_a_missing_pending_list_fails(tmp_path):
    assert cli.left_out_problems([], tmp_path / "pending", [CELL]) == [f"{tmp_path / 'pending'} is missing"]


# LIB

@pytest.mark.parametrize("rows, code", [((), 1), ((ROW,), 0)])
def test_lib_writes_the_library_and_judges_the_list(tmp_path, monkeypatch, capsys, rows, code):
    def stored(kit, corner, cells, build, workers, netlists=None):
        data = left_out(cut(), ("A", "X"))
        path = build / "tables" / corner.short / f"{CELL}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data))
        return [], characterise.Effort()

    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(characterise, "characterise", stored)
    (tmp_path / "signoff").mkdir()
    listing(tmp_path / "signoff", *rows)
    assert cli.main(["--jobs", "1", "lib", "--cells", "buf_8"]) == code
    out = capsys.readouterr().out
    assert f"  {ROW}" in out
    text = (tmp_path / "build" / "lib" / "tt" / f"{CELL}.lib").read_text()
    assert 'pin ("A")' in text and "timing ()" not in text
