import math
from dataclasses import dataclass
from pathlib import Path

from obwire.text import TclTemplate

TEMPLATE = Path(__file__).resolve().parents[2] / "magic" / "wire.tcl"
UNIT = 0.005                 # um per Magic internal unit with snap internal in sky130A
MAX_SEGMENT = 50.0           # um
MIN_SEGMENTS = 10
END_INSET = 1                # internal units between a label and the metal's end
MAGIC_LAYERS = {"met1": "metal1", "met2": "metal2"}


class DrawError(Exception):
    pass


@dataclass(frozen=True)
class WireSpec:
    layer: str
    width: float             # um
    length: float            # um

    @property
    def name(self) -> str:
        return f"{self.layer}_w{self.width:g}_l{self.length:g}".replace(".", "p")

    @property
    def segments(self) -> int:
        return max(MIN_SEGMENTS, math.ceil(self.length / MAX_SEGMENT - 1e-9))


WIRES = [WireSpec(layer, width, length)
         for layer in ("met1", "met2") for width in (0.14, 0.42) for length in (100.0, 500.0, 2000.0)]


def wire(name: str) -> WireSpec:
    for spec in WIRES:
        if spec.name == name:
            return spec
    raise DrawError(f"no wire {name!r}; known: {', '.join(spec.name for spec in WIRES)}")


def units(value_um: float, what: str) -> int:
    count = round(value_um / UNIT)
    if abs(count * UNIT - value_um) > 1e-9:
        raise DrawError(f"{what} {value_um} um is not on the {UNIT} um grid")
    return count


@dataclass(frozen=True)
class Drawing:
    spec: WireSpec
    half_width: int                     # internal units
    length: int                         # internal units
    labels: list[tuple[str, int]]       # name and x on the centre line, drv first and far last

    @property
    def names(self) -> list[str]:
        return [name for name, _ in self.labels]


def drawing(spec: WireSpec) -> Drawing:
    """drv and far sit one unit inside the ends, because Magic drops a label on the metal's edge."""
    if spec.layer not in MAGIC_LAYERS:
        raise DrawError(f"layer {spec.layer!r} is not drawn; known: {', '.join(MAGIC_LAYERS)}")
    width = units(spec.width, "width")
    if width % 2:
        raise DrawError(f"width {spec.width} um has no centre line on the grid")
    length = units(spec.length, "length")
    count = spec.segments
    if length % count:
        raise DrawError(f"length {spec.length} um does not split into {count} segments on the grid")
    step = length // count
    labels = [("drv", END_INSET)]
    labels += [(f"t{index}", index * step) for index in range(1, count)]
    labels.append(("far", length - END_INSET))
    return Drawing(spec, width // 2, length, labels)


def script(drawing: Drawing) -> str:
    if not TEMPLATE.is_file():
        raise DrawError(f"Magic template missing: {TEMPLATE}")
    layer = MAGIC_LAYERS[drawing.spec.layer]
    labels = []
    for name, x in drawing.labels:
        labels += [f"box values {x} 0 {x} 0", f"label {name} c {layer}"]
    reach = drawing.half_width + 4
    port_box = f"{-reach} {-reach} {2 * END_INSET} {reach}"
    try:
        return TclTemplate(TEMPLATE.read_text()).substitute(
            name=drawing.spec.name, layer=layer, width=f"{drawing.spec.width:g}", length=f"{drawing.spec.length:g}",
            metal=f"0 {-drawing.half_width} {drawing.length} {drawing.half_width}", labels="\n".join(labels),
            port_box=port_box)
    except (KeyError, ValueError) as error:
        raise DrawError(f"Magic template: placeholder {error} has no value") from error
