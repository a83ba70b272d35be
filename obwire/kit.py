import os
import re
from dataclasses import dataclass
from pathlib import Path

from obwire.text import replace_text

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
        if path.stat().st_size == 0:
            raise KitError(f"kit file empty: {path}")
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

    @property
    def magic_rc(self) -> Path:
        return self._existing(self.root / f"libs.tech/magic/{self.name}.magicrc")

    def transistor_models(self, folder: Path, process: str) -> Path:
        """An include file holding only the MOSFET part of one section of the combined library.

        The combined library spends about 3.5 s of every session on the legacy, resistor, capacitor,
        diode and bipolar models that standard cells never instance, and reading even the MOSFET files
        through .lib costs another second. The file written here keeps the section's parameters and
        its global and FET model files, included from the kit unchanged.
        """
        combined = self.models
        kept_lines = []
        inside = False
        for line in combined.read_text().splitlines():
            words = line.split()
            if not words or line.startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".lib" and len(words) == 2:
                inside = words[1] == process
            elif keyword == ".endl":
                inside = False
            elif inside and keyword == ".param":
                kept_lines.append(line)
            elif inside and keyword == ".include":
                name = Path(words[1].strip("\"'"))
                if name.name.startswith("parameters_") or name.name in ("models_global.spice", "models_fet.spice"):
                    kept_lines.append(f'.include "{(combined.parent / name).resolve()}"')
        text = "\n".join(kept_lines) + "\n"
        if text.count("models_fet.spice") != 1:
            raise KitError(f"{combined}: section {process!r} must include continuous/models_fet.spice once")
        path = folder / f"sky130_transistors_{process}.spice"
        if not path.is_file() or path.read_text() != text:
            replace_text(path, text)
        return path.resolve()

    def subcircuit(self, cell: str) -> str:
        text = self.cell_netlists.read_text()
        match = re.search(rf"^\.subckt {re.escape(cell)}\s.*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise KitError(f"cell {cell} not in {self.cell_netlists}")
        return match.group(0) + "\n"

    def require_cell(self, cell: str, corner_name: str) -> None:
        """Refuse a cell missing from the kit's netlists or from its Liberty at the corner, before any run."""
        if not re.search(rf"^\.subckt {re.escape(cell)}\s", self.cell_netlists.read_text(), re.M | re.I):
            raise KitError(f"cell {cell} is not in the kit's netlists ({self.cell_netlists})")
        liberty = self.liberty(corner_name)
        if not re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', liberty.read_text(), re.M):
            raise KitError(f"cell {cell} is not in the kit's Liberty {liberty}")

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
