import os
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from obwire import tasks

DECKS = Path(__file__).resolve().parents[2] / "decks"
SEED = 1

ERROR_PATTERNS = [
    re.compile(r"^\s*error", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"could not find", re.I),
    re.compile(r"unknown (?:subckt|model|parameter)", re.I),
]


class SimulationError(Exception):
    pass


@dataclass
class Point:
    name: str                  # raw file stem, unique in the session
    params: dict[str, float]   # alterparam values
    tstep: float
    tstop: float
    tmax: float
    alters: list[str] = field(default_factory=list)   # alter commands, which need no reset


@dataclass
class Session:
    folder: Path
    deck: str                  # deck text up to and including the control block's set lines
    points: list[Point]
    vectors: list[str]
    log: Path = field(init=False)


def ngspice() -> str:
    path = shutil.which("ngspice")
    if path is None:
        raise SimulationError("ngspice is not on PATH")
    return path


def render(template_name: str, **values) -> str:
    path = DECKS / template_name
    if not path.is_file():
        raise SimulationError(f"deck template missing: {path}")
    try:
        return Template(path.read_text()).substitute(values)
    except (KeyError, ValueError) as error:
        raise SimulationError(f"deck template {template_name}: placeholder {error} has no value") from error


def control_lines(points: list[Point], vectors: list[str]) -> str:
    lines = []
    for point in points:
        # alterparam needs a reset, which parses the whole deck and its models again (about 65 ms
        # a point with the transistor models), so sessions that loop over many points use alter.
        for key, value in point.params.items():
            lines.append(f"alterparam {key}={value:.9g}")
        if point.params:
            lines.append("reset")
        lines.extend(point.alters)
        lines.append(f"tran {point.tstep:.6g} {point.tstop:.6g} 0 {point.tmax:.6g}")
        lines.append(f"write {point.name}.raw {' '.join(vectors)}")
        lines.append("destroy all")
    return "\n".join(lines)


def scan_log(text: str) -> list[str]:
    problems = []
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            problems.append(line.strip())
    return problems


def run_batch(deck_text: str, folder: Path) -> str:
    """Run one batch session in its own folder and return its log, which must hold no error."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "session.sp"
    deck.write_text(deck_text)
    log = folder / "session.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as stream:
        code = tasks.run([ngspice(), "-b", deck.name], folder, stream, environment)
    text = log.read_text(errors="replace")
    problems = scan_log(text)
    if code != 0 or problems:
        detail = "; ".join(problems[:5]) or f"exit code {code}"
        raise SimulationError(f"ngspice failed in {folder}: {detail}")
    return text


def run(deck_text: str, folder: Path, points: list[Point]) -> dict[str, Path]:
    """Run one batch session in its own folder; return the raw file of every point."""
    run_batch(deck_text, folder)
    raws = {}
    for point in points:
        path = folder / f"{point.name}.raw"
        if not path.is_file():
            raise SimulationError(f"ngspice wrote no {path.name} in {folder}")
        raws[point.name] = path
    return raws
