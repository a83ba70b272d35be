import numpy as np

EDGE_SIGN = {"rise": 1.0, "fall": -1.0}

CHARGE_BOUND = 0.005          # of the full charge
TIME_BOUND = 0.005            # of the output transition
TIME_FLOOR = 1e-4             # ns
CURRENT_BOUND = 0.01          # of the current peak


class CompressionError(Exception):
    pass


# HELPERS

def _edge_sign(edge):
    if edge not in EDGE_SIGN:
        raise CompressionError(f"edge must be 'rise' or 'fall', got {edge!r}")
    return EDGE_SIGN[edge]


def _require_positive(**values):
    for name, value in values.items():
        if not (np.isfinite(value) and value > 0):
            raise CompressionError(f"{name} must be positive, got {value}")


def _prepare(time, current):
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or current.ndim != 1:
        raise CompressionError("time and current must be one-dimensional")
    if time.size != current.size:
        raise CompressionError(f"time has {time.size} samples but current has {current.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise CompressionError("time or current holds a non-finite sample")

    step = np.diff(time)
    backwards = np.flatnonzero(step < 0)
    if backwards.size:
        index = int(backwards[0])
        raise CompressionError(
            f"time goes backwards at sample {index + 1} ({time[index]:.6g} ns to {time[index + 1]:.6g} ns)")

    # Merge repeated times
    # ngspice writes two samples at one breakpoint time, and their currents are averaged.
    starts = np.concatenate(([True], step > 0))
    if not np.all(starts):
        group = np.cumsum(starts) - 1
        current = np.bincount(group, weights=current) / np.bincount(group)
        time = time[starts]

    if time.size < 2:
        raise CompressionError("a vector needs at least two distinct times")
    return time, current


def _charge(time, current):
    return float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time)))


def _crossing_times(time, current, sign, load, vdd, fractions):
    # Current is piecewise linear, so the charge is piecewise quadratic and each
    # crossing is solved exactly inside its segment rather than interpolated.
    drive = sign * current
    step = np.diff(time)
    swept = np.concatenate(([0.0], np.cumsum(0.5 * (drive[1:] + drive[:-1]) * step)))

    # Segment maxima
    # A segment where the drive turns negative peaks inside, and a crossing there
    # would be missed by looking at the end points alone.
    start, end = drive[:-1], drive[1:]
    turning = (start > 0) & (end < 0)
    span = np.where(turning, start - end, 1.0)
    inner_peak = swept[:-1] + 0.5 * start * step * np.where(turning, start / span, 0.0)
    segment_max = np.maximum(np.maximum(swept[:-1], swept[1:]), np.where(turning, inner_peak, -np.inf))

    full_swing = load * vdd
    result = []
    for fraction in fractions:
        if not 0.0 < fraction < 1.0:
            raise CompressionError(f"threshold fraction must lie between 0 and 1, got {fraction}")
        target = (fraction if sign > 0 else 1.0 - fraction) * full_swing
        hits = np.flatnonzero(segment_max >= target)
        if hits.size == 0:
            reached = float(np.max(swept)) / full_swing
            raise CompressionError(
                f"load voltage never crosses {fraction * 100:.0f} percent of vdd "
                f"(the swing reaches {reached * 100:.1f} percent)")
        k = int(hits[0])
        short = target - swept[k]
        slope = (drive[k + 1] - drive[k]) / step[k]
        root = np.sqrt(max(drive[k] ** 2 + 2.0 * slope * short, 0.0))
        offset = 2.0 * short / (drive[k] + root) if drive[k] + root > 0 else step[k]
        result.append(float(time[k] + min(max(offset, 0.0), step[k])))
    return result


# PUBLIC

def crossings(time, current, load, vdd, edge, fractions):
    sign = _edge_sign(edge)
    _require_positive(load=load, vdd=vdd)
    time, current = _prepare(time, current)
    return _crossing_times(time, current, sign, load, vdd, fractions)


def compress_vector(time, current, load: float, vdd: float, edge: str, transition: float,
                    lower: float = 0.2, middle: float = 0.5, upper: float = 0.8,
                    target_points: int = 40, max_points: int = 100):
    sign = _edge_sign(edge)
    _require_positive(load=load, vdd=vdd, transition=transition)
    if not 0.0 < lower < middle < upper < 1.0:
        raise CompressionError(f"thresholds must satisfy 0 < lower < middle < upper < 1, "
                               f"got {lower}, {middle}, {upper}")
    if target_points < 3 or max_points < target_points:
        raise CompressionError(f"need 3 <= target_points <= max_points, got {target_points} and {max_points}")

    time, current = _prepare(time, current)
    full_charge = _charge(time, current)
    if sign * full_charge <= 0:
        raise CompressionError(f"{edge} vector has net charge {full_charge:+.6g} pC, "
                               f"the sign is wrong for a {edge}")

    # Reference figures
    fractions = (lower, middle, upper)
    full_times = np.array(_crossing_times(time, current, sign, load, vdd, fractions))
    time_bound = max(TIME_BOUND * transition, TIME_FLOOR)
    charge_bound = CHARGE_BOUND * abs(full_charge)
    peak_index = int(np.argmax(np.abs(current)))
    current_bound = CURRENT_BOUND * abs(current[peak_index])

    keep = np.zeros(time.size, dtype=bool)
    keep[[0, time.size - 1, peak_index]] = True

    # Greedy insertion
    while True:
        index = np.flatnonzero(keep)
        kept_time, kept_current = time[index], current[index]
        error = np.abs(np.interp(time, kept_time, kept_current) - current)
        worst = int(np.argmax(error))

        charge_error = abs(_charge(kept_time, kept_current) - full_charge)
        try:
            kept_times = np.array(_crossing_times(kept_time, kept_current, sign, load, vdd, fractions))
            time_error = float(np.max(np.abs(kept_times - full_times)))
        except CompressionError:
            time_error = np.inf
        bounds_hold = charge_error <= charge_bound and time_error <= time_bound

        if bounds_hold and (error[worst] < current_bound or index.size >= target_points):
            return kept_time.copy(), kept_current.copy()
        if index.size >= max_points or error[worst] == 0.0:
            raise CompressionError(
                f"{edge} vector of {time.size} samples misses its bounds with {index.size} points: "
                f"charge error {100 * charge_error / abs(full_charge):.3f} percent (bound "
                f"{100 * CHARGE_BOUND:.1f}), crossing error {time_error * 1e3:.4f} ps (bound "
                f"{time_bound * 1e3:.4f} ps), current error {100 * error[worst] / abs(current[peak_index]):.2f} "
                f"percent of peak")
        keep[worst] = True
