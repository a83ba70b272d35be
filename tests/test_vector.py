import math
import re
from pathlib import Path

import numpy as np
import pytest

from obwire.cells import ccs, grid
from obwire.cells.ccs import CompressionError, compress_vector, vector_window

CASES = Path(__file__).parent / "cases" / "ccs"
VECTOR_FILES = ["buf_8_rise.txt", "buf_8_fall.txt", "nor3_1_zero_delay.txt"]
SIGN = {"rise": 1.0, "fall": -1.0}

# Compression bounds
CHARGE_BOUND = 0.005        # of the vector charge
TIME_BOUND = 0.005          # of the 20-80 transition
TIME_FLOOR = 1e-4           # ns
TARGET_POINTS = 40
MAX_POINTS = 160


def load_case(name: str):
    path = CASES / name
    header = dict(re.findall(r"^# (\w+): (\S+)$", path.read_text(), re.M))
    time, current = np.loadtxt(path, unpack=True)
    return header, time, current


def fine_swing(time, current, sign: float, steps: int = 64):
    """Integral of the drive on a grid `steps` times finer than the samples.

    The current is linear between samples, so the trapezoid sum is exact at every fine node.
    """
    time = np.asarray(time, dtype=float)
    fraction = np.arange(steps) / steps
    fine = np.append((time[:-1, None] + np.diff(time)[:, None] * fraction).ravel(), time[-1])
    drive = sign * np.interp(fine, time, current)
    swept = np.concatenate(([0.0], np.cumsum(0.5 * (drive[1:] + drive[:-1]) * np.diff(fine))))
    return fine, swept


def interpolate(fine, swept, k: int, level: float) -> float:
    return float(fine[k] + (level - swept[k]) * (fine[k + 1] - fine[k]) / (swept[k + 1] - swept[k]))


def first_reach(time, current, sign: float, level: float) -> float:
    fine, swept = fine_swing(time, current, sign)
    k = int(np.flatnonzero(swept >= level)[0])
    return interpolate(fine, swept, k - 1, level)


def last_departure(time, current, sign: float) -> float:
    fine, swept = fine_swing(time, current, sign)
    peak = int(np.argmax(swept))
    k = int(np.flatnonzero(swept[:peak] <= 0.0)[-1])
    return interpolate(fine, swept, k, 0.0)


def charge(time, current) -> float:
    return float(np.trapezoid(current, time))


# VECTOR WINDOW, HAND CASES

def test_window_rise_after_miller_lobe():
    # Lobe of -1 mA, then a flat 3 mA top; the swing is piecewise quadratic in time
    time = np.arange(7) * 0.01
    current = np.array([0.0, -1.0, 0.0, 3.0, 3.0, 1.0, -1.0])
    kept_time, kept_current = vector_window(time, current, "rise")

    # -0.01 + 0.5 * 300 * t**2 = 0 leaves the rail at t = sqrt(2/3) * 0.01 into the third interval
    assert kept_time[0] == pytest.approx(0.01 * (2 + math.sqrt(2 / 3)), rel=1e-12)
    assert kept_current[0] == pytest.approx(math.sqrt(6), rel=1e-12)

    # The drive passes zero halfway through the last interval, where the swing peaks at 0.0575 pC
    assert kept_time[-1] == pytest.approx(0.055, rel=1e-12)
    assert kept_current[-1] == 0.0
    assert np.all(kept_current >= 0.0)
    assert charge(kept_time, kept_current) == pytest.approx(0.0575, rel=1e-12)


def test_window_fall_uneven_steps():
    time = np.array([0.0, 0.01, 0.02, 0.05, 0.08, 0.12])
    current = np.array([0.0, 0.4, 0.1, -2.0, -1.0, 0.2])
    kept_time, kept_current = vector_window(time, current, "fall")

    # The swing is -0.0045 at 0.02 ns and the drive rises by 70 mA/ns, so
    # 35 t**2 - 0.1 t - 0.0045 = 0 gives t = 0.9 / 70 ns and a drive of 0.8 mA there
    assert kept_time[0] == pytest.approx(0.02 + 0.9 / 70, rel=1e-12)
    assert kept_current[0] == pytest.approx(-0.8, rel=1e-12)

    # The drive passes zero 1 / 1.2 of the way through the last interval
    assert kept_time[-1] == pytest.approx(0.08 + 0.04 / 1.2, rel=1e-12)
    assert np.all(kept_current <= 0.0)
    assert charge(kept_time, kept_current) == pytest.approx(-(0.069 + 0.5 * 0.04 / 1.2), rel=1e-12)


def test_window_starts_at_last_departure():
    # The swing leaves the rail, comes back below it and leaves again
    time = np.arange(8) * 0.01
    current = np.array([0.0, -1.0, 0.0, 3.0, -3.0, 0.0, 4.0, 0.0])
    kept_time, kept_current = vector_window(time, current, "rise")

    assert kept_time[0] == pytest.approx(0.01 * (5 + math.sqrt(0.5)), rel=1e-12)
    assert kept_time[-1] == pytest.approx(0.07, rel=1e-12)
    assert np.all(kept_current >= 0.0)
    assert charge(kept_time, kept_current) == pytest.approx(0.03, rel=1e-12)


def test_window_drops_reversed_samples():
    time = np.arange(7) * 0.01
    current = np.array([0.0, -1.0, 0.0, 3.0, -0.5, 3.0, 0.0])
    kept_time, kept_current = vector_window(time, current, "rise")

    assert np.all(kept_current >= 0.0)
    assert not np.any(np.isclose(kept_time, 0.04))


def test_window_departure_and_peak_in_one_interval():
    time = np.array([0.0, 1.0, 1.01, 2.0, 3.0])
    current = np.array([0.0, -1.0, 3.0, -1.0, -1.0])
    kept_time, kept_current = vector_window(time, current, "rise")

    # Swing -0.49 at 1.01 ns, drive 3 mA falling by 4 mA/ns, so the drive is zero at 1.7525 ns
    assert kept_time[-1] == pytest.approx(1.7525, rel=1e-12)
    assert charge(kept_time, kept_current) == pytest.approx(-0.49 + 0.5 * 3 * 0.7425, rel=1e-12)


@pytest.mark.parametrize("current, edge", [
    ([0.0, -1.0, -2.0, -1.0, 0.0], "rise"),
    ([0.0, 1.0, 2.0, 1.0, 0.0], "fall"),
    ([0.0, -2.0, 0.0, 1.0, 0.0], "rise"),
    # The lobe is paid back exactly, so the swing only returns to the rail
    ([0.0, -1.0, 0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 0.0, -1.0, 0.0], "fall"),
])
def test_window_never_leaves_rail(current, edge):
    with pytest.raises(CompressionError):
        vector_window(np.arange(5) * 0.01, np.array(current), edge)


def test_window_just_leaves_rail():
    time = np.arange(5) * 0.01
    kept_time, kept_current = vector_window(time, np.array([0.0, -1.0, 0.0, 1.0, 0.001]), "rise")

    assert kept_time.size == 2
    assert kept_time[-1] == pytest.approx(0.04)
    assert charge(kept_time, kept_current) == pytest.approx(0.01 * 0.0005, rel=1e-9)


# VECTOR WINDOW, NGSPICE CASES

@pytest.mark.parametrize("name", VECTOR_FILES)
def test_window_of_simulated_vector(name):
    header, time, current = load_case(name)
    sign = SIGN[header["edge"]]
    kept_time, kept_current = vector_window(time, current, header["edge"])

    fine, swept = fine_swing(time, current, sign)
    assert swept.min() < 0.0, "the case must hold a Miller lobe"
    assert kept_time[0] == pytest.approx(last_departure(time, current, sign), abs=1e-6)
    assert np.all(sign * kept_current >= 0.0)
    assert sign * charge(kept_time, kept_current) == pytest.approx(swept.max(), rel=1e-6)


# COMPRESSION

def check_bounds(time, current, kept_time, kept_current, header):
    sign = SIGN[header["edge"]]
    swing = float(header["load"]) * float(header["vdd"])
    time_bound = max(TIME_BOUND * float(header["transition"]), TIME_FLOOR)

    assert kept_time[0] == time[0] and kept_time[-1] == time[-1]
    # Kept points lie on the simulated current, taken as straight between its samples.
    assert np.allclose(np.interp(kept_time, time, current), kept_current, rtol=1e-9, atol=1e-12)
    full = charge(time, current)
    assert abs(charge(kept_time, kept_current) - full) <= CHARGE_BOUND * abs(full)
    for fraction in (0.2, 0.5, 0.8):
        reference = first_reach(time, current, sign, fraction * swing)
        assert abs(first_reach(kept_time, kept_current, sign, fraction * swing) - reference) <= time_bound, fraction


@pytest.mark.parametrize("name", VECTOR_FILES)
def test_compress_window_of_simulated_vector(name):
    header, time, current = load_case(name)
    time, current = vector_window(time, current, header["edge"])
    kept_time, kept_current = compress_vector(time, current, float(header["load"]), float(header["vdd"]),
                                              header["edge"], float(header["transition"]))

    assert kept_time.size <= TARGET_POINTS
    check_bounds(time, current, kept_time, kept_current, header)


@pytest.mark.parametrize("name", VECTOR_FILES)
def test_compress_simulated_vector_with_lobe(name):
    header, time, current = load_case(name)
    kept_time, kept_current = compress_vector(time, current, float(header["load"]), float(header["vdd"]),
                                              header["edge"], float(header["transition"]), voltage_domain=False)

    assert kept_time.size <= TARGET_POINTS
    check_bounds(time, current, kept_time, kept_current, header)


@pytest.mark.parametrize("name", VECTOR_FILES)
def test_vector_with_lobe_cannot_be_read_in_the_voltage_domain(name):
    header, time, current = load_case(name)
    with pytest.raises(CompressionError, match="wrong sign before its last threshold"):
        compress_vector(time, current, float(header["load"]), float(header["vdd"]), header["edge"],
                        float(header["transition"]))


def test_zero_delay_case_is_near_zero():
    header, _, _ = load_case("nor3_1_zero_delay.txt")
    assert abs(float(header["delay"])) < 0.001


def noisy_vector(spread=1.0):
    generator = np.random.default_rng(1)
    time = np.linspace(0.0, 1.0, 4001)
    return time, 1.0 + generator.uniform(-spread, spread, time.size)


def test_full_swing_noise_cannot_be_read_in_the_voltage_domain():
    # Current from near zero to twice its mean between neighbouring samples makes prima's
    # current-against-voltage reading run 113 ps slow even with every sample kept.
    time, current = noisy_vector()
    with pytest.raises(CompressionError, match="voltage-domain crossing error"):
        compress_vector(time, current, 1.0, 1.0, "rise", 0.5, max_points=time.size)


def test_compress_noise_needs_more_than_max_points():
    time, current = noisy_vector(0.2)
    needed = compress_vector(time, current, 1.0, 1.0, "rise", 0.5, max_points=time.size)[0].size
    assert needed > MAX_POINTS

    with pytest.raises(CompressionError, match=f"{MAX_POINTS} points"):
        compress_vector(time, current, 1.0, 1.0, "rise", 0.5)
    assert compress_vector(time, current, 1.0, 1.0, "rise", 0.5, max_points=needed)[0].size == needed
    with pytest.raises(CompressionError, match=f"{needed - 1} points"):
        compress_vector(time, current, 1.0, 1.0, "rise", 0.5, max_points=needed - 1)


# TABLE LOOKUP

SLEWS = [0.01, 0.05, 0.2]
LOADS = [0.001, 0.004, 0.016]
TABLE = [[0.020, 0.030, 0.070],     # TABLE[slew][load]
         [0.025, 0.040, 0.090],
         [0.045, 0.065, 0.130]]


def test_bilinear_on_grid_points():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert grid.bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(TABLE[i][j], rel=1e-12)


def test_bilinear_inside_last_interval():
    # u = 1/3 along the slews and v = 1/2 along the loads, between 0.040, 0.065, 0.090 and 0.130
    expected = (2 * 0.040 + 0.065 + 2 * 0.090 + 0.130) / 6
    assert grid.bilinear(SLEWS, LOADS, TABLE, 0.1, 0.01) == pytest.approx(expected, rel=1e-12)


def test_bilinear_inside_first_interval():
    # u = 1/4 and v = 1/3, between 0.020, 0.025, 0.030 and 0.040
    expected = 0.75 * (2 / 3) * 0.020 + 0.25 * (2 / 3) * 0.025 + 0.75 * (1 / 3) * 0.030 + 0.25 * (1 / 3) * 0.040
    assert grid.bilinear(SLEWS, LOADS, TABLE, 0.02, 0.002) == pytest.approx(expected, rel=1e-12)


def test_bilinear_extrapolates_past_the_end():
    # u = 2 and v = 1.5 on the last interval
    expected = 0.5 * 0.040 - 1.0 * 0.065 - 1.5 * 0.090 + 3.0 * 0.130
    assert grid.bilinear(SLEWS, LOADS, TABLE, 0.35, 0.022) == pytest.approx(expected, rel=1e-12)


def test_bilinear_extrapolates_before_the_start():
    # u = -1/4 and v = -1/6 on the first interval
    expected = (1.25 * (7 / 6) * 0.020 - 0.25 * (7 / 6) * 0.025
                - 1.25 * (1 / 6) * 0.030 + 0.25 * (1 / 6) * 0.040)
    assert grid.bilinear(SLEWS, LOADS, TABLE, 0.0, 0.0005) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("slew, load", [
    (SLEWS[0], LOADS[0]),
    (SLEWS[-1], LOADS[-1]),
    (math.nextafter(SLEWS[-1], 0.0), math.nextafter(LOADS[-1], 0.0)),
    (0.1, 0.01),
])
def test_within_axes_inside(slew, load):
    grid.within_axes(SLEWS, LOADS, slew, load)


@pytest.mark.parametrize("slew, load, name", [
    (math.nextafter(SLEWS[-1], math.inf), 0.01, "slew"),
    (math.nextafter(SLEWS[0], 0.0), 0.01, "slew"),
    (0.1, math.nextafter(LOADS[-1], math.inf), "load"),
    (0.1, math.nextafter(LOADS[0], 0.0), "load"),
])
def test_within_axes_outside(slew, load, name):
    with pytest.raises(grid.AxisError, match=name):
        grid.within_axes(SLEWS, LOADS, slew, load)


# CROSSING CAP

def slow_vector():
    # A smooth, skewed edge about 1 ns long: 0.5 percent of it is some 5 ps, past the 1 ps cap
    time = np.linspace(0.0, 3.0, 3001)
    current = 0.05 * time ** 2 * np.exp(-2.5 * time)
    return time, current


def test_near_zero_delay_caps_the_crossing_bound():
    time, current = slow_vector()
    load = charge(time, current) / 1.8
    # The edge starts from zero current, which prima cannot read, so only the time-domain bounds apply.
    kept_time, kept_current = compress_vector(time, current, load, 1.8, "rise", 1.0, delay=0.0,
                                              voltage_domain=False)

    for fraction in (0.2, 0.5, 0.8):
        reference = first_reach(time, current, 1.0, fraction * load * 1.8)
        assert abs(first_reach(kept_time, kept_current, 1.0, fraction * load * 1.8) - reference) <= 0.001


def test_large_delay_keeps_its_share():
    # 2.5 percent of a 0.4 ns delay is 10 ps, so 0.5 percent of the transition (5 ps) stands
    time, current = slow_vector()
    load = charge(time, current) / 1.8
    capped = compress_vector(time, current, load, 1.8, "rise", 1.0, delay=0.0, voltage_domain=False)[0].size
    shared = compress_vector(time, current, load, 1.8, "rise", 1.0, delay=0.4, voltage_domain=False)[0].size
    assert shared <= capped


# VOLTAGE-DOMAIN READING

def test_voltage_domain_time_against_hand_calculation():
    # 1 to 3 mA over 1 ns into 1 pF reaches 2 V. Read as current against voltage the current is
    # 1 mA + 1 mA/V * V, so 0.9 V is reached at ln(1.9) ns, against 0.5724 ns in time.
    time, drive = np.array([0.0, 1.0]), np.array([1.0, 3.0])
    (middle,) = ccs._voltage_domain_times(time, drive, 1.0, 1.8, 1.0, (0.5,))
    assert middle == pytest.approx(math.log(1.9), rel=1e-9)
    (swept,) = ccs._crossing_times(time, drive, 1.0, 1.0, 1.8, (0.5,))
    assert swept == pytest.approx((math.sqrt(4.6) - 1.0) / 2.0, rel=1e-9)


def test_voltage_domain_time_of_a_constant_current_is_the_time_domain_one():
    time, drive = np.array([0.0, 0.5, 2.0]), np.array([2.0, 2.0, 2.0])
    lower, middle = ccs._voltage_domain_times(time, drive, 1.0, 1.8, -1.0, (0.2, 0.5))
    assert (lower, middle) == pytest.approx((0.72, 0.45))


def test_voltage_domain_time_of_a_zero_start_never_arrives():
    time, drive = np.array([0.0, 1.0]), np.array([0.0, 3.0])
    assert ccs._voltage_domain_times(time, drive, 1.0, 1.8, 1.0, (0.5,)) == [math.inf]


def steep_foot():
    # A current that rises 20 times over the first 40 percent of the edge, as in nor3_1's fall.
    time = np.linspace(0.0, 1.0, 2001)
    return time, np.where(time < 0.4, 0.1 + 4.75 * time, 2.0) * (1.0 - np.exp(-(1.0 - time) / 0.02))


def test_compression_holds_the_voltage_domain_crossings():
    time, current = steep_foot()
    full = np.array(ccs._crossing_times(time, current, 1.0, 1.0, 1.8, (0.2, 0.5, 0.8)))
    kept_time, kept_current = compress_vector(time, current, 1.0, 1.8, "rise", 0.5)
    domain = np.array(ccs._voltage_domain_times(kept_time, kept_current, 1.0, 1.8, 1.0, (0.2, 0.5, 0.8)))
    assert np.max(np.abs(domain - full)) <= 0.005 * 0.5

    # Three samples of the foot alone meet the time-domain crossings but not the voltage-domain ones.
    foot = np.searchsorted(time, [0.0, 0.4, 1.0])
    loose = np.array(ccs._voltage_domain_times(time[foot], current[foot], 1.0, 1.8, 1.0, (0.2, 0.5, 0.8)))
    assert np.max(np.abs(loose - full)) > 0.005 * 0.5


@pytest.mark.parametrize("name", ["buf_8_rise.txt", "buf_8_fall.txt"])
def test_window_of_simulated_vector_reads_right_in_the_voltage_domain(name):
    header, time, current = load_case(name)
    edge, load, vdd = header["edge"], float(header["load"]), float(header["vdd"])
    window_time, window_current = vector_window(time, current, edge)
    sign = 1.0 if edge == "rise" else -1.0
    full = np.array(ccs._crossing_times(window_time, window_current, sign, load, vdd, (0.2, 0.5, 0.8)))
    kept_time, kept_current = compress_vector(window_time, window_current, load, vdd, edge,
                                              float(header["transition"]))
    domain = np.array(ccs._voltage_domain_times(kept_time, sign * kept_current, load, vdd, sign, (0.2, 0.5, 0.8)))
    bound = max(0.005 * float(header["transition"]), 1e-4)
    assert np.max(np.abs(domain - full)) <= bound


def test_subdivision_keeps_the_current_and_bounds_each_ratio():
    time, drive = np.array([0.0, 1.0, 1.5, 2.0]), np.array([0.01, 1.0, 1.05, 0.0])
    fine_time, fine_drive = ccs._subdivide(time, drive)
    assert np.allclose(np.interp(fine_time, time, drive), fine_drive)
    assert set(time) <= set(fine_time)
    ratios = fine_drive[1:-1] / fine_drive[:-2]
    assert np.all(ratios <= ccs.SUBDIVISION_RATIO * (1 + 1e-12))
    # 0.01 to 1 mA needs ceil(ln 100 / ln 1.1) = 49 intervals; 1 to 1.05 and the fall to zero need none.
    assert fine_time.size == 4 + 48


def test_settled_zero_tail_after_the_last_threshold_is_readable():
    time, current = steep_foot()
    current = np.where(time > 0.95, 0.0, current)
    kept_time, _ = compress_vector(time, current, 1.0, 1.8, "rise", 0.5)
    assert kept_time[-1] == time[-1]


# SLOW FOOT AHEAD OF A FLAT TOP

def test_slow_foot_compresses_within_the_voltage_domain_bound():
    header, time, current = load_case("inv_1_slow_foot.txt")
    edge, load, vdd = header["edge"], float(header["load"]), float(header["vdd"])
    transition, delay = float(header["transition"]), float(header["delay"])
    time, current = vector_window(time, current, edge)
    kept_time, kept_current = compress_vector(time, current, load, vdd, edge, transition, delay=delay)

    assert kept_time.size <= MAX_POINTS
    check_bounds(time, current, kept_time, kept_current, header)
    full = np.array(ccs._crossing_times(time, current, 1.0, load, vdd, (0.2, 0.5, 0.8)))
    domain = np.array(ccs._voltage_domain_times(kept_time, kept_current, load, vdd, 1.0, (0.2, 0.5, 0.8)))
    assert np.max(np.abs(domain - full)) <= TIME_BOUND * transition


def foot_and_top():
    # A current that grows e^8 times over 1 ns, then a small half sine on top of 1 mA for another ns.
    time = np.linspace(0.0, 2.0, 2001)
    drive = np.where(time < 1.0, np.exp(8.0 * (time - 1.0)), 1.0 + 0.1 * np.sin(np.pi * (time - 1.0)))
    load = float(np.trapezoid(drive, time)) / 1.8
    return time, drive, load


def domain_split(time, drive, load, index):
    fractions = (0.2, 0.5, 0.8)
    full = np.array(ccs._crossing_times(time, drive, 1.0, load, 1.8, fractions))
    domain = np.array(ccs._voltage_domain_times(time[index], drive[index], load, 1.8, 1.0, fractions))
    error = np.abs(np.interp(time, time[index], drive[index]) - drive)
    return ccs._domain_split(time, drive, index, domain, full, error)


def test_domain_split_goes_to_a_coarse_top_behind_a_fine_foot():
    # The chord under the half sine misses 5 percent of the charge, which delays the last crossing most.
    time, drive, load = foot_and_top()
    index = np.concatenate((np.arange(0, 1000, 20), [1000, 2000]))
    assert domain_split(time, drive, load, index) == 1500


def test_domain_split_goes_to_a_coarse_foot_below_a_fine_top():
    # One interval across the whole foot stretches most, and is split where the current is e^-4.
    time, drive, load = foot_and_top()
    index = np.concatenate(([0], np.arange(1000, 2001, 20)))
    assert domain_split(time, drive, load, index) == 500
