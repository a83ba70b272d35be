import math
import os
from pathlib import Path

import numpy as np
import pytest
from matplotlib import image

from obwire.ladder import energy, histograms
from obwire.wires.network import RCNetwork, Resistor

SMALL = 3                    # ladders per order where only reproducibility is checked
SURVEYED = (0.0, 1.0, 2.0)   # spreads of the full survey below, decades


@pytest.fixture(scope="module")
def full(tmp_path_factory):
    path = tmp_path_factory.mktemp("survey") / "errors.png"
    extra = [histograms.ladder("uniform", [50.0] * 20, [4e-15] * 20),
             RCNetwork("loop", "drv", "far",
                       [Resistor("drv", "a", 100.0), Resistor("a", "far", 300.0), Resistor("a", "far", 600.0)],
                       {"drv": 3e-15, "a": 10e-15, "far": 25e-15})]
    figures = histograms.survey(path, extra, spreads=SURVEYED)
    return {found.spread: found for found in figures.ladders}, figures, path


# REPRODUCIBILITY

def test_ladders_repeat_from_the_seed():
    first, second = histograms.random_ladders(1.0, count=SMALL), histograms.random_ladders(1.0, count=SMALL)
    assert first == second
    assert len(first) == SMALL * len(histograms.ORDERS)
    assert first != histograms.random_ladders(1.0, seed=histograms.SEED + 1, count=SMALL)


def test_survey_repeats_and_writes_the_figure(tmp_path):
    first = histograms.survey(tmp_path / "first.png", count=SMALL, spreads=(0.0, 1.0))
    second = histograms.survey(tmp_path / "second.png", count=SMALL, spreads=(0.0, 1.0))
    assert first == second
    assert first.extra is None
    assert [found.spread for found in first.ladders] == [0.0, 1.0]
    assert [found.networks for found in first.ladders] == [len(histograms.ORDERS), SMALL * len(histograms.ORDERS)]
    assert (tmp_path / "first.png").stat().st_size > 0


def test_figure_size(full):
    *_, path = full
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < 100_000
    assert image.imread(path).shape[:2] == (350, 600)


# SPREADS

def test_uniform_ladders_are_one_per_order_with_equal_elements():
    ladders = histograms.random_ladders(0.0)
    assert [len(network.resistors) for network in ladders] == list(histograms.ORDERS)
    for network in ladders:
        assert {resistor.ohms for resistor in network.resistors} == {histograms.RESISTANCE}
        assert set(network.capacitors.values()) == {histograms.CAPACITANCE}
    assert histograms.random_ladders(0.0, count=0) == []


@pytest.mark.parametrize("spread", [0.25, 1.0, 3.0])
def test_spread_bounds_the_element_ratio(spread):
    ratios = []
    for network in histograms.random_ladders(spread, count=50):
        ohms = [resistor.ohms for resistor in network.resistors]
        farads = list(network.capacitors.values())
        assert min(ohms) >= histograms.RESISTANCE
        assert min(farads) >= histograms.CAPACITANCE
        ratios += [max(ohms) / min(ohms), max(farads) / min(farads)]
    assert max(ratios) <= 10.0 ** spread * (1 + 1e-12)
    assert max(ratios) > 10.0 ** (0.9 * spread)      # the draw fills the spread


def test_a_wider_spread_stretches_the_same_draws():
    narrow, wide = histograms.random_ladders(1.0, count=SMALL), histograms.random_ladders(2.0, count=SMALL)
    for first, second in zip(narrow, wide):
        exponents = [math.log10(resistor.ohms / histograms.RESISTANCE) for resistor in first.resistors]
        assert [math.log10(resistor.ohms / histograms.RESISTANCE) for resistor in second.resistors] == \
            pytest.approx([2 * exponent for exponent in exponents], abs=1e-12)


def test_uniform_errors_do_not_depend_on_the_element_values():
    small = histograms.relative_errors(histograms.ladder("small", [10.0] * 4, [1e-15] * 4))
    large = histograms.relative_errors(histograms.ladder("large", [700.0] * 4, [30e-15] * 4))
    for key in small:
        assert small[key] == pytest.approx(large[key], abs=1e-12)


@pytest.mark.parametrize("spread", [-0.25, math.nan, math.inf])
def test_bad_spread_fails(spread):
    with pytest.raises(ValueError, match="spread must be"):
        histograms.random_ladders(spread)


def test_negative_count_fails():
    with pytest.raises(ValueError, match="count must not"):
        histograms.random_ladders(1.0, count=-1)


@pytest.mark.parametrize("spreads", [(), (1.0, 0.5), (0.5, 0.5)])
def test_spreads_must_rise(tmp_path, spreads):
    with pytest.raises(ValueError, match="spreads must be"):
        histograms.survey(tmp_path / "bad.png", count=1, spreads=spreads)


# HAND CALCULATION

def test_two_section_uniform_ladder_against_a_hand_calculation():
    """R, C, R, C at T = tau_eq, worked from the ladder's own matrices."""
    ohms, farads = 100.0, 10e-15
    tau = ohms * farads

    def ramp(x):                 # eq. 9
        return 2.0 / x * (1.0 - (1.0 - math.exp(-x)) / x)

    # G = [[2, -1], [-1, 1]] / R: eigenvalues (3 -+ sqrt 5) / 2 over RC, each residue C (3 - m)^2 / (1 + (2 - m)^2)
    modes = []
    for eigenvalue in ((3 - math.sqrt(5)) / 2, (3 + math.sqrt(5)) / 2):
        residue = farads * (3 - eigenvalue) ** 2 / (1 + (2 - eigenvalue) ** 2)
        modes.append((residue, tau / eigenvalue))
    assert sum(residue for residue, _ in modes) == pytest.approx(2 * farads)
    tau_eq = (ohms * (2 * farads) ** 2 + ohms * farads ** 2) / (2 * farads)     # eq. 13, 2.5 RC
    rise_time = tau_eq
    modal = sum(residue * ramp(rise_time / constant) for residue, constant in modes)
    first_order = 2 * farads * ramp(1.0) / modal - 1.0
    simplified = 2 * farads / (1.0 + 0.5) / modal - 1.0

    network = histograms.ladder("two", [ohms] * 2, [farads] * 2)
    found = histograms.population([network], rise_ratios=(1.0,))
    assert first_order == pytest.approx(0.022551, abs=1e-6)
    assert found.first_order.largest == pytest.approx(first_order, rel=1e-9)
    assert found.simplified.largest == pytest.approx(simplified, rel=1e-9)
    assert found.first_order.worst == pytest.approx((first_order,), rel=1e-9)


# FIGURES

def test_population_counts(full):
    spreads, figures, _ = full
    assert spreads[0.0].networks == len(histograms.ORDERS)
    assert spreads[1.0].networks == spreads[2.0].networks == histograms.COUNT * len(histograms.ORDERS)
    assert figures.extra.networks == 2
    assert len(spreads[2.0].first_order.mean) == len(figures.rise_ratios) == 81
    assert len(spreads[2.0].first_order.worst) == spreads[2.0].networks


def test_two_decades_repeat_the_earlier_population(full):
    # the single two-decade population reported at 6b45621
    spreads, *_ = full
    assert spreads[2.0].first_order.largest == pytest.approx(0.8447, abs=5e-5)
    assert spreads[2.0].simplified.largest == pytest.approx(0.6675, abs=5e-5)


def test_first_order_never_underestimates(full):
    spreads, figures, _ = full
    for population in (*spreads.values(), figures.extra):
        assert population.first_order.underestimates == 0
        assert population.first_order.least > -histograms.TOLERANCE


def test_elmore_never_below_modal(full):
    spreads, figures, _ = full
    for population in (*spreads.values(), figures.extra):
        assert population.elmore_below_modal == 0


def test_errors_vanish_at_both_ends(full):
    spreads, *_ = full
    for population in spreads.values():
        for model in (population.first_order, population.simplified):
            assert model.mean[0] < 1e-3
            assert model.mean[-1] < 1e-3


def test_errors_grow_with_the_spread(full):
    spreads, *_ = full
    for key in ("first_order", "simplified"):
        largest = [abs(getattr(spreads[spread], key).largest) for spread in SURVEYED]
        assert largest == sorted(largest)


def test_uniform_ladders_within_the_paper_largest_errors(full):
    uniform = full[0][0.0]
    assert uniform.first_order.largest < 0.25
    assert abs(uniform.simplified.largest) < 0.15
    assert uniform.first_order.largest_mean < 0.08


@pytest.mark.xfail(strict=True, reason="eq. 15's largest mean error over rise time is 8.7 percent on uniform "
                                       "ladders, against the paper's typical 8 percent")
def test_simplified_mean_on_uniform_ladders_within_paper_figure(full):
    assert full[0][0.0].simplified.largest_mean < 0.08


@pytest.mark.xfail(strict=True, reason="eq. 14 reaches 84 percent on the seed-1 ladders at two decades of R and C, "
                                       "against the paper's 25 percent")
def test_first_order_within_paper_bound(full):
    assert full[0][2.0].first_order.largest < 0.25


@pytest.mark.xfail(strict=True, reason="mean error of eq. 14 reaches 9.6 percent near T = 0.8 tau_eq at two "
                                       "decades, against the paper's 8 percent")
def test_first_order_mean_within_paper_bound(full):
    assert full[0][2.0].first_order.largest_mean < 0.08


@pytest.mark.xfail(strict=True, reason="eq. 15 reaches 67 percent on the seed-1 ladders at two decades, against "
                                       "the paper's 15 percent")
def test_simplified_within_paper_bound(full):
    assert abs(full[0][2.0].simplified.largest) < 0.15


# WORST PICKS

@pytest.mark.parametrize("errors, largest, least, worst", [
    ([[0.3, -0.1], [0.0, 0.2]], 0.3, -0.1, (0.3, 0.2)),
    ([[0.0, 0.2], [0.3, -0.1]], 0.3, -0.1, (0.2, 0.3)),
    ([[-0.3, 0.1], [0.0, 0.2]], -0.3, -0.3, (-0.3, 0.2)),
    ([[0.0, 0.2], [0.1, -0.3]], -0.3, -0.3, (0.2, -0.3)),
])
def test_model_errors_pick_the_worst(errors, largest, least, worst):
    model = histograms.model_errors(errors)
    assert model.largest == largest
    assert model.least == least
    assert model.worst == worst


def test_model_errors_mean_and_underestimates():
    model = histograms.model_errors([[0.1, -0.3], [0.3, -2e-9]])
    assert model.mean == pytest.approx((0.2, 0.15 + 1e-9))
    assert model.largest_mean == pytest.approx(0.2)
    assert model.underestimates == 2


# STATISTICS

TENTHS = [0.1 * step for step in range(1, 11)]


@pytest.mark.parametrize("fraction, expected", [
    (0.99, 1.0), (0.9, 0.9), (0.85, 0.9), (0.5, 0.5), (0.01, 0.1), (1.0, 1.0),
])
def test_percentile_by_nearest_rank(fraction, expected):
    assert histograms.percentile(TENTHS, fraction) == pytest.approx(expected)
    assert histograms.percentile(TENTHS[::-1], fraction) == pytest.approx(expected)


def test_percentile_rank_is_not_moved_by_rounding():
    hundred = list(range(1, 101))
    assert histograms.percentile(hundred, 0.07) == 7          # 0.07 * 100 is 7.000000000000001
    assert histograms.percentile(hundred, 0.99) == 99
    assert histograms.percentile(hundred, 0.991) == 100


@pytest.mark.parametrize("values", [[0.3, -0.5, 0.1], [0.1, -0.5, 0.3]])
def test_percentile_and_share_take_magnitudes_in_both_orders(values):
    assert histograms.percentile(values, 1.0) == 0.5
    assert histograms.percentile(values, 0.5) == 0.3
    assert histograms.share_past(values, 0.3) == pytest.approx(2 / 3)


def test_percentile_unchanged_when_every_ladder_repeats():
    uniform = [0.05, 0.09, 0.07, 0.08, 0.06, 0.093, 0.04, 0.085, 0.075]
    assert histograms.percentile(np.repeat(uniform, histograms.COUNT), 0.99) == histograms.percentile(uniform, 0.99)


@pytest.mark.parametrize("values, past", [
    ([0.2499, 0.1], 0.0), ([0.25, 0.1], 0.5), ([-0.2501, 0.1], 0.5), ([0.1, 0.2501, -0.26, 0.0], 0.5),
])
def test_share_just_inside_and_just_past(values, past):
    assert histograms.share_past(values, 0.25) == past
    assert histograms.share_past(values[::-1], 0.25) == past


@pytest.mark.parametrize("values", [[], [0.1, math.nan], [[0.1, 0.2]], [math.inf]])
def test_garbled_statistics_fail(values):
    with pytest.raises(ValueError, match="values must be"):
        histograms.percentile(values, 0.99)
    with pytest.raises(ValueError, match="values must be"):
        histograms.share_past(values, 0.25)


@pytest.mark.parametrize("fraction", [0.0, 1.01, math.nan])
def test_bad_fraction_fails(fraction):
    with pytest.raises(ValueError, match="fraction must"):
        histograms.percentile([0.1], fraction)


@pytest.mark.parametrize("limit", [0.0, -0.1, math.nan])
def test_bad_limit_fails(limit):
    with pytest.raises(ValueError, match="limit must"):
        histograms.share_past([0.1], limit)


# BLAS THREADS

# BAD INPUT

@pytest.mark.parametrize("errors", [[], [0.1, 0.2], [[0.1, np.nan]]])
def test_garbled_errors_fail(errors):
    with pytest.raises(ValueError, match="errors must be"):
        histograms.model_errors(errors)


def test_mismatched_ladder_fails():
    with pytest.raises(ValueError, match="2 resistors and 1 capacitors"):
        histograms.ladder("bad", [1.0, 2.0], [1e-15])


def test_floating_extra_network_fails(tmp_path):
    floating = histograms.ladder("float", [100.0, 100.0], [1e-15, 1e-15])
    floating.capacitors["x"] = 1e-15
    with pytest.raises(energy.EnergyError, match="not connected to drv: x"):
        histograms.survey(tmp_path / "bad.png", [floating], count=1, spreads=(1.0,))
    assert not (tmp_path / "bad.png").exists()


def test_empty_survey_fails(tmp_path):
    with pytest.raises(ValueError, match="no networks"):
        histograms.survey(tmp_path / "empty.png", count=0)


def test_package_sets_one_blas_thread_before_numpy_loads():
    import subprocess
    import sys

    script = "import sys, os, obwire; print('numpy' in sys.modules, os.environ['OPENBLAS_NUM_THREADS'])"
    environment = {key: value for key, value in os.environ.items() if not key.endswith("_NUM_THREADS")}
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, env=environment,
                            cwd=Path(__file__).resolve().parents[1], check=True)
    assert result.stdout.split() == ["False", "1"]
