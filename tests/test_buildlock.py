import fcntl
import os
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from obwire import buildlock

ROOT = Path(__file__).resolve().parents[1]

HOLDER = """
import sys
from pathlib import Path
from obwire import buildlock

with buildlock.hold(Path("build"), "obwire --jobs 3 wires"):
    print("held", flush=True)
    sys.stdin.read()
"""


def obwire(folder: Path, *arguments: str) -> subprocess.CompletedProcess:
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "obwire", *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)


@pytest.fixture
def holder(tmp_path):
    """A process that holds tmp_path/build until its stdin closes."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    process = subprocess.Popen([sys.executable, "-c", HOLDER], cwd=tmp_path, env=environment,
                               stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
    assert process.stdout.readline() == "held\n"
    yield process
    if process.poll() is None:
        process.kill()
    process.stdin.close()
    process.wait()


def test_second_command_fails_naming_the_holder(tmp_path, holder):
    result = obwire(tmp_path, "reduce")
    assert result.returncode == 1
    assert f"in use by PID {holder.pid} (obwire --jobs 3 wires), started " in result.stderr
    assert "reduce:" not in result.stdout


def test_check_takes_the_lock(tmp_path, holder):
    result = obwire(tmp_path, "check", "extraction")
    assert result.returncode == 1
    assert f"PID {holder.pid}" in result.stderr


def test_sample_runs_beside_the_holder(tmp_path, holder):
    result = obwire(tmp_path, "sample", "--wire", "met1_w0p14_l100")
    assert result.returncode != 0
    assert "no SPEF for met1_w0p14_l100" in result.stderr
    assert "in use by" not in result.stderr


def test_lock_is_released_when_the_holder_is_killed(tmp_path, holder):
    holder.send_signal(signal.SIGKILL)
    holder.wait()
    with buildlock.hold(tmp_path / "build", "obwire reduce"):
        pass


def test_commands_one_after_another(tmp_path):
    for command in ("obwire wires", "obwire reduce"):
        with buildlock.hold(tmp_path, command):
            assert f'"command": "{command}"' in (tmp_path / ".lock").read_text()
    assert (tmp_path / ".lock").read_text() == ""


def test_same_process_second_hold_fails(tmp_path):
    with buildlock.hold(tmp_path, "obwire wires"):
        with pytest.raises(buildlock.BuildBusy, match=rf"in use by PID {os.getpid()} \(obwire wires\)"):
            with buildlock.hold(tmp_path, "obwire reduce"):
                pass
        assert "obwire wires" in (tmp_path / ".lock").read_text()


@pytest.mark.parametrize("content", [b"", b"\xff\xfe\x00garbage", b"[1, 2]", b"7", b'{"pid": "x"}',
                                     b'{"command": "obwire wires"}', b"null"])
def test_garbled_lock_file_names_no_holder(content):
    assert buildlock.holder_text(content) == "a run that has not named itself"


def test_garbled_lock_file_under_a_holder(tmp_path):
    path = tmp_path / "build" / ".lock"
    path.parent.mkdir()
    path.write_bytes(b"\xff{garbage")
    with open(path, "rb") as stream:
        fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
        result = obwire(tmp_path, "reduce")
    assert result.returncode == 1
    assert "in use by a run that has not named itself" in result.stderr


def test_clean_is_refused_while_a_run_holds_the_build(tmp_path, holder):
    kept = tmp_path / "build" / "tables" / "tt" / "x.json"
    kept.parent.mkdir(parents=True)
    kept.write_text("{}\n")
    result = obwire(tmp_path, "clean")
    assert result.returncode == 1
    assert f"PID {holder.pid}" in result.stderr
    assert kept.is_file()


def test_clean_empties_the_build_but_its_lock(tmp_path):
    for name in ("tables/tt/x.json", "lib/tt/x.lib", "reports/reduction.md"):
        path = tmp_path / "build" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("old\n")
    result = obwire(tmp_path, "clean")
    assert result.returncode == 0, result.stderr
    assert [entry.name for entry in (tmp_path / "build").iterdir()] == [".lock"]


def test_a_holder_that_names_itself_late_is_still_named(tmp_path):
    import threading

    path = tmp_path / ".lock"
    path.write_bytes(b"")
    descriptor = os.open(path, os.O_RDWR)
    late = threading.Timer(0.05, lambda: path.write_bytes(b'{"pid": 7, "command": "obwire wires", "started": "t"}'))
    late.start()
    try:
        assert buildlock.holder_text(buildlock.named(descriptor)) == "PID 7 (obwire wires), started t"
    finally:
        late.join()
        os.close(descriptor)


def test_a_holder_that_never_names_itself_is_reported_so(tmp_path):
    path = tmp_path / ".lock"
    path.write_bytes(b"")
    descriptor = os.open(path, os.O_RDWR)
    try:
        assert buildlock.holder_text(buildlock.named(descriptor)) == "a run that has not named itself"
    finally:
        os.close(descriptor)
