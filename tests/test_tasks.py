import os
import signal
import threading
import time

import pytest

from obwire import tasks


@pytest.fixture
def running(monkeypatch):
    """Put the stop state back after a test that sets it, so later sessions in this process still run."""
    monkeypatch.setattr(tasks, "stopping", 0)
    monkeypatch.setattr(tasks, "deferred", 0)


@pytest.fixture(autouse=True)
def fresh_clock(monkeypatch):
    monkeypatch.setattr(tasks, "began", None)
    monkeypatch.setattr(tasks, "shown", None)


def slow(item):
    time.sleep(0.05)
    return item * 2


# PROGRESS

def test_progress_text_with_points():
    assert tasks.progress_text("characterise grid", 12, 40, "sessions", 25.4, (300, 1000)) == \
        "characterise grid: 12 of 40 sessions, 300 of 1000 points, 25 s"


def test_progress_text_without_points():
    assert tasks.progress_text("energy", 3, 12, "wires", 9.6) == "energy: 3 of 12 wires, 10 s"


def test_threads_print_progress_and_keep_order(capsys):
    assert tasks.map_threads(slow, list(range(6)), 1, "slow", "items", interval=0.01) == [0, 2, 4, 6, 8, 10]
    lines = capsys.readouterr().out.splitlines()
    assert lines
    assert all(line.startswith("slow: ") and " of 6 items, " in line for line in lines)


def test_quick_pool_prints_nothing(capsys):
    assert tasks.map_threads(slow, [1, 2], 2, "slow", "items") == [2, 4]
    assert capsys.readouterr().out == ""


def test_interval_runs_on_across_pools(capsys, monkeypatch):
    monkeypatch.setattr(tasks, "began", time.monotonic() - 30.0)
    monkeypatch.setattr(tasks, "shown", time.monotonic() - 12.0)
    assert tasks.map_threads(slow, [1, 2], 1, "second", "items") == [2, 4]
    line = capsys.readouterr().out.splitlines()[0]
    assert line.startswith("second: 0 of 2 items, 3") and line.endswith(" s")


def test_processes_print_points(capsys):
    assert tasks.map_processes(time.sleep, [0.2] * 4, 2, "sleep", "sessions", [1, 2, 3, 4], interval=0.05) \
        == [None] * 4
    lines = capsys.readouterr().out.splitlines()
    assert lines
    assert all(" of 4 sessions, " in line and " of 10 points, " in line for line in lines)


def test_worker_error_reaches_the_caller():
    with pytest.raises(ValueError):
        tasks.map_processes(int, ["1", "x", "3"], 2, "int", "items")


# CHILD PROCESSES

def test_run_returns_exit_code_and_output(tmp_path):
    log = tmp_path / "tool.log"
    with open(log, "w") as stream:
        assert tasks.run(["sh", "-c", "echo started; exit 3"], tmp_path, stream) == 3
    assert log.read_text() == "started\n"
    assert not tasks.children


def test_run_refuses_after_a_stop(tmp_path, running):
    tasks.stopping = signal.SIGTERM
    with pytest.raises(tasks.Interrupted):
        tasks.run(["sh", "-c", f"touch {tmp_path / 'ran'}"], tmp_path, None)
    assert not (tmp_path / "ran").exists()


def test_signal_stops_the_tools_of_a_thread_pool(tmp_path, running):
    started = []

    def tool(number):
        return tasks.run(["sleep", "600"], tmp_path, None)

    def send():
        for _ in range(500):
            if len(tasks.children) == 2:
                started.extend(process.pid for process in tasks.children)
                break
            time.sleep(0.01)
        os.kill(os.getpid(), signal.SIGTERM)

    sender = threading.Thread(target=send)
    with tasks.interruptible():
        sender.start()
        with pytest.raises(tasks.Interrupted) as stop:
            tasks.map_threads(tool, [1, 2, 3], 2, "sleep", "items")
    sender.join()
    assert stop.value.number == signal.SIGTERM
    assert len(started) == 2
    for _ in range(500):
        if not tasks.children:
            break
        time.sleep(0.01)
    assert not tasks.children
    for pid in started:
        with pytest.raises(ProcessLookupError):
            os.kill(pid, 0)
    assert signal.getsignal(signal.SIGTERM) is not tasks.handle


def test_heartbeat_between_pools(capsys):
    with tasks.interruptible("obwire lib", interval=0.2):
        time.sleep(0.7)
    lines = capsys.readouterr().out.splitlines()
    assert lines and all(line.startswith("obwire lib: running, ") for line in lines)


def test_no_heartbeat_while_a_pool_prints(capsys):
    with tasks.interruptible("obwire lib", interval=0.2):
        tasks.map_threads(time.sleep, [0.3, 0.3, 0.3], 1, "sleep", "items", interval=0.2)
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith("sleep: ") for line in lines)
    assert not any("running" in line for line in lines)


def test_map_jobs_finishes_every_job_and_names_each_failure():
    def work(job):
        if job % 2:
            raise ValueError(f"odd {job}")
        return job * 10

    assert tasks.map_jobs(work, [0, 2], 2, "jobs", "items", (ValueError,), RuntimeError, str) == [0, 20]
    with pytest.raises(RuntimeError, match="^1: odd 1; 3: odd 3$"):
        tasks.map_jobs(work, [0, 1, 2, 3], 2, "jobs", "items", (ValueError,), RuntimeError, str)
    with pytest.raises(KeyError):
        tasks.map_jobs(lambda job: {}[job], [1], 1, "jobs", "items", (ValueError,), RuntimeError, str)
