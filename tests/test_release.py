import json
import tomllib
from pathlib import Path

import pytest

from obwire import release
from obwire.cells import table as cell_table

ROOT = Path(__file__).resolve().parents[1]
CELLS = cell_table.names("library")


def configuration(name: str) -> dict:
    return tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())


# CONFIGURATION

def test_release_lists_exactly_the_library_cells():
    cells = configuration("release")["library"]["cells"]
    assert len(cells) == len(set(cells))
    assert sorted(cells) == sorted(CELLS)


def test_release_keeps_the_include_corners_and_faults_of_the_ci_sample():
    ours, sample = configuration("release"), configuration("obwire")
    assert set(ours) == set(sample)
    for key in ("include", "corner", "fault"):
        assert ours[key] == sample[key]
    assert set(sample["library"]["cells"]) <= set(ours["library"]["cells"])


# SIGNOFF FLAGS

def test_release_bars_only_on_an_empty_pending_list(tmp_path):
    listing = tmp_path / "pending"
    listing.write_text("# heading\n\n   # indented note\n")
    assert release.signoff_flags(listing) == "--release"
    listing.write_text("# heading\nnext:exponential_input  next release\n")
    assert release.signoff_flags(listing) == ""
    listing.unlink()
    with pytest.raises(release.ReleaseError, match="missing"):
        release.signoff_flags(listing)


# CHARACTERISATION

def test_every_cell_is_characterised_alone_and_a_failure_is_kept(tmp_path, monkeypatch):
    ran = []

    def run_cell(cell, jobs, kit):
        ran.append(cell)
        return {"cell": cell, "status": 1 if cell == "second" else 0, "cpu_minutes": 1.5, "seconds": 40.0}

    monkeypatch.setattr(release, "run_cell", run_cell)
    (tmp_path / "status").mkdir()
    (tmp_path / "status" / "signoff").write_text("0\n")
    assert release.characterise(tmp_path, 3, "sky130A", "make release", ["first", "second", "third"]) == 1
    assert ran == ["first", "second", "third"]
    record = json.loads((tmp_path / "cost.json").read_text())
    assert [entry["status"] for entry in record["cells"]] == [0, 1, 0]
    assert record["command"] == "make release" and record["jobs"] == 3
    assert not (tmp_path / "status" / "signoff").exists()


def test_lib_command_names_one_cell():
    command = release.lib_command("sky130_fd_sc_hd__nor3_1", 3, "sky130A")
    assert command[-4:] == ["--corner", "tt", "--cells", "sky130_fd_sc_hd__nor3_1"]
    assert command[command.index("--jobs") + 1] == "3"


# REPORT

def cost(tmp_path, statuses=None, cells=None):
    record = {"command": "make release JOBS=3 KIT=sky130A", "commit": "abc1234", "kit": "sky130A", "corner": "tt",
              "jobs": 3, "started": "2026-12-23T12:00:00Z",
              "cells": [{"cell": cell, "status": 0, "cpu_minutes": 2.0 + k, "seconds": 60.0 + k}
                        for k, cell in enumerate(cells if cells is not None else CELLS)]}
    (tmp_path / "cost.json").write_text(json.dumps(record))
    (tmp_path / "status").mkdir(exist_ok=True)
    for step in release.STEPS:
        value = (statuses or {}).get(step, "0")
        if value is not None:
            (tmp_path / "status" / step).write_text(f"{value}\n")
    return record


def signoff_report(tmp_path, verdict="OPEN", bars=False):
    """A report.json in the shape signoff 1.6c writes."""
    checks = {"liberty": {"status": "pass", "seconds": 0.8, "figures": {}, "notes": [],
                          "items": [{"name": "a", "status": "pass", "text": ""}] * 2},
              "arcs": {"status": "open", "seconds": 2.0, "figures": {}, "notes": ["not simulated: output_current"],
                       "items": [{"name": "b", "status": "pass", "text": ""}, {"name": "c", "status": "fail",
                                                                              "text": ""}]},
              "goals": {"status": "n/a", "seconds": 0.0, "figures": {}, "notes": ["no [[goal]] has a bound"],
                        "items": []}}
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"version": "1.6c", "name": "release", "verdict": verdict, "release": bars,
                                "not_run": [], "checks": checks}))
    return path


def write(tmp_path, monkeypatch, signoff=None):
    monkeypatch.setattr(release.provenance, "commit", lambda: "abc1234")
    out = tmp_path / "release.md"
    status = release.write_report(tmp_path, signoff or signoff_report(tmp_path), out)
    return status, out.read_text() if out.is_file() else ""


def test_report_names_command_commit_cost_and_verdict(tmp_path, monkeypatch, capsys):
    cost(tmp_path)
    status, text = write(tmp_path, monkeypatch)
    assert status == 0 and "every step passed" in capsys.readouterr().out
    assert "`make release JOBS=3 KIT=sky130A` at commit abc1234" in text
    for k, cell in enumerate(CELLS):
        assert f"| {cell} | {2.0 + k:.1f} | {60 + k} | written |" in text
    assert f"| all {len(CELLS)} cells |" in text
    assert ("PASS  liberty    2 of 2 items passed\nOPEN  arcs       1 of 2 items passed\n"
            "N/A   goals      no [[goal]] has a bound\nSIGNOFF OPEN, without the release bars\n") in text


@pytest.mark.parametrize("verdict, passes", [("PASS", True), ("OPEN", True), ("PARTIAL", False), ("FAIL", False)])
def test_report_passes_on_a_signed_verdict_alone(tmp_path, monkeypatch, capsys, verdict, passes):
    cost(tmp_path)
    status, text = write(tmp_path, monkeypatch, signoff=signoff_report(tmp_path, verdict, bars=True))
    assert status == (0 if passes else 1)
    assert f"SIGNOFF {verdict}, with the release bars" in text


@pytest.mark.parametrize("step", list(release.STEPS))
def test_report_fails_on_any_failed_step(tmp_path, monkeypatch, capsys, step):
    cost(tmp_path, {step: "2"})
    status, text = write(tmp_path, monkeypatch)
    assert status == 1 and release.STEPS[step] in capsys.readouterr().out
    assert f"| {release.STEPS[step]} | 2 |" in text


def test_report_fails_on_a_step_that_never_ran(tmp_path, monkeypatch, capsys):
    cost(tmp_path, {"check": None})
    status, text = write(tmp_path, monkeypatch)
    assert status == 1 and "| obwire check all | did not run |" in text


def test_report_fails_on_a_cell_left_out(tmp_path, monkeypatch, capsys):
    cost(tmp_path, cells=CELLS[:-1])
    status, _ = write(tmp_path, monkeypatch)
    assert status == 1 and f"no characterisation of {CELLS[-1]}" in capsys.readouterr().out


def test_report_fails_when_the_checkout_moved(tmp_path, monkeypatch, capsys):
    cost(tmp_path)
    monkeypatch.setattr(release.provenance, "commit", lambda: "abc1234+local")
    status = release.write_report(tmp_path, signoff_report(tmp_path), tmp_path / "release.md")
    assert status == 1 and "moved from abc1234 to abc1234+local" in capsys.readouterr().out


@pytest.mark.parametrize("text, says", [
    (None, "missing"), ("{", "no verdict"), ('{"verdict": "PASS", "release": false}', "no verdict"),
    ('{"verdict": "SIGNOFF PASS", "release": false, "checks": {}}', "is not a signoff verdict"),
    ('{"verdict": "PASS", "release": false, "checks": {"arcs": {"status": "pass", "notes": []}}}', "no verdict"),
    ('{"verdict": "PASS", "release": false, "checks": [{"name": "arcs", "status": "pass"}]}', "no verdict"),
])
def test_missing_or_garbled_signoff_report_fails(tmp_path, monkeypatch, text, says):
    cost(tmp_path)
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(release.ReleaseError, match=says):
        write(tmp_path, monkeypatch, signoff=path)


@pytest.mark.parametrize("edit, says", [
    (lambda folder: (folder / "cost.json").unlink(), "missing"),
    (lambda folder: (folder / "cost.json").write_text('{"cells": []}'), "not a release cost record"),
    (lambda folder: (folder / "status" / "wires").write_text("zero\n"), "not an exit code"),
])
def test_missing_or_garbled_records_fail(tmp_path, monkeypatch, edit, says):
    cost(tmp_path)
    edit(tmp_path)
    with pytest.raises(release.ReleaseError, match=says):
        write(tmp_path, monkeypatch)
