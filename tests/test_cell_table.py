import tomllib
from pathlib import Path

import pytest

from obwire import cli
from obwire.cells import table

BUF = "sky130_fd_sc_hd__buf_8"
NOR3 = "sky130_fd_sc_hd__nor3_1"
INV = "sky130_fd_sc_hd__inv_1"
NAND2 = "sky130_fd_sc_hd__nand2_1"
A21OI = "sky130_fd_sc_hd__a21oi_2"
MUX2 = "sky130_fd_sc_hd__mux2_1"
FA = "sky130_fd_sc_hd__fa_1"


def test_each_option_lists_its_cells_in_table_order():
    assert table.names("playback") == [BUF, NOR3]
    assert table.names("ci") == [BUF, NOR3, INV, A21OI, MUX2]
    assert table.names("lumped") == [BUF, NOR3, INV, NAND2, A21OI, MUX2]
    assert table.names("library") == [BUF, NOR3, INV, NAND2, A21OI, MUX2, FA]
    cells = (table.Cell(NOR3, lumped=True), table.Cell(BUF, library=True, lumped=True))
    assert table.names("lumped", cells) == [NOR3, BUF]
    assert table.names("library", cells) == [BUF]


def test_unknown_option_is_refused():
    with pytest.raises(KeyError, match="no cell option 'sta'"):
        table.names("sta")
    with pytest.raises(KeyError):
        table.names("name")


def test_one_cell_is_the_sample():
    assert table.sample().name == BUF and table.sample().short == "buf_8"
    for cells in ((table.Cell(BUF), table.Cell(NOR3)),
                  (table.Cell(BUF, sample=True), table.Cell(NOR3, sample=True))):
        with pytest.raises(KeyError, match="must mark one"):
            table.sample(cells)


def test_cli_reads_the_table():
    assert cli.cells_argument(None) == table.names("library")
    assert cli.DEFAULT_CELLS == table.names("library")
    assert cli.parser().parse_args(["sample"]).cell == "buf_8"


def test_ci_sample_is_what_signoff_reads():
    config = tomllib.loads((Path(__file__).parent.parent / "signoff" / "obwire.toml").read_text())
    assert config["library"]["cells"] == table.names("ci")
    assert set(table.names("ci")) <= set(table.names("library"))


def test_run_characterises_the_ci_sample(monkeypatch):
    seen = {}
    monkeypatch.setattr(cli, "command_lib", lambda args: seen.setdefault("cells", args.cells) and 1)
    assert cli.command_run(cli.parser().parse_args(["run"])) == 1
    assert seen["cells"] == table.names("ci")


def test_make_writes_the_ci_sample():
    makefile = (Path(__file__).parent.parent / "Makefile").read_text()
    line = next(line for line in makefile.splitlines() if line.startswith("CELLS ?="))
    assert line.split("?=")[1].split() == [table.Cell(name).short for name in table.names("ci")]
