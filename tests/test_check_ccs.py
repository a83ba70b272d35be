from pathlib import Path

import pytest

from obwire.checks import ccs

CASES = Path(__file__).parent / "cases" / "ccs_check"

VDD = 1.8
LOAD = 0.01  # pF

# A trapezoid on 0, 0.01, 0.05, 0.06 ns holds 0.05 ns times its plateau, and
# C_load VDD is 0.018 pC, so a 0.36 mA plateau swings the load by exactly VDD.
TIMES = (0.0, 0.01, 0.05, 0.06)
PLATEAU = 0.36  # mA

HEADER = """library ("ccs_check") {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1, "pf");
    nom_voltage : 1.8;
    voltage_map ("VDD", 1.8);
"""


def vector(edge="rise", times=TIMES, values=None, slew=0.05, load=LOAD):
    if values is None:
        values = (0.0, PLATEAU, PLATEAU, 0.0)
    if edge == "fall":
        values = [-value for value in values]
    return edge, f"""
                    vector ("obwire_ccs") {{
                        reference_time : 0.02;
                        index_1("{slew}");
                        index_2("{load}");
                        index_3("{', '.join(f'{t:.7g}' for t in times)}");
                        values("{', '.join(f'{v:.7g}' for v in values)}");
                    }}"""


def library(tmp_path, vectors, header=HEADER, name="cell.lib"):
    groups = ""
    for edge in ("rise", "fall"):
        texts = [text for vector_edge, text in vectors if vector_edge == edge]
        if texts:
            groups += f"\n                output_current_{edge} () {{{''.join(texts)}\n                }}"
    text = header + f"""    cell ("inv") {{
        pin ("Y") {{
            direction : output;
            timing () {{
                related_pin : "A";{groups}
            }}
        }}
    }}
}}
"""
    path = tmp_path / name
    path.write_text(text)
    return path


def edited(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    return path


def plateau(scale):
    return (0.0, PLATEAU * scale, PLATEAU * scale, 0.0)


# CHARGE LIMIT

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("scale, passes", [(1.019, True), (0.981, True), (1.021, False), (0.979, False)])
def test_charge_limit(tmp_path, edge, scale, passes):
    path = library(tmp_path, [vector(edge, values=plateau(scale))])

    [record] = ccs.charge_errors(path)
    assert record.error == pytest.approx((scale - 1) * 100, abs=1e-9)
    failures = ccs.check([path])
    if passes:
        assert failures == []
    else:
        assert len(failures) == 1 and "charge error" in failures[0]


def test_doubled_current_fails(tmp_path):
    path = library(tmp_path, [vector("rise"), vector("fall", values=plateau(2.0))])

    failures = ccs.check([path])
    assert len(failures) == 1
    assert " fall, " in failures[0] and "+100.000 %" in failures[0]


# SIGN

def test_rise_and_fall_with_correct_signs_pass(tmp_path):
    path = library(tmp_path, [vector("rise"), vector("fall")])

    records = ccs.charge_errors(path)
    assert [record.edge for record in records] == ["rise", "fall"]
    assert all(record.swing == pytest.approx(VDD, rel=1e-12) for record in records)
    assert ccs.check([path]) == []


def test_fall_with_positive_current_fails(tmp_path):
    path = library(tmp_path, [vector("fall", values=plateau(-1.0))])

    [failure] = ccs.check([path])
    assert "wrong way" in failure


# The first lobe runs the wrong way and the plateau makes up for it, so the total
# is exactly C_load VDD. In the second case the dip lies between two samples.
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("times, values, dip", [
    ((0.0, 0.01, 0.02, 0.03, 0.07, 0.08), (0.0, -0.1, 0.0, 0.38, 0.38, 0.0), 0.1),
    ((0.0, 0.01, 0.02, 0.06, 0.07), (-0.1, 0.1, 0.35, 0.35, 0.0), 0.025),
])
def test_wrong_way_lobe_fails(tmp_path, edge, times, values, dip):
    path = library(tmp_path, [vector(edge, times=times, values=values)])

    [record] = ccs.charge_errors(path)
    assert record.error == pytest.approx(0.0, abs=1e-9)
    assert record.wrong_way == pytest.approx(dip, rel=1e-9)  # V
    [failure] = ccs.check([path])
    assert "wrong way" in failure and "charge error" not in failure


# CHECKS THAT CANNOT RUN

def test_missing_file_fails(tmp_path):
    [failure] = ccs.check([tmp_path / "absent.lib"])
    assert "not found" in failure
    assert ccs.main([tmp_path / "absent.lib"]) == 1


def test_no_paths_fails():
    assert ccs.check([]) != []
    assert ccs.main([]) == 1


def test_library_without_vectors_fails(tmp_path):
    [failure] = ccs.check([library(tmp_path, [])])
    assert "no output_current vectors" in failure


@pytest.mark.parametrize("old, new, message", [
    ('index_3("', 'index_4("', "index_3 is missing"),
    ("reference_time : 0.02;", "", "reference_time is missing"),
    ('values("0, 0.36,', 'values("0, 0.3x6,', "expected a number"),
    ('values("0, 0.36,', 'values("0,', "3 values for 4 index_3 times"),
    ('values("0, 0.36,', 'values("0, nan,', "non-finite"),
    ("vector (", "vector ( {", "parse failed"),
    ('"1mA"', '"1 milliamp"', "unknown unit"),
    ('(1, "pf")', '(1, "Pf")', "unknown unit"),
    ('("VDD", 1.8)', '("VDD", 1.62)', "nom_voltage"),
])
def test_broken_library_fails(tmp_path, old, new, message):
    path = edited(library(tmp_path, [vector("rise")]), old, new)

    [failure] = ccs.check([path])
    assert message in failure
    with pytest.raises(ccs.LibertyError):
        ccs.charge_errors(path)


# REPORT

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_largest_magnitude(tmp_path, capsys, order):
    vectors = [vector("rise", values=plateau(1.01), slew=0.05), vector("rise", values=plateau(0.985), slew=0.2)]
    path = library(tmp_path, [vectors[index] for index in order])

    chosen = ccs.worst(ccs.charge_errors(path))
    assert chosen.slew == pytest.approx(0.2)
    assert chosen.error == pytest.approx(-1.5, abs=1e-9)
    assert ccs.main([path]) == 0
    assert "worst charge error -1.500 % at inv pin Y arc A rise, slew 0.2 ns" in capsys.readouterr().out


def test_failure_listing_is_capped(tmp_path, capsys):
    path = library(tmp_path, [vector("rise", values=plateau(1.5), slew=slew) for slew in range(1, 26)])

    assert ccs.main([path]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert sum("charge error +50.000 % is past 2 %" in line for line in lines) == 20
    assert "  ... and 5 more" in lines
    assert lines[-1] == "ccs: FAIL, 25 failures in 1 libraries"


# HAND CALCULATION

# Rise: a triangle of 2.4 mA peak and 0.075 ns base carries 0.5 * 2.4 * 0.075 = 0.09 pC,
# which takes 0.05 pF to 0.09 / 0.05 = 1.8 V, exactly VDD.
# Fall: a triangle of 1.5 mA peak and 0.2 ns base carries 0.15 pC, which takes 0.0825 pF
# to 0.15 / 0.0825 = 1.81818 V, so the error is 0.15 / (0.0825 * 1.8) - 1 = 1/99 = +1.0101 %.
@pytest.mark.parametrize("name", ["triangle.lib", "triangle_ps.lib"])
def test_triangle(name):
    rise, fall = ccs.charge_errors(CASES / name)

    assert (rise.edge, rise.slew, rise.load) == ("rise", pytest.approx(0.01), pytest.approx(0.05))
    assert rise.swing == pytest.approx(1.8, rel=1e-12)
    assert rise.error == pytest.approx(0.0, abs=1e-10)
    assert fall.swing == pytest.approx(0.15 / 0.0825, rel=1e-12)
    assert fall.error == pytest.approx(100 / 99, rel=1e-10)
    assert rise.wrong_way == fall.wrong_way == 0.0
    assert ccs.check([CASES / name]) == []
