from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import TYPE_CHECKING

if TYPE_CHECKING:
    import numpy as np

    from obwire.checks.sta import NetFigures, Trace

TOOL_REASON = "tool: OpenSTA prima"


@dataclass(frozen=True)
class Case:
    cell: str
    related: str
    output: str
    sense: str
    input_edge: str
    output_edge: str
    wire: str
    slew: float              # ns at the driver input
    libraries: tuple[Path, ...]      # the driver's own written library first, then the receiver's
    spef: Path               # the wire as OpenSTA read it, with the driver's own output pin
    verilog: Path
    script: Path
    log: Path
    load: tuple[float, float]        # pF, the lowest and highest net load OpenSTA reports
    ngspice: NetFigures      # kit netlists of driver and receiver on the full extracted network
    time: np.ndarray         # ns
    pin: np.ndarray          # V at the driver pin
    current: np.ndarray      # mA from the driver into the wire
    step: float              # ns, the largest time step of the ngspice run
    prima: NetFigures
    trace: Trace | None      # None where prima printed no trace of the output edge
    problems: tuple[str, ...]        # guards that prima's trace failed
    dmp: NetFigures          # dmp_ceff_elmore
    ccs_ceff: NetFigures


@dataclass(frozen=True)
class Proof:
    reason: str              # starts with TOOL_REASON


def prove(case: Case) -> Proof | None:
    """A Proof where a prima miss is shown to be OpenSTA's on vectors faithful to ngspice, else None."""
    return None
