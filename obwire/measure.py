import numpy as np


class MeasureError(Exception):
    pass


def crossing(time, signal, level: float, direction: str) -> float:
    """Last time the signal passes level going in direction ('rise' or 'fall')."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or time.size != signal.size:
        raise MeasureError("waveform too short or time and signal differ in length")
    if direction == "rise":
        above = signal >= level
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        below = signal <= level
        hits = np.nonzero(~below[:-1] & below[1:])[0]
    else:
        raise MeasureError(f"direction must be rise or fall, not {direction!r}")
    if hits.size == 0:
        raise MeasureError(f"signal never {direction}s through {level:g}")
    k = hits[-1]
    t0, t1, v0, v1 = time[k], time[k + 1], signal[k], signal[k + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def edge_times(time, signal, vdd: float, direction: str, lower: float, middle: float, upper: float):
    """Crossing times of the lower slew, delay and upper slew thresholds (fractions of vdd)."""
    if not 0 < lower < middle < upper < 1:
        raise MeasureError(f"thresholds out of order: {lower}, {middle}, {upper}")
    times = {}
    for name, fraction in (("lower", lower), ("middle", middle), ("upper", upper)):
        times[name] = crossing(time, signal, fraction * vdd, direction)
    return times


def transition(times: dict, direction: str, derate: float) -> float:
    """Liberty transition from edge_times: the slew between thresholds divided by the derate."""
    if derate <= 0:
        raise MeasureError(f"slew derate must be positive, not {derate}")
    span = times["upper"] - times["lower"] if direction == "rise" else times["lower"] - times["upper"]
    if span <= 0:
        raise MeasureError(f"{direction} edge is not monotonic between its slew thresholds")
    return span / derate


def charge(time, current, start: float | None = None, stop: float | None = None) -> float:
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or time.size != current.size:
        raise MeasureError("waveform too short or time and current differ in length")
    mask = np.ones(time.size, dtype=bool)
    if start is not None:
        mask &= time >= start
    if stop is not None:
        mask &= time <= stop
    if mask.sum() < 2:
        raise MeasureError("integration window holds fewer than two samples")
    return float(np.trapezoid(current[mask], time[mask]))


def settled(signal, vdd: float, direction: str, tolerance: float = 0.01) -> bool:
    final = float(np.asarray(signal)[-1])
    target = vdd if direction == "rise" else 0.0
    return abs(final - target) <= tolerance * vdd
