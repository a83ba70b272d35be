from dataclasses import dataclass, fields

from obwire.kit import LIBRARY


@dataclass(frozen=True)
class Cell:
    name: str
    library: bool = False    # characterised by obwire lib when no cells are named, and by make release
    ci: bool = False         # the CI sample, characterised by obwire run and named in signoff/obwire.toml
    lumped: bool = False     # timed on a lumped load by obwire check prima
    playback: bool = False   # drives the wires from input A in obwire check pi
    sample: bool = False     # the cell of the committed CCS sample

    @property
    def short(self) -> str:
        return self.name.removeprefix(LIBRARY + "__")


CELLS = (
    Cell(f"{LIBRARY}__buf_8", library=True, ci=True, lumped=True, playback=True, sample=True),      # strong driver
    Cell(f"{LIBRARY}__nor3_1", library=True, ci=True, lumped=True, playback=True),                  # weakest driver
    Cell(f"{LIBRARY}__inv_1", library=True, ci=True, lumped=True),                                  # STA receiver
    Cell(f"{LIBRARY}__nand2_1", library=True, lumped=True),                                         # two-input gate for ABC
    Cell(f"{LIBRARY}__a21oi_2", library=True, ci=True, lumped=True),                                # complex gate, three B1 states
    Cell(f"{LIBRARY}__mux2_1", library=True, ci=True, lumped=True),                                 # non-unate S to X
    Cell(f"{LIBRARY}__fa_1", library=True),                                                         # two outputs, non-unate SUM
)

OPTIONS = tuple(item.name for item in fields(Cell) if item.type in (bool, "bool"))


def names(option: str, cells=CELLS) -> list[str]:
    """The cells that carry an option, in table order."""
    if option not in OPTIONS:
        raise KeyError(f"no cell option {option!r}; known: {', '.join(OPTIONS)}")
    return [cell.name for cell in cells if getattr(cell, option)]


def sample(cells=CELLS) -> Cell:
    chosen = [cell for cell in cells if cell.sample]
    if len(chosen) != 1:
        raise KeyError(f"{len(chosen)} cells are marked as the sample; the table must mark one")
    return chosen[0]
