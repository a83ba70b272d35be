"""Every sensitising state at the centre of every grid cell of the arcs that carry several, against the tables.

Run from the repository root after obwire lib: .venv/bin/python bench/centres.py [--jobs N] CELL ...
"""
import argparse
import json
import os
from pathlib import Path

from obwire import kit as kit_module
from obwire.cells import characterise, grid
from obwire.corners import corner as find_corner
from obwire.liberty import read as liberty_read

FOLDER = Path("build/bench/centres")
FRACTION, ABSOLUTE = 0.05, 0.002


def several(entry: dict) -> list[str]:
    """The output edges whose tables took their figures from more than one cause."""
    return [edge for edge in ("rise", "fall") if len(entry["carried"][edge]) > 1]


def centres(axis: list[float]) -> list[float]:
    return [(a + b) / 2 for a, b in zip(axis, axis[1:])]


def main() -> None:
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args()
    kit = kit_module.open_kit(kit_module.KIT_NAME)
    corner = find_corner("tt")
    cells = [kit_module.cell_name(name) for name in args.cells]
    header, shipped = liberty_read.read_library(kit.liberty(corner.name), cells)

    # Every state of each output edge that took several, at every centre
    plans, stored, wanted = {}, {}, {}
    for cell in cells:
        data = json.loads((Path("build/tables") / corner.short / f"{cell}.json").read_text())
        plan = characterise.plan_cell(kit, corner, header, shipped[cell], FOLDER, kit.subcircuit(cell))
        plans[cell] = plan
        for entry in data["arcs"]:
            edges = several(entry)
            if not edges:
                continue
            arc_plan = next(p for p in plan.arcs if (p.arc.related, p.arc.output) == (entry["related"], entry["output"]))
            stored[id(arc_plan)] = (cell, entry, edges, arc_plan)
            wanted[id(arc_plan)] = {(k, s, l) for k, c in enumerate(arc_plan.arc.candidates) if c.output_edge in edges
                                    for s in centres(entry["slews"]) for l in centres(entry["loads"])}
    effort = characterise.Effort()
    characterise.simulate_points(list(plans.values()), wanted, FOLDER, "centre", args.jobs, effort)

    # Worst error of each table
    print("| Cell | Arc | Table | Centres | Past 5 percent or 2 ps | Worst error | At |")
    print("|---|---|---|---|---|---|---|")
    for cell, entry, edges, arc_plan in stored.values():
        for edge in edges:
            for name, figure in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "transition")):
                rows = []
                for slew in centres(entry["slews"]):
                    for load in centres(entry["loads"]):
                        reference = getattr(characterise.written_at(arc_plan, edge, slew, load), figure)
                        value = grid.bilinear(entry["slews"], entry["loads"], entry["tables"][name], slew, load)
                        bound = max(FRACTION * abs(reference), ABSOLUTE)
                        rows.append((abs(value - reference) / bound, value - reference, reference, slew, load))
                worst = max(rows)
                past = sum(row[0] > 1 for row in rows)
                short = cell.removeprefix(kit_module.LIBRARY + "__")
                print(f"| {short} | {entry['related']} to {entry['output']} | {name} | {len(rows)} | {past} | "
                      f"{1000 * worst[1]:+.2f} ps ({100 * worst[1] / worst[2]:+.2f} percent) | "
                      f"{worst[3]:.4g} ns, {1000 * worst[4]:.4g} fF |")
    print(f"\n{effort.sessions} sessions, {effort.points} points")


if __name__ == "__main__":
    main()
