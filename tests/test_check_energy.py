import dataclasses
import math
from pathlib import Path

import pytest

from obwire.checks import energy as check
from obwire.ladder import histograms
from obwire.spice import session
from obwire.wires.network import RCNetwork, Resistor

FJ = 1e-15


def row(simulated, modal, ratio=1.0):
    return check.Row("w", ratio, ratio * 1e-12, simulated, modal, modal, modal)


# BOUND

@pytest.mark.parametrize("sign", [1, -1])
def test_three_percent_just_inside_and_just_past(sign):
    reference = 100 * FJ
    assert check.agrees(reference * (1 + sign * 0.0299), reference)
    assert not check.agrees(reference * (1 + sign * 0.0301), reference)


@pytest.mark.parametrize("sign", [1, -1])
def test_one_femtojoule_just_inside_and_just_past(sign):
    reference = 10 * FJ                      # 3 percent is 0.3 fJ, so the floor rules
    assert check.agrees(reference + sign * 0.999 * FJ, reference)
    assert not check.agrees(reference + sign * 1.001 * FJ, reference)


def test_nan_never_agrees():
    assert not check.agrees(math.nan, 1 * FJ)
    assert not row(1 * FJ, math.nan).passes


def test_worst_in_both_orders():
    small, large = row(100 * FJ, 101 * FJ), row(100 * FJ, 102.5 * FJ)
    assert check.worst([small, large]) is large
    assert check.worst([large, small]) is large
    with pytest.raises(check.EnergyCheckError):
        check.worst([])


def test_floor_counts_in_the_worst_pick():
    # 0.9 fJ on 2 fJ is 45 percent but inside the floor; 2.9 percent of 100 fJ is nearer its bound
    assert check.worst([row(2 * FJ, 2.9 * FJ), row(100 * FJ, 102.9 * FJ)]).simulated == 100 * FJ
    assert check.worst([row(100 * FJ, 102.9 * FJ), row(2 * FJ, 2.9 * FJ)]).simulated == 100 * FJ


# LOG

def test_energies_parsed_in_order():
    assert check.parse_energies("ENERGY 1 2e-15\nnoise\nENERGY 0 1e-15\n", 2) == [1e-15, 2e-15]


@pytest.mark.parametrize("text, message", [
    ("ENERGY 0 1e-15\n", "1 of 2"),
    ("ENERGY 0 1e-15\nENERGY 1 $&total\n", "not a number"),
    ("ENERGY 0 1e-15\nENERGY 0 1e-15\n", "twice"),
    ("ENERGY 0 1e-15\nENERGY 1 0\n", "is 0"),
    ("Warning from checkvalid: vector t1 is not available\nENERGY 0 1e-15\nENERGY 1 1e-15\n", "complained"),
    ("", "0 of 2"),
])
def test_garbled_or_missing_energies_fail(text, message):
    with pytest.raises(check.EnergyCheckError, match=message):
        check.parse_energies(text, 2)


def test_spef_names_become_deck_nodes():
    network = RCNetwork("w", "u_drv:X", "u_rcv:A", [Resistor("u_drv:X", "w:1", 5.0), Resistor("w:1", "u_rcv:A", 7.0)],
                        {"w:1": 1e-15, "u_rcv:A": 2e-15})
    assert check.elements(network) == "r1 n0 n1 5\nr2 n1 n2 7\nc1 n1 0 1e-15\nc2 n2 0 2e-15"
    assert check.power_expression(network) == "(v(n0) - v(n1))^2 / 5 + (v(n1) - v(n2))^2 / 7"


# SECOND SIMULATION

def test_one_section_rc_in_ngspice_against_the_closed_form(tmp_path):
    """A 1 kOhm and 100 fF section under ramps of 0.1, 1 and 10 RC, against the closed form."""
    resistance, capacitance, swing = 1000.0, 100e-15, 1.8
    tau = resistance * capacitance
    network = RCNetwork("one", "a", "b", [Resistor("a", "b", resistance)], {"b": capacitance})
    rise_times = [0.1 * tau, tau, 10 * tau]
    text = session.run_batch(check.deck(network, swing, rise_times, tau), tmp_path)
    for rise_time, value in zip(rise_times, check.parse_energies(text, 3)):
        ratio = tau / rise_time
        exact = capacitance * swing ** 2 * ratio * (1 - ratio * (1 - math.exp(-rise_time / tau)))
        assert value == pytest.approx(exact, rel=1e-3)


# WIRE TABLE

@pytest.mark.parametrize("seconds, text", [
    (3.92117e-15, "0.003921"), (1e-12, "1.000"), (12.3456e-12, "12.35"), (1.00123e-7, "100123"),
])
def test_rise_time_in_picoseconds(seconds, text):
    assert check.picoseconds(seconds) == text


@pytest.mark.parametrize("seconds", [0.0, -1e-12, math.nan])
def test_bad_rise_time_fails(seconds):
    with pytest.raises(check.EnergyCheckError, match="not positive"):
        check.picoseconds(seconds)


def test_wire_table_gives_rise_time_beside_the_ratio():
    table = check.markdown([row(100 * FJ, 100.5 * FJ, ratio=3.16228)], "commit abc1234")
    assert "| Wire | T / tau_eq | T (ps) | ngspice (fJ) |" in table
    assert "| w | 3.16228 | 3.162 | 100.0000 | 100.5000 | +0.500 % |" in table


# PAPER CLAIMS

BOUND = (2.688, -0.12231)


def population(spread, first_order, simplified):
    """One network per row, each row its errors over rise time."""
    return histograms.Population(len(first_order), histograms.model_errors(first_order),
                                 histograms.model_errors(simplified), 0, spread)


def figures(*ladders, extra=None):
    return histograms.Figures((0.1, 1.0), tuple(ladders), extra)


def claim(name):
    return next(found for found in check.CLAIMS if found.name == name)


@pytest.mark.parametrize("holds, text", [
    ([True, True, True], "holds up to 1 decade, the widest spread surveyed"),
    ([False, False, False], "fails on uniform ladders already"),
    ([True, False, False], "holds on uniform ladders only"),
    ([True, True, False], "holds up to 0.5 decade"),
    ([False, True, False], "fails on uniform ladders already, but holds at 0.5 decade"),
    ([True, False, True], "holds on uniform ladders only, and again at 1 decade"),
])
def test_reach_in_words(holds, text):
    assert check.reach([0.0, 0.5, 1.0], holds) == text


def test_reach_without_uniform_ladders():
    assert check.reach([0.25, 1.5], [False, False]) == "fails at 0.25 decade already"
    assert check.reach([0.25, 1.5], [True, False]) == "holds up to 0.25 decade"
    with pytest.raises(check.EnergyCheckError, match="2 spreads against 1"):
        check.reach([0.25, 1.5], [True])


@pytest.mark.parametrize("name, limit", [(found.name, found.limit) for found in check.CLAIMS])
def test_each_claim_just_inside_and_just_past(name, limit):
    """The figure the claim names is just inside at 0 and 0.5 decade and just past at 1 decade."""
    inside, past = 0.999 * limit / 100, 1.001 * limit / 100
    target = claim(name)
    quiet = [[0.01, 0.02]]

    def errors(value):
        return [[value, value]] if target.average else [[value, 0.01]]

    def made(spread, value):
        tables = {"first_order": quiet, "simplified": quiet, target.model: errors(value)}
        return population(spread, tables["first_order"], tables["simplified"])

    section = check.paper_section(figures(made(0.0, inside), made(0.5, -inside), made(1.0, past)), BOUND, "p.png")
    statistic = "largest mean error" if target.average else "largest error"
    assert f"| {name} | {target.paper} | holds up to 0.5 decade ({statistic})" in section
    assert f"- {name}, {target.paper}: the {statistic} decides, and the claim holds up to 0.5 decade" in section

    section = check.paper_section(figures(made(0.0, past), made(0.5, inside)), BOUND, "p.png")
    assert f"- {name}, {target.paper}: the {statistic} decides, and the claim fails on uniform ladders already, " \
           f"but holds at 0.5 decade" in section


def test_percentile_decides_past_the_largest_error():
    """100 ladders, one of them past 25 percent, so the 99th percentile still holds where the largest fails."""
    quiet = [[0.01, 0.02]] * 100
    spread = [[0.2501, 0.0]] + [[0.2, 0.0]] * 99
    section = check.paper_section(figures(population(0.0, quiet, quiet), population(1.0, spread, quiet)),
                                  BOUND, "p.png")
    assert ("| eq. 14, largest error | below 25 % | holds on uniform ladders only (largest error), holds up to "
            "1 decade, the widest spread surveyed (99th percentile) |") in section
    assert "| 1 decade | 100 | +25.01 % | 20.00 % | 1.0 % | 20.05 % |" in section


def test_survey_report_names_the_deciding_statistic_and_the_uniform_failure(tmp_path):
    extra = [histograms.ladder("wire", [50.0] * 10, [4e-15] * 10)]
    survey = histograms.survey(tmp_path / "p.png", extra, count=3, spreads=(0.0, 0.5, 1.0, 2.0))
    section = check.paper_section(survey, BOUND, "p.png")
    assert ("| eq. 10 against eq. 9, largest error over the whole argument | below 12 % | -12.231 % at x = 2.688 | "
            "| does not hold |") in section
    assert "| Ladders | Count | eq. 14 largest | 99th percentile | past 25 % | largest mean | eq. 15 largest |" \
        in section
    for label, count in (("uniform", 9), ("0.5 decade", 27), ("1 decade", 27), ("2 decades", 27),
                         ("our 1 wires", 1)):
        assert f"| {label} | {count} | " in section
    assert "- eq. 14, largest error, below 25 %: the largest error decides" in section
    assert "By the 99th percentile it" in section
    # 8.71 percent on uniform ladders, whatever the count
    assert ("- eq. 15, largest mean error over rise time, typically 8 %: the largest mean error decides, and the "
            "claim fails on uniform ladders already (8.71 percent there") in section
    for found in check.CLAIMS:
        line = next(line for line in section.splitlines() if line.startswith(f"| {found.name} |"))
        assert "does not hold" not in line.split("|")[3]


def test_paper_section_needs_spreads():
    quiet = [[0.01, 0.02]]
    with pytest.raises(check.EnergyCheckError, match="no ladders"):
        check.paper_section(figures(), BOUND, "p.png")
    with pytest.raises(check.EnergyCheckError, match="no ladders"):
        check.paper_section(figures(population(None, quiet, quiet)), BOUND, "p.png")


def test_garbled_population_fails():
    quiet = histograms.model_errors([[0.01, 0.02]])
    broken = histograms.Population(1, dataclasses.replace(quiet, worst=(math.nan,)), quiet, 0, 0.0)
    with pytest.raises(ValueError, match="values must be"):
        check.paper_section(figures(broken), BOUND, "p.png")


def test_committed_report_gives_the_claims_against_the_spread():
    text = (Path(__file__).resolve().parents[1] / "reports" / "energy.md").read_text()
    assert "with local changes" not in text
    assert "| Wire | T / tau_eq | T (ps) |" in text
    assert ("| eq. 10 against eq. 9, largest error over the whole argument | below 12 % | -12.231 % at x = 2.688 | "
            "| does not hold |") in text
    for label in ("| uniform | 9 |", "| 0.25 decade | 1800 |", "| 3 decades | 1800 |", "| our 12 wires | 12 |"):
        assert label in text
    assert ("- eq. 14, largest error, below 25 %: the largest error decides, and the claim holds up to 0.75 "
            "decade") in text
    assert "By the 99th percentile it holds up to 1 decade" in text
    assert "claim fails on uniform ladders already (8.71 percent there" in text


def test_interrupted_energy_check_leaves_no_old_report(tmp_path, monkeypatch):
    from obwire import tasks
    from obwire.checks import energy as energy_check

    reports = tmp_path / "reports"
    reports.mkdir()
    for name in ("energy.md", "energy_histograms.png"):
        (reports / name).write_text("Written by obwire check energy from commit 0000000.\n")

    def stopped(path):
        raise tasks.Interrupted(15)

    monkeypatch.setattr(energy_check.spef, "read_spef", stopped)
    with pytest.raises(tasks.Interrupted):
        energy_check.main(tmp_path, 1)
    assert list(reports.iterdir()) == []
