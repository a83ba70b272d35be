import numpy as np

EDGE_SIGN = {"rise": 1.0, "fall": -1.0}

CHARGE_BOUND = 0.005          # of the full charge
TIME_BOUND = 0.005            # of the output transition
TIME_FLOOR = 1e-4             # ns
# A slow edge would let 0.5 percent of its transition move a near-zero delay past the 2 ps arcs bound
# (4 ps on a 0.8 ns edge of nor3_1), so the crossing bound is capped at half of the arcs bound,
# 2.5 percent of the delay or 1 ps.
TIME_CAP = 1e-3               # ns
DELAY_SHARE = 0.025
CURRENT_BOUND = 0.01          # of the current peak
SUBDIVISION_RATIO = 1.1       # largest current ratio across one interval of the voltage-domain reference
# The voltage-domain bound on a slow edge with a near-zero delay needed 106 points (nor3_1 B falling at 7.97 ns,
# 11 fF), so a vector may grow to 160.
MAX_POINTS = 160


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


def swing_crossing(time, drive, target: float) -> float | None:
    """First time the running integral of a piecewise linear drive reaches a positive target.

    The integral is quadratic inside each segment, so the crossing is solved exactly there.
    Returns None where the integral never gets there.
    """
    time = np.asarray(time, dtype=float)
    drive = np.asarray(drive, dtype=float)
    step = np.diff(time)
    swept = _swept(time, drive)

    # Segment maxima
    # A segment where the drive turns negative peaks inside, and a crossing there
    # would be missed by looking at the end points alone.
    start, end = drive[:-1], drive[1:]
    turning = (start > 0) & (end < 0)
    span = np.where(turning, start - end, 1.0)
    inner_peak = swept[:-1] + 0.5 * start * step * np.where(turning, start / span, 0.0)
    segment_max = np.maximum(np.maximum(swept[:-1], swept[1:]), np.where(turning, inner_peak, -np.inf))

    hits = np.flatnonzero(segment_max >= target)
    if hits.size == 0:
        return None
    k = int(hits[0])
    return float(time[k] + _root_in_segment(step[k], drive[k], drive[k + 1], target - swept[k]))


def _crossing_times(time, current, sign, load, vdd, fractions):
    drive = sign * current
    full_swing = load * vdd
    result = []
    for fraction in fractions:
        if not 0.0 < fraction < 1.0:
            raise CompressionError(f"threshold fraction must lie between 0 and 1, got {fraction}")
        target = (fraction if sign > 0 else 1.0 - fraction) * full_swing
        crossing = swing_crossing(time, drive, target)
        if crossing is None:
            reached = float(np.max(_swept(time, drive))) / full_swing
            raise CompressionError(
                f"load voltage never crosses {fraction * 100:.0f} percent of vdd "
                f"(the swing reaches {reached * 100:.1f} percent)")
        result.append(crossing)
    return result


def _voltage_domain_times(time, drive, load, vdd, sign, fractions):
    """Threshold times of a vector integrated as OpenSTA's prima integrates it.

    prima keeps the kept samples as a table of current against the integrated voltage, linear
    between samples, and marches dt = C dV / I(V) from the first sample. Inside an interval the
    current then grows exponentially with time, so a foot where the current rises steeply is
    crossed more slowly than the time-domain vector crosses it.
    """
    swept = _swept(time, drive) / load
    result = []
    for fraction in fractions:
        target = (fraction if sign > 0 else 1.0 - fraction) * vdd
        hits = np.flatnonzero(swept >= target)
        if hits.size == 0:
            result.append(np.inf)
            continue
        end = int(hits[0])
        elapsed = 0.0
        for k in range(max(end, 1)):
            low, high = swept[k], min(swept[k + 1], target)
            current_low, current_high = drive[k], drive[k + 1]
            if high <= low:
                continue
            if current_low <= 0.0:
                return [np.inf] * len(fractions)
            slope = (current_high - current_low) / (swept[k + 1] - low)
            if abs(slope) * (high - low) < 1e-9 * current_low:
                elapsed += load * (high - low) / current_low
            else:
                argument = 1.0 + slope * (high - low) / current_low
                if argument <= 0.0:
                    return [np.inf] * len(fractions)
                elapsed += load * np.log(argument) / slope
        result.append(time[0] + elapsed)
    return result


def _subdivide(time, drive, ratio: float = SUBDIVISION_RATIO):
    """The same piecewise linear drive, with corners added wherever it grows or falls by more than ratio.

    Corners sit on the straight segment at geometric steps of the current, so charge and time-domain
    crossings are unchanged, while the voltage-domain reading of the foot, where the current grows
    from almost nothing, converges on the time-domain one.
    """
    times, drives = [time[:1]], [drive[:1]]
    for k in range(time.size - 1):
        low, high = drive[k], drive[k + 1]
        if low > 0.0 and high > 0.0 and max(low, high) / min(low, high) > ratio:
            pieces = int(np.ceil(abs(np.log(high / low)) / np.log(ratio)))
            inner = low * (high / low) ** (np.arange(1, pieces) / pieces)
            times.append(time[k] + (inner - low) / (high - low) * (time[k + 1] - time[k]))
            drives.append(inner)
        times.append(time[k + 1:k + 2])
        drives.append(drive[k + 1:k + 2])
    return np.concatenate(times), np.concatenate(drives)


def _interval_stretch(time, drive, index):
    """Time each kept interval takes in the voltage domain, less its own length."""
    start, end = drive[index[:-1]], drive[index[1:]]
    step = np.diff(time[index])
    ratio = np.where(start > 0.0, end / np.where(start > 0.0, start, 1.0), np.inf)
    near_one = np.abs(ratio - 1.0) < 1e-6
    safe = np.where(near_one | ~np.isfinite(ratio) | (ratio <= 0.0), 2.0, ratio)
    factor = np.where(near_one, 1.0, 0.5 * (1.0 + safe) * np.log(safe) / (safe - 1.0))
    factor = np.where(np.isfinite(ratio) & (ratio > 0.0), factor, np.inf)
    return step * (factor - 1.0)


# VECTOR WINDOW

def _swept(time, drive):
    return np.concatenate(([0.0], np.cumsum(0.5 * (drive[1:] + drive[:-1]) * np.diff(time))))


def _root_in_segment(step, drive_start, drive_end, short):
    """Time into a segment where the swept charge, quadratic in time, has grown by `short`.

    The root is taken as 2c / (b + sqrt(b^2 + 4ac)), which stays accurate where the drive
    hardly changes across the segment.
    """
    if step <= 0.0:
        return 0.0
    slope = (drive_end - drive_start) / step
    root = np.sqrt(max(drive_start ** 2 + 2.0 * slope * short, 0.0))
    offset = 2.0 * short / (drive_start + root) if drive_start + root > 0 else step
    return float(min(max(offset, 0.0), step))


def vector_window(time, current, edge: str):
    """The part of a load current that OpenSTA's prima can integrate.

    The vector starts where the integrated voltage leaves its rail for the last time and ends
    where it peaks. A Miller lobe ahead of the start would carry the integrated voltage past the
    rail, and prima's table search would land on its late return crossing.
    """
    sign = _edge_sign(edge)
    time, current = _prepare(time, current)
    drive = sign * current
    swept = _swept(time, drive)
    peak = int(np.argmax(swept))
    if swept[peak] <= 0.0:
        raise CompressionError(f"{edge} vector never leaves its rail in the direction of the edge")

    # Last rail crossing
    below = np.flatnonzero(swept[:peak] <= 0.0)
    k = int(below[-1])
    offset = _root_in_segment(time[k + 1] - time[k], drive[k], drive[k + 1], -swept[k])
    start_time = time[k] + offset
    start_drive = drive[k] + (drive[k + 1] - drive[k]) * offset / (time[k + 1] - time[k])

    # Peak of the integrated voltage
    # The drive passes zero at the peak, inside the segment before or after the peak sample,
    # so the vector ends there at zero current.
    last = peak
    if drive[peak] < 0.0:
        last = peak - 1
    end_time = None
    if last + 1 < time.size and drive[last] > 0.0 and drive[last + 1] < 0.0:
        fraction = drive[last] / (drive[last] - drive[last + 1])
        end_time = time[last] + fraction * (time[last + 1] - time[last])

    kept_time = np.concatenate(([start_time], time[k + 1:last + 1]))
    kept_drive = np.concatenate(([max(start_drive, 0.0)], drive[k + 1:last + 1]))
    if end_time is not None and end_time > kept_time[-1]:
        kept_time = np.append(kept_time, end_time)
        kept_drive = np.append(kept_drive, 0.0)
    if kept_time.size > 1 and kept_time[1] - kept_time[0] <= 0.0:
        kept_time, kept_drive = kept_time[1:], kept_drive[1:]

    # Samples of the wrong sign
    # A dip between the start and the peak would reverse the current briefly. Such samples are
    # dropped, which the caller sees as a change of charge against C_load VDD.
    keep = kept_drive >= 0.0
    kept_time, kept_drive = kept_time[keep], kept_drive[keep]
    if kept_time.size < 2:
        raise CompressionError(f"{edge} vector has fewer than two samples between its start and peak")
    return kept_time, sign * kept_drive


# PUBLIC

def crossings(time, current, load, vdd, edge, fractions):
    sign = _edge_sign(edge)
    _require_positive(load=load, vdd=vdd)
    time, current = _prepare(time, current)
    return _crossing_times(time, current, sign, load, vdd, fractions)


def compress_vector(time, current, load: float, vdd: float, edge: str, transition: float,
                    lower: float = 0.2, middle: float = 0.5, upper: float = 0.8,
                    target_points: int = 40, max_points: int = MAX_POINTS, delay: float | None = None,
                    voltage_domain: bool = True):
    """Compressed vector within the charge, time-domain and, by default, voltage-domain bounds.

    A vector that prima will read must hold the edge's sign up to its last threshold, as vector_window
    makes it; one that does not fails here unless voltage_domain is False.
    """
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

    # Voltage-domain reference
    # prima reads the vector as current against voltage up to the last threshold, so every sample up to
    # there must carry the edge's sign. A tail that has settled to zero current after it does not matter.
    reach = min(int(np.searchsorted(time, float(np.max(full_times)), side="right")) + 1, time.size)
    readable = bool(np.all(sign * current[:reach] > 0.0))
    if voltage_domain and not readable:
        raise CompressionError(f"{edge} vector holds samples of the wrong sign before its last threshold, so "
                               f"prima cannot read it as current against voltage")
    readable = readable and voltage_domain
    if readable:
        time, drive = _subdivide(time, sign * current)
        current = sign * drive
    time_bound = max(TIME_BOUND * transition, TIME_FLOOR)
    if delay is not None:
        time_bound = max(min(time_bound, max(TIME_CAP, DELAY_SHARE * abs(delay))), TIME_FLOOR)
    charge_bound = CHARGE_BOUND * abs(full_charge)
    peak_index = int(np.argmax(np.abs(current)))
    current_bound = CURRENT_BOUND * abs(current[peak_index])

    keep = np.zeros(time.size, dtype=bool)
    keep[[0, time.size - 1, peak_index]] = True

    # Greedy insertion
    # Where the charge or a crossing is off, the kept interval with the largest error area is
    # split, because a long low tail can hold a percent of the charge under a small current error.
    while True:
        index = np.flatnonzero(keep)
        kept_time, kept_current = time[index], current[index]
        error = np.abs(np.interp(time, kept_time, kept_current) - current)

        charge_error = abs(_charge(kept_time, kept_current) - full_charge)
        try:
            kept_times = np.array(_crossing_times(kept_time, kept_current, sign, load, vdd, fractions))
            time_errors = np.abs(kept_times - full_times)
            worst_crossing = int(np.argmax(time_errors))
            time_error = float(time_errors[worst_crossing])
            late_crossing = float(max(kept_times[worst_crossing], full_times[worst_crossing]))
        except CompressionError:
            time_error, late_crossing = np.inf, time[-1]
        # Voltage-domain crossings
        # prima reads the kept samples as current against voltage, so the crossings it integrates
        # are held to the same bound as the time-domain ones, unless the caller asked for the
        # time-domain bounds alone.
        domain_error, domain_times = 0.0, full_times
        if readable:
            domain_times = np.array(_voltage_domain_times(kept_time, sign * kept_current, load, vdd, sign,
                                                          fractions))
            domain_error = float(np.max(np.abs(domain_times - full_times)))
        bounds_hold = (charge_error <= charge_bound and time_error <= time_bound
                       and domain_error <= time_bound)
        worst = int(np.argmax(error))

        if bounds_hold and (error[worst] < current_bound or index.size >= target_points):
            return kept_time.copy(), kept_current.copy()
        if index.size >= max_points or error[worst] == 0.0:
            raise CompressionError(
                f"{edge} vector of {time.size} samples misses its bounds with {index.size} points: "
                f"charge error {100 * charge_error / abs(full_charge):.3f} percent (bound "
                f"{100 * CHARGE_BOUND:.1f}), crossing error {time_error * 1e3:.4f} ps, voltage-domain crossing "
                f"error {domain_error * 1e3:.4f} ps (bound {time_bound * 1e3:.4f} ps), current error "
                f"{100 * error[worst] / abs(current[peak_index]):.2f} percent of peak")
        if charge_error > charge_bound:
            worst = _worst_interval_sample(time, error, index)
        elif domain_error > time_bound and time_error <= time_bound:
            worst = _domain_split(time, sign * current, index, domain_times, full_times, error)
        elif time_error > time_bound:
            # A crossing moves with the charge gained before it, so the kept interval ahead of the
            # crossing whose signed error area is largest is split.
            signed = np.interp(time, kept_time, kept_current) - current
            worst = _worst_interval_sample(time, signed, index, late_crossing)
        keep[worst] = True


def _domain_split(time, drive, index, domain_times, full_times, error) -> int:
    """The sample to keep where the voltage-domain crossing misses its bound.

    That miss is the time-domain error of the kept vector at the crossing plus the stretch of every kept
    interval ahead of it. Splitting on the stretch alone starved inv_1 A falling at 7.97 ns and 0.7 fF,
    where 137 of 160 points went to a 3 ns foot and 1.16 of its 2.53 ps came from 3 points across the
    flat top. So each interval is charged with both parts and the one that moves the worst crossing most
    is split.
    """
    stretch = _interval_stretch(time, drive, index)
    low_ends, high_ends = index[:-1], index[1:]
    splittable = high_ends - low_ends >= 2
    misses = np.abs(domain_times - full_times)
    target = int(np.argmax(np.where(np.isfinite(misses), misses, np.inf)))

    # Crossing never reached
    # A kept interval that starts at zero current stretches without end, so it goes first.
    if not np.isfinite(domain_times[target]):
        late = float(np.max(np.where(np.isfinite(domain_times), domain_times, time[-1])))
        ahead = time[low_ends] < max(late, float(np.max(full_times)))
        ranked = np.where(ahead & splittable, np.abs(stretch), -1.0)
        return _geometric_sample(drive, low_ends, high_ends, int(np.argmax(ranked)), error)

    # Charge and stretch ahead of the crossing
    # A charge shortfall dQ ahead of the crossing delays it by dQ over the current there.
    direction = 1.0 if domain_times[target] > full_times[target] else -1.0
    gap = drive - np.interp(time, time[index], drive[index])
    shortfall = np.concatenate(([0.0], np.cumsum(0.5 * (gap[1:] + gap[:-1]) * np.diff(time))))
    crossing_drive = float(np.interp(full_times[target], time, drive))
    charge_delay = (shortfall[high_ends] - shortfall[low_ends]) / crossing_drive if crossing_drive > 0.0 \
        else np.zeros(low_ends.size)
    ahead = time[low_ends] < max(float(full_times[target]), float(domain_times[target]))
    pull = direction * (np.where(np.isfinite(stretch), stretch, 0.0) + charge_delay)
    ranked = np.where(ahead & splittable, pull, -np.inf)
    interval = int(np.argmax(ranked))
    if not np.isfinite(ranked[interval]) or ranked[interval] <= 0.0:
        return int(np.argmax(np.abs(error)))
    if direction * stretch[interval] >= direction * charge_delay[interval]:
        return _geometric_sample(drive, low_ends, high_ends, interval, error)
    low, high = low_ends[interval], high_ends[interval]
    return int(low + 1 + np.argmax(np.abs(error[low + 1:high])))


def _geometric_sample(drive, low_ends, high_ends, interval, error) -> int:
    """The inner sample whose current is nearest the geometric mean of the interval's ends.

    Splitting there halves the current ratio that the stretch grows with.
    """
    low, high = low_ends[interval], high_ends[interval]
    if high - low < 2:
        return int(np.argmax(np.abs(error)))
    inner = np.maximum(drive[low + 1:high], 1e-300)
    centre = 0.5 * (np.log(max(drive[low], 1e-300)) + np.log(max(drive[high], 1e-300)))
    return int(low + 1 + np.argmin(np.abs(np.log(inner) - centre)))


def _worst_interval_sample(time, error, index, before: float | None = None) -> int:
    """The sample of largest error inside the kept interval of largest error area.

    With a signed error the areas keep their sign, and only intervals that start before
    `before` are taken.
    """
    area = np.concatenate(([0.0], np.cumsum(0.5 * (error[1:] + error[:-1]) * np.diff(time))))
    spans = np.abs(area[index[1:]] - area[index[:-1]])
    if before is not None:
        spans = np.where(time[index[:-1]] < before, spans, -1.0)
    for interval in np.argsort(spans)[::-1]:
        low, high = index[interval], index[interval + 1]
        if high - low < 2 or spans[interval] < 0:
            continue
        return int(low + 1 + np.argmax(np.abs(error[low + 1:high])))
    return int(np.argmax(np.abs(error)))
