import numpy as np

# The largest load an STA check presents: the 2000 um by 0.42 um met1 wire (about 184 fF),
# an inv_1 input at the far end and the driver's own output pin.
LARGEST_STA_LOAD = 0.190      # pF
# nor3_1 on the longest wire rises in about 5 ns, the slowest edge on any timed path.
LARGEST_PATH_SLEW = 5.0       # ns


class AxisError(Exception):
    pass


def extend(axis, beyond: float, spare_steps: int) -> list[float]:
    """Append points at the last interval's ratio until `spare_steps` points lie past `beyond`."""
    values = [float(v) for v in axis]
    if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
        raise AxisError(f"axis must rise and hold two points or more: {values}")
    ratio = values[-1] / values[-2]
    while sum(v > beyond for v in values) < spare_steps:
        values.append(float(f"{values[-1] * ratio:.7g}"))
    return values


def starting_grid(slews, loads) -> tuple[list[float], list[float]]:
    """The shipped grid of an arc, stretched over the loads and slews the STA checks present."""
    return extend(slews, LARGEST_PATH_SLEW, 1), extend(loads, LARGEST_STA_LOAD, 2)


def within_axes(slews, loads, slew: float, load: float) -> None:
    """Fail where STA would leave the CCS vectors and fall back to NLDM without a message."""
    if not slews[0] <= slew <= slews[-1]:
        raise AxisError(f"slew {slew:g} ns lies outside the axis {slews[0]:g} to {slews[-1]:g} ns")
    if not loads[0] <= load <= loads[-1]:
        raise AxisError(f"load {load:g} pF lies outside the axis {loads[0]:g} to {loads[-1]:g} pF")


def midpoints(axis) -> list[float]:
    return [float(f"{(a + b) / 2:.7g}") for a, b in zip(axis, axis[1:])]


def excess(interpolated: float, simulated: float, fraction: float, absolute: float) -> float:
    """How many times the larger of the two bounds an interpolated value misses the simulated one by."""
    return abs(interpolated - simulated) / max(fraction * abs(simulated), absolute)


def exceeds(interpolated: float, simulated: float, fraction: float, absolute: float) -> bool:
    """True where an interpolated value misses the simulated one by more than the larger bound."""
    return excess(interpolated, simulated, fraction, absolute) > 1


def bilinear(slews, loads, table, slew: float, load: float) -> float:
    """Table lookup as STA does it: linear in each axis, extrapolated past the ends."""
    slews = np.asarray(slews, dtype=float)
    loads = np.asarray(loads, dtype=float)
    table = np.asarray(table, dtype=float)
    i = int(np.clip(np.searchsorted(slews, slew) - 1, 0, len(slews) - 2))
    j = int(np.clip(np.searchsorted(loads, load) - 1, 0, len(loads) - 2))
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])
