import math

import pytest

from obwire.spice import raw, session
from obwire.spice.session import Point, SimulationError

RC_DECK = """rc for the session tests
.option seed={seed}
v1 in 0 pulse(0 1 10p 10p 10p 1n 2n)
r1 in y 1k
c1 y 0 10f
{body}
.control
set num_threads=1
set filetype=binary
{points}
quit
.endc
.end
"""

CLEAN_LOG = """
Note: No compatibility mode selected!


Circuit: rc for the session tests

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
in                                           0
y                                            0
v1#branch                                    0


No. of Data Rows : 114
binary raw file "p0000.raw"
ngspice-45 done
"""

ERROR_LINES = [
    "Error: unknown subckt: x1 a 0 nosuch",
    "  Error on line 4 : r1 in y",
    "doAnalyses: TRAN:  Timestep too small; time = 5.1e-11, timestep = 1.25e-22: trouble with node \"y\"",
    "Warning: singular matrix:  check node y",
    "run simulation(s) aborted",
    "Could not find include file /tmp/models.spice",
    "unknown model type nfet - ignored",
]


def rc_deck(points, body=""):
    return RC_DECK.format(seed=session.SEED, body=body, points=session.control_lines(points, ["v(y)"]))


def one_point(name="p0000"):
    return [Point(name, {}, 1e-12, 1e-10, 1e-12)]


# NGSPICE ON PATH

@pytest.fixture
def no_ngspice(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    return empty


def test_ngspice_missing(no_ngspice):
    with pytest.raises(SimulationError, match="ngspice"):
        session.ngspice()


def test_ngspice_not_executable(no_ngspice):
    (no_ngspice / "ngspice").write_text("")
    with pytest.raises(SimulationError, match="ngspice"):
        session.ngspice()


def test_run_without_ngspice(no_ngspice, tmp_path):
    with pytest.raises(SimulationError, match="ngspice"):
        session.run(rc_deck(one_point()), tmp_path / "run", one_point())


def test_ngspice_found():
    assert session.ngspice().endswith("ngspice")


# LOG SCAN

def test_scan_log_clean():
    assert session.scan_log(CLEAN_LOG) == []


@pytest.mark.parametrize("line", ERROR_LINES)
def test_scan_log_error_line(line):
    log = CLEAN_LOG.replace("No. of Data Rows", f"{line}\nNo. of Data Rows")
    assert session.scan_log(log) == [line.strip()]


def test_scan_log_error_word_inside_line():
    # Only a line that starts with the word counts, so a node or title holding it is not an error
    assert session.scan_log("Circuit: error amplifier bias\nverror_in 0.9\n") == []


# RUNS

def test_run_writes_raw(tmp_path):
    raws = session.run(rc_deck(one_point()), tmp_path / "run", one_point())

    assert list(raws) == ["p0000"]
    plot = raw.read_single(raws["p0000"])
    assert plot["v(y)"][-1] == pytest.approx(1.0 - math.exp(-8.0), abs=1e-3)
    assert session.scan_log((tmp_path / "run" / "session.log").read_text()) == []


def test_run_reports_error_line(tmp_path):
    with pytest.raises(SimulationError, match="unknown subckt"):
        session.run(rc_deck(one_point(), body="x1 y 0 nosuch"), tmp_path / "run", one_point())


def test_run_missing_raw(tmp_path):
    deck = rc_deck(one_point())
    with pytest.raises(SimulationError, match="p0001.raw"):
        session.run(deck, tmp_path / "run", one_point() + one_point("p0001"))


# DECK TEMPLATES

def test_missing_template():
    with pytest.raises(SimulationError, match="missing.sp"):
        session.render("missing.sp")


def test_template_from_deck_folder(tmp_path, monkeypatch):
    (tmp_path / "small.sp").write_text("* ${cell}\n.end\n")
    monkeypatch.setattr(session, "DECKS", tmp_path)
    assert session.render("small.sp", cell="sky130_fd_sc_hd__inv_1") == "* sky130_fd_sc_hd__inv_1\n.end\n"
    with pytest.raises(SimulationError, match="large.sp"):
        session.render("large.sp", cell="sky130_fd_sc_hd__inv_1")


def test_unfilled_placeholder_raises():
    with pytest.raises(SimulationError, match="placeholder"):
        session.render("truth.sp", cell="x")


# ALTER LOOP

def test_alter_sets_each_point(tmp_path):
    points = [Point("p0000", {}, 1e-12, 1e-10, 1e-12, ["alter c1 c=10f"]),
              Point("p0001", {}, 1e-12, 1e-10, 1e-12, ["alter c1 c=20f"])]
    raws = session.run(rc_deck(points), tmp_path, points)

    # At 100 ps the node is still charging (RC of 10 and 20 ps), so the larger capacitor sits lower
    levels = []
    for point in points:
        plot = raw.read_single(raws[point.name])
        levels.append(float(plot["v(y)"][-1]))
    assert levels[0] > levels[1] > 0.0


def test_misspelt_alter_fails_the_session(tmp_path):
    # ngspice prints an error for an unknown device and goes on with the old value, exiting 0
    points = [Point("p0000", {}, 1e-12, 1e-10, 1e-12, ["alter c9 c=20f"])]
    with pytest.raises(SimulationError, match="no such device"):
        session.run(rc_deck(points), tmp_path, points)
