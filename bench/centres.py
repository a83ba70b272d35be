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
    parser.add_argument("--crossings", action="store_true",
                        help="probe where the state of the largest figure changes along a grid line, not the centres")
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
    if args.crossings:
        crossings(list(plans.values()), stored, args.jobs, effort)
        return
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
                        rows.append((grid.excess(value, reference, FRACTION, ABSOLUTE), value - reference, reference,
                                     slew, load))
                worst = max(rows)
                past = sum(row[0] > 1 for row in rows)
                short = cell.removeprefix(kit_module.LIBRARY + "__")
                print(f"| {short} | {entry['related']} to {entry['output']} | {name} | {len(rows)} | {past} | "
                      f"{1000 * worst[1]:+.2f} ps ({100 * worst[1] / worst[2]:+.2f} percent) | "
                      f"{worst[3]:.4g} ns, {1000 * worst[4]:.4g} fF |")
    print(f"\n{effort.sessions} sessions, {effort.points} points")


def changes(entry: dict, edge: str, key: str) -> list[tuple]:
    """Grid-line intervals whose two ends took the figure from different states: (axis, i, j), from (i, j)."""
    rows = entry[key][edge]
    found = []
    for i in range(len(entry["slews"])):
        for j in range(len(entry["loads"])):
            if j + 1 < len(entry["loads"]) and rows[i][j] != rows[i][j + 1]:
                found.append(("load", i, j))
            if i + 1 < len(entry["slews"]) and rows[i][j] != rows[i + 1][j]:
                found.append(("slew", i, j))
    return found


def ends(entry: dict, axis: str, i: int, j: int) -> tuple:
    slews, loads = entry["slews"], entry["loads"]
    return ((slews[i], loads[j]), (slews[i], loads[j + 1])) if axis == "load" else \
        ((slews[i], loads[j]), (slews[i + 1], loads[j]))


def crossings(plans: list, stored: dict, jobs: int, effort) -> None:
    """Along every grid line where the state of the largest figure changes, every state at both ends, then at
    the point where the straight line between their differences crosses zero, against the table there."""
    figures = (("delay", "worst_state", "cell_{}"), ("transition", "transition_state", "{}_transition"))
    found = {key: (cell, entry, edges, plan, [(edge, figure, table.format(edge), change)
                                              for edge in edges for figure, states, table in figures
                                              for change in changes(entry, edge, states)])
             for key, (cell, entry, edges, plan) in stored.items()}
    wanted = {key: {(k, *point) for edge, _, _, change in items for point in ends(entry, *change)
                    for k, c in enumerate(plan.arc.candidates) if c.output_edge == edge}
              for key, (cell, entry, edges, plan, items) in found.items()}
    characterise.simulate_points(plans, wanted, FOLDER, "ends", jobs, effort)

    places = {}
    for key, (cell, entry, edges, plan, items) in found.items():
        for edge, figure, table, change in items:
            low, high = ends(entry, *change)
            at_low, at_high = (characterise.written_at(plan, edge, *point) for point in (low, high))
            first, second = (getattr(at, f"{figure}_state") for at in (at_low, at_high))
            value = lambda k, point: getattr(plan.results[(k, *point)], figure)
            before = value(first, low) - value(second, low)
            after = value(first, high) - value(second, high)
            share = characterise.meeting_share(before, after)
            point = tuple(a + share * (b - a) for a, b in zip(low, high))
            places.setdefault(key, []).append((edge, figure, table, change, point))
    wanted = {key: {(k, *point) for edge, _, _, _, point in items for k, c in enumerate(stored[key][3].arc.candidates)
                    if c.output_edge == edge} for key, items in places.items()}
    characterise.simulate_points(plans, wanted, FOLDER, "crossings", jobs, effort)

    print("| Cell | Arc | Table | Crossings | Past 5 percent or 2 ps | Worst error | At |")
    print("|---|---|---|---|---|---|---|")
    for key, items in places.items():
        cell, entry, edges, plan = stored[key]
        for name in dict.fromkeys(table for _, _, table, _, _ in items):
            rows = []
            for edge, figure, table, change, point in items:
                if table != name:
                    continue
                reference = getattr(characterise.written_at(plan, edge, *point), figure)
                value = grid.bilinear(entry["slews"], entry["loads"], entry["tables"][name], *point)
                rows.append((grid.excess(value, reference, FRACTION, ABSOLUTE), value - reference,
                             reference, *point))
            worst = max(rows)
            short = cell.removeprefix(kit_module.LIBRARY + "__")
            print(f"| {short} | {entry['related']} to {entry['output']} | {name} | {len(rows)} | "
                  f"{sum(row[0] > 1 for row in rows)} | {1000 * worst[1]:+.2f} ps ({100 * worst[1] / worst[2]:+.2f} "
                  f"percent, {worst[0]:.2f} of its bound) | {worst[3]:.4g} ns, {1000 * worst[4]:.4g} fF |")
    print(f"\n{effort.sessions} sessions, {effort.points} points")


if __name__ == "__main__":
    main()
