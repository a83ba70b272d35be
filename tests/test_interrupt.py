import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COPIED = ["obwire", "decks", "sta", "magic", "pyproject.toml", "Makefile"]
POLL = 0.1              # s between looks at the process table
POLLS = 600             # looks before a test gives up


@pytest.fixture
def tree(tmp_path):
    """A copy of the project with no build folder, so nothing written by an earlier run is found."""
    copy = tmp_path / "tree"
    for name in COPIED:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, copy / name)
    return copy


def processes() -> dict[int, tuple[str, str, int, int, int]]:
    """Every process as pid -> (name, state, parent, group, start time) from /proc/PID/stat."""
    table = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            text = (entry / "stat").read_text()
        except OSError:
            continue
        name = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        table[int(entry.name)] = (name, fields[0], int(fields[1]), int(fields[2]), int(fields[19]))
    return table


def descendants(root: int, table: dict) -> set[int]:
    found, frontier = set(), {root}
    while frontier:
        frontier = {pid for pid, row in table.items() if row[2] in frontier} - found
        found |= frontier
    return found


def alive(row) -> bool:
    return row[1] not in ("Z", "X")


def survivors(seen: dict[int, int], groups: set[int]) -> list[str]:
    """Live processes that were in the tree, or that sit in one of its process groups."""
    table = processes()
    return [f"{pid} {row[0]}" for pid, row in table.items() if alive(row)
            and (seen.get(pid) == row[4] or row[3] in groups)]


def start(tree: Path, arguments: list[str]) -> subprocess.Popen:
    environment = dict(os.environ, PYTHONPATH=str(tree))
    return subprocess.Popen([sys.executable, "-m", "obwire", *arguments], cwd=tree, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True)


def watch(process: subprocess.Popen, seen: dict[int, int], groups: set[int], wanted) -> list[int]:
    """Note the run's tree until wanted(table, tree) names a process, which is returned."""
    for _ in range(POLLS):
        table = processes()
        tree = descendants(process.pid, table)
        seen.update({pid: table[pid][4] for pid in tree})
        groups |= {table[pid][3] for pid in tree}
        found = wanted(table, tree)
        if found or process.poll() is not None:
            return found
        time.sleep(POLL)
    return []


def wait_for_none(process: subprocess.Popen, seen: dict[int, int], groups: set[int]) -> list[str]:
    """What still runs once the run has ended, after a count of looks; leftovers are killed."""
    for _ in range(POLLS):
        left = survivors(seen, groups)
        if process.poll() is not None and not left:
            break
        time.sleep(POLL)
    for group in groups:
        try:
            os.killpg(group, signal.SIGKILL)
        except (ProcessLookupError, PermissionError):
            pass
    return left


def interrupt_when(process: subprocess.Popen, tool: str, pooled: bool, number: int, whole_group: bool):
    """Wait until the tool runs under the run, send the signal, and return what survives and the exit code."""
    seen, groups = {}, {process.pid}

    def running(table, tree):
        return [pid for pid in tree if table[pid][0] == tool and (table[pid][2] != process.pid or not pooled)]

    found = watch(process, seen, groups, running)
    if found:
        if whole_group:
            os.killpg(process.pid, number)      # as a terminal's Ctrl-C reaches the foreground group
        else:
            os.kill(process.pid, number)        # as make passes its SIGTERM on
    left = wait_for_none(process, seen, groups)
    _, errors = process.communicate()
    assert found, f"no {tool} was seen under the run"
    return left, process.returncode, errors


@pytest.mark.parametrize("number, whole_group", [(signal.SIGTERM, False), (signal.SIGINT, True)],
                         ids=["sigterm", "sigint"])
def test_interrupted_characterisation_leaves_no_process_and_no_table(tree, number, whole_group):
    process = start(tree, ["--jobs", "3", "lib", "--cells", "nor3_1"])
    left, code, errors = interrupt_when(process, "ngspice", True, number, whole_group)
    assert not left, f"still running after the signal: {left}"
    assert code == 128 + number
    assert f"interrupted by {signal.Signals(number).name}" in errors
    written = list((tree / "build").glob("tables/**/*.json")) + list((tree / "build").glob("lib/**/*.lib"))
    assert not written


def test_interrupted_extraction_leaves_no_magic(tree):
    process = start(tree, ["--jobs", "3", "wires"])
    left, code, errors = interrupt_when(process, "magicdnull", False, signal.SIGTERM, False)
    assert not left, f"still running after the signal: {left}"
    assert code == 128 + signal.SIGTERM
    assert "interrupted by SIGTERM" in errors


WORKER_SCRIPT = """
from obwire import tasks

def tool(number):
    return tasks.run(["sleep", "600"], ".", None)

tasks.map_processes(tool, [1, 2], 2, "sleep", "items")
"""


def test_workers_end_with_a_killed_parent(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    process = subprocess.Popen([sys.executable, "-c", WORKER_SCRIPT], cwd=tmp_path, env=environment,
                               start_new_session=True)
    seen, groups = {}, {process.pid}
    found = watch(process, seen, groups,
                  lambda table, tree: [pid for pid in tree if table[pid][0] == "sleep"][1:])
    os.kill(process.pid, signal.SIGKILL)
    left = wait_for_none(process, seen, groups)
    assert found, "the two workers never started their tools"
    assert not left, f"still running after the parent was killed: {left}"
