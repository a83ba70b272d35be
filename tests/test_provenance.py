import json
from pathlib import Path

import pytest

from obwire import kit as kit_module
from obwire import provenance
from obwire.cli import wire_spef
from obwire.liberty import read, write
from obwire.wires.network import RCNetwork, Resistor
from obwire.wires.spef import read_spef

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__buf_8"
CUT = ROOT / "tests" / "cases" / "sample" / f"{CELL}.tt.json"
SAMPLE = ROOT / "samples" / f"{CELL}.tt.lib"
RECORD = {"commit": "abc1234", "kit": "sky130A", "corner": "tt_025C_1v80", "simulator": "ngspice-45",
          "written": "2026-12-23T00:00:00Z"}


@pytest.fixture(scope="module")
def shipped():
    kit = kit_module.open_kit()
    header, cells = read.read_library(kit.liberty("tt_025C_1v80"), [CELL])
    return header, cells[CELL], kit.cell_area(CELL)


# RECORD

def test_record_passes_whole():
    assert provenance.checked(dict(RECORD), "tables") == RECORD


@pytest.mark.parametrize("field", provenance.FIELDS)
def test_record_missing_a_field_fails(field):
    record = dict(RECORD)
    del record[field]
    with pytest.raises(provenance.ProvenanceError, match=field):
        provenance.checked(record, "tables")


@pytest.mark.parametrize("record", [None, "abc1234", [], {"commit": ""}])
def test_garbled_record_fails(record):
    with pytest.raises(provenance.ProvenanceError):
        provenance.checked(record, "tables")


def test_ngspice_version_is_read():
    assert provenance.ngspice_version().startswith("ngspice-")


def test_ngspice_without_a_version_fails(tmp_path, monkeypatch):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho nothing here\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(provenance.ProvenanceError, match="no version"):
        provenance.ngspice_version()


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(provenance.ProvenanceError, match="not on PATH"):
        provenance.ngspice_version()


# LIBERTY

def test_liberty_carries_the_tables_provenance(shipped):
    data = dict(json.loads(CUT.read_text()), provenance=RECORD)
    text = write.liberty_text(data, *shipped)
    head = text.splitlines()[:4]
    assert head[1] == ('    comment : "Characterised by obwire in ngspice, tables of commit abc1234, sky130A '
                       'tt_025C_1v80, ngspice-45, written 2026-12-23T00:00:00Z";')
    assert head[2] == '    revision : "abc1234";'
    assert head[3] == '    date : "2026-12-23T00:00:00Z";'


def test_writer_refuses_tables_without_provenance(shipped):
    data = json.loads(CUT.read_text())
    del data["provenance"]
    with pytest.raises(write.WriteError, match="no provenance"):
        write.liberty_text(data, *shipped)


# SAMPLE

def test_committed_sample_is_what_the_sample_command_writes(tmp_path, shipped):
    written = write.write_sample(CUT, *shipped, tmp_path / "sample.lib", "obwire sample --cell buf_8")
    assert written.read_text() == SAMPLE.read_text()


def test_sample_names_the_commit_of_its_tables():
    commit = json.loads(CUT.read_text())["provenance"]["commit"]
    assert f"at commit {commit}." in SAMPLE.read_text().splitlines()[0]
    assert "+local" not in commit


# SPEF

def ladder() -> RCNetwork:
    nodes = ["drv", "t1", "far"]
    return RCNetwork("met1_w0p14_l100", "drv", "far",
                     [Resistor(first, second, 20.0) for first, second in zip(nodes, nodes[1:])],
                     dict(zip(nodes, [1e-15, 2e-15, 1e-15])))


def test_spef_records_date_and_extraction_corner(tmp_path):
    origin = {"date": "2026-12-23T00:00:00Z", "commit": "abc1234", "kit": "sky130A",
              "corner": "nominal, the one RC corner of sky130A.tech", "extractor": "Magic 8.3.629"}
    path = tmp_path / "wire.spef"
    path.write_text(wire_spef(ladder(), origin=origin))
    text = path.read_text()
    assert '*DATE "2026-12-23T00:00:00Z"' in text
    assert "// corner nominal, the one RC corner of sky130A.tech" in text
    _, info = read_spef(path)
    assert info.date == "2026-12-23T00:00:00Z"
    assert dict(info.origin) == {key: origin[key] for key in ("corner", "kit", "extractor", "commit")}


def test_extraction_origin_names_magic_and_the_kit():
    from obwire.wires import extract

    origin = extract.origin(kit_module.open_kit())
    assert origin["extractor"].startswith("Magic 8.3")
    assert origin["kit"] == "sky130A"
    assert "sky130A.tech" in origin["corner"]
    assert origin["date"].endswith("Z")


def test_commit_is_read_from_the_package_checkout(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert provenance.commit() != "outside git"


def test_replace_text_leaves_the_whole_file_and_no_temporary(tmp_path):
    from obwire.text import replace_text

    path = tmp_path / "lib" / "tt" / "x.lib"
    replace_text(path, "old\n")
    replace_text(path, "new\n")
    assert path.read_text() == "new\n"
    assert [entry.name for entry in path.parent.iterdir()] == ["x.lib"]
