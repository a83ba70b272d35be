import shutil
from pathlib import Path

import pytest

from obwire.cells import grid
from obwire.checks import unseen
from obwire.spice import session

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "liberty" / "small.lib"
INV = "sky130_fd_sc_hd__inv_1"
HEADER = "cell,arc,input_edge,slew_ns,load_pf,source\n"
SLOW = f"{INV},A->Y,rise,0.7,0.09,made for the test\n"        # delay and transition far above 40 ps
FAST = f"{INV},A->Y,rise,0.02,0.0015,made for the test\n"     # delay under 40 ps, so 2 ps decides
KEY = f"unseen:{INV}/A/rise"


def small_table(name, slew, load):
    """Bilinear lookup in small.lib's A to Y tables, whose four corners all differ."""
    tables = {"cell_fall": [[0.0143656, 0.6168033], [0.0317479, 1.2016104]],
              "fall_transition": [[0.0078064, 0.8034127], [0.1370231, 0.9242953]]}
    return grid.bilinear([0.01, 1.5], [0.0005, 0.181284], tables[name], slew, load)


def prepare(tmp_path, points=HEADER + SLOW, listing="# nothing pending\n"):
    build = tmp_path / "build"
    (build / "lib" / "tt").mkdir(parents=True)
    shutil.copy(SMALL, build / "lib" / "tt" / f"{INV}.lib")
    (tmp_path / "points.csv").write_text(points)
    (tmp_path / "pending").write_text(listing)
    return build


def run(tmp_path, monkeypatch, delay=lambda value: value, transition=lambda value: value, **files):
    """The check with ngspice replaced by the written figures, moved by the given functions."""
    build = prepare(tmp_path, **files)
    calls = []

    def simulate(points, edges, build, workers, kit_name=None):
        calls.append(points)
        return {point: unseen.Figures(delay(small_table(f"cell_{edges[point]}", point.slew, point.load)),
                                      transition(small_table(f"{edges[point]}_transition", point.slew, point.load)))
                for point in points}

    monkeypatch.setattr(unseen, "simulate", simulate)
    status = unseen.main(build, 1, points_file=tmp_path / "points.csv", listing=tmp_path / "pending")
    return status, calls


# BOUND

@pytest.mark.parametrize("row, figure, reference, passes", [
    (SLOW, "delay", lambda table: table / 1.0501, False),      # table 5.01 percent high
    (SLOW, "delay", lambda table: table / 1.0499, True),
    (SLOW, "delay", lambda table: table / 0.9499, False),      # table 5.01 percent low
    (SLOW, "delay", lambda table: table / 0.9501, True),
    (SLOW, "transition", lambda table: table / 1.0501, False),
    (SLOW, "transition", lambda table: table / 0.9499, False),
    (FAST, "delay", lambda table: table - 0.00201, False),      # table 2.01 ps high
    (FAST, "delay", lambda table: table - 0.00199, True),
    (FAST, "delay", lambda table: table + 0.00201, False),      # table 2.01 ps low
    (FAST, "delay", lambda table: table + 0.00199, True),
    (FAST, "transition", lambda table: table - 0.00201, False),
    (FAST, "transition", lambda table: table + 0.00201, False),
])
def test_bound(tmp_path, monkeypatch, capsys, row, figure, reference, passes):
    assert 0.05 * small_table("cell_fall", 0.02, 0.0015) < 0.002 < 0.05 * small_table("fall_transition", 0.7, 0.09)
    status, _ = run(tmp_path, monkeypatch, points=HEADER + row, **{figure: reference})
    out = capsys.readouterr().out
    assert status == (0 if passes else 1)
    assert ("MISS" in out) is not passes
    if not passes:
        assert f"{KEY}  the written table misses" in out and "unseen: FAIL" in out


def test_a_miss_fails_even_when_it_is_listed(tmp_path, monkeypatch, capsys):
    status, _ = run(tmp_path, monkeypatch, points=HEADER + FAST, delay=lambda table: table + 0.003)
    line = next(line.strip() for line in capsys.readouterr().out.splitlines() if line.strip().startswith(KEY))
    assert "cell_fall -3.00 ps" in line and "at 0.02 ns, 0.0015 pF" in line and status == 1

    status, _ = run(tmp_path / "listed", monkeypatch, points=HEADER + FAST, delay=lambda table: table + 0.003,
                    listing=line + "\n")
    out = capsys.readouterr().out
    assert status == 1 and "unseen: FAIL" in out and "accuracy gate that no row may hold" in out


def test_an_unseen_row_on_the_list_fails_though_every_point_passes(tmp_path, monkeypatch, capsys):
    status, _ = run(tmp_path, monkeypatch, points=HEADER + FAST, listing=f"{KEY}  an old miss\n")
    assert status == 1 and "accuracy gate that no row may hold" in capsys.readouterr().out


def test_missing_pending_list_fails(tmp_path, monkeypatch, capsys):
    build = prepare(tmp_path)
    monkeypatch.setattr(unseen, "simulate", lambda points, edges, *rest: {
        point: unseen.Figures(small_table("cell_fall", point.slew, point.load),
                              small_table("fall_transition", point.slew, point.load)) for point in points})
    assert unseen.main(build, 1, points_file=tmp_path / "points.csv", listing=tmp_path / "nothing") == 1
    assert "is missing" in capsys.readouterr().out


def test_pending_line_lists_every_miss_of_an_arc_in_order():
    points = [unseen.Point(INV, "A", "Y", "rise", slew, 0.01, "test") for slew in (0.9, 0.3)]
    rows = [unseen.Row(point, "fall", unseen.Figures(0.110, 0.2), unseen.Figures(0.100, 0.2)) for point in points]
    for order in (rows, rows[::-1]):
        [line] = unseen.pending_lines(order)
        assert line.startswith(KEY + "  ")
        assert line.index("at 0.3 ns") < line.index("at 0.9 ns")


# INPUTS

def test_committed_points_hold_the_review_draw():
    points = unseen.read_points(Path(__file__).resolve().parents[1] / unseen.POINTS)
    drawn = [point for point in points if "seed 20261223" in point.source]
    assert [(p.cell, p.related, p.output, p.input_edge, p.slew, p.load) for p in drawn] == [
        ("sky130_fd_sc_hd__buf_8", "A", "X", "rise", 9.139, 0.1939)]
    assert drawn[0].key == "unseen:sky130_fd_sc_hd__buf_8/A/rise"


@pytest.mark.parametrize("text, message", [
    ("", "first line must be"),
    ("cell,arc,edge,slew_ns,load_pf,source\n" + SLOW, "first line must be"),
    (HEADER, "no points"),
    (HEADER + f"{INV},A->Y,rise,0.7\n", "4 fields"),
    (HEADER + f"{INV},A->Y,rise,fast,0.09,test\n", "is not a number"),
    (HEADER + f"{INV},A->Y,rise,0.7,-0.09,test\n", "positive number"),
    (HEADER + f"{INV},A->Y,rise,nan,0.09,test\n", "positive number"),
    (HEADER + f"{INV},A->Y,up,0.7,0.09,test\n", "neither rise nor fall"),
    (HEADER + f"{INV},AY,rise,0.7,0.09,test\n", "RELATED->OUTPUT"),
    (HEADER + "nokit_inv_1,A->Y,rise,0.7,0.09,test\n", "is not a sky130_fd_sc_hd cell"),
    (HEADER + f"{INV},A->Y,rise,0.7,0.09,\n", "where it came from"),
])
def test_garbled_points_fail(tmp_path, monkeypatch, capsys, text, message):
    status, calls = run(tmp_path, monkeypatch, points=text)
    assert status == 1 and not calls
    assert "unseen: FAIL" in (out := capsys.readouterr().out) and message in out


def test_missing_or_binary_points_file_fails(tmp_path, monkeypatch, capsys):
    build = prepare(tmp_path)
    assert unseen.main(build, 1, points_file=tmp_path / "none.csv", listing=tmp_path / "pending") == 1
    assert "points file missing" in capsys.readouterr().out
    (tmp_path / "points.csv").write_bytes(b"\xff\xfe\x00garbled")
    assert unseen.main(build, 1, points_file=tmp_path / "points.csv", listing=tmp_path / "pending") == 1
    assert "not a points file" in capsys.readouterr().out


@pytest.mark.parametrize("row, message", [
    (f"{INV},A->Y,rise,1.6,0.09,test\n", "slew 1.6 ns lies outside"),
    (f"{INV},A->Y,fall,0.7,0.0004,test\n", "load 0.0004 pF lies outside"),
    (f"{INV},B->Y,rise,0.7,0.09,test\n", "0 arcs B->Y"),
    ("sky130_fd_sc_hd__buf_8,A->X,rise,0.7,0.09,test\n", "no written Liberty"),
])
def test_points_the_library_cannot_answer_fail(tmp_path, monkeypatch, capsys, row, message):
    status, calls = run(tmp_path, monkeypatch, points=HEADER + row)
    assert status == 1 and not calls and message in capsys.readouterr().out


def test_library_in_other_units_fails(tmp_path, monkeypatch, capsys):
    build = prepare(tmp_path)
    path = build / "lib" / "tt" / f"{INV}.lib"
    path.write_text(path.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"'))
    monkeypatch.setattr(unseen, "simulate", lambda *rest: pytest.fail("simulated a point it cannot compare"))
    assert unseen.main(build, 1, points_file=tmp_path / "points.csv", listing=tmp_path / "pending") == 1
    assert "the check reads 1ns" in capsys.readouterr().out


def test_failed_simulation_fails(tmp_path, monkeypatch, capsys):
    build = prepare(tmp_path)

    def broken(*rest):
        raise session.SimulationError("ngspice is not on PATH")

    monkeypatch.setattr(unseen, "simulate", broken)
    assert unseen.main(build, 1, points_file=tmp_path / "points.csv", listing=tmp_path / "pending") == 1
    assert "unseen: FAIL: ngspice is not on PATH" in capsys.readouterr().out
