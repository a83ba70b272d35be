import fcntl
import json
import os
import time
from contextlib import contextmanager
from pathlib import Path

LOCK_NAME = ".lock"
NAME_LOOKS = 50
NAME_PAUSE = 0.01           # s between looks


class BuildBusy(Exception):
    pass


def holder_text(content: bytes) -> str:
    """The holder named in a lock file, which may be empty or garbled."""
    try:
        holder = json.loads(content.decode())
        return f"PID {int(holder['pid'])} ({holder['command']}), started {holder['started']}"
    except (ValueError, KeyError, TypeError, AttributeError):
        return "a run that has not named itself"


def named(descriptor: int) -> bytes:
    """The holder's name, waiting a few looks for one that took the lock a moment ago and has not written it."""
    for _ in range(NAME_LOOKS):
        content = os.pread(descriptor, 4096, 0)
        if content.strip():
            return content
        time.sleep(NAME_PAUSE)
    return content


@contextmanager
def hold(build: Path, command: str):
    """Hold the build folder for one command; a second command fails at once, naming the holder."""
    build.mkdir(parents=True, exist_ok=True)
    path = build / LOCK_NAME

    # The file is opened without truncation, so a run that is refused never wipes the holder's name.
    # The kernel drops the flock when the holder exits or is killed, so no stale lock is left.
    descriptor = os.open(path, os.O_RDWR | os.O_CREAT, 0o644)
    try:
        try:
            fcntl.flock(descriptor, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise BuildBusy(f"{build} is in use by {holder_text(named(descriptor))}") from None
        holder = {"pid": os.getpid(), "command": command, "started": time.strftime("%Y-%m-%d %H:%M:%S")}
        os.ftruncate(descriptor, 0)
        os.pwrite(descriptor, json.dumps(holder).encode() + b"\n", 0)
        try:
            yield
        finally:
            os.ftruncate(descriptor, 0)
    finally:
        os.close(descriptor)
