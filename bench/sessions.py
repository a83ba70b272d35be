"""Points per CPU-second of sessions that loop with alter against one ngspice process per point.

Run from the repository root: .venv/bin/python bench/sessions.py [--models combined|transistors]
"""
import argparse
import os
import resource
import shutil
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

from obwire import kit as kit_module
from obwire.cells import characterise
from obwire.corners import corner as find_corner
from obwire.liberty import read

CELL = "sky130_fd_sc_hd__buf_8"
FOLDER = Path("build/bench")


def children_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def alterparam_points(job, stretch: float):
    """The same points set with alterparam and reset, the loop that sessions ran before alter."""
    points = []
    for point, (index, slew, load) in zip(characterise_points(job, stretch), job.points):
        candidate = job.arc.candidates[index]
        start = 0.0 if candidate.input_edge == "rise" else job.setting.vdd
        params = {"slew_ramp": slew * job.setting.ramp_ratio * 1e-9, "load": load * 1e-12,
                  "v_start": start, "v_end": job.setting.vdd - start}
        for pin, level in candidate.side:
            params[f"side_{pin.lower()}"] = job.setting.vdd * level
        points.append(replace(point, params=params, alters=[]))
    return points


characterise_points = characterise.session_points


def run(jobs, workers: int) -> tuple[float, float, int]:
    cpu_before, wall_before = children_cpu(), time.monotonic()
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(characterise.simulate, jobs))
    points = sum(len(r) for r in results)
    return children_cpu() - cpu_before, time.monotonic() - wall_before, points


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("--models", choices=("combined", "transistors"), default="transistors")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    args = parser.parse_args()

    kit = kit_module.open_kit()
    corner = find_corner("tt")
    header, shipped = read.read_library(kit.liberty(corner.name), [CELL])
    if FOLDER.exists():
        shutil.rmtree(FOLDER)
    cell = characterise.plan_cell(kit, corner, header, shipped[CELL], FOLDER, kit.subcircuit(CELL))
    if args.models == "combined":
        wrapper = FOLDER / f"combined_{corner.process}.spice"
        wrapper.write_text(f'.lib "{kit.models}" {corner.process}\n')
        cell.setting = replace(cell.setting, models=str(wrapper.resolve()))

    # Same points both ways: the starting grid of every arc and edge
    sessions, singles = [], []
    for plan in cell.arcs:
        points = characterise.all_points(plan, plan.slews, plan.loads)
        for job in characterise.jobs_for(cell, plan, points, FOLDER / "sessions", "grid"):
            sessions.append(job)
            for number, point in enumerate(job.points):
                folder = FOLDER / "single" / f"{Path(job.folder).name}_{number:04d}"
                singles.append(replace(job, folder=str(folder), points=[point]))

    session_cpu, session_wall, session_points = run(sessions, args.workers)
    single_cpu, single_wall, single_points = run(singles, args.workers)

    # The pool forks, so its workers see the replaced point builder
    characterise.session_points = alterparam_points
    reset_cpu, reset_wall, reset_points = run(
        [replace(job, folder=job.folder + "_alterparam") for job in sessions], args.workers)
    characterise.session_points = characterise_points
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()

    session_rate = session_points / session_cpu
    single_rate = single_points / single_cpu
    print(f"bench/sessions.py --models {args.models} --workers {args.workers} at {commit or 'no commit'}")
    print("| run | processes | points | CPU s | wall s | points per CPU-second |")
    print("|---|---|---|---|---|---|")
    print(f"| sessions with alter | {len(sessions)} | {session_points} | {session_cpu:.1f} | {session_wall:.1f} "
          f"| {session_rate:.2f} |")
    print(f"| sessions with alterparam and reset | {len(sessions)} | {reset_points} | {reset_cpu:.1f} "
          f"| {reset_wall:.1f} | {reset_points / reset_cpu:.2f} |")
    print(f"| one process per point | {len(singles)} | {single_points} | {single_cpu:.1f} | {single_wall:.1f} "
          f"| {single_rate:.2f} |")
    print(f"ratio {session_rate / single_rate:.1f}")


if __name__ == "__main__":
    main()
