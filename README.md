# Obwire

Obwire checks long met1 and met2 nets on sky130A behind weak sky130_fd_sc_hd drivers. It characterises the cells in ngspice, writes a CCS Liberty file with internal power and leakage for each cell and corner, and compares the written models with fresh transistor-level runs. It also draws 12 straight met1 and met2 wires, extracts them with Magic, checks their R and C against the kit's tech LEF and writes a SPEF for each. Each wire is reduced to its admittance moments and an O'Brien-Savarino pi model, and its energy under a ramp is computed from the poles and residues of its input admittance, after "Evaluation of Energy Consumption in RC Ladder Circuits Driven by a Ramp Input" (Alioto, Palumbo and Poli). `signoff/pending` lists what is not built yet.

## Commands

```
make        # creates .venv, installs the package and runs the main job (obwire run) on the default sample
make test   # pytest, obwire run, obwire check all, signoff run signoff/obwire.toml, then prints signoff/pending
```

`make test` is what `.ci/run` calls. The project runs on Python 3.11 or newer (`python3` on this machine is 3.11); `make` builds `.venv` with it, and `PYTHON=python3.12 make` picks another.

The main job characterises the CI sample of the cell table (buf_8, nor3_1, inv_1, the wires' receiver, a21oi_2, the cell with several side states, and mux2_1, whose S to X is non-unate) at tt and writes `build/lib/tt/CELL.lib`, draws and extracts the 12 wires into `build/spef/WIRE.spef`, and writes their pi models and time constants to `build/reports/reduction.md`. The cells are characterised from the kit's plain SPICE netlists, which hold no layout parasitics, so placed cells are slower than the written tables. It prints a progress line at least every 10 s (sessions done of the total, and points), the grid points that refinement added, the side states carried into refinement of each arc that has several, a summary of sessions, points and CPU-minutes, one line per Liberty and wire written, and the reduction table. In the CI run of cfd0126 on 2 cores (`taskset -c 0,1`, while another CI run used the other six cores) the whole of `make test` took 2091 s: pytest 163 s, characterisation of the five cells 977 s (30.8 CPU-minutes), and the planted faults of `signoff run` 402 s. The run beside it on 6 cores took 1395 s. Between pools, where no session count applies, a line `obwire COMMAND: running, N s` keeps the 10 s pace.

### Options

| Make variable | obwire option | Default | Meaning |
|---|---|---|---|
| `JOBS` | `--jobs N` | `nproc` | ngspice, Magic and OpenSTA processes run at once, one thread each |
| `KIT` | `--kit NAME` | sky130A | the process kit under `$PDK_ROOT`; any other name is refused before anything runs |
| `CORNER` | `--corner NAME` | tt | the corner of `lib` and `write` (tt, ss or ff, or the shipped name such as tt_025C_1v80) |
| `CELLS` | `--cells ...` | buf_8 nor3_1 (`make`), every built cell of the cell table (`obwire`) | cells of `lib` and `write`, with or without the sky130_fd_sc_hd__ prefix |

`--kit` and `--jobs` belong to `obwire` itself, so they come before the subcommand: `obwire --jobs 3 lib --corner tt --cells nor3_1`. An unknown kit, corner, cell, check or wire, a `--jobs` below 1, an empty or missing kit file, or a tool missing from PATH, is refused in one line with exit code 2 before any simulation and before any file under `build/` is touched.

Every `obwire` command except `sample` holds `build/.lock` while it runs. A second command on the same build folder stops at once with exit code 1 and names the holder by PID, command line and start time. The kernel drops the lock when the holder ends, even when it is killed, so no stale lock is left.

SIGTERM or SIGINT (Ctrl-C) stops every ngspice, Magic and OpenSTA run and every pool worker, and `obwire` exits with 128 plus the signal number. The tables and Liberty files are stored only after every session has finished, each by one rename, so an interrupted run leaves none half-written.

### Results that a failed run did not renew

Nothing that a failed run did not renew is left to look current:
- `obwire lib` removes a cell's stored tables and Liberty when it starts on the cell, and writes both only when the run completes. `obwire write` then refuses a cell with no stored tables, and names the command that makes them.
- `obwire wires` reads the kit's Magic and tech LEF files before it touches `build/`, replaces each SPEF only with a complete new one, and removes the SPEF of a wire that failed.
- `obwire reduce` and the checks remove their old report when they start. `obwire lib` removes the reports that describe the libraries (`prima.md`), and `obwire wires` those that describe the wires (`reduction.md`, `extraction.md`, `energy.md`, `pi.md`).
- `obwire write` refuses tables made for another cell, kit or corner.
- `make clean` runs `obwire clean`, which holds the lock, so it cannot empty `build/` under a running command.

The stored tables carry their provenance (commit, kit, corner, ngspice version and time), `obwire write` prints it for each Liberty it writes, and each Liberty carries it as `comment`, `revision` and `date`. Each SPEF carries its extraction date in `*DATE` and the extraction corner, kit, Magic version and commit in comment lines below the header.

### Other targets

| Target | Does |
|---|---|
| `make lib CELLS="buf_8 nor3_1"` | characterises the named cells and writes their Liberty |
| `make write` | writes Liberty again from the stored tables in `build/tables/`, without simulation |
| `make wires` | draws and extracts the 12 wires in Magic and writes their SPEF (`obwire wires`) |
| `make reduce` | the pi model, time constants and step energy of every written wire (`obwire reduce`) |
| `make check` | every own check (`obwire check all`) on the written libraries and SPEF files |
| `make check-extraction` | `obwire check extraction`: total R and C of each written SPEF against the nominal tech LEF, within 1 percent and 2 percent |
| `make check-energy` | `obwire check energy`: the modal wire energy under an ideal ramp against the ngspice integral of i^2 R, within 3 percent or 1 fJ, with the paper's first-order models and claims reported |
| `make check-pi` | `obwire check pi`: the pi model's moments, and its playback behind the kit's buf_8 and nor3_1 against the full network, within 5 percent or 2 ps |
| `.venv/bin/python -m obwire check spef` | OpenSTA reads each wire's SPEF behind the written buf_8 into inv_1 A with no error or warning, finds the driver annotated and moves its delay |
| `make check-ccs` | `obwire check ccs`: the charge of every current vector against C_load VDD within 2 percent, and its delay and slew against the written NLDM tables within 5 percent or 2 ps |
| `make check-receivers` | `obwire check receivers`: the kit netlist's input pin, in every side state that the receiver tables stand for with C1 and C2 each taken at its largest over them, and the written C1 and C2, each behind the same ramp and series resistor, compared where the edge is 50 and 80 percent complete; C1 and C2 within 5 percent or 0.1 fF, with the probes that miss held to `signoff/pending` |
| `make check-unseen` | `obwire check unseen`: fresh ngspice of the kit netlists at the off-grid points of `tests/cases/unseen/points.csv` against bilinear lookup in the written Liberty, delay and transition within 5 percent or 2 ps |
| `.venv/bin/python -m obwire check prima` | OpenSTA's `prima`, `ccs_ceff` and NLDM calculators on a lumped load against ngspice, within 5 percent or 2 ps |
| `make check-sta` | `obwire check sta`: OpenSTA's prima, dmp_ceff_elmore and ccs_ceff on each written cell driving the extracted wires into an inv_1 receiver, against ngspice of the kit netlists on the full network; `--all` runs the whole sweep. It is not part of `obwire check all` or CI yet, because rows of it still miss (see `release1:proof:sta` in `signoff/pending` and `doc/opensta.rst`) |
| `.venv/bin/python -m obwire sample` | rewrites the committed CCS sample in `samples/` and the cut of the stored tables it is written from in `tests/cases/sample/` (`--wire NAME` rewrites a wire's SPEF sample instead) |
| `.venv/bin/python bench/sessions.py` | the session benchmark of `reports/core.md` (not a test) |
| `.venv/bin/python bench/centres.py CELL ...` | every sensitising state at the centre of every grid cell of the arcs that carry several, against the stored tables (`reports/core.md`, not a test) |
| `make signoff` | `signoff run signoff/obwire.toml` |
| `make release` | every cell that the cell table marks `library`, characterised at tt one cell at a time, then the wires, `obwire check all` and `signoff run signoff/release.toml`, with the report `reports/release.md` |

### Side states

A cell such as mux2_1 has arcs that several side states sensitise (A1 to X with A0 at either level), and each arc is written as one timing group with no `when`. Every side state is simulated on the whole starting grid (the shipped grid with its axes extended past the largest slew and load that the STA checks present). For each output edge the states that have the largest delay or the largest slew of that edge, or the largest delay of its input edge, at one point of it or more are carried into refinement, and every carried state is simulated at every point of the refined grid. At each point the delay table holds the largest delay of the carried states, the transition table their largest slew and the power table their largest internal energy. Each table is then continuous where two states cross, and refinement splits the kink like any other bend. Because every figure is the largest of its states, the tables serve max (setup) analysis, and no table for min or hold analysis is written. Where one state has both the largest delay and the largest slew, the point is exactly that state's run. The current vector is that of the state with the largest slew, moved later by the delay it lacks, so it gives the written delay and transition with its own charge. The stored tables record at each point the state of the largest delay (`worst_state`) and of the largest slew (`transition_state`), and for each output edge the carried causes (`carried`).

The ngspice reference of `obwire check unseen` and `obwire check prima` is defined the same way. Every sensitising state (check unseen) or every carried cause (check prima) is run at the compared point, and the delay reference is their largest delay and the slew reference their largest slew, each a direct run of one state. The receiver tables of an input edge take C1 and C2 each at its largest over the carried causes of that input edge, of either output edge, and `obwire check receivers` drives the pin in every one of them and takes the same largest. The stored tables also record at each point the cause slowest by delay and its output edge (`receiver_state`). The stored tables must be the ones the Liberty was written from (its `revision` and `date` equal their provenance), and a check fails when they are missing, come from another run or lack the state. OpenSTA's netlist ties the side inputs to one sensitising state, because the written arcs have no `when`.

Refinement bisects for three rounds, then probes once more every interval that its last round split, and every point on a grid line where two carried states of a written figure meet, because the kink there can hold twice the error that the middle of its interval shows. An arc whose table misses 5 percent or 2 ps at such a probe is left out of the written library, with no timing group and no internal power, while its input pin and every other arc of the cell are written. The stored tables keep the arc and name it under `left_out` with its worst miss (the table, the error and the point). `obwire lib` prints one `arcs:` row for each such arc and, after writing the libraries, fails unless `signoff/pending` holds exactly those rows with those figures. Rows of cells outside the run are not judged.

mux2_1's S to X is written as one timing group with `timing_sense : non_unate`. With A0=0 and A1=1 the output follows S, and with A0=1 and A1=0 it is the inverse, so each output edge has two causes, one on each input edge of S, and both are carried where either has the largest delay or slew. `worst_input_edge` records the input edge of the cause with the largest delay. The kit's Liberty writes the same arc as a positive_unate and a negative_unate group with no `when`, and the characteriser takes these two together as one non-unate arc. `obwire check prima` times each output edge of S from both input edges, and because OpenSTA passes only the edges that its tied levels let through, each pair of edges is timed under a tie-off that gives it. Each cause of its ngspice reference is run on its own input edge.

### Release

`make release` runs each step even when an earlier one fails, keeps its exit code under `build/release/status/`, and ends with `reports/release.md`, which names the command, the commit, the CPU-minutes and wall time of each cell and the verdict that `signoff` recorded for each check. It fails unless every step passed and the verdict is SIGNOFF PASS or SIGNOFF OPEN. `signoff run` gets `--release` only when `signoff/pending` holds no row. `signoff/release.toml` has the include and faults of `signoff/obwire.toml` and lists every library cell, which `tests/test_release.py` holds to the cell table.

### Reports

The commands write these reports under `build/reports/`. Each names the command and commit that made it, and the committed copies in `reports/` name their run.

| Report | Written by |
|---|---|
| `reduction.md` | `obwire reduce` |
| `extraction.md` | `obwire check extraction` |
| `energy.md`, `energy_histograms.png` | `obwire check energy` |
| `pi.md` | `obwire check pi` |
| `prima.md`, `prima_pending.txt` | `obwire check prima` |
| `receivers.md` | `obwire check receivers` |
| `sta.md`, `sta_sweep.md` | `obwire check sta`, and with `--all` |

`obwire check spef`, `obwire check ccs` and `obwire check unseen` print their results and write no report. `signoff run` writes its own report to `build/signoff/obwire/report.json` (`build/signoff/release/report.json` for `make release`).

## Tools

The project needs these tools on PATH: ngspice, OpenSTA (`sta`), Yosys, Magic and `signoff`, the sign-off command installed on the machine. `PDK_ROOT` must name the folder holding sky130A. Python packages come from PyPI into `.venv`: NumPy, SciPy, Matplotlib, liberty-parser and pytest.

`signoff` is the project's sign-off. It reads every written Liberty in OpenSTA and Yosys, checks the logic, simulates the delay and slew tables again on and between grid points, and compares them with the kit's own tables. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, which is not a sign-off.

## Departures from the specification

- The specification asks for an alterparam loop in each session. In ngspice 45 every `reset` after `alterparam` parses the deck and its model files again, so our sessions set each point with `alter` (the input ramp's PWL vector, the load capacitor and the side inputs) and load the models once. Delays, transitions and input charges agreed with the alterparam loop within 2.3e-10 ns on nor3_1, and `bench/sessions.py` measures both loops.
- Characterisation decks include only the MOSFET part of the corner's section of the kit's combined library (its parameters, global and FET model files, unchanged), written to `build/models/` at run time. It loads in 0.15 s against 3.5 s for the whole library, and `tests/test_kit.py` holds a nor3_1 edge at tt, ss and ff to the whole library within 1e-6. `obwire check prima` renders the same arc deck for its reference runs and `obwire check pi` uses the same include, while `signoff` uses the whole library.

## Layout

| Path | Contents |
|---|---|
| `obwire/` | the package: kit locations, raw reader, ngspice sessions, characterisation, Liberty reader and writer, wire drawing, extraction and SPEF, own checks |
| `decks/` | SPICE deck templates |
| `magic/` | the Magic Tcl template that draws and extracts a wire |
| `sta/` | Tcl templates for OpenSTA |
| `signoff/` | `obwire.toml`, the locked `obwire.limits.toml` and the `pending` list |
| `tests/` | pytest, with `tests/cases/` for inputs we write and `tests/faults/` for planted patches |
| `reports/` | short reports, each naming the command and commit that made it |
| `samples/` | a small CCS Liberty sample and one wire's SPEF |
