import ctypes
import multiprocessing
import os
import signal
import subprocess
import threading
import time
from concurrent import futures
from contextlib import contextmanager, suppress

PROGRESS_SECONDS = 10.0
SIGNALS = (signal.SIGTERM, signal.SIGINT)
PR_SET_PDEATHSIG = 1


class Interrupted(BaseException):
    """A stop asked by SIGTERM or SIGINT. It derives from BaseException, so no handler of tool errors catches it."""

    def __init__(self, number: int):
        super().__init__(signal.Signals(number).name)
        self.number = number


# STATE
# Children started by the main process lead their own process group. A pool worker leads its own
# group too, and its children stay in it, so one killpg stops a worker with the tools it started.

stopping = 0                # the signal that stops this run, 0 while it runs
children: set = set()       # running tools started by this process
pools: set = set()          # process pools that are running
in_worker = False
deferred = 0                # depth of main-thread sections that start a child
began = None                # monotonic time the run began
shown = None                # monotonic time of the last progress line
gathering = 0               # pools printing their own progress


def kill_group(group: int) -> None:
    with suppress(ProcessLookupError, PermissionError):
        os.killpg(group, signal.SIGKILL)


def kill_all() -> None:
    for process in list(children):
        if process.returncode is None:
            kill_group(process.pid)
    # The pool lists its workers only in _processes (Python 3.14 adds kill_workers for this).
    for pool in list(pools):
        for worker in list((getattr(pool, "_processes", None) or {}).values()):
            kill_group(worker.pid)
            # A worker that was forked but has not yet made its group is still in ours.
            with suppress(ProcessLookupError, PermissionError):
                os.kill(worker.pid, signal.SIGKILL)


def stop() -> None:
    kill_all()
    raise Interrupted(stopping)


def handle(number: int, frame) -> None:
    global stopping
    if stopping:
        # A second signal while the first is handled ends the process at once.
        kill_all()
        os._exit(128 + stopping)
    stopping = number
    if not deferred:
        stop()


def heartbeat(label: str, done: threading.Event, interval: float) -> None:
    """A line between pools, so a long stretch outside them still shows that the run goes on."""
    global shown
    while not done.wait(min(1.0, interval / 4)):
        now = time.monotonic()
        if not gathering and now - shown >= interval:
            print(f"{label}: running, {now - began:.0f} s", flush=True)
            shown = now


@contextmanager
def interruptible(label: str = "obwire", interval: float = PROGRESS_SECONDS):
    """Stop every tool and pool worker on SIGTERM or SIGINT and raise Interrupted in the main thread."""
    global stopping, deferred, began, shown
    if threading.current_thread() is not threading.main_thread():
        yield
        return
    stopping, deferred = 0, 0
    began = shown = time.monotonic()
    previous = {number: signal.signal(number, handle) for number in SIGNALS}
    done = threading.Event()
    beat = threading.Thread(target=heartbeat, args=(label, done, interval), daemon=True)
    beat.start()
    try:
        yield
    finally:
        done.set()
        beat.join()
        for number, action in previous.items():
            signal.signal(number, action)


# CHILD PROCESSES

def start(command: list[str], folder, stream, environment: dict | None = None) -> subprocess.Popen:
    global deferred
    main = threading.current_thread() is threading.main_thread()
    if main:
        deferred += 1        # a signal now waits until the child is on the list
    try:
        if stopping:
            raise Interrupted(stopping)
        process = subprocess.Popen(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=environment, start_new_session=not in_worker)
        children.add(process)
    finally:
        if main:
            deferred -= 1
        if stopping:
            stop()           # kills the new child too
    return process


def end(process: subprocess.Popen) -> None:
    if process.returncode is None:
        if in_worker:
            process.kill()
        else:
            kill_group(process.pid)
        process.wait()


def run(command: list[str], folder, stream, environment: dict | None = None, timeout: float | None = None) -> int:
    """Run a tool with its output in stream and return its exit code; the tool is killed on a stop."""
    process = start(command, folder, stream, environment)
    try:
        code = process.wait(timeout)
    finally:
        end(process)
        children.discard(process)
    if stopping:
        stop()
    return code


# POOL WORKERS

def worker_exit(number: int, frame) -> None:
    os.killpg(0, signal.SIGKILL)


def worker_start(parent: int) -> None:
    global in_worker
    in_worker = True
    children.clear()
    pools.clear()
    os.setpgid(0, 0)
    for number in SIGNALS:
        signal.signal(number, worker_exit)

    # The worker and its tools end with the main process, even when that is killed outright.
    libc = ctypes.CDLL(None, use_errno=True)
    arguments = [ctypes.c_ulong(value) for value in (signal.SIGTERM, 0, 0, 0)]
    if libc.prctl(PR_SET_PDEATHSIG, *arguments) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")
    if os.getppid() != parent:
        worker_exit(signal.SIGTERM, None)


# POOLS

def progress_text(label: str, done: int, total: int, noun: str, elapsed: float,
                  points: tuple[int, int] | None = None) -> str:
    text = f"{label}: {done} of {total} {noun}"
    if points is not None:
        text += f", {points[0]} of {points[1]} points"
    return f"{text}, {elapsed:.0f} s"


def gather(pool, function, items: list, label: str, noun: str, weights: list[int] | None,
           interval: float) -> list:
    # The interval runs on from the last line of an earlier pool, because a command such as lib
    # runs several short pools one after another.
    global began, shown, gathering
    if began is None:
        began = shown = time.monotonic()
    submitted = [pool.submit(function, item) for item in items]
    pending = set(submitted)
    gathering += 1
    try:
        return wait_all(submitted, pending, label, noun, weights, interval)
    finally:
        gathering -= 1


def wait_all(submitted: list, pending: set, label: str, noun: str, weights: list[int] | None,
             interval: float) -> list:
    global shown
    while pending:
        finished, pending = futures.wait(pending, timeout=max(0.0, shown + interval - time.monotonic()),
                                         return_when=futures.FIRST_EXCEPTION)
        for future in finished:
            future.result()
        now = time.monotonic()
        if pending and now - shown >= interval:
            points = None
            if weights is not None:
                points = (sum(w for w, f in zip(weights, submitted) if f not in pending), sum(weights))
            print(progress_text(label, len(submitted) - len(pending), len(submitted), noun, now - began, points),
                  flush=True)
            shown = now
    return [future.result() for future in submitted]


def map_pool(pool, function, items: list, label: str, noun: str, weights: list[int] | None,
             interval: float) -> list:
    try:
        results = gather(pool, function, items, label, noun, weights, interval)
    except Interrupted:
        pool.shutdown(wait=False, cancel_futures=True)
        raise
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown(wait=True)
    return results


def map_processes(function, items: list, workers: int, label: str, noun: str, weights: list[int] | None = None,
                  interval: float = PROGRESS_SECONDS) -> list:
    """function over items in worker processes, in order, with a progress line every interval seconds."""
    if stopping:
        raise Interrupted(stopping)
    pool = futures.ProcessPoolExecutor(max_workers=max(1, workers), mp_context=multiprocessing.get_context("fork"),
                                       initializer=worker_start, initargs=(os.getpid(),))
    pools.add(pool)
    try:
        return map_pool(pool, function, items, label, noun, weights, interval)
    finally:
        pools.discard(pool)


def map_threads(function, items: list, workers: int, label: str, noun: str,
                interval: float = PROGRESS_SECONDS) -> list:
    """function over items in threads of this process, in order, with a progress line every interval seconds."""
    pool = futures.ThreadPoolExecutor(max_workers=max(1, workers))
    return map_pool(pool, function, items, label, noun, None, interval)


def map_jobs(function, jobs: list, workers: int, label: str, noun: str, caught: tuple, failure, name) -> list:
    """map_threads that lets every job finish and raises one failure naming each job that failed."""
    def one(job):
        try:
            return function(job)
        except caught as error:
            return failure(f"{name(job)}: {error}")

    results = map_threads(one, jobs, workers, label, noun)
    errors = [str(result) for result in results if isinstance(result, Exception)]
    if errors:
        raise failure("; ".join(errors))
    return results

