import dataclasses
import shutil

import pytest

from obwire.kit import open_kit
from obwire.wires import draw, extract

SPEC = draw.wire("met1_w0p14_l100")


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wire")
    return extract.extract(SPEC, folder, open_kit())


def copy_of(extracted, tmp_path):
    folder = tmp_path / "copy"
    shutil.copytree(extracted.folder, folder)
    return folder


def files(folder):
    return folder / f"{SPEC.name}.ext", folder / f"{SPEC.name}.res.ext"


# DRAWING

def test_segments_at_most_50_um_and_at_least_10():
    for spec in draw.WIRES:
        labels = draw.drawing(spec).labels
        gaps = [(b - a) * draw.UNIT for (_, a), (_, b) in zip(labels, labels[1:])]
        assert len(gaps) == spec.segments >= 10
        assert max(gaps) <= 50.0 + 1e-9
    assert len({spec.name for spec in draw.WIRES}) == 12


def test_off_grid_width_is_refused():
    with pytest.raises(draw.DrawError, match="grid"):
        draw.drawing(draw.WireSpec("met1", 0.143, 100.0))


def test_unknown_layer_is_refused():
    with pytest.raises(draw.DrawError, match="layer"):
        draw.drawing(draw.WireSpec("poly", 0.14, 100.0))


# EXTRACTION

def test_chain_matches_the_drawing(extracted):
    network = extracted.network
    assert network.nodes == draw.drawing(SPEC).names
    assert len(network.resistors) == 10
    # hand calculation: 0.125 ohm/sq over 99.99 um (labels 0.005 um inside each end) of 0.14 um
    assert network.total_resistance == pytest.approx(0.125 * 99.99 / 0.14, rel=1e-4)
    assert network.total_capacitance == pytest.approx(extracted.net_capacitance, rel=1e-12)
    ends = network.capacitors["drv"], network.capacitors["t1"], network.capacitors["far"]
    assert ends[1] == pytest.approx(2 * ends[0], rel=1e-3) and ends[2] == pytest.approx(ends[0], rel=1e-3)


def test_far_label_on_the_edge_fails_the_segment_count(tmp_path):
    drawing = draw.drawing(SPEC)
    labels = drawing.labels[:-1] + [("far", drawing.length)]
    edged = dataclasses.replace(drawing, labels=labels)
    extract.run_magic(edged, tmp_path, open_kit())
    with pytest.raises(extract.ExtractionError, match="segment|nodes differ"):
        extract.build_network(edged, tmp_path)


def test_garbled_res_ext_line_fails(extracted, tmp_path):
    folder = copy_of(extracted, tmp_path)
    _, res_ext = files(folder)
    res_ext.write_text(res_ext.read_text().replace("resist ", "resist? ", 1))
    with pytest.raises(extract.ExtractionError, match="cannot parse"):
        extract.build_network(draw.drawing(SPEC), folder)


def test_unparsed_value_fails(extracted, tmp_path):
    folder = copy_of(extracted, tmp_path)
    _, res_ext = files(folder)
    lines = res_ext.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("resist "))
    lines[index] = lines[index].rsplit(" ", 1)[0] + " 8.9x"
    res_ext.write_text("\n".join(lines) + "\n")
    with pytest.raises(extract.ExtractionError, match="not a number"):
        extract.build_network(draw.drawing(SPEC), folder)


def test_empty_res_ext_fails(extracted, tmp_path):
    folder = copy_of(extracted, tmp_path)
    files(folder)[1].write_text("")
    with pytest.raises(extract.ExtractionError, match="empty"):
        extract.build_network(draw.drawing(SPEC), folder)


def test_missing_ext_fails(extracted, tmp_path):
    folder = copy_of(extracted, tmp_path)
    files(folder)[0].unlink()
    with pytest.raises(extract.ExtractionError, match="missing"):
        extract.build_network(draw.drawing(SPEC), folder)


def test_dropped_segment_fails(extracted, tmp_path):
    folder = copy_of(extracted, tmp_path)
    _, res_ext = files(folder)
    lines = res_ext.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("resist "))
    res_ext.write_text("\n".join(lines[:index] + lines[index + 1:]) + "\n")
    with pytest.raises(extract.ExtractionError, match="9 segment resistors"):
        extract.build_network(draw.drawing(SPEC), folder)


def test_moved_far_node_fails(extracted, tmp_path):
    folder = copy_of(extracted, tmp_path)
    _, res_ext = files(folder)
    res_ext.write_text(res_ext.read_text().replace('rnode "far" 0 0 19999 0', 'rnode "far" 0 0 19000 0'))
    with pytest.raises(extract.ExtractionError, match="node far at"):
        extract.build_network(draw.drawing(SPEC), folder)


def test_second_port_fails(extracted, tmp_path):
    folder = copy_of(extracted, tmp_path)
    ext, _ = files(folder)
    text = ext.read_text()
    port = next(line for line in text.splitlines() if line.startswith("port "))
    ext.write_text(text + port.replace('"drv"', '"far"') + "\n")
    with pytest.raises(extract.ExtractionError, match="ports"):
        extract.build_network(draw.drawing(SPEC), folder)


def test_missing_magic_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(extract.ExtractionError, match="not on PATH"):
        extract.extract(SPEC, tmp_path / "run", open_kit())
