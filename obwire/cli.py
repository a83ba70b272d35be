import argparse
import os
import resource
import sys
import time
from pathlib import Path

from obwire import kit as kit_module
from obwire.corners import corner as find_corner

DEFAULT_CELLS = ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__nor3_1"]
BUILD = Path("build")


def cells_argument(values: list[str] | None) -> list[str]:
    return [kit_module.cell_name(v) for v in (values or DEFAULT_CELLS)]


def cpu_minutes() -> float:
    """CPU time of this process and every finished child (ngspice and pool workers)."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60.0


def command_lib(args) -> int:
    from obwire.cells import characterise

    kit = kit_module.open_kit(args.kit)
    corner = find_corner(args.corner)
    cells = cells_argument(args.cells)
    started = time.monotonic()
    notes, effort = characterise.characterise(kit, corner, cells, BUILD, args.jobs)
    for note in notes:
        print(f"grid: {note}")
    print(f"characterised {len(cells)} cells at {corner.name}: {effort.sessions} sessions, {effort.points} points, "
          f"{cpu_minutes():.1f} CPU-minutes, {time.monotonic() - started:.0f} s on {args.jobs} workers")
    return command_write(args)


def command_write(args) -> int:
    from obwire.liberty import read, write

    kit = kit_module.open_kit(args.kit)
    corner = find_corner(args.corner)
    cells = cells_argument(args.cells)
    header, shipped = read.read_library(kit.liberty(corner.name), cells)
    for cell in cells:
        tables = BUILD / "tables" / corner.short / f"{cell}.json"
        if not tables.is_file():
            raise SystemExit(f"no stored tables for {cell} at {corner.short}: {tables}")
        path = write.write_library(tables, header, shipped[cell], kit.cell_area(cell), BUILD / "lib" / corner.short)
        print(f"wrote {path}")
    return 0


def command_sample(args) -> int:
    from obwire.liberty import read, write

    kit = kit_module.open_kit(args.kit)
    corner = find_corner("tt")
    cell = kit_module.cell_name(args.cell)
    header, shipped = read.read_library(kit.liberty(corner.name), [cell])
    tables = BUILD / "tables" / corner.short / f"{cell}.json"
    if not tables.is_file():
        raise SystemExit(f"no stored tables for {cell} at {corner.short}: {tables}")
    out = Path("samples") / f"{cell}.{corner.short}.lib"
    write.write_sample(tables, header, shipped[cell], kit.cell_area(cell), out, f"obwire sample --cell {args.cell}")
    print(f"wrote {out}")
    return 0


def command_run(args) -> int:
    args.cells = None
    args.corner = "tt"
    return command_lib(args)


def check_ccs(args) -> int:
    from obwire.checks import ccs

    return ccs.main(args.paths or sorted(str(p) for p in (BUILD / "lib").glob("*/*.lib")))


def check_prima(args) -> int:
    from obwire.checks import prima

    return prima.main(args.paths or None, args.kit, BUILD)


CHECKS = {"ccs": check_ccs, "prima": check_prima}


def command_check(args) -> int:
    if args.name == "all":
        failed = [name for name, check in CHECKS.items() if check(args) != 0]
        print(f"obwire check all: {len(CHECKS) - len(failed)} of {len(CHECKS)} passed"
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
    sample.add_argument("--cell", default="buf_8")
    sample.set_defaults(handler=command_sample)

    check = sub.add_parser("check", help="one of the project's own checks")
    check.add_argument("name")
    check.add_argument("paths", nargs="*")
    check.set_defaults(handler=command_check)
    return top


def main(argv: list[str] | None = None) -> int:
    args = parser().parse_args(argv)
    try:
        return args.handler(args)
    except kit_module.KitError as error:
        print(f"obwire: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
