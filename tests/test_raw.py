from pathlib import Path

import numpy
import pytest

from obwire.spice.raw import Plot, RawError, read_raw, read_single

CASES = Path(__file__).parent / "cases" / "raw"

# make_raw.sp element values
R1 = 1e3
R2 = 3e3
C1 = 1e-12


def copy_with(tmp_path, name, old=None, new=None, cut=None, tail=b""):
    content = (CASES / name).read_bytes()
    if old is not None:
        assert content.count(old) == 1
        content = content.replace(old, new)
    if cut is not None:
        content = content[:cut]
    path = tmp_path / name
    path.write_bytes(content + tail)
    return path


def data_start(content, plot=1):
    offset = -1
    for _ in range(plot):
        offset = content.index(b"Binary:\n", offset + 1)
    return offset + len(b"Binary:\n")


# GOOD FILES
def test_transient_matches_wrdata():
    plot = read_single(CASES / "tran.raw")
    printed = numpy.loadtxt(CASES / "tran_wrdata.txt", skiprows=1)

    assert plot.plotname == "Transient Analysis"
    assert plot.title == "rc divider for the raw file reader tests"
    assert plot.names == ["time", "v(in)", "i(v1)", "v(y)"]
    assert plot.kinds == ["time", "voltage", "current", "voltage"]
    assert plot.data.dtype == numpy.float64
    assert plot.data.shape == printed.shape
    numpy.testing.assert_allclose(plot.data, printed, rtol=1e-14, atol=0)
    numpy.testing.assert_array_equal(plot["V(Y)"], plot.data[:, 3])


def test_operating_point():
    plot = read_single(CASES / "op.raw")

    assert plot.flags == "real"
    assert plot.data.shape == (1, 3)
    assert plot["v(y)"][0] == pytest.approx(R2 / (R1 + R2), rel=1e-12)
    assert plot["i(v1)"][0] == pytest.approx(-1 / (R1 + R2), rel=1e-12)


def test_ac_is_complex():
    plot = read_single(CASES / "ac.raw")
    frequency = plot["frequency"]
    gain = R2 / (R1 + R2) / (1 + 2j * numpy.pi * frequency.real * C1 * R1 * R2 / (R1 + R2))

    assert plot.flags == "complex"
    assert plot.data.dtype == numpy.complex128
    assert plot.data.shape == (21, 4)
    assert numpy.all(frequency.imag == 0)
    numpy.testing.assert_allclose(plot["v(y)"], gain, rtol=1e-9)


def test_two_plots_in_order():
    plots = read_raw(CASES / "two.raw")

    assert [plot.plotname for plot in plots] == ["Transient Analysis", "AC Analysis"]
    numpy.testing.assert_array_equal(plots[0].data, read_single(CASES / "tran.raw").data)
    numpy.testing.assert_array_equal(plots[1].data, read_single(CASES / "ac.raw").data)
    with pytest.raises(RawError, match="exactly one plot, found 2"):
        read_single(CASES / "two.raw")


def test_unknown_name_lists_the_names():
    plot = read_single(CASES / "op.raw")
    with pytest.raises(KeyError, match=r"v\(in\), i\(v1\), v\(y\)"):
        plot["v(out)"]


def test_first_of_repeated_names():
    plot = Plot("t", "p", "real", ["v(a)", "V(A)"], ["voltage", "voltage"], numpy.array([[1.0, 2.0]]))
    assert plot["v(a)"][0] == 1.0
    plot = Plot("t", "p", "real", ["V(A)", "v(a)"], ["voltage", "voltage"], numpy.array([[2.0, 1.0]]))
    assert plot["v(a)"][0] == 2.0


def test_nan_and_extra_key_lines_are_read(tmp_path):
    content = (CASES / "op.raw").read_bytes()
    start = data_start(content)
    content = content[:start] + numpy.array([numpy.nan], "<f8").tobytes() + content[start + 8:]
    content = content.replace(b"Variables:\n", b"Option: gmin = 1e-12\nExtra: anything\nVariables:\n", 1)

    # ngspice -r pads the count with spaces to rewrite it after the run
    content = content.replace(b"No. Points: 1\n", b"No. Points: 1       \n", 1)
    path = tmp_path / "op.raw"
    path.write_bytes(content)

    plot = read_single(path)
    assert numpy.isnan(plot.data[0, 0])
    assert plot["v(y)"][0] == pytest.approx(0.75)


# MISSING AND SHORT FILES
def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="nothing.raw"):
        read_raw(tmp_path / "nothing.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawError, match="empty.raw: empty file"):
        read_raw(path)


@pytest.mark.parametrize("where, message", [
    ("end of first data", "plot 1: truncated"),
    ("end of file", "plot 2: truncated"),
    ("inside second data", "plot 2: truncated"),
])
def test_truncated_data(tmp_path, where, message):
    content = (CASES / "two.raw").read_bytes()
    cut = {
        "end of first data": content.index(b"Title:", data_start(content)) - 1,
        "end of file": len(content) - 1,
        "inside second data": data_start(content, 2) + 17,
    }[where]
    path = copy_with(tmp_path, "two.raw", cut=cut)
    with pytest.raises(RawError, match=message):
        read_raw(path)


def test_cut_inside_second_header(tmp_path):
    content = (CASES / "two.raw").read_bytes()
    path = copy_with(tmp_path, "two.raw", cut=content.index(b"Variables:", data_start(content)))
    with pytest.raises(RawError, match="plot 2: file ends inside the header"):
        read_raw(path)


# GARBLED HEADERS
@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: 63", b"No. Points: 6x3", "No. Points: '6x3' is not a whole number"),
    (b"No. Variables: 4", b"No. Variables: four", "No. Variables: 'four' is not a whole number"),
    (b"No. Variables: 4", b"No. Variables: 5", "No. Variables is 5 but 4 variable lines follow"),
    (b"No. Variables: 4", b"No. Variables: 3", "No. Variables is 3 but 4 variable lines follow"),
    (b"\t1\tv(in)", b"\t2\tv(in)", "variable index 2 out of order, expected 1"),
    (b"\t3\tv(y)\tvoltage", b"\t3\tv(y)", "bad variable line"),
    (b"Plotname:", b"garbage line\nPlotname:", "unrecognised header line 'garbage line'"),
    (b"Flags: real", b"Flags: real complex", "exactly one of real or complex"),
    (b"Flags: real", b"Flags: forward", "exactly one of real or complex"),
    (b"Flags: real", b"Flags: real\nFlags: real", "Flags: given twice"),
    (b"Plotname: Transient Analysis\n", b"", "no Plotname: line"),
    (b"Variables:\n", b"", "unrecognised header line"),
    (b"Binary:\n", b"Values:\n", "ASCII raw file"),
    (b"No. Points: 63", b"No. Points: 0", "No. Points is 0"),
    (b"No. Variables: 4", b"No. Variables: 0", "No. Variables is 0"),
])
def test_garbled_header(tmp_path, old, new, message):
    path = copy_with(tmp_path, "tran.raw", old, new)
    with pytest.raises(RawError, match=message) as caught:
        read_raw(path)
    assert str(path) in str(caught.value)


def test_header_without_binary_line(tmp_path):
    content = (CASES / "tran.raw").read_bytes()
    path = copy_with(tmp_path, "tran.raw", cut=content.index(b"Binary:"))
    with pytest.raises(RawError, match="before a Binary: line"):
        read_raw(path)


def test_not_a_raw_file(tmp_path):
    path = tmp_path / "deck.raw"
    path.write_bytes((CASES / "make_raw.sp").read_bytes())
    with pytest.raises(RawError, match="does not start with a Title: line"):
        read_raw(path)


# MISCOUNTED FILES
def test_one_point_too_many(tmp_path):
    path = copy_with(tmp_path, "tran.raw", b"No. Points: 63", b"No. Points: 64")
    with pytest.raises(RawError, match="plot 1: truncated, 64 points x 4 variables need 2048 bytes but 2016 remain"):
        read_raw(path)


def test_one_point_too_few(tmp_path):
    path = copy_with(tmp_path, "tran.raw", b"No. Points: 63", b"No. Points: 62")
    with pytest.raises(RawError, match="32 bytes after the data of plot 1 do not start a Title: header"):
        read_raw(path)


def test_first_of_two_plots_miscounted(tmp_path):
    path = copy_with(tmp_path, "two.raw", b"No. Points: 63", b"No. Points: 62")
    with pytest.raises(RawError, match="after the data of plot 1 do not start a Title: header"):
        read_raw(path)


@pytest.mark.parametrize("tail", [b"\n", b"\0" * 8, b"Title"])
def test_trailing_bytes(tmp_path, tail):
    path = copy_with(tmp_path, "tran.raw", tail=tail)
    with pytest.raises(RawError, match=f"{len(tail)} bytes after the data of plot 1"):
        read_raw(path)
