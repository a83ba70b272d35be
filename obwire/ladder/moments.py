from dataclasses import dataclass

from obwire.wires.network import NetworkError, RCNetwork, Resistor


class MomentError(Exception):
    pass


@dataclass(frozen=True)
class Moments:
    """Driving-point admittance Y(s) = y1 s + y2 s^2 + y3 s^3 + ..., SI units."""

    y1: float                    # F
    y2: float                    # F s
    y3: float                    # F s^2


@dataclass(frozen=True)
class PiModel:
    near: float                  # F, on the driver pin
    resistance: float            # ohm
    far: float                   # F

    def network(self, name: str = "pi") -> RCNetwork:
        return RCNetwork(name, "near", "far", [Resistor("near", "far", self.resistance)],
                         {"near": self.near, "far": self.far})


def tree_order(network: RCNetwork) -> tuple[list[str], dict[str, tuple[str, float]]]:
    """Nodes from the root outwards, and each node's parent with the resistor to it."""
    try:
        parents = network.parents()
    except NetworkError as error:
        raise MomentError(f"path tracing needs an RC tree: {error}") from error
    order, children = [network.root], {}
    for node, (parent, _) in parents.items():
        children.setdefault(parent, []).append(node)
    for node in order:
        order.extend(sorted(children.get(node, []), key=network.nodes.index))
    return order, parents


def moments(network: RCNetwork, count: int = 3) -> list[float]:
    """y1 to y_count by path tracing, with a unit source on the root."""
    order, parents = tree_order(network)
    capacitance = {node: network.capacitors.get(node, 0.0) for node in order}
    voltage = dict.fromkeys(order, 1.0)            # zeroth voltage moment
    result = []
    for _ in range(count):
        result.append(sum(capacitance[node] * voltage[node] for node in order))

        # charge of each subtree, leaves first
        downstream = {node: capacitance[node] * voltage[node] for node in order}
        for node in reversed(order[1:]):
            downstream[parents[node][0]] += downstream[node]

        # next voltage moment, root outwards
        following = {network.root: 0.0}
        for node in order[1:]:
            parent, ohms = parents[node]
            following[node] = following[parent] - ohms * downstream[node]
        voltage = following
    return result


def admittance_moments(network: RCNetwork) -> Moments:
    return Moments(*moments(network, 3))


def pi_model(network: RCNetwork) -> PiModel:
    """O'Brien-Savarino pi matching y1, y2 and y3."""
    y1, y2, y3 = moments(network, 3)
    if not (y1 > 0 and y2 < 0 and y3 > 0):
        raise MomentError(f"{network.name}: moments {y1:.4g}, {y2:.4g}, {y3:.4g} have no pi model "
                          f"(need y1 > 0, y2 < 0, y3 > 0)")
    far = y2 * y2 / y3
    return PiModel(near=y1 - far, resistance=-y3 * y3 / y2 ** 3, far=far)
