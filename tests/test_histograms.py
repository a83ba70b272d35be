import numpy as np
import pytest
from matplotlib import image

from obwire.ladder import energy, histograms
from obwire.wires.network import RCNetwork, Resistor

SMALL = 3                    # ladders per order where only reproducibility is checked


@pytest.fixture(scope="module")
def full(tmp_path_factory):
    path = tmp_path_factory.mktemp("survey") / "errors.png"
    extra = [histograms.ladder("uniform", [50.0] * 20, [4e-15] * 20),
             RCNetwork("loop", "drv", "far",
                       [Resistor("drv", "a", 100.0), Resistor("a", "far", 300.0), Resistor("a", "far", 600.0)],
                       {"drv": 3e-15, "a": 10e-15, "far": 25e-15})]
    return histograms.survey(path, extra), path


# REPRODUCIBILITY

def test_ladders_repeat_from_the_seed():
    first, second = histograms.random_ladders(count=SMALL), histograms.random_ladders(count=SMALL)
    assert first == second
    assert len(first) == SMALL * len(histograms.ORDERS)
    assert first != histograms.random_ladders(seed=histograms.SEED + 1, count=SMALL)


def test_survey_repeats_and_writes_the_figure(tmp_path):
    first = histograms.survey(tmp_path / "first.png", count=SMALL)
    second = histograms.survey(tmp_path / "second.png", count=SMALL)
    assert first == second
    assert first.extra is None
    assert first.ladders.networks == SMALL * len(histograms.ORDERS)


def test_figure_size(full):
    _, path = full
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < 100_000
    assert image.imread(path).shape[:2] == (350, 600)


# FIGURES

def test_population_counts(full):
    figures, _ = full
    assert figures.ladders.networks == histograms.COUNT * len(histograms.ORDERS)
    assert figures.extra.networks == 2
    assert len(figures.ladders.first_order.mean) == len(figures.rise_ratios) == 81


def test_first_order_never_underestimates(full):
    figures, _ = full
    for population in (figures.ladders, figures.extra):
        assert population.first_order.underestimates == 0
        assert population.first_order.least > -histograms.TOLERANCE


def test_elmore_never_below_modal(full):
    figures, _ = full
    assert figures.ladders.elmore_below_modal == 0
    assert figures.extra.elmore_below_modal == 0


def test_errors_vanish_at_both_ends(full):
    figures, _ = full
    for model in (figures.ladders.first_order, figures.ladders.simplified):
        assert model.mean[0] < 1e-3
        assert model.mean[-1] < 1e-3


@pytest.mark.xfail(strict=True, reason="eq. 14 reaches 84 percent on the seed-1 ladders (two decades of R and C), "
                                       "against the paper's 25 percent")
def test_first_order_within_paper_bound(full):
    assert full[0].ladders.first_order.largest < 0.25


@pytest.mark.xfail(strict=True, reason="mean error of eq. 14 reaches 9.6 percent near T = 0.8 tau_eq, "
                                       "against the paper's 8 percent")
def test_first_order_mean_within_paper_bound(full):
    assert full[0].ladders.first_order.largest_mean < 0.08


@pytest.mark.xfail(strict=True, reason="eq. 15 reaches 67 percent on the seed-1 ladders, against the paper's "
                                       "15 percent")
def test_simplified_within_paper_bound(full):
    assert abs(full[0].ladders.simplified.largest) < 0.15


# WORST PICKS

@pytest.mark.parametrize("errors, largest, least", [
    ([[0.3, -0.1], [0.0, 0.2]], 0.3, -0.1),
    ([[0.0, 0.2], [0.3, -0.1]], 0.3, -0.1),
    ([[-0.3, 0.1], [0.0, 0.2]], -0.3, -0.3),
    ([[0.0, 0.2], [0.1, -0.3]], -0.3, -0.3),
])
def test_model_errors_pick_the_worst(errors, largest, least):
    model = histograms.model_errors(errors)
    assert model.largest == largest
    assert model.least == least


def test_model_errors_mean_and_underestimates():
    model = histograms.model_errors([[0.1, -0.3], [0.3, -2e-9]])
    assert model.mean == pytest.approx((0.2, 0.15 + 1e-9))
    assert model.largest_mean == pytest.approx(0.2)
    assert model.underestimates == 2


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
        histograms.survey(tmp_path / "bad.png", [floating], count=1)
    assert not (tmp_path / "bad.png").exists()


def test_empty_survey_fails(tmp_path):
    with pytest.raises(ValueError, match="no networks"):
        histograms.survey(tmp_path / "empty.png", count=0)
