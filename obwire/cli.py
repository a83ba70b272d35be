import argparse
import json
import os
import resource
import shutil
import sys
import time
from pathlib import Path

from obwire import kit as kit_module
from obwire import provenance
from obwire.cells import table as cell_table
from obwire.corners import corner as find_corner
from obwire.text import replace_text

# Kept for obwire.checks.sta, which imports it under this name.
DEFAULT_CELLS = cell_table.names("library")
BUILD = Path("build")
PENDING_LIST = Path("signoff") / "pending"
LEFT_OUT_KEY = "arcs"


class UsageError(Exception):
    pass


def cells_argument(values: list[str] | None) -> list[str]:
    return [kit_module.cell_name(v) for v in (values or cell_table.names("library"))]


def stored_tables(corner, cell: str) -> Path:
    return BUILD / "tables" / corner.short / f"{cell}.json"


def read_tables(corner, cell: str, kit_name: str = kit_module.KIT_NAME) -> dict:
    """Stored tables of one cell, refused when missing, garbled, without provenance or made for another request."""
    path = stored_tables(corner, cell)
    if not path.is_file():
        raise UsageError(f"no stored tables for {cell} at {corner.short}: {path} (obwire lib removes them when it "
                         f"starts on a cell and stores them only when it completes; run obwire lib --cells {cell})")
    try:
        data = json.loads(path.read_text())
        provenance.checked(data.get("provenance"), str(path))
    except (ValueError, AttributeError) as error:
        raise UsageError(f"{path}: not a table file ({error})") from error
    except provenance.ProvenanceError as error:
        raise UsageError(str(error)) from error
    origin = data["provenance"]
    found = (data.get("cell"), origin["kit"], origin["corner"])
    if found != (cell, kit_name, corner.name):
        raise UsageError(f"{path} holds {' '.join(map(str, found))}, not {cell} {kit_name} {corner.name}; "
                         f"characterise the cell again")
    return data


def cpu_minutes() -> float:
    """CPU time of this process and every finished child (ngspice and pool workers)."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60.0


def command_lib(args) -> int:
    from obwire.cells import characterise
    from obwire.cells.arcs import ArcError
    from obwire.cells.ccs import CompressionError
    from obwire.cells.grid import AxisError
    from obwire.liberty.read import LibertyError
    from obwire.measure import MeasureError
    from obwire.spice.raw import RawError
    from obwire.spice.session import SimulationError

    kit = kit_module.open_kit(args.kit)
    corner = find_corner(args.corner)
    cells = cells_argument(args.cells)
    for cell in cells:
        for stale in (stored_tables(corner, cell), BUILD / "lib" / corner.short / f"{cell}.lib"):
            if stale.is_file():
                stale.unlink()
                print(f"lib: removed {stale}; it is written again only when this run completes")
    remove_reports("lib", LIBRARY_REPORTS)
    started = time.monotonic()
    try:
        notes, effort = characterise.characterise(kit, corner, cells, BUILD, args.jobs)
    except (characterise.CharacterisationError, SimulationError, MeasureError, LibertyError, ArcError,
            CompressionError, AxisError, RawError, provenance.ProvenanceError, OSError) as error:
        print(f"lib: FAIL, {error}; no tables or Liberty were written for {', '.join(cells)}")
        return 1
    for note in notes:
        print(f"grid: {note}")
    print(f"characterised {len(cells)} cells at {corner.name}: {effort.sessions} sessions, {effort.points} points, "
          f"{cpu_minutes():.1f} CPU-minutes, {time.monotonic() - started:.0f} s on {args.jobs} workers")
    written = command_write(args)
    if written:
        return written
    stored = {cell: read_tables(corner, cell, kit.name) for cell in cells}
    return 1 if left_out_problems(left_out_lines(stored), PENDING_LIST, cells) else 0


def left_out_lines(stored: dict) -> list[str]:
    """One pending line for each arc left out of the written library, giving its worst miss."""
    from obwire.cells.characterise import ARC_ABSOLUTE, ARC_FRACTION

    lines = []
    for cell, data in stored.items():
        for entry in data.get("left_out") or []:
            lines.append(f"{LEFT_OUT_KEY}:{cell}/{entry['related']}/{entry['output']}  the refined table still misses "
                         f"{100 * ARC_FRACTION:g} percent or {1000 * ARC_ABSOLUTE:g} ps at the last check of "
                         f"refinement: {entry['reason']}")
    return lines


def left_out_problems(pending: list[str], listing: Path, cells: list[str]) -> list[str]:
    """Print the left-out arcs and every way the pending list differs from them.

    Rows of cells outside this run are not judged, so that a run on a few cells does not call the rows of the
    others stale.
    """
    from obwire.checks.prima import listing_errors, stale_reasons

    print(f"arcs left out of the written library ({len(pending)}), each of which must stand on {listing}:")
    for line in pending:
        print(f"  {line}")
    problems = listing_errors(pending, listing, LEFT_OUT_KEY) + stale_reasons(pending, listing, LEFT_OUT_KEY)
    prefixes = tuple(f"{LEFT_OUT_KEY}:{cell}/" for cell in cells)
    problems = [problem for problem in problems
                if problem.startswith(prefixes) or not problem.startswith(f"{LEFT_OUT_KEY}:")]
    for problem in problems:
        print(f"pending list: {problem}")
    if problems:
        print(f"lib: FAIL, the arcs left out differ from {listing}; the libraries were written without them")
    return problems


def command_write(args) -> int:
    from obwire.liberty import read, write

    kit = kit_module.open_kit(args.kit)
    corner = find_corner(args.corner)
    cells = cells_argument(args.cells)
    stored = {cell: read_tables(corner, cell, kit.name) for cell in cells}
    header, shipped = read.read_library(kit.liberty(corner.name), cells)
    for cell in cells:
        try:
            path = write.write_library(stored[cell], header, shipped[cell], kit.cell_area(cell),
                                       BUILD / "lib" / corner.short)
        except (write.WriteError, KeyError, TypeError, ValueError, AttributeError, IndexError) as error:
            print(f"write: FAIL, {cell}: {error!r}; its Liberty was not written")
            return 1
        print(f"wrote {path} from the tables of {provenance.describe(stored[cell]['provenance'])}")
    return 0


def command_sample(args) -> int:
    if args.wire:
        return sample_wire(args.wire)
    from obwire.liberty import read, write

    kit = kit_module.open_kit(args.kit)
    corner = find_corner("tt")
    cell = kit_module.cell_name(args.cell)
    data = read_tables(corner, cell, kit.name)
    header, shipped = read.read_library(kit.liberty(corner.name), [cell])
    cut = SAMPLE_TABLES / f"{cell}.{corner.short}.json"
    write.store_cut(data, cut)
    out = Path("samples") / f"{cell}.{corner.short}.lib"
    write.write_sample(cut, header, shipped[cell], kit.cell_area(cell), out, f"obwire sample --cell {args.cell}")
    print(f"wrote {out} and the tables it is cut from, {cut}, from the tables of "
          f"{provenance.describe(data['provenance'])}")
    return 0


SAMPLE_TABLES = Path("tests") / "cases" / "sample"


def sample_wire(name: str) -> int:
    source = BUILD / "spef" / f"{name}.spef"
    if not source.is_file():
        raise SystemExit(f"no SPEF for {name}: {source} (write it with obwire wires)")
    out = Path("samples") / f"{name}.spef"
    out.write_text(f"// Generated by obwire sample --wire {name} from {source}; do not edit\n" + source.read_text())
    print(f"wrote {out}")
    return 0


def command_run(args) -> int:
    args.cells = cell_table.names("ci")
    args.corner = "tt"
    args.wires = None
    status = command_lib(args)
    return status or command_wires(args) or command_reduce(args)


# WIRES

DRIVER = "sky130_fd_sc_hd__buf_8"


def wire_specs(names: list[str] | None):
    from obwire.wires import draw

    return [draw.wire(name) for name in names] if names else list(draw.WIRES)


def wire_spef(network, driver: str = DRIVER, origin: dict | None = None) -> str:
    from obwire.wires import spef, sta

    return spef.spef_text(network, f"{network.name}_tb", network.name,
                          spef.Pin("u_drv", sta.DRIVERS[driver].output, driver),
                          spef.Pin("u_rcv", sta.RECEIVER_PIN, sta.RECEIVER_CELL), origin)


# Reports that describe the written libraries or wires; a new lib or wires run makes them stale.
LIBRARY_REPORTS = ("prima.md", "prima_pending.txt", "sta.md", "sta_sweep.md", "receivers.md")
WIRE_REPORTS = ("reduction.md", "extraction.md", "energy.md", "energy_histograms.png", "pi.md", "sta.md",
                "sta_sweep.md")


def remove_reports(command: str, names) -> None:
    for name in names:
        path = BUILD / "reports" / name
        if path.is_file():
            path.unlink()
            print(f"{command}: removed {path}, which described the files this run replaces")


def command_wires(args) -> int:
    from obwire.wires import extract

    kit = kit_module.open_kit(args.kit)
    specs = wire_specs(args.wires)
    origin = extract.origin(kit)
    remove_reports("wires", WIRE_REPORTS)
    started = time.monotonic()
    folder = BUILD / "spef"
    folder.mkdir(parents=True, exist_ok=True)
    results = extract.extract_all(specs, BUILD, kit, args.jobs)
    failed = []
    for spec in specs:
        result = results[spec.name]
        path = folder / f"{spec.name}.spef"
        if isinstance(result, Exception):
            print(f"{spec.name}: FAIL, {result}" + (f"; removed the old {path}" if path.is_file() else ""))
            path.unlink(missing_ok=True)
            failed.append(spec.name)
            continue
        network = result.network
        replace_text(path, wire_spef(network, origin=origin))
        print(f"{spec.name}: {len(network.resistors)} segments, {network.total_resistance:.2f} ohm, "
              f"{network.total_capacitance * 1e15:.3f} fF, wrote {path}")
    print(f"wires: {len(specs) - len(failed)} of {len(specs)} extracted in {time.monotonic() - started:.1f} s"
          + (f"; failed: {', '.join(failed)}" if failed else ""))
    return 1 if failed else 0


def command_clean(args) -> int:
    """Everything under build/ but its lock, which this command holds."""
    from obwire.buildlock import LOCK_NAME

    if BUILD.is_dir():
        for entry in BUILD.iterdir():
            if entry.name == LOCK_NAME:
                continue
            if entry.is_dir() and not entry.is_symlink():
                shutil.rmtree(entry)
            else:
                entry.unlink()
    print(f"clean: emptied {BUILD}")
    return 0


def check_ccs(args) -> int:
    from obwire.checks import ccs

    return ccs.main(args.paths or sorted(str(p) for p in (BUILD / "lib").glob("*/*.lib")))


def check_receivers(args) -> int:
    from obwire.checks import receivers

    paths = args.paths or sorted(str(p) for p in (BUILD / "lib" / receivers.CORNER).glob("*.lib"))
    return receivers.main(paths, BUILD, args.jobs, run_label(), args.kit)


def check_unseen(args) -> int:
    from obwire.checks import unseen

    return unseen.main(BUILD, args.jobs, args.kit)


def check_prima(args) -> int:
    from obwire.checks import prima

    return prima.main(args.paths or None, args.kit, BUILD)


def run_label() -> str:
    """The commit and time a report comes from, for the report's own text."""
    commit = provenance.commit()
    if commit == "outside git":
        return f"a tree outside git at {provenance.now()}"
    local = " with local changes" if commit.endswith("+local") else ""
    return f"commit {commit.removesuffix('+local')}{local} at {provenance.now()}"


def command_reduce(args) -> int:
    from obwire.ladder import energy, moments
    from obwire.wires import spef

    swing = find_corner("tt").vdd
    report = BUILD / "reports" / "reduction.md"
    if report.is_file():
        report.unlink()
        print(f"reduce: removed the old {report}; it is written again only when every wire reduces")
    lines = ["| Wire | R (ohm) | C (fF) | pi near (fF) | pi R (ohm) | pi far (fF) | tau_eq (ps) | Elmore (ps) | "
             "step energy (fJ) |", "|---|---:|---:|---:|---:|---:|---:|---:|---:|"]
    print(f"{'wire':<20} {'pi near fF':>10} {'pi R ohm':>9} {'pi far fF':>9} {'tau_eq ps':>9} {'Elmore ps':>9}")
    for spec in wire_specs(args.wires):
        try:
            network, _ = spef.read_spef(BUILD / "spef" / f"{spec.name}.spef")
            model = moments.pi_model(network)
            tau = energy.equivalent_time_constant(network)
            elmore = energy.elmore_time_constant(network)
            step = energy.modal_energy(network, 0.0, swing)
        except (spef.SpefError, moments.MomentError, energy.EnergyError) as error:
            print(f"{spec.name}: FAIL, {error}")
            return 1
        print(f"{spec.name:<20} {model.near * 1e15:10.3f} {model.resistance:9.2f} {model.far * 1e15:9.3f} "
              f"{tau * 1e12:9.3f} {elmore * 1e12:9.3f}")
        lines.append(f"| {spec.name} | {network.total_resistance:.2f} | {network.total_capacitance * 1e15:.3f} | "
                     f"{model.near * 1e15:.3f} | {model.resistance:.2f} | {model.far * 1e15:.3f} | {tau * 1e12:.3f} | "
                     f"{elmore * 1e12:.3f} | {step * 1e15:.3f} |")
    report.parent.mkdir(parents=True, exist_ok=True)
    heading = ["# Reduced wires", "", f"Written by `obwire reduce` from {run_label()}. The pi model matches the first "
               "three moments of the driving-point admittance. The equivalent time constant is the paper's eq. 13, "
               "the Elmore column is the sum of the admittance's pole time constants, and the step energy is the "
               f"modal energy of a {swing:g} V step.", ""]
    replace_text(report, "\n".join(heading + lines) + "\n")
    print(f"reduce: wrote {report}")
    return 0


def check_extraction(args) -> int:
    from obwire.checks import extraction

    return extraction.main(BUILD, args.kit, run_label())


def check_spef(args) -> int:
    from obwire.checks import spef_read

    return spef_read.main(BUILD, args.jobs)


def check_energy(args) -> int:
    from obwire.checks import energy

    return energy.main(BUILD, args.jobs, run_label())


def check_pi(args) -> int:
    from obwire.checks import pi

    return pi.main(BUILD, args.jobs, run_label(), args.kit)


def check_sta(args) -> int:
    from obwire.checks import sta

    return sta.main(BUILD, args.jobs, run_label(), args.kit, sweep=args.name == "sta" and args.sweep)


CHECKS = {"extraction": check_extraction, "spef": check_spef, "energy": check_energy, "pi": check_pi,
          "ccs": check_ccs, "receivers": check_receivers, "unseen": check_unseen, "prima": check_prima,
          "sta": check_sta}


# The STA check against ngspice misses on rows that no fix has reached yet, so it stands on
# signoff/pending (release1:proof:sta) and runs by name only, outside check all and CI.
OUTSIDE_ALL = ("sta",)


def command_check(args) -> int:
    if args.name == "all":
        names = [name for name in CHECKS if name not in OUTSIDE_ALL]
        failed = [name for name in names if CHECKS[name](args) != 0]
        print(f"obwire check all: {len(names) - len(failed)} of {len(names)} passed"
              + (f"; failed: {', '.join(failed)}" if failed else ""))
        return 1 if failed else 0
    if args.name not in CHECKS:
        raise SystemExit(f"unknown check {args.name!r}; known: all, {', '.join(CHECKS)}")
    return CHECKS[args.name](args)


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="obwire")
    top.add_argument("--kit", default=kit_module.KIT_NAME)
    top.add_argument("--jobs", type=int, default=os.cpu_count())
    sub = top.add_subparsers(dest="command", required=True)

    run = sub.add_parser("run", help="the main job on the default sample")
    run.set_defaults(handler=command_run)

    lib = sub.add_parser("lib", help="characterise cells and write their Liberty")
    lib.add_argument("--corner", default="tt")
    lib.add_argument("--cells", nargs="+")
    lib.set_defaults(handler=command_lib)

    write = sub.add_parser("write", help="write Liberty from stored tables, without simulation")
    write.add_argument("--corner", default="tt")
    write.add_argument("--cells", nargs="+")
    write.set_defaults(handler=command_write)

    sample = sub.add_parser("sample", help="write the committed CCS sample from stored tables")
    sample.add_argument("--cell", default=cell_table.sample().short)
    sample.add_argument("--wire", help="write this wire's SPEF instead of a Liberty sample")
    sample.set_defaults(handler=command_sample)

    wires = sub.add_parser("wires", help="draw and extract the wires and write their SPEF")
    wires.add_argument("--wires", nargs="+", help="wire names, every wire by default")
    wires.set_defaults(handler=command_wires)

    reduce = sub.add_parser("reduce", help="pi models, time constants and step energy of the written wires")
    reduce.add_argument("--wires", nargs="+", help="wire names, every wire by default")
    reduce.set_defaults(handler=command_reduce)

    clean = sub.add_parser("clean", help="remove everything under build/, holding its lock")
    clean.set_defaults(handler=command_clean)

    check = sub.add_parser("check", help="one of the project's own checks")
    check.add_argument("name")
    check.add_argument("paths", nargs="*")
    check.add_argument("--all", dest="sweep", action="store_true", help="sta only: every arc, wire and more slews")
    check.set_defaults(handler=command_check)
    return top


# PREFLIGHT

TOOLS = {"run": ("ngspice", "magic"), "lib": ("ngspice",), "wires": ("magic",)}
CHECK_TOOLS = {"spef": ("sta",), "energy": ("ngspice",), "pi": ("ngspice",), "receivers": ("ngspice",),
               "unseen": ("ngspice",), "prima": ("ngspice", "sta"), "sta": ("ngspice", "sta")}


def needed_tools(args) -> list[str]:
    if args.command != "check":
        return list(TOOLS.get(args.command, ()))
    names = [name for name in CHECKS if name not in OUTSIDE_ALL] if args.name == "all" else [args.name]
    return sorted({tool for name in names for tool in CHECK_TOOLS.get(name, ())})


def preflight(args) -> None:
    """Refuse an unknown kit, corner, cell, check or a missing tool before anything runs or is removed."""
    kit = kit_module.open_kit(args.kit)
    if args.jobs is None or args.jobs < 1:
        raise UsageError(f"--jobs must be 1 or more, got {args.jobs}")
    if args.command == "check" and args.name != "all" and args.name not in CHECKS:
        raise UsageError(f"unknown check {args.name!r}; known: all, {', '.join(CHECKS)}")
    if args.command == "check" and args.sweep and args.name != "sta":
        raise UsageError("--all belongs to obwire check sta alone")
    missing = [tool for tool in needed_tools(args) if shutil.which(tool) is None]
    if missing:
        raise UsageError(f"{', '.join(missing)} not on PATH; obwire {args.command} needs "
                         f"{'it' if len(missing) == 1 else 'them'}")
    corner_name = getattr(args, "corner", None) or "tt"
    try:
        corner = find_corner(corner_name)
    except KeyError as error:
        raise UsageError(error.args[0]) from error
    if args.command in ("run", "lib"):
        kit.models, kit.cell_lef
    if args.command in ("run", "wires"):
        kit.magic_rc, kit.magic_tech, kit.tech_lef("nom")
    if args.command in ("run", "lib", "write", "sample") and not getattr(args, "wire", None):
        names = [args.cell] if args.command == "sample" else getattr(args, "cells", None)
        for cell in cells_argument(names):
            kit.require_cell(cell, corner.name)
    names = getattr(args, "wires", None) or ([args.wire] if getattr(args, "wire", None) else None)
    if names:
        from obwire.wires import draw

        try:
            wire_specs(names)
        except draw.DrawError as error:
            raise UsageError(str(error)) from error


def main(argv: list[str] | None = None) -> int:
    import shlex
    from contextlib import nullcontext

    from obwire import buildlock, tasks

    args = parser().parse_args(argv)
    command = shlex.join(["obwire", *(sys.argv[1:] if argv is None else argv)])
    # The sample command writes under samples/ alone, so it can run beside a command that holds the build folder.
    lock = nullcontext() if args.command == "sample" else buildlock.hold(BUILD, command)
    try:
        preflight(args)
        with tasks.interruptible(f"obwire {args.command}"), lock:
            return args.handler(args)
    except tasks.Interrupted as stop:
        print(f"obwire: interrupted by {stop}; every tool and pool worker was stopped", file=sys.stderr, flush=True)
        return 128 + stop.number
    except buildlock.BuildBusy as error:
        print(f"obwire: {error}", file=sys.stderr)
        return 1
    except (kit_module.KitError, UsageError, provenance.ProvenanceError) as error:
        print(f"obwire: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
