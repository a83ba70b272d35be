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
