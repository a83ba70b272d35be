from pathlib import Path

from obwire import tasks
from obwire.wires import draw, sta

DRIVER = "sky130_fd_sc_hd__buf_8"
CORNER = "tt"


def main(build: Path, jobs: int) -> int:
    """OpenSTA reads every written wire SPEF behind the characterised buf_8 into inv_1 A."""
    libraries = [build / "lib" / CORNER / f"{DRIVER}.lib", build / "lib" / CORNER / f"{sta.RECEIVER_CELL}.lib"]

    def one(spec):
        try:
            return sta.run_testbench(build / "spef" / f"{spec.name}.spef", DRIVER, libraries,
                                     build / "runs" / "spef" / spec.name)
        except sta.StaError as error:
            return error

    results = tasks.map_threads(one, draw.WIRES, jobs, "spef", "wires")

    failures = []
    print(f"{'wire':<20} {'rise bare':>10} {'annotated':>10} {'fall bare':>10} {'annotated':>10}  ns")
    for spec, result in zip(draw.WIRES, results):
        if isinstance(result, Exception):
            failures.append(f"{spec.name}: {result}")
            print(f"{spec.name:<20} FAIL")
            continue
        print(f"{spec.name:<20} {result.before['rise']:10.6f} {result.after['rise']:10.6f} "
              f"{result.before['fall']:10.6f} {result.after['fall']:10.6f}")
    for failure in failures:
        print(f"  {failure}")
    if failures:
        print(f"spef: FAIL, {len(failures)} of {len(draw.WIRES)} wires")
        return 1
    print(f"spef: PASS, OpenSTA read {len(draw.WIRES)} SPEF files with no error or warning, the driver annotated "
          f"and its delay moved by the wire")
    return 0
