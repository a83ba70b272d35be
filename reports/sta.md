# OpenSTA against ngspice: buf_8 and nor3_1 at tt

All figures below come from `obwire --jobs 3 check sta` and `obwire --jobs 3 check sta --all`, run at commit da5e31a on the libraries and wires that `make run JOBS=3` built at commit 6086c43, on a machine with 8 cores shared with other work. The full tables of every row are written to `build/reports/sta.md` and `build/reports/sta_sweep.md` and are not committed.

## Method

OpenSTA 3.1.0 times each written library driving an extracted wire into nor3_1 input A (B and C tied low), with prima, dmp_ceff_elmore and ccs_ceff. ngspice runs the kit netlists of the same driver and receiver on the full extracted network, with the driver's side inputs at the sensitising state. Each arc runs at two off-grid slews: the middle of the last interval of its written slew axis and the middle of the interval with the largest chord error estimate. These are 2.178 and 12.95 ns for buf_8 A, 1.288 and 7.406 ns for nor3_1 A and B, and 5.150 and 7.406 ns for nor3_1 C.

- The CI sample runs every arc on met1 and met2 at 0.14 um, 100 and 2000 um long, and arc A of both cells on the other 8 wires: 32 sessions and 128 rows.
- The sweep runs every arc on all 12 wires at the two slews and at 0.01, 0.1, 0.5 and 1.5 ns: 48 sessions and 576 rows.

prima gates driver delay, far arrival and far slew at 5 percent or 2 ps. A row also fails when prima's driver voltage moves against the edge by more than 0.1 mV in a step or its far node misses a threshold. The proof hook returns no proof yet, so no row has dmp standing in.

## Results

| Rows | prima within bound | dmp within bound | ccs_ceff within bound | trace guard failures | rows passing | wall time | CPU time |
|---|---:|---:|---:|---:|---:|---:|---:|
| CI sample, 128 | 48 | 106 | 72 | 36 | 37 | 86 s | 136 s |
| sweep, 576 | 334 | 516 | 403 | 53 | 318 | 174 s | 461 s |
| sweep, the 192 rows of arc A at 0.01 to 1.5 ns | 163 | 164 | 142 | 17 | 158 | | |

No row fell outside the output_current axes. Both checks fail, on prima alone.

On the 192 rows of arc A at 0.01, 0.1, 0.5 and 1.5 ns every rising output passed and all 29 prima misses have a falling output, as the probe in the Proof against ngspice section of the architecture found on libraries of an earlier commit (163, 164 and 142 rows). Its worst dmp far slew (+24.7 percent) and ccs_ceff far slew (+76.9 percent) recur on buf_8, met1 0.14 by 2000 um, 0.1 ns, falling. The 17 trace guard failures are falling outputs as well.

The check's own off-grid slews lie far out on the slew axis and miss on both edges:
- nor3_1 at 7.406 ns misses on all 72 sweep rows. prima reads the rising input's delay 770 to 950 ps early on the 100 um wires, where the net is nearly lumped, as `obwire check prima` already lists for nor3_1 at 7.41 ns on a lumped load.
- nor3_1 C at 5.150 ns misses on 22 of 24 rows.
- buf_8 at 12.95 ns misses on 15 of 24 rows. On the 2000 um wires at 0.14 um prima's falling far slew reads +313 and +341 percent, and its driver voltage zigzags by up to 28 mV a step.

The driver-pin slew missed on 55 sweep rows, under six keys that stand on the pending list. The worst is buf_8 falling at 12.95 ns on met2 0.14 by 2000 um (1427 ps against 276 ps). The worst dmp pin slew is -12.2 percent (buf_8, met2 0.14 by 2000 um, 0.01 ns, falling) and the worst ccs_ceff pin slew +17.8 percent (nor3_1 B, met2 0.14 by 500 um, 0.5 ns, rising input).
