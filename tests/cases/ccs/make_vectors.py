# Run from the repository root with PDK_ROOT set: .venv/bin/python tests/cases/ccs/make_vectors.py
import sys
import tempfile
from pathlib import Path

import numpy as np

from obwire import kit as kit_module
from obwire.cells import arcs, characterise, delay
from obwire.corners import corner as find_corner
from obwire.liberty import read
from obwire.spice import raw, session

HERE = Path(__file__).resolve().parent
SETTLED = 0.001     # of vdd, the file ends once the output stays this close to its rail
# Kept to the end of the run, because the window ends where the integrated voltage peaks, 5 ns after the output
# is within 0.1 percent of its rail, and the points the compression places depend on that tail.
WHOLE_RUN = {"inv_1_slow_foot.txt"}
OPPOSITE = {"rise": "fall", "fall": "rise"}

# cell, related pin, output pin, input edge, slew (ns), load (pF), file
CASES = [
    ("sky130_fd_sc_hd__buf_8", "A", "X", "rise", 0.01, 0.0005, "buf_8_rise.txt"),
    ("sky130_fd_sc_hd__buf_8", "A", "X", "fall", 0.01, 0.0005, "buf_8_fall.txt"),
    # At a 0.9 ns slew the output of nor3_1 crosses 50 percent within a picosecond of its input.
    ("sky130_fd_sc_hd__nor3_1", "C", "Y", "rise", 0.9, 0.0005, "nor3_1_zero_delay.txt"),
    # A 13 ns ramp into 0.7 fF leaves a 3 ns foot ahead of a flat top, the case that ran out of points.
    ("sky130_fd_sc_hd__inv_1", "A", "Y", "fall", 7.969934, 0.0007087925, "inv_1_slow_foot.txt"),
]


# JOB

def make_job(kit, corner, header, shipped, folder: Path, case) -> characterise.Job:
    cell, related, output, input_edge, slew, load, _ = case
    text = kit.subcircuit(cell)
    netlist = folder / f"{cell}.spice"
    netlist.write_text(text)
    setting = characterise.Setting(cell, corner.short, corner.process, corner.vdd, corner.temperature,
                                   str(kit.transistor_models(folder, corner.process)), str(netlist),
                                   dict(header.thresholds),
                                   header.slew_derate_from_library, characterise.ramp_ratio(header))
    ports = arcs.ports(text, [output])

    # Side inputs are held low, which sensitises every arc of buf_8 and nor3_1 (inv_1 has none).
    shipped_arc = next(a for a in shipped.arcs if a.related_pin == related and a.pin == output)
    output_edge = input_edge if shipped_arc.timing_sense == "positive_unate" else OPPOSITE[input_edge]
    side = tuple((pin, 0) for pin in ports.inputs if pin != related)
    arc = arcs.Arc(related, output, shipped_arc.timing_sense, [arcs.Candidate(side, input_edge, output_edge)])
    return characterise.Job(setting, str(folder), ports, arc, [0], [(0, slew, load)],
                            characterise.settle_estimate([shipped_arc]))


# ONE CASE

def make_case(kit, corner, header, shipped, folder: Path, case) -> Path:
    cell, related, output, input_edge, slew, load, name = case
    job = make_job(kit, corner, header, shipped, folder, case)
    points = characterise.session_points(job, 1.0)
    raws = session.run(characterise.arc_deck(job, points), folder / "run", points)
    plot = raw.read_single(raws[points[0].name])

    setting = job.setting
    thresholds = delay.Thresholds(setting.thresholds, setting.derate, setting.vdd)
    output_edge = job.arc.candidates[0].output_edge
    time = plot["time"] * 1e9
    v_in = plot[f"v({arcs.node(related)})"]
    v_out = plot[f"v({arcs.node(output)})"]
    current = plot["i(vload)"] * 1e3

    t_in = delay.input_time(time, v_in, input_edge, slew, thresholds)
    times = delay.edge_times(time, v_out, output_edge, thresholds)
    span = abs(times["upper"] - times["lower"])

    # Samples from the characteriser's window start to the settled output
    rail = setting.vdd if output_edge == "rise" else 0.0
    unsettled = np.flatnonzero(np.abs(v_out - rail) > SETTLED * setting.vdd)
    first = int(np.searchsorted(time, characterise.T_START))
    last = time.size - 1 if name in WHOLE_RUN else min(int(unsettled[-1]) + 1, time.size - 1)

    path = HERE / name
    lines = [
        f"# {cell} {related} {input_edge} to {output} {output_edge}, slew {slew:g} ns, load {load:g} pF, "
        f"{corner.process} {setting.vdd:g} V {setting.temperature:g} C",
        "# written by make_vectors.py from the characteriser's arc deck, "
        + ("kept to the end of the run" if name in WHOLE_RUN else
           f"cut once the output stays within {SETTLED * 100:g} percent of vdd of its rail"),
        f"# edge: {output_edge}",
        f"# load: {load:g}",
        f"# vdd: {setting.vdd:g}",
        f"# transition: {span:.6g}",
        f"# delay: {times['middle'] - t_in:.6g}",
        "# time (ns)  i(vload) (mA)",
    ]
    lines += [f"{t:.9g} {i:.9g}" for t, i in zip(time[first:last + 1], current[first:last + 1])]
    path.write_text("\n".join(lines) + "\n")
    print(f"{name}: {last + 1 - first} samples, delay {(times['middle'] - t_in) * 1e3:.3f} ps, "
          f"20-80 {span * 1e3:.3f} ps")
    return path


def main() -> int:
    kit = kit_module.open_kit()
    corner = find_corner("tt")
    cells = sorted({case[0] for case in CASES})
    header, shipped = read.read_library(kit.liberty(corner.name), cells)
    with tempfile.TemporaryDirectory(prefix="make_vectors_") as scratch:
        for number, case in enumerate(CASES):
            folder = Path(scratch) / f"case{number}"
            folder.mkdir()
            make_case(kit, corner, header, shipped[case[0]], folder, case)
    return 0


if __name__ == "__main__":
    sys.exit(main())
