# Characterisation core: buf_8 and nor3_1 at tt

All figures below come from one run of `.ci/run` on a clean clone of commit ad6aef5, with an empty HOME, on a machine with 8 cores, unless a row names another command or commit. That run passed in 345 s and ended with `SIGNOFF PASS obwire`. An earlier run of commit 29022a3 passed in 311 s.

## Sign-off

| Figure | Value | Source |
|---|---|---|
| kit median error, tt, plain netlists | 10.33 percent (limit 25) | `signoff run`, reference check |
| worst relative arc error | 0.99 percent (1.13 ps), buf_8 A to X delay rise between grid points | `signoff run`, arcs check, 36 of 36 items |
| worst absolute arc error | 17.1 ps (0.45 percent), nor3_1 A to Y slew rise at a grid point | same |
| planted faults | 3 of 3 caught | `signoff run`, faults check |

The current scaled by 1000 is caught by `obwire check ccs` (every one of the 3584 vectors misses), and so is a `reference_time` moved 5 percent of the way to the vector's half-charge time at slews of 1 ns and over (930 of 2012 such vectors miss their table delay). One series PMOS doubled in length in the characterised nor3_1 netlist is caught by the arcs check on nor3_1 A to Y delay rise, where the table gives 5336 ps against 4696 ps from ngspice (13.6 percent).

## CCS vectors

`obwire check ccs` integrated all 3584 vectors of the two libraries into their table loads. Figures from the run of `obwire check all` on libraries characterised at commit ad6aef5:

| Figure | buf_8 | nor3_1 | Bound |
|---|---|---|---|
| worst charge error | +0.65 percent | +0.87 percent | 2 percent |
| worst delay against the written cell_rise or cell_fall | -0.30 ps (-0.88 percent) | -1.82 ps (-2.12 percent), A fall at 7.97 ns and 8.1 fF | 5 percent or 2 ps |
| worst slew against the written transition | +1.53 ps (+0.68 percent) | +1.65 ps (+0.89 percent) | 5 percent or 2 ps |

No vector left its rail in the wrong direction. The delay check first failed six nor3_1 vectors (A and B fall at 6.84 and 7.97 ns, 8 to 13 fF) by 2.0 to 2.6 ps, where delays lie near zero and the compression bound of 0.5 percent of the transition allowed 4 ps. The crossing bound is now capped at half of the arcs bound (2.5 percent of the delay or 1 ps), which leaves the worst of them at 1.82 ps.

## OpenSTA against ngspice on a lumped load

`obwire check prima` timed each arc and input edge at the midpoints of the first, a middle and the last slew interval on 10 and 75 fF, and at two grid points, 64 rows in all. The table gives the worst error of each calculator against ngspice for each arc and input edge. The bound is 5 percent or 2 ps, whichever is larger.

| Cell | Arc | Input | Rows | prima misses | Worst prima error | Worst NLDM error |
|---|---|---|---|---|---|---|
| buf_8 | A to X | rise | 8 | 3 | +46.1 ps delay at 11.8 ns, 72.8 fF | -1.9 ps delay at 2.18 ns, 10 fF |
| buf_8 | A to X | fall | 8 | 0 | +2.5 ps delay at 0.0191 ns, 10 fF | -0.3 ps slew at 2.18 ns, 10 fF |
| nor3_1 | A to Y | rise | 8 | 6 | -958.1 ps delay at 7.41 ns, 10 fF | -1.1 ps delay at 7.41 ns, 10 fF |
| nor3_1 | A to Y | fall | 8 | 3 | +234.1 ps delay at 7.41 ns, 10 fF | -10.4 ps delay at 7.41 ns, 75 fF |
| nor3_1 | B to Y | rise | 8 | 6 | -904.0 ps delay at 7.41 ns, 10 fF | -1.2 ps delay at 7.41 ns, 10 fF |
| nor3_1 | B to Y | fall | 8 | 6 | +613.7 ps delay at 7.41 ns, 75 fF | -15.7 ps delay at 7.41 ns, 75 fF |
| nor3_1 | C to Y | rise | 8 | 5 | -804.1 ps delay at 7.41 ns, 10 fF | -2.9 ps delay at 7.41 ns, 10 fF |
| nor3_1 | C to Y | fall | 8 | 6 | +700.2 ps delay at 7.41 ns, 10 fF | -3.7 ps delay at 1.29 ns, 10 fF |

NLDM (`dmp_ceff_elmore`) met the bound on all 64 rows. `ccs_ceff` gave the NLDM figures on every row, because it reads the current vectors only when the reduced load has a resistance, so on a lumped load it is not a CCS reading. A probe with 1 ohm between two half capacitors made it read the vectors, and it then missed slew by 8 to 14 percent on nor3_1 A at 1.74 and 7.41 ns. That probe is not part of the check, and the miss stands on `signoff/pending`.

`prima` met the bound at the fastest slews, and missed at 1 ns and over by up to 958 ps. It also missed at stored grid points, where nothing is interpolated, while the written vector integrated into its own load met ngspice within 0.5 percent on delay and slew. One weakness of our vectors was found on the way: read as current linear in voltage between samples, as prima reads them, a compressed slow-slew vector crossed 50 percent tens to hundreds of ps late (nor3_1 A at 6.84 ns and 52 fF: +41 ps with 47 points, against +2 ps for the 429 simulated samples), because the compression held the crossing only as read linearly in time. Since 4a7df00 compression also holds the voltage-domain crossings (`doc/opensta.rst`), and `obwire check prima` runs prima again on copies of the library with its own artefacts neutralised. In the CI run of 7b61396, nor3_1 A and B falling no longer missed, buf_8 A and nor3_1 C rising were met at every miss on those copies and stand as 'tool: OpenSTA prima', and nor3_1 A and B rising and C falling still missed at the slowest slews and stand as open CCS misses.

## Refinement where the delay passes through zero

Each interval is probed at every other point of the other axis and at its last. The interpolation error moves slowly across the other axis, but its bound does not, because where the delay passes through zero 2 percent of it falls below the 0.8 ps floor. Up to commit 6086c43 each probe was held to the bound of its own value alone. The buf_8 A to X load interval from 0.141 to 0.232 pF was closed in round 2 by probes at 5 and 14.1 ns, which missed by -0.48 ps (of 247 ps) and -3.52 ps (of -297 ps). At 9.54 ns, which was not probed, the middle misses by -2.51 ps at a delay of 2.3 ps (from the tables of a83a40c, which hold that middle). Now the error between probes is interpolated from the probes on either side, and every point of the other axis and every sign change between two of them is held to its own bound.

| Figure | Refinement of 6086c43 | a83a40c |
|---|---|---|
| points, `obwire --jobs 3 lib --corner tt --cells buf_8 nor3_1` | 5882 | 6588 |
| CPU-minutes and wall time of that run, 3 workers | 8.0, 179 s | 9.8, 222 s |
| buf_8 A rise at 9.139 ns and 0.1939 pF, table minus ngspice (34.39 ps), `obwire check unseen` | -2.60 ps | -0.63 ps |
| nor3_1 A rise at 4.8211 ns and 4.625 fF, table minus ngspice (-6.82 ps), `obwire check unseen` | -2.21 ps | -0.80 ps |

Both runs are of a83a40c, the first with `obwire/cells/characterise.py` of 6086c43. The extra points are the rows and columns that the floor asks for where the delay is small or passes through zero (buf_8 gains 3 loads and 1 slew, nor3_1 6 loads and 3 slews over its three arcs).

## Cost

| Run | Sessions | Points | CPU-minutes | Wall |
|---|---|---|---|---|
| `obwire lib` in the CI run above, 8 workers | 56 | 5882 | 5.9 | 125 s |
| `obwire lib` in the CI run of 29022a3, 8 workers | 56 | 5882 | 5.0 | 97 s |
| `obwire lib --cells buf_8 nor3_1`, 8 workers, 29022a3 | 56 | 5882 | 5.7 | 106 s |
| `obwire --jobs 2 lib --cells buf_8 nor3_1`, 2 workers, 29022a3 | 56 | 5882 | 4.7 | 146 s |
| first probe of the core, 8 workers | 56 | about 6000 | 18.7 | 238 s |

Three changes brought the cost down:
- Decks include only the MOSFET part of the combined library's section (its parameters, global and FET model files, unchanged), which loads in 0.15 s instead of 3.5 s.
- Sessions set each point with `alter` instead of `alterparam` and `reset`, because every reset parses the deck and its models again (65 ms a point).
- Refinement probes each axis at every other point of the other one and at its last.

CPU time grows with the number of workers and with other load on this machine (5.0 to 5.9 CPU-minutes for the same points on 8 workers), so the margin under 6 CPU-minutes is thin. The CI time with 8 cores was 345 s for `make test` in all.

## Session benchmark

`bench/sessions.py` characterises buf_8's starting grid (112 points) three ways with 8 workers: as two sessions that loop with `alter`, as two sessions that loop with `alterparam` and `reset`, and as one ngspice process per point. It is a benchmark and not a test. Both runs below are of commit ee7ea00.

| Models | Sessions with alter | Sessions with alterparam and reset | One process per point | Ratio, alter sessions to processes |
|---|---|---|---|---|
| the whole combined library (`--models combined`) | 4.27 | 3.90 | 0.24 | 17.8 |
| the MOSFET part only (the default) | 7.52 | 4.83 | 3.07 | 2.4 |

Figures are points per CPU-second. The goal of a ratio of 20 is not met. Against the whole combined library, where a process spends 3.5 s loading models, the ratio is 17.8; an earlier run of the same benchmark at commit 29022a3 gave 22.5, and the session figures of runs an hour apart differed by up to half, because the machine was shared with other work. With the MOSFET part only, a process loads in 0.15 s and the simulation itself dominates, so the ratio falls to 2.4, while the sessions themselves run faster.

## inv_1, nand2_1 and a21oi_2

The three cells are built by `obwire lib` (marked `library` in the cell table), and inv_1 has since joined the CI sample as the wires' receiver. We characterised all five built cells in one run, `obwire --jobs 3 lib --corner tt --cells buf_8 nor3_1 inv_1 nand2_1 a21oi_2` at 1643c53 (142 sessions, 17,468 points, 12.8 CPU-minutes, 281 s on 3 workers), and ran `signoff run` at 5c5609e on those libraries with a copy of `signoff/obwire.toml` whose cells list all five. It ended with `SIGNOFF PASS`: liberty 19 of 19 items, logic 5 of 5, arcs 113 of 113, reference, and 7 of 7 planted faults. The kit median over all five cells is 7.91 percent (limit 25).

| Cell | Kit median | Worst relative arc error | Worst absolute arc error |
|---|---|---|---|
| inv_1 | 10.29 percent | 0.94 percent (-0.78 ps), A to Y fall slew between points | -2.73 ps (0.52 percent), A to Y fall slew at a grid point |
| nand2_1 | 5.60 percent | 0.68 percent (-1.85 ps), A to Y rise slew between points | -20.6 ps (0.36 percent), B to Y fall slew between points |
| a21oi_2 | 5.81 percent | 2.27 percent (-0.43 ps of 18.9 ps), A1 to Y fall delay between points | -10.5 ps (0.22 percent), A1 to Y rise delay between points |

The medians of single cells are ours, taken over each cell's rows of `signoff`'s reference CSV as the median of the error against the kit's value; over all five cells the same rule gives `signoff`'s 7.91 percent. buf_8 reads 14.96 and nor3_1 8.11 percent in the same run. The arc errors are the table against the slowest side state that `signoff` simulated.

### Cost

Each cell was characterised alone with `obwire --jobs 3 lib --corner tt --cells CELL` at the commit named, on 3 workers of a machine shared with other work. The five-cell run above simulated exactly these sessions and points.

| Cell | Commit | Sessions | Points | CPU-minutes | Wall |
|---|---|---|---|---|---|
| inv_1 | 0ddc593 | 14 | 1980 | 0.9 | 30 s |
| nand2_1 | c37b224 | 28 | 3614 | 1.8 | 54 s |
| a21oi_2 | 95ce507 | 44 | 5264 | 4.2 | 97 s |
| buf_8 and nor3_1 | f4311ca | 56 | 6610 | 6.3 | 142 s |

a21oi_2's B1 has three sensitising side states (A1 and A2 at 00, 01 and 10). On the shipped 7 by 7 grid A1=1 A2=0 was the slowest at every point on both edges, so it alone was carried onto the extended axes and into refinement. The same cell with every state simulated at every point (the characteriser of da42a33, run at 1643c53 outside the repository) took 42 sessions, 8880 points and 6.9 CPU-minutes (189 s), and wrote equal delay, slew, current, receiver and power tables. Its B1 pin capacitance differed in the fifth digit, because the pin capacitance is now taken over the carried states alone.

### Receivers and CCS vectors

`obwire check ccs` passed on all five libraries of 1643c53. `obwire check receivers` at 5c5609e, which drove the pin in the side state that was the slowest at each probe by a delay run of every state, gave the misses below. In that run a21oi_2 B1 was driven at A1=1 A2=0 at every probe, the state its stored tables carry. The check now takes the state from the stored tables, and the rows on `signoff/pending` carry the same figures.

| Cell | Vectors | Worst charge error | Worst delay error | Receiver probes that miss | Worst receiver miss |
|---|---|---|---|---|---|
| inv_1 | 1288 | +0.55 percent | +0.16 ps (+0.41 percent) | 5 of 18 | C2 +13.33 percent, A rising at 7.406 ns, 23.44 fF |
| nand2_1 | 2244 | +0.57 percent | -0.23 ps (-0.52 percent) | 8 of 36 | C2 -14.84 percent, B falling at 0.2424 ns, 0.5 fF |
| a21oi_2 | 3140 | +0.90 percent | -0.68 ps (-2.68 percent) | 10 of 54 | C2 +15.26 percent, B1 rising at 7.406 ns, 22.1 fF |

### Settle and compression

Two faults stopped inv_1 before it could be written:
- The stop time and step of each run follow the shipped transition table, which bilinear lookup extrapolated past both axis ends at once. At 7.97 ns and 1.29 pF the cross term of the last cell took inv_1's rising estimate below zero, so the run got the 2 ps floor for an edge of 13.6 ns and never settled. Past an axis end the table is now carried along each axis from the nearest edge. This moved the nor3_1 tables only at points past both shipped ends, by up to 2.9 ps (0.02 percent) on delay and 10 ps (0.29 percent) on transition, and buf_8 by under 0.02 ps (tables of d72f700 against e4d6f88).
- inv_1 A falling at 7.97 ns and 0.7 fF then missed the voltage-domain crossing bound with all 160 points (2.527 ps against 2.519 ps). Where that crossing misses, the compression split the interval that stretched most, which spent 137 points on a 3 ns foot, while 1.16 ps of the miss came from 3 points across the flat top. Each kept interval is now charged with both its stretch and the delay its charge shortfall causes, and the one that moves the worst crossing most is split. The vector then needs 131 points. Vectors of buf_8 and nor3_1 hold 34.8 and 39.4 points on average against 38.1 and 44.5 before, with equal NLDM tables (tables of da42a33 against e4d6f88).

The new vectors move OpenSTA prima by up to 8 ps on nor3_1's slow falls. `obwire check prima` at 5c5609e gave two more misses, both proven OpenSTA's (buf_8 A rising at 2.58 ns and 72.8 fF, +11.4 ps against a bound of 11.27 ps where it read +11.2 ps before, and nor3_1 B falling at 7.41 ns and 82.7 fF, +237 ps against +230 ps), and the open nor3_1 C falling row grew from +316 to +321 ps. The rows on `signoff/pending` carry these figures.

## mux2_1

mux2_1 is built by `obwire lib` and `make release`, timed by `obwire check prima`, and is in the CI sample (see below). S to X is written as one timing group with `timing_sense : non_unate`. With A0=0 and A1=1 the output follows S, and with A0=1 and A1=0 it is the inverse, so each output edge of X has two causes, one on each edge of S. At every point each output edge takes the largest delay and the largest slew of its carried causes (see "Side states: each figure at its largest" below). The kit's Liberty writes the same arc as two groups, one positive_unate and one negative_unate, with no `when`. A0 and A1 to X are positive_unate with two side states each.

We characterised it alone with `obwire --jobs 3 lib --corner tt --cells mux2_1` at 38c0ebb, on 3 workers of a machine shared with another helper's `make release`. The other five cells were built again at the same commit so that every library carries the stored receiver states (`obwire --jobs 3 lib --corner tt --cells buf_8 nor3_1 inv_1 nand2_1 a21oi_2`, 142 sessions, 17,468 points, 16.1 CPU-minutes, 350 s).

| Figure | Value |
|---|---|
| sessions, points | 42, 4794 |
| CPU-minutes, wall | 7.3, 160 s on 3 workers |
| side states carried past the shipped grid | A0 and A1 3 of 4 (the fall of A1=0 S=0 and of A0=0 S=1 dropped), S all 4 |
| final grids | A0 and A1 20 slews by 23 loads, S 10 by 9 |

The same code run once more before it was committed took 8.8 CPU-minutes and 201 s for the same sessions and points, so the CPU time moves by about 20 percent with the load on the machine. The review estimated 8 to 11 CPU-minutes.

On the final S grid, X rising comes from S falling at A0=1 A1=0 at every point. X falling comes from S falling at A0=0 A1=1 at 63 of 90 points and from S rising at A0=1 A1=0 at the other 27.

### Sign-off

`signoff run` ran from the worktree root at 46bd744, with the pending rows of 5545e02 already in the tree, on a copy of `signoff/release.toml` outside the repository whose cells are the six library cells, on the libraries of 38c0ebb. It ended with `SIGNOFF PASS` in 242 s: liberty 22 of 22 items, logic 6 of 6, arcs 145 of 145, reference, and 7 of 7 planted faults.

| Check | mux2_1 |
|---|---|
| liberty | pins agree, no table holds a slew of zero or less, no arc goes against the function |
| logic | X, 28 steps agree |
| arcs | 32 of 32 items pass; worst delay -21.8 ps (-1.45 percent) against the slowest state, S to X fall between points at 5.714 ns and 16.97 fF; worst relative delay +0.51 ps (+2.48 percent), A0 to X rise at 4.586 ns and 0.5 fF |
| reference | 17.32 percent kit median of the cell's 1876 entries, the furthest of the six; 9.34 percent over all six (limit 25) |

The cell median is ours, taken the same way as the medians of the section above.

### Own checks

All three ran with the checks of 46bd744 on the libraries of 38c0ebb, and the rows on `signoff/pending` carry their figures.

| Check | Result |
|---|---|
| `obwire check ccs` | PASS, 2020 vectors; worst charge error +0.631 percent (S rising at 7.97 ns, 173 fF), worst delay -20.4 ps (-0.48 percent, A0 falling at 0.282 ns, 1.215 pF), worst slew -0.471 ps (-1.94 percent, S rising at 7.97 ns, 0.5 fF) |
| `obwire check receivers` | 21 of 54 probes miss on A0 and A1 rising and on both edges of S; worst C2 -25.38 percent (A1 rising at 0.2024 ns, 0.8367 pF), worst C1 -9.86 percent (A1 rising at 7.406 ns, 0.5 fF) |
| `obwire check prima` | 64 of 64 rows within 5 percent or 2 ps on ccs_ceff and dmp, prima agrees on 58; its misses are A0 and A1 rising at 6.84 ns and over, listed as open CCS misses |

The stored tables now record, for every receiver point, the side state and output edge it was taken from, and the receivers check drives and times each probe in it. S rising at 0.2024 ns and 0.5 fF, for example, was driven at A0=1 A1=0 with X falling, and at 44.98 fF at A0=0 A1=1 with X rising. `obwire check prima` times each output edge of S from both input edges, each under a tie-off that lets the pair through in OpenSTA, and every S row agrees on prima as well. The other five cells gave exactly the receiver and prima figures already listed, except nand2_1, whose four prima rows are not on the list (see below).

Open points:
- nand2_1 is marked `lumped`, and `obwire check prima` times it whenever its library is written, but its rows were never listed. The run above gave open CCS misses on all four of its pins and edges (worst delay -1032 ps on A rising at 7.41 ns, 10 fF).
- `obwire check sta` still holds one side state per deck and was not run on mux2_1.
- The off-grid points of `obwire check unseen` covered buf_8 and nor3_1 only. Two points of mux2_1 A1 to X were added with the side-state fix below.

## Side states: each figure at its largest

On the tables of c35bd78, each point of an arc with several side states took the state slowest by delay, with its own slew. On mux2_1 A1 to X with X rising, the delays of A0=0 and A0=1 lie within about 1 ps of each other over loads of 5 to 6.4 fF at input slews of 1.3 to 7.4 ns, while their slews differ by 20 to 25 ps. The state slowest by delay changed between the grid loads 5.682 and 6.406 fF, so the written slew jumped there, and bilinear lookup between them belonged to neither state. Elsewhere each state is the slower by up to 17 to 28 ps, so no single state can serve the whole table. The two points that `obwire check unseen` now holds there read, on the libraries of c35bd78:

| Point | Written rise_transition | Largest slew of the states | Error |
|---|---|---|---|
| 4.3977 ns, 5.9235 fF | 131.02 ps | 144.65 ps (A0=1) | -13.64 ps (-9.43 percent) |
| 7.4059 ns, 6.0442 fF | 171.23 ps | 183.64 ps (A0=1) | -12.41 ps (-6.76 percent) |

Each table now takes its own figure at its largest over the carried states, and the vector comes from the state with the largest slew, moved later by the delay it lacks (README, "Side states"). The figures below come from `obwire --jobs 7 run` at 06ea5c1 with the change in the tree, while pytest ran on one other core.

| Figure | Value |
|---|---|
| sessions, points | 176, 22230 for the five CI cells, of which 2828 in the last check of refinement |
| CPU-minutes, wall | 28.5, 315 s on 7 workers (22.1 at edcd39e on 8 cores, shared) |
| side states carried | mux2_1 A0, A1 and S 4 of 4, a21oi_2 B1 2 of 6 (A1=1 A2=0) |
| mux2_1 alone | `obwire --jobs 3 lib --corner tt --cells mux2_1` at 3a4657f, beside a CI run on 8 workers: 46 sessions, 6236 points, 10.3 CPU-minutes, 325 s (42 sessions, 4794 points and 7.3 CPU-minutes at 38c0ebb, when 3 of A0's and A1's 4 states were carried) |
| `obwire check unseen` | 4 of 4 points within the bound; the two mux2_1 points -0.19 and -0.27 ps on slew |
| `obwire check ccs` | PASS, 10352 vectors in 5 libraries |
| `obwire check receivers` | 147 of 198 probes within the bound, as at 5a5a4ea; the mux2_1 rows moved with the refined S grid |
| `signoff run signoff/obwire.toml` | SIGNOFF PASS, arcs 122 of 122; kit median 9.41 percent over 9132 entries with mux2_1 the furthest at 15.2 percent, against 10.14 and 17.3 percent on the libraries of c35bd78 in its CI run |

`bench/centres.py mux2_1 a21oi_2` then ran every sensitising state at the centre of every grid cell of each arc whose tables took several (6 sessions, 3056 points). a21oi_2 carries one state of each edge, so it has none. No centre missed 5 percent or 2 ps:

| Arc | Table | Centres | Worst error | At |
|---|---|---|---|---|
| A0 to X | cell_rise | 342 | -1.35 ps (-3.27 percent) | 7.406 ns, 15.06 fF |
| A0 to X | rise_transition | 342 | +4.00 ps (+0.97 percent) | 7.406 ns, 34.81 fF |
| A0 to X | cell_fall | 342 | -3.88 ps (-0.77 percent) | 0.8631 ns, 1.871 fF |
| A0 to X | fall_transition | 342 | +0.70 ps (+0.92 percent) | 0.3744 ns, 8.578 fF |
| A1 to X | cell_rise | 342 | -1.35 ps (-3.27 percent) | 7.406 ns, 15.06 fF |
| A1 to X | rise_transition | 342 | +4.00 ps (+0.97 percent) | 7.406 ns, 34.81 fF |
| A1 to X | cell_fall | 342 | -3.88 ps (-0.77 percent) | 0.8631 ns, 1.871 fF |
| A1 to X | fall_transition | 342 | +0.64 ps (+0.93 percent) | 0.3744 ns, 7.13 fF |
| S to X | cell_rise | 80 | -3.87 ps (-1.43 percent) | 0.4665 ns, 0.9124 fF |
| S to X | rise_transition | 80 | -1.95 ps (-2.17 percent) | 4.586 ns, 2.418 fF |
| S to X | cell_fall | 80 | -9.13 ps (-1.62 percent) | 1.075 ns, 6.406 fF |
| S to X | fall_transition | 80 | -1.97 ps (-1.74 percent) | 4.586 ns, 6.406 fF |

The worst slew error is +4.00 ps (+0.97 percent) on A0 and A1 to X rising at 7.406 ns and 34.81 fF, and the worst delay error in ps is -9.13 ps (-1.62 percent) on S to X falling at 1.075 ns and 6.406 fF. Relative to its own bound the largest is A0 and A1 to X rising, -1.35 ps at 7.406 ns and 15.06 fF, 0.68 of 2 ps. A centre probes the middle of both axes at once, and at a kink the largest error of a cell can lie off its centre (design review R3-3).

### States chosen on the starting grid, and receivers at their largest

Two findings of the review (design review R3-1 and R3-5) were then mended at 56129ac. Every side state is simulated on the whole starting grid, extended axes included, before the carried states are chosen, and C1 and C2 are each the largest over the carried causes of the input edge. `obwire --jobs 6 run` at 56129ac on 6 cores, with no other characterisation running, took 168 sessions, 23418 points and 31.3 CPU-minutes in 383 s. a21oi_2 B1 now carries A1=0 A2=1 for its falling input as well, which raises its rise_transition by up to 6.56 ps (1.3 percent) at 7.97 ns and 0.5 fF against the tables of ba8578b, and leaves every delay as it was. `bench/centres.py a21oi_2 mux2_1` on these tables found no centre past 5 percent or 2 ps: a21oi_2 B1 to Y cell_rise -39.70 ps (-0.92 percent) at 7.406 ns and 176.9 fF, rise_transition +0.61 ps (+1.12 percent) at 0.07047 ns and 1.739 fF, and mux2_1 as in the table above. With the crossing probes of the last check added at 44f66bf, `obwire --jobs 6 run` took 170 sessions, 23964 points and 30.2 CPU-minutes in 366 s and left no arc out, and `bench/centres.py --crossings a21oi_2 mux2_1` on its tables ran every sensitising state at 273 points on grid lines where two states meet: none missed, the largest being mux2_1 S to X cell_fall +2.73 ps (+1.28 percent, 0.26 of its bound) at 0.09899 ns and 0.5 fF. `obwire check receivers` passed 147 of 198 probes, as before, with mux2_1 A0 and A1 rising at 8 missed probes (worst C2 -23.62 and -23.68 percent) against 9 (-25.33 and -25.38 percent), and a21oi_2 B1 falling now missing C2 by -22.40 percent at 0.2424 ns and 0.5 fF, where the pin in A1=0 A2=1 needs 5.91 fF against 4.58 fF written.

## fa_1

fa_1 has two outputs. COUT is positive_unate from every input with two side states, and SUM is non_unate from every input with four, so each input edge of SUM has four causes. Every cause is simulated on the shipped 7 by 7 grid, and only the causes that are the slowest somewhere there are carried into extension and refinement. Each arc deck times one output and puts a capacitor on the other, because a floating second output is not a condition the library is ever used in. The kit does not say what its own characterisation hung there, so we take the smallest load of the table (0.5 fF) and the deck says so in a comment. The receiver check's pin runs load the other output the same way.

We characterised it alone with `obwire --jobs 3 lib --cells fa_1` at 0f7fb93, on 3 workers of a machine shared with another helper.

| Figure | Value |
|---|---|
| sessions, points | 78, 7169 |
| CPU-minutes, wall | 18.5, 421 s on 3 workers |
| side states carried past the shipped grid | A to COUT 2 of 4, B and CIN to COUT 3 of 4, A and CIN to SUM 4 of 8, B to SUM 5 of 8 |
| final grids | COUT from A 15 slews by 16 loads, from B 15 by 17, from CIN 16 by 23; SUM from A and B 10 by 9, from CIN 12 by 9 |

The review estimated 35 CPU-minutes with one state carried and 63 to 79 with every state on every refined point.

### Sign-off

`signoff run` ran from the worktree root with `--only liberty,logic,arcs,reference -j 3` on a copy of `signoff/release.toml` outside the repository whose cells list only fa_1, on the library of 0f7fb93. The planted faults were left out because several of them patch and time buf_8 and nor3_1, which this build did not hold. The run ended `SIGNOFF PARTIAL`, as every `--only` run does.

| Check | fa_1 |
|---|---|
| liberty | 7 of 7 items: OpenSTA and Yosys read it, pins agree, none of the 36 tables holds a slew of zero or less, no arc goes against the function |
| logic | COUT and SUM, 29 steps agree each |
| arcs | 57 of 57 items pass. Between grid points the SUM rise tables read slow against the slowest state, by +9.6 ps (+1.2 percent) from A at 1.075 ns and 15.89 fF, +13.5 ps (+3.0 percent) from B and +13.5 ps (+3.2 percent) from CIN, both at 16.53 ps and 15.89 fF |
| reference | 19.43 percent kit median over 2500 entries (limit 25) |

The energy items pass, but they do not show that SUM's power is right. From A at 10 ps and 0.5 fF, SUM's rise plus fall power is 35.95 fJ against 13.06 fJ that signoff's own ngspice run gives beyond leakage and the load. We take this to be the finding of DR-28, that each output's table is measured alone and holds the whole event, but the ratio of 2.75 is larger than the review's 1.95 and was not traced. The split between the outputs (DR-28) and OpenSTA's `report_power` against the ngspice cycle energy are not built, and the cell's row on `signoff/pending` says so.

### Own checks

| Check | Run | Result |
|---|---|---|
| `obwire check ccs` | at 0f7fb93 | PASS, 2302 vectors; worst charge +0.664 percent, worst delay -6.34 ps (-0.51 percent), worst slew -0.397 ps (-1.06 percent) |
| `obwire --jobs 3 check receivers` | checks of 7950aa4 on the library of 0f7fb93 | 101 of 108 probes within 5 percent or 0.1 fF; B and CIN rising miss and are listed, the worst C2 +16.74 percent on CIN rising at 5.714 ns and 41.38 fF |

`obwire check prima` does not time fa_1, which is not marked `lumped`.

## CI sample and its cost

CI characterises buf_8, nor3_1, inv_1, a21oi_2 and mux2_1, the cells marked `ci` in the cell table and named in `signoff/obwire.toml`. buf_8 and nor3_1 are the unate drivers of the wire checks (nor3_1 also carries the planted PMOS fault), inv_1 is the wires' receiver, a21oi_2 is the cell whose arcs have several side states, and mux2_1 the one with a non-unate arc. nand2_1 takes no code path that nor3_1 does not, so `make release` alone characterises it and signs it off with the others.

| Run | Cells | Cores | make test | Characterisation | signoff faults |
|---|---|---|---|---|---|
| `.ci/run` at 08a2c64 | buf_8, nor3_1 | 8 | 599 s | 116 s, 6.6 CPU-minutes | 199 s |
| `.ci/run` at b0c7d15 | and inv_1 | 2 | 824 s | 219 s, 7.1 CPU-minutes | 290 s |
| `.ci/run` at 246926f | and a21oi_2 | 2, six other cores busy | 1439 s | 483 s, 15.5 CPU-minutes | 362 s |
| `.ci/run` at 623730f | the same four | 8, shared with `make release` | 819 s | | |
| `.ci/run` at edcd39e | and mux2_1 | 8, shared with a characterisation on 3 workers | 994 s | 234 s, 22.1 CPU-minutes | 216 s |
| `.ci/run` at edcd39e | the same five | 2, other cores busy | 1483 s | 607 s, 20.0 CPU-minutes | 342 s |

The 2-core runs used `taskset -c 0,1` on this 8-core machine while other characterisation ran on the remaining cores, and their times include that contention. The run of edcd39e, with mux2_1 (7.3 CPU-minutes alone on 3 workers, above), took 1483 s on 2 cores, under half of the 60-minute CI bound. fa_1 took 18.5 CPU-minutes alone on 3 workers (below), so it would add about 9 minutes on 2 cores, and it stays out of the sample until its power split (DR-28) is built.

