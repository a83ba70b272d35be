import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT_NAME = "sky130A"
LIBRARY = "sky130_fd_sc_hd"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    def _existing(self, path: Path) -> Path:
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
        return path

    @property
    def models(self) -> Path:
        return self._existing(self.root / "libs.tech/combined/sky130.lib.spice")

    @property
    def cell_netlists(self) -> Path:
        return self._existing(self.root / f"libs.ref/{LIBRARY}/spice/{LIBRARY}.spice")

    @property
    def cell_lef(self) -> Path:
        return self._existing(self.root / f"libs.ref/{LIBRARY}/lef/{LIBRARY}.lef")

    def liberty(self, corner_name: str) -> Path:
        return self._existing(self.root / f"libs.ref/{LIBRARY}/lib/{LIBRARY}__{corner_name}.lib")

    def tech_lef(self, variant: str = "nom") -> Path:
        if variant not in ("nom", "min", "max"):
            raise KitError(f"no tech LEF variant {variant!r}")
        return self._existing(self.root / f"libs.ref/{LIBRARY}/techlef/{LIBRARY}__{variant}.tlef")

    @property
    def magic_tech(self) -> Path:
        return self._existing(self.root / f"libs.tech/magic/{self.name}.tech")

    def subcircuit(self, cell: str) -> str:
        text = self.cell_netlists.read_text()
        match = re.search(rf"^\.subckt {re.escape(cell)}\s.*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise KitError(f"cell {cell} not in {self.cell_netlists}")
        return match.group(0) + "\n"

    def cell_area(self, cell: str) -> float:
        text = self.cell_lef.read_text()
        match = re.search(rf"^MACRO {re.escape(cell)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.M | re.S)
        if not match:
            raise KitError(f"cell {cell} has no SIZE in {self.cell_lef}")
        return float(match.group(1)) * float(match.group(2))


def open_kit(name: str = KIT_NAME, pdk_root: str | None = None) -> Kit:
    if name != KIT_NAME:
        raise KitError(f"kit {name!r} is not supported; only {KIT_NAME}")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / name
    if not path.is_dir():
        raise KitError(f"kit folder missing: {path}")
    return Kit(name, path)


def cell_name(short: str) -> str:
    return short if short.startswith(LIBRARY + "__") else f"{LIBRARY}__{short}"
