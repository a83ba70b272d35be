import argparse
import json
import resource
import subprocess
import sys
import time
from pathlib import Path

from obwire import provenance
from obwire.cells import table as cell_table
from obwire.text import replace_text

CORNER = "tt"
FOLDER = Path("build") / "release"
COST = "cost.json"
STATUS = "status"                         # one file per step, holding its exit code, written by make release
STEPS = {"lib": "obwire lib, cell by cell", "wires": "obwire wires", "reduce": "obwire reduce", "check": "obwire check all",
         "signoff": "signoff run signoff/release.toml"}
CONFIGURATION = Path("signoff") / "release.toml"
SIGNOFF_REPORT = Path("build") / "signoff" / "release" / "report.json"
PENDING = Path("signoff") / "pending"
REPORT = Path("reports") / "release.md"


class ReleaseError(Exception):
    pass


# CHARACTERISATION

def children_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def lib_command(cell: str, jobs: int, kit: str) -> list[str]:
    return [sys.executable, "-m", "obwire", "--kit", kit, "--jobs", str(jobs), "lib", "--corner", CORNER,
            "--cells", cell]


def run_cell(cell: str, jobs: int, kit: str) -> dict:
    """One cell alone through obwire lib, so its CPU time is its own.

    RUSAGE_CHILDREN holds every ngspice run and pool worker, because each is waited for by its parent.
    """
    cpu, started = children_cpu(), time.monotonic()
    code = subprocess.run(lib_command(cell, jobs, kit)).returncode
    return {"cell": cell, "status": code, "cpu_minutes": (children_cpu() - cpu) / 60.0,
            "seconds": time.monotonic() - started}


def characterise(folder: Path, jobs: int, kit: str, command: str, cells=None) -> int:
    folder = Path(folder)
    for stale in [folder / COST] + sorted((folder / STATUS).glob("*")):
        stale.unlink(missing_ok=True)
    (folder / STATUS).mkdir(parents=True, exist_ok=True)
    record = {"command": command, "commit": provenance.commit(), "kit": kit, "corner": CORNER, "jobs": jobs,
              "started": provenance.now(), "cells": []}
    for cell in cells if cells is not None else cell_table.names("library"):
        record["cells"].append(run_cell(cell, jobs, kit))
        replace_text(folder / COST, json.dumps(record, indent=1) + "\n")
    failed = [entry["cell"] for entry in record["cells"] if entry["status"] != 0]
    if failed:
        print(f"release: obwire lib failed on {', '.join(failed)}")
    return 1 if failed else 0


# SIGN-OFF FLAGS

def pending_rows(path: Path = PENDING) -> list[str]:
    if not Path(path).is_file():
        raise ReleaseError(f"{path} is missing")
    return [line for line in Path(path).read_text().splitlines() if line.strip() and not line.lstrip().startswith("#")]


def signoff_flags(path: Path = PENDING) -> str:
    """--release once nothing stands on the pending list, since the release bars allow nothing open."""
    return "" if pending_rows(path) else "--release"


# REPORT

def read_cost(folder: Path) -> dict:
    path = Path(folder) / COST
    if not path.is_file():
        raise ReleaseError(f"{path} is missing; make release writes it when it characterises the cells")
    try:
        record = json.loads(path.read_text())
        for entry in record["cells"]:
            float(entry["cpu_minutes"]), float(entry["seconds"]), int(entry["status"]), str(entry["cell"])
        for key in ("command", "commit", "kit", "corner", "jobs", "started"):
            record[key]
    except (ValueError, KeyError, TypeError) as error:
        raise ReleaseError(f"{path}: not a release cost record ({error!r})") from error
    if not record["cells"]:
        raise ReleaseError(f"{path}: no cells were characterised")
    return record


def step_status(folder: Path, step: str) -> int | None:
    """The exit code of a step, or None for a step that never ran."""
    path = Path(folder) / STATUS / step
    if not path.is_file():
        return None
    text = path.read_text().strip()
    if not text.lstrip("-").isdigit():
        raise ReleaseError(f"{path}: holds {text!r}, not an exit code")
    return int(text)


VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
SIGNED = ("PASS", "OPEN")        # OPEN stands only where everything that failed is on the pending list


def verdict_lines(path: Path = SIGNOFF_REPORT) -> tuple[list[str], str]:
    """Each check's outcome and the verdict, as signoff recorded them in its report.json."""
    if not Path(path).is_file():
        raise ReleaseError(f"{path} is missing, so signoff run gave no verdict")
    try:
        data = json.loads(Path(path).read_text())
        verdict, bars = data["verdict"], data["release"]
        lines = []
        for name, check in data["checks"].items():
            items = check["items"]
            passed = sum(item["status"] == "pass" for item in items)
            detail = f"{passed} of {len(items)} items passed" if items else "; ".join(check["notes"])
            lines.append(f"{check['status'].upper():<5} {name:<10} {detail}")
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise ReleaseError(f"{path}: no verdict and checks to read ({error!r})") from error
    if verdict not in VERDICTS:
        raise ReleaseError(f"{path}: verdict {verdict!r} is not a signoff verdict")
    bars = "with the release bars" if bars is True else "without the release bars"
    return lines + [f"SIGNOFF {verdict}, {bars}"], verdict


def cost_table(record: dict) -> list[str]:
    lines = ["| Cell | CPU-minutes | Wall time (s) | obwire lib |", "|---|---:|---:|---|"]
    for entry in record["cells"]:
        result = "written" if entry["status"] == 0 else f"FAILED (exit {entry['status']})"
        lines.append(f"| {entry['cell']} | {entry['cpu_minutes']:.1f} | {entry['seconds']:.0f} | {result} |")
    total = sum(entry["cpu_minutes"] for entry in record["cells"])
    seconds = sum(entry["seconds"] for entry in record["cells"])
    lines.append(f"| all {len(record['cells'])} cells | {total:.1f} | {seconds:.0f} | |")
    return lines


def report_text(record: dict, statuses: dict, verdicts: list[str], ended: str, now_commit: str) -> str:
    lines = ["# Release build", "",
             f"Written by `{record['command']}` at commit {record['commit']} on {record['kit']}, corner "
             f"{record['corner']}, with {record['jobs']} workers, from {record['started']} to {ended}. Each cell "
             f"is characterised alone by `obwire lib`, and its cost is the CPU time of that command and every "
             f"process under it.", ""]
    if now_commit != record["commit"]:
        lines += [f"The checkout moved to {now_commit} during the build, so this report describes no one commit.",
                  ""]
    lines += ["## Characterisation", ""] + cost_table(record)
    lines += ["", "## Steps", "", "| Step | Exit code |", "|---|---:|"]
    for step, name in STEPS.items():
        status = statuses[step]
        lines.append(f"| {name} | {'did not run' if status is None else status} |")
    lines += ["", "## Sign-off", "", "The verdict of each check and of the whole run, from signoff's report.json:",
              "", "```"] + verdicts + ["```"]
    return "\n".join(lines) + "\n"


def write_report(folder: Path, signoff_report: Path = SIGNOFF_REPORT, out: Path = REPORT) -> int:
    record = read_cost(folder)
    statuses = {step: step_status(folder, step) for step in STEPS}
    verdicts, verdict = (verdict_lines(signoff_report) if statuses["signoff"] is not None
                         else (["signoff did not run"], None))
    now_commit = provenance.commit()
    text = report_text(record, statuses, verdicts, provenance.now(), now_commit)
    replace_text(out, text)
    print(text, end="")
    failed = [entry["cell"] for entry in record["cells"] if entry["status"] != 0]
    missing = sorted(set(cell_table.names("library")) - {entry["cell"] for entry in record["cells"]})
    if missing:
        failed.append(f"no characterisation of {', '.join(missing)}")
    failed += [STEPS[step] for step, status in statuses.items() if status != 0]
    if verdict is not None and verdict not in SIGNED:
        failed.append(f"signoff's verdict {verdict}")
    if now_commit != record["commit"]:
        failed.append(f"the checkout, which moved from {record['commit']} to {now_commit}")
    print(f"release: wrote {out}; " + (f"FAIL, {'; '.join(failed)}" if failed else "every step passed"))
    return 1 if failed else 0


def main(argv=None) -> int:
    top = argparse.ArgumentParser(prog="python -m obwire.release")
    sub = top.add_subparsers(dest="step", required=True)
    lib = sub.add_parser("lib", help="characterise every library cell alone, recording its cost")
    lib.add_argument("--jobs", type=int, required=True)
    lib.add_argument("--kit", required=True)
    lib.add_argument("--command", dest="line", required=True, help="the make command line, for the report")
    sub.add_parser("flags", help="print the flags of signoff run")
    sub.add_parser("report", help=f"write {REPORT}")
    args = top.parse_args(argv)
    try:
        if args.step == "lib":
            return characterise(FOLDER, args.jobs, args.kit, args.line)
        if args.step == "flags":
            print(signoff_flags())
            return 0
        return write_report(FOLDER)
    except (ReleaseError, OSError) as error:
        print(f"release: FAIL, {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
