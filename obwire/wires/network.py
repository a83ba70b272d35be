from dataclasses import dataclass, field


class NetworkError(Exception):
    pass


@dataclass(frozen=True)
class Resistor:
    first: str
    second: str
    ohms: float


@dataclass
class RCNetwork:
    """A grounded-capacitor RC network in SI units, rooted at the driver node."""

    name: str
    root: str
    far: str
    resistors: list[Resistor]
    capacitors: dict[str, float]                       # node to ground, farads
    positions: dict[str, float] = field(default_factory=dict)   # um along the wire

    @property
    def nodes(self) -> list[str]:
        """Root first, then in order of first appearance in the resistor list."""
        order = [self.root]
        for resistor in self.resistors:
            for node in (resistor.first, resistor.second):
                if node not in order:
                    order.append(node)
        for node in self.capacitors:
            if node not in order:
                order.append(node)
        return order

    def neighbours(self) -> dict[str, list[tuple[str, float]]]:
        table = {node: [] for node in self.nodes}
        for resistor in self.resistors:
            table[resistor.first].append((resistor.second, resistor.ohms))
            table[resistor.second].append((resistor.first, resistor.ohms))
        return table

    def validate(self) -> None:
        """Every node is reached from the root through resistors, and every value is finite and positive."""
        if not self.resistors:
            raise NetworkError(f"{self.name}: no resistors")
        for resistor in self.resistors:
            if not resistor.ohms > 0 or resistor.ohms == float("inf"):
                raise NetworkError(f"{self.name}: resistor {resistor.first}-{resistor.second} is {resistor.ohms} ohm")
            if resistor.first == resistor.second:
                raise NetworkError(f"{self.name}: resistor shorted on {resistor.first}")
        for node, farads in self.capacitors.items():
            if not farads >= 0 or farads == float("inf"):
                raise NetworkError(f"{self.name}: capacitance {farads} F on {node}")
        for node in (self.root, self.far):
            if node not in self.neighbours():
                raise NetworkError(f"{self.name}: node {node} has no resistor")
        reached = self.reached()
        floating = [node for node in self.nodes if node not in reached]
        if floating:
            raise NetworkError(f"{self.name}: nodes not connected to {self.root}: {', '.join(floating)}")

    def reached(self) -> set[str]:
        table = self.neighbours()
        seen, stack = {self.root}, [self.root]
        while stack:
            for other, _ in table[stack.pop()]:
                if other not in seen:
                    seen.add(other)
                    stack.append(other)
        return seen

    def is_tree(self) -> bool:
        return len(self.resistors) == len(self.nodes) - 1 and len(self.reached()) == len(self.nodes)

    def parents(self) -> dict[str, tuple[str, float]]:
        """Each node's upstream neighbour and the resistor to it; the network must be a tree."""
        self.validate()
        if not self.is_tree():
            raise NetworkError(f"{self.name}: {len(self.resistors)} resistors on {len(self.nodes)} nodes is not a tree")
        table = self.neighbours()
        parent, stack = {}, [self.root]
        while stack:
            node = stack.pop()
            for other, ohms in table[node]:
                if other != self.root and other not in parent:
                    parent[other] = (node, ohms)
                    stack.append(other)
        return parent

    def path_resistance(self, node: str) -> float:
        parent = self.parents()
        total = 0.0
        while node != self.root:
            if node not in parent:
                raise NetworkError(f"{self.name}: no node {node}")
            node, ohms = parent[node]
            total += ohms
        return total

    @property
    def total_resistance(self) -> float:
        """Root to far end."""
        return self.path_resistance(self.far)

    @property
    def total_capacitance(self) -> float:
        return sum(self.capacitors.values())
