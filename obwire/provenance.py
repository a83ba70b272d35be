import datetime
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class ProvenanceError(Exception):
    pass


def commit() -> str:
    """Short hash of the checkout the package runs from, marked when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside git"
    return head + ("+local" if status else "")


def ngspice_version() -> str:
    path = shutil.which("ngspice")
    if path is None:
        raise ProvenanceError("ngspice is not on PATH")
    result = subprocess.run([path, "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    match = re.search(r"\bngspice-(\S+)", result.stdout + result.stderr)
    if result.returncode != 0 or not match:
        raise ProvenanceError(f"ngspice -v printed no version (exit code {result.returncode})")
    return f"ngspice-{match.group(1)}"


def now() -> str:
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ")


def stamp(kit_name: str, corner_name: str, simulator: str | None = None) -> dict:
    """Where a set of stored tables came from."""
    return {"commit": commit(), "kit": kit_name, "corner": corner_name,
            "simulator": simulator or ngspice_version(), "written": now()}


FIELDS = ("commit", "kit", "corner", "simulator", "written")


def checked(record, where: str) -> dict:
    if not isinstance(record, dict):
        raise ProvenanceError(f"{where} carries no provenance; it was written before provenance was recorded, "
                              f"so characterise the cell again")
    missing = [name for name in FIELDS if not isinstance(record.get(name), str) or not record[name]]
    if missing:
        raise ProvenanceError(f"{where}: provenance lacks {', '.join(missing)}")
    return record


def describe(record: dict) -> str:
    return (f"commit {record['commit']}, {record['kit']} {record['corner']}, {record['simulator']}, "
            f"written {record['written']}")
