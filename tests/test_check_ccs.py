from pathlib import Path

import pytest

from obwire.checks import ccs

CASES = Path(__file__).parent / "cases" / "ccs_check"

VDD = 1.8
LOAD = 0.01  # pF

# A trapezoid on 0, 0.01, 0.05, 0.06 ns holds 0.05 ns times its plateau, and
# C_load VDD is 0.018 pC, so a 0.36 mA plateau swings the load by exactly VDD.
# The plateau moves the load at 36 V/ns from 0.18 V at 0.01 ns, so the load passes
# 20, 50 and 80 percent of VDD (0.36, 0.9 and 1.44 V) at 0.015, 0.03 and 0.045 ns.
# A fall vector passes 80, 50 and 20 percent at the same times.
TIMES = (0.0, 0.01, 0.05, 0.06)
PLATEAU = 0.36  # mA
MIDDLE = 0.03  # ns
DELAY = 0.01  # ns, the middle crossing less the default reference_time
SLEW = 0.03  # ns

HEADER = """library ("ccs_check") {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1, "pf");
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_voltage : 1.8;
    voltage_map ("VDD", 1.8);
"""


def vector(edge="rise", times=TIMES, values=None, slew=0.05, load=LOAD, reference=MIDDLE - DELAY):
    if values is None:
        values = (0.0, PLATEAU, PLATEAU, 0.0)
    if edge == "fall":
        values = [-value for value in values]
    return edge, slew, load, f"""
                    vector ("obwire_ccs") {{
                        reference_time : {reference:.7g};
                        index_1("{slew}");
                        index_2("{load}");
                        index_3("{', '.join(f'{t:.7g}' for t in times)}");
                        values("{', '.join(f'{v:.7g}' for v in values)}");
                    }}"""


def table(name, slews, loads, value):
    rows = ", ".join(f'"{", ".join(f"{value(slew):.7g}" for _ in loads)}"' for slew in slews)
    return f"""
                {name} () {{
                    index_1("{', '.join(f'{slew:.7g}' for slew in slews)}");
                    index_2("{', '.join(f'{load:.7g}' for load in loads)}");
                    values({rows});
                }}"""


def constant(value):
    return lambda _: value


def library(tmp_path, vectors, header=HEADER, name="cell.lib", delay=DELAY, slew=SLEW, loads=None, leave_out=()):
    # The NLDM tables span the vectors' own slews and loads unless loads is given. Their
    # delay and slew are one value for every point or a function of the slew.
    figures = {"delay": delay if callable(delay) else constant(delay),
               "slew": slew if callable(slew) else constant(slew)}
    groups = ""
    for edge in ("rise", "fall"):
        chosen = [vector for vector in vectors if vector[0] == edge]
        if not chosen:
            continue
        slews = sorted({vector[1] for vector in chosen})
        table_loads = loads or sorted({vector[2] for vector in chosen})
        for table_name, key in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "slew")):
            if table_name not in leave_out:
                groups += table(table_name, slews, table_loads, figures[key])
        texts = "".join(vector[3] for vector in chosen)
        groups += f"\n                output_current_{edge} () {{{texts}\n                }}"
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


def figure(record, name):
    [timing] = [timing for timing in record.timings if timing.name == name]
    return timing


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


# DELAY AND SLEW BOUND

# The table delay is 100 ps, so 5 percent (5 ps) is the larger bound.
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("scale, passes", [(1.049, True), (0.951, True), (1.051, False), (0.949, False)])
def test_delay_limit(tmp_path, edge, scale, passes):
    path = library(tmp_path, [vector(edge, reference=MIDDLE - 0.1 * scale)], delay=0.1)

    [record] = ccs.charge_errors(path)
    delay = figure(record, "delay")
    assert (delay.table, delay.vector, delay.written) == (f"cell_{edge}", pytest.approx(0.1 * scale), 0.1)
    assert delay.percent == pytest.approx((scale - 1) * 100, abs=1e-6)
    assert delay.bound == pytest.approx(0.005)
    failures = ccs.check([path])
    if passes:
        assert failures == []
    else:
        assert len(failures) == 1 and f"delay misses cell_{edge} by " in failures[0]


# The table delay is 10 ps, where 2 ps is larger than 5 percent.
@pytest.mark.parametrize("shift, passes", [(0.0019, True), (-0.0019, True), (0.0021, False), (-0.0021, False)])
def test_delay_floor(tmp_path, shift, passes):
    path = library(tmp_path, [vector("rise", reference=MIDDLE - DELAY - shift)])

    [record] = ccs.charge_errors(path)
    assert figure(record, "delay").bound == pytest.approx(0.002)
    assert figure(record, "delay").error == pytest.approx(shift, abs=1e-9)
    failures = ccs.check([path])
    if passes:
        assert failures == []
    else:
        assert len(failures) == 1 and f"delay misses cell_rise by {shift * 1e3:+.3f} ps" in failures[0]


# Stretched ten times, the trapezoid passes 20, 50 and 80 percent at 0.15, 0.3 and 0.45 ns,
# so its slew is 300 ps and 5 percent (15 ps) is the larger bound.
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("error, passes", [(0.049, True), (-0.049, True), (0.051, False), (-0.051, False)])
def test_slew_limit(tmp_path, edge, error, passes):
    stretched = vector(edge, times=[10 * t for t in TIMES], values=plateau(0.1), reference=0.3 - DELAY)
    path = library(tmp_path, [stretched], slew=0.3 / (1 + error))

    [record] = ccs.charge_errors(path)
    slew = figure(record, "slew")
    assert (slew.table, slew.vector) == (f"{edge}_transition", pytest.approx(0.3, rel=1e-12))
    assert slew.percent == pytest.approx(error * 100, abs=1e-4)
    assert figure(record, "delay").error == pytest.approx(0.0, abs=1e-9)
    failures = ccs.check([path])
    if passes:
        assert failures == []
    else:
        assert len(failures) == 1 and f"slew misses {edge}_transition by " in failures[0]


# With a derate of 0.5 the table holds twice the 20 to 80 percent time.
@pytest.mark.parametrize("table_slew, passes", [(0.06, True), (0.03, False)])
def test_slew_derate(tmp_path, table_slew, passes):
    header = HEADER.replace("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;")
    path = library(tmp_path, [vector("rise")], header=header, slew=table_slew)

    [record] = ccs.charge_errors(path)
    assert figure(record, "slew").vector == pytest.approx(0.06, rel=1e-12)
    assert (ccs.check([path]) == []) == passes


# A fall vector starts at VDD, so with fall thresholds of 40, 30 and 70 percent the trapezoid
# has to move the load 1.08, 1.26 and 0.54 V, which it does at 0.035, 0.04 and 0.02 ns.
def test_fall_thresholds_count_down_from_vdd(tmp_path):
    header = (HEADER.replace("output_threshold_pct_fall : 50;", "output_threshold_pct_fall : 40;")
              .replace("slew_lower_threshold_pct_fall : 20;", "slew_lower_threshold_pct_fall : 30;")
              .replace("slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 70;"))
    path = library(tmp_path, [vector("fall")], header=header, delay=0.015, slew=0.02)

    [record] = ccs.charge_errors(path)
    assert figure(record, "delay").vector == pytest.approx(0.015, abs=1e-12)
    assert figure(record, "slew").vector == pytest.approx(0.02, abs=1e-12)
    assert ccs.check([path]) == []


# The drive turns from 36 to -36 V/ns over the last 0.03 ns, so the integral peaks at
# 1.53 V between samples and ends at 1.26 V. It is 1.26 + 36 t - 1200 t^2 there and meets
# 1.44 V at t = (36 - sqrt(432)) / 2400 = 0.0063397 ns, at 0.0463397 ns. The 20 percent
# crossing is at 0.015 ns.
def test_crossing_at_a_peak_between_samples(tmp_path):
    lobe = vector("rise", times=(0.0, 0.01, 0.04, 0.07), values=(0.0, PLATEAU, PLATEAU, -PLATEAU))
    path = library(tmp_path, [lobe], slew=0.0313397)

    [record] = ccs.charge_errors(path)
    assert record.timing_problems == []
    assert figure(record, "slew").vector == pytest.approx(0.04 + (36 - 432 ** 0.5) / 2400 - 0.015, abs=1e-12)
    [failure] = ccs.check([path])
    assert "charge error -30.000 %" in failure and "misses" not in failure


# GRID POINT

def test_load_missing_from_table_fails(tmp_path):
    path = library(tmp_path, [vector("rise", load=LOAD)], loads=[0.005, 0.02])

    [record] = ccs.charge_errors(path)
    assert record.timings == []
    [failure] = ccs.check([path])
    assert "cell_rise has no point at this slew and load" in failure
    assert "rise_transition has no point at this slew and load" in failure


def test_slew_missing_from_table_fails(tmp_path):
    path = edited(library(tmp_path, [vector("fall")]), 'index_1("0.05");\n                        index_2',
                  'index_1("0.06");\n                        index_2')

    [failure] = ccs.check([path])
    assert "cell_fall has no point at this slew and load" in failure


# A load is matched to 7 significant digits, as the writer prints it.
@pytest.mark.parametrize("load, passes", [(0.01000000004, True), (0.01000001, False)])
def test_load_matched_to_written_precision(tmp_path, load, passes):
    path = library(tmp_path, [vector("rise", load=load)], loads=[LOAD])

    assert (ccs.check([path]) == []) == passes


def test_threshold_never_reached_fails(tmp_path):
    # At 0.6 of the plateau the load stops at 1.08 V, short of 80 percent. It passes 0.9 V
    # at 0.01 + (0.9 - 0.108) / 21.6 = 0.0466667 ns.
    path = library(tmp_path, [vector("rise", values=plateau(0.6))], delay=0.0266667)

    [record] = ccs.charge_errors(path)
    assert figure(record, "delay").vector == pytest.approx(0.0466667 - 0.02, abs=1e-7)
    assert figure(record, "delay").usage < 1.0
    [failure] = ccs.check([path])
    assert "integrated voltage never reaches 80 % of VDD" in failure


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
# First case: the integral is -0.1 V at 0.02 ns and 0.09 V at 0.03 ns, then climbs at
# 38 V/ns, so it passes 0.36, 0.9 and 1.44 V at 0.0371053, 0.0513158 and 0.0655263 ns.
# Second case: it is 0 at 0.01 ns and 0.225 V at 0.02 ns, then climbs at 35 V/ns and
# passes the same levels at 0.0238571, 0.0392857 and 0.0547143 ns.
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("times, values, dip, delay, slew", [
    ((0.0, 0.01, 0.02, 0.03, 0.07, 0.08), (0.0, -0.1, 0.0, 0.38, 0.38, 0.0), 0.1, 0.0313158, 0.0284211),
    ((0.0, 0.01, 0.02, 0.06, 0.07), (-0.1, 0.1, 0.35, 0.35, 0.0), 0.025, 0.0192857, 0.0308571),
])
def test_wrong_way_lobe_fails(tmp_path, edge, times, values, dip, delay, slew):
    path = library(tmp_path, [vector(edge, times=times, values=values)], delay=delay, slew=slew)

    [record] = ccs.charge_errors(path)
    assert record.error == pytest.approx(0.0, abs=1e-9)
    assert record.wrong_way == pytest.approx(dip, rel=1e-9)  # V
    assert figure(record, "delay").error == pytest.approx(0.0, abs=1e-7)
    assert figure(record, "slew").error == pytest.approx(0.0, abs=1e-7)
    [failure] = ccs.check([path])
    assert "wrong way" in failure and "charge error" not in failure and "misses" not in failure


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


@pytest.mark.parametrize("table", ["cell_rise", "rise_transition"])
def test_missing_table_fails(tmp_path, table):
    path = library(tmp_path, [vector("rise")], leave_out=[table])

    [failure] = ccs.check([path])
    assert f"{table} table found 0 times, expected one" in failure
    assert ccs.main([path]) == 1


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
    ("output_threshold_pct_rise : 50;", "", "output_threshold_pct_rise is missing"),
    ("slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 100;", "not between 0 and 100"),
    ("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 90;", "is not below"),
    ("slew_derate_from_library : 1;", "", "slew_derate_from_library is missing"),
    ('values("0.01")', 'values("nan")', "cell_rise holds a non-finite number"),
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


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_timing_uses_most_of_its_bound(tmp_path, capsys, order):
    # At 0.05 ns the delay is 3 ps over a 100 ps table (bound 5 ps) and the slew 1.5 ps
    # under 31.5 ps (bound 2 ps). At 0.2 ns the delay is 1.5 ps under 10 ps (bound 2 ps)
    # and the slew 1 ps over 29 ps.
    vectors = [vector("rise", slew=0.05, reference=MIDDLE - 0.103),
               vector("rise", slew=0.2, reference=MIDDLE - 0.0085)]
    path = library(tmp_path, [vectors[index] for index in order],
                   delay=lambda slew: 0.1 if slew == 0.05 else 0.01,
                   slew=lambda slew: 0.0315 if slew == 0.05 else 0.029)

    records = ccs.charge_errors(path)
    record, delay = ccs.worst_timing(records, "delay")
    assert (record.slew, delay.error) == (pytest.approx(0.2), pytest.approx(-0.0015, abs=1e-9))
    record, slew = ccs.worst_timing(records, "slew")
    assert (record.slew, slew.error) == (pytest.approx(0.05), pytest.approx(-0.0015, abs=1e-9))
    assert ccs.main([path]) == 0
    out = capsys.readouterr().out
    assert "worst delay error -1.500 ps (-15.00 %) against cell_rise at inv pin Y arc A rise, slew 0.2 ns" in out
    assert "worst slew error -1.500 ps (-4.76 %) against rise_transition at inv pin Y arc A rise, slew 0.05 ns" in out
    assert "misses" not in out


def test_failure_listing_is_capped(tmp_path, capsys):
    # A 54 V/ns plateau passes 0.36, 0.9 and 1.44 V at 0.011667, 0.021667 and 0.031667 ns.
    vectors = [vector("rise", values=plateau(1.5), slew=slew) for slew in range(1, 26)]
    path = library(tmp_path, vectors, delay=0.001666667, slew=0.02)

    assert ccs.main([path]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert sum("charge error +50.000 % is past 2 %" in line for line in lines) == 20
    assert "  ... and 5 more" in lines
    assert not any("misses" in line for line in lines)
    assert lines[-1] == "ccs: FAIL, 25 failures in 1 libraries"


# HAND CALCULATION

# Rise: a triangle of 2.4 mA peak and 0.075 ns base carries 0.5 * 2.4 * 0.075 = 0.09 pC,
# which takes 0.05 pF to 0.09 / 0.05 = 1.8 V, exactly VDD.
# Fall: a triangle of 1.5 mA peak and 0.2 ns base carries 0.15 pC, which takes 0.0825 pF
# to 0.15 / 0.0825 = 1.81818 V, so the error is 0.15 / (0.0825 * 1.8) - 1 = 1/99 = +1.0101 %.
#
# Rise crossings, at 20, 50 and 80 percent (0.36, 0.9 and 1.44 V). The load rises at
# 48 V/ns at the peak (0.12 ns). On the leading edge the voltage is 1200 t^2 (t from
# 0.1 ns), which is 0.48 V at the peak. On the trailing edge 1.8 V less the voltage is
# (4800 / 11) u^2, with u the time left to 0.175 ns.
#   0.36 V: t^2 = 0.0003,               at 0.1 + 0.0173205 = 0.1173205 ns
#   0.9 V:  u^2 = 0.9 * 11 / 4800,      at 0.175 - 0.0454148 = 0.1295852 ns
#   1.44 V: u^2 = 0.36 * 11 / 4800,     at 0.175 - 0.0287228 = 0.1462772 ns
# The delay is 0.1295852 - 0.05 = 0.0795852 ns and the slew 0.0289567 ns.
#
# Fall crossings, at 90, 50 and 10 percent of VDD (the fall thresholds are 10 and 90).
# The drive peaks at 1.5 / 0.0825 = 200/11 V/ns at 0.25 ns, the voltage falls by
# (2000 / 33) t^2 on the leading edge (t from 0.1 ns, 1.36364 V at the peak) and ends
# 20/11 V down, (2000 / 11) u^2 short of that with u the time left to 0.3 ns.
#   1.62 V (0.18 V down): t^2 = 0.18 * 33 / 2000,   at 0.1 + 0.0544977 = 0.1544977 ns
#   0.9 V (0.9 V down):   t^2 = 0.9 * 33 / 2000,    at 0.1 + 0.1218606 = 0.2218606 ns
#   0.18 V (1.62 V down): u^2 = 2.18 / 2000,        at 0.3 - 0.0330151 = 0.2669849 ns
# The delay is 0.1718606 ns and the slew 0.1124871 ns.
@pytest.mark.parametrize("name", ["triangle.lib", "triangle_ps.lib"])
def test_triangle(name):
    rise, fall = ccs.charge_errors(CASES / name)

    assert (rise.edge, rise.slew, rise.load) == ("rise", pytest.approx(0.01), pytest.approx(0.05))
    assert rise.swing == pytest.approx(1.8, rel=1e-12)
    assert rise.error == pytest.approx(0.0, abs=1e-10)
    assert fall.swing == pytest.approx(0.15 / 0.0825, rel=1e-12)
    assert fall.error == pytest.approx(100 / 99, rel=1e-10)
    assert rise.wrong_way == fall.wrong_way == 0.0

    assert figure(rise, "delay").vector == pytest.approx(0.175 - (0.0020625 ** 0.5) - 0.05, abs=1e-12)
    assert figure(rise, "slew").vector == pytest.approx(0.075 - 0.000825 ** 0.5 - 0.0003 ** 0.5, abs=1e-12)
    assert figure(fall, "delay").vector == pytest.approx(0.05 + 0.01485 ** 0.5, abs=1e-12)
    assert figure(fall, "slew").vector == pytest.approx(0.2 - 0.00109 ** 0.5 - 0.00297 ** 0.5, abs=1e-12)
    assert [figure(fall, name).table for name in ("delay", "slew")] == ["cell_fall", "fall_transition"]
    assert figure(rise, "delay").written == pytest.approx(0.07958524, rel=1e-12)
    assert ccs.check([CASES / name]) == []
