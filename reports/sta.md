# OpenSTA against ngspice: buf_8 and nor3_1 at tt

The figures below come from `obwire --jobs 4 check sta`, run at commit 00a7c78 with the local changes that became 7b61396 (they touched only the lumped prima check and documents), on the libraries and wires that `make run JOBS=8` built at 00a7c78. The sweep's figures are in `reports/sta_sweep.md`. The full per-row tables are written to `build/reports/` and are not committed. How prima reads our vectors, and how a prima miss is proven OpenSTA's, is described in `doc/opensta.rst`.

## Method

OpenSTA 3.1.0 times each written library driving an extracted wire into nor3_1 input A (B and C tied low), with prima, dmp_ceff_elmore and ccs_ceff. ngspice runs the kit netlists of the same driver and receiver on the full extracted network. Each arc runs at two off-grid slews, the middle of the last interval of its written slew axis and the middle of the most curved interval short of it: 2.178 and 12.95 ns for buf_8 A, 1.288 and 7.406 ns for nor3_1 A and B, and 1.288 and 7.688 ns for nor3_1 C. The CI sample runs every arc on met1 and met2 at 0.14 um, 100 and 2000 um long, and arc A of both cells on the other 8 wires, 128 rows in all.

prima gates driver delay, far arrival and far slew at 5 percent or 2 ps. A row also fails when prima's driver voltage moves more than 0.1 mV against the edge before the far node's last threshold, or when the far node misses a threshold. A prima miss stands against OpenSTA only when the replay and a neutral copy of the library both meet ngspice, and dmp_ceff_elmore then gates the row.

## Results

| Rows | prima within bound | dmp within bound | ccs_ceff within bound | trace guard failures | proven prima misses | rows passing | wall time | CPU time |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| CI sample, 128 | 66 | 107 | 106 | 31 | 48 | 102 | 741 s | 840 s |

No row fell outside the output_current axes. The earlier run of the same sample at da5e31a, before the vectors were held in the voltage domain and before the proof was written, had prima within bound on 48 rows and 37 rows passing.

## The 192 rows of the earlier probe

The probe in the Proof against ngspice section of the architecture timed arc A of buf_8 and nor3_1 on all 12 wires at 0.01, 0.1, 0.5 and 1.5 ns on both edges. At 6086c43 we found the same counts as the probe: prima 163, dmp_ceff_elmore 164 and ccs_ceff 142 rows within bound on driver delay, far arrival and far slew, and every prima miss a falling output. In the sweep (`reports/sta_sweep.md`) these 192 rows give prima 170, dmp_ceff_elmore 166 and ccs_ceff 160, and 186 pass the gate: 166 on prima and 20 proven OpenSTA's with dmp_ceff_elmore standing in. The 6 that fail are at 1.5 ns on 2000 um wires (buf_8 on 4 wires, nor3_1 on the two 0.14 um wires).

## Rows that fail

| Group | Rows | What was measured |
|---|---:|---|
| nor3_1 output falling at 7.406 and 7.688 ns on 100 and 500 um | 10 | prima reads 790 to 960 ps early. On 100 um the real nor3_1 receiver makes the driver 26 ps faster than a 2.45 fF capacitor does (24.5 against 50.2 ps), so the replay through prima's network, which holds the receiver's pin capacitance, misses, and dmp_ceff_elmore misses by up to 11.9 ps (+35.6 percent on a delay near zero). |
| buf_8 at 12.95 ns | 8 | prima's driver voltage moves up to 28.2 mV against the edge in one step, also on the neutral copies. |
| buf_8 at 2.178 ns on 2000 um | 5 | Rising reads 7.4 and 7.7 percent early on the 0.14 um wires; falling moves 16 to 22 mV against the edge on the 0.42 um wires, and misses the far slew by 5.1 percent on met2 0.14 um, where dmp_ceff_elmore misses it by 22 percent. |
| nor3_1 A, B and C rising at 1.288 ns on met1 0.14 by 2000 um | 3 | prima's miss (-8.4 percent) is proven OpenSTA's, but dmp_ceff_elmore, standing in, misses the far slew by 5.2 to 5.5 percent. |

The check therefore fails, and it runs outside `obwire check all` and CI; `release1:proof:sta` in `signoff/pending` holds these groups. buf_8's prima pin slew misses under 2 keys (worst +415 percent at 12.95 ns falling on met2 0.14 by 2000 um).
