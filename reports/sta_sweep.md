# OpenSTA against ngspice (sweep)

Cut from `build/reports/sta_sweep.md`, which `obwire --jobs 3 check sta --all` wrote in the run named below on the libraries and wires that `make run JOBS=8` built at 00a7c78. The per-row table (288 kB) is left out; the failing rows follow from the check's printed output.

Written by `obwire check sta --all` from commit 7b61396 at 2026-12-23T05:18:35Z.

OpenSTA 3.1.0 times each written cell library driving an extracted wire into nor3_1 input A (the other inputs tied low), with the prima, dmp_ceff_elmore and ccs_ceff delay calculators. ngspice runs the kit netlists of the same driver and receiver on the full extracted network, with the side inputs at the sensitising state and the library's input ramp. Every timing arc runs on all 12 wires, at the middle of the last interval of the written slew axis and the middle of the most curved other interval, plus 0.01, 0.1, 0.5, 1.5 ns, on both input edges. Delays and arrivals run from the input's 50 percent crossing, and slews are taken between the header's slew thresholds and divided by the derate.

## Bounds

- prima's driver delay, far arrival and far slew must be within 5 percent or 2 ps of ngspice, whichever is larger. This is the gate.
- The driver-pin slew is reported. Its misses stand on the pending list by name with their error.
- A row fails when the load OpenSTA reports on the net or the input slew lies outside the output_current axes of the arc and edge, because OpenSTA would then time it from NLDM.
- A row fails when prima's driver voltage moves against the edge by more than 0.1 mV between steps, or when its far node never crosses one of the three thresholds.
- A prima miss fails unless it is proven OpenSTA's. A proven row then stands on the pending list and dmp is held to the same bound on that row. dmp and ccs_ceff are reported on every row.

## Counts

| calculator | rows within bound on driver delay, far arrival and far slew |
|---|---:|
| prima | 439 of 576 |
| dmp | 521 of 576 |
| ccs_ceff | 514 of 576 |

On the 192 rows of arc A at 0.01, 0.1, 0.5, 1.5 ns: prima 170, dmp 166, ccs_ceff 160.

526 of 576 rows pass the gate and the guards. 45 rows fail a prima trace guard and 0 an axis guard. The proof hook was asked about 149 rows where prima missed or failed a trace guard, and proved 110.

## Worst rows

- Worst prima driver delay: -960.3 ps -77736.2% MISS at nor3_1 A->Y on met2_w0p14_l100, input rise at 7.40589 ns.
- Worst prima far arrival: -960.3 ps -54273.0% MISS at nor3_1 A->Y on met2_w0p14_l100, input rise at 7.40589 ns.
- Worst prima far slew: +1110.6 ps +340.7% MISS at buf_8 A->X on met2_w0p14_l2000, input fall at 12.9505 ns.
- Worst prima pin slew: +1147.4 ps +415.5% MISS at buf_8 A->X on met2_w0p14_l2000, input fall at 12.9505 ns.
- Worst dmp driver delay: +12.0 ps +30.4% MISS at nor3_1 B->Y on met2_w0p42_l100, input rise at 7.40589 ns.
- Worst dmp far arrival: +12.0 ps +30.5% MISS at nor3_1 B->Y on met2_w0p42_l100, input rise at 7.40589 ns.
- Worst dmp far slew: +54.5 ps +24.9% MISS at buf_8 A->X on met1_w0p14_l2000, input fall at 0.1 ns.
- Worst dmp pin slew: -7.0 ps -11.2% MISS at buf_8 A->X on met2_w0p14_l2000, input fall at 0.01 ns.
- Worst ccs_ceff driver delay: +12.0 ps +35.9% MISS at nor3_1 B->Y on met1_w0p14_l100, input rise at 7.40589 ns.
- Worst ccs_ceff far arrival: +12.0 ps +36.5% MISS at nor3_1 B->Y on met1_w0p14_l100, input rise at 7.40589 ns.
- Worst ccs_ceff far slew: +168.2 ps +76.8% MISS at buf_8 A->X on met1_w0p14_l2000, input fall at 0.01 ns.
- Worst ccs_ceff pin slew: -43.7 ps -18.5% MISS at buf_8 A->X on met1_w0p14_l2000, input rise at 0.01 ns.

## Rows that fail

50 rows:

- buf_8 A->X on met1_w0p14_l500, input fall at 12.9505 ns: prima's driver voltage moves 22.4 mV against the fall in one step, prima far slew +10.3 ps +5.2% MISS
- buf_8 A->X on met1_w0p14_l2000, input rise at 2.17792 ns: prima driver delay -18.7 ps -7.4% MISS
- buf_8 A->X on met1_w0p14_l2000, input rise at 12.9505 ns: prima's driver voltage moves 24.8 mV against the rise in one step
- buf_8 A->X on met1_w0p14_l2000, input fall at 12.9505 ns: prima's driver voltage moves 28.2 mV against the fall in one step, prima driver delay +801.3 ps +37.8% MISS, prima far arrival +807.7 ps +35.8% MISS, prima far slew +1053.2 ps +309.9% MISS
- buf_8 A->X on met1_w0p14_l2000, input rise at 1.5 ns: prima driver delay -14.3 ps -5.7% MISS
- buf_8 A->X on met1_w0p42_l2000, input fall at 2.17792 ns: prima's driver voltage moves 15.9 mV against the fall in one step
- buf_8 A->X on met1_w0p42_l2000, input rise at 12.9505 ns: prima's driver voltage moves 9.3 mV against the rise in one step
- buf_8 A->X on met1_w0p42_l2000, input fall at 1.5 ns: prima far slew -8.3 ps -5.4% MISS, dmp far slew +15.1 ps +9.9% MISS
- buf_8 A->X on met2_w0p14_l500, input fall at 12.9505 ns: prima's driver voltage moves 25.5 mV against the fall in one step
- buf_8 A->X on met2_w0p14_l2000, input rise at 2.17792 ns: prima driver delay -18.8 ps -7.7% MISS
- buf_8 A->X on met2_w0p14_l2000, input fall at 2.17792 ns: prima far slew -11.2 ps -5.1% MISS, dmp far slew +48.5 ps +22.0% MISS
- buf_8 A->X on met2_w0p14_l2000, input rise at 12.9505 ns: prima's driver voltage moves 26.8 mV against the rise in one step, prima far slew +21.8 ps +5.3% MISS
- buf_8 A->X on met2_w0p14_l2000, input fall at 12.9505 ns: prima's driver voltage moves 27.5 mV against the fall in one step, prima driver delay +983.5 ps +46.6% MISS, prima far arrival +954.8 ps +42.7% MISS, prima far slew +1110.6 ps +340.7% MISS
- buf_8 A->X on met2_w0p14_l2000, input rise at 1.5 ns: prima driver delay -14.6 ps -5.9% MISS
- buf_8 A->X on met2_w0p42_l2000, input fall at 2.17792 ns: prima's driver voltage moves 22.4 mV against the fall in one step
- buf_8 A->X on met2_w0p42_l2000, input rise at 12.9505 ns: prima's driver voltage moves 13.6 mV against the rise in one step
- buf_8 A->X on met2_w0p42_l2000, input fall at 1.5 ns: prima's driver voltage moves 13.4 mV against the fall in one step
- nor3_1 A->Y on met1_w0p14_l100, input rise at 7.40589 ns: prima driver delay -939.2 ps -3851.9% MISS, prima far arrival -939.2 ps -3764.6% MISS
- nor3_1 A->Y on met1_w0p14_l500, input rise at 7.40589 ns: prima driver delay -806.5 ps -101.8% MISS, prima far arrival -806.6 ps -100.5% MISS
- nor3_1 A->Y on met1_w0p14_l2000, input rise at 1.28769 ns: prima driver delay -81.8 ps -8.4% MISS, prima far arrival -78.7 ps -7.0% MISS, dmp far slew +45.9 ps +5.2% MISS
- nor3_1 A->Y on met1_w0p14_l2000, input rise at 1.5 ns: prima driver delay -81.0 ps -7.7% MISS, prima far arrival -80.0 ps -6.7% MISS, dmp far slew +55.4 ps +6.0% MISS
- nor3_1 A->Y on met1_w0p42_l100, input rise at 7.40589 ns: prima driver delay -917.2 ps -1862.1% MISS, prima far arrival -917.2 ps -1854.6% MISS
- nor3_1 A->Y on met2_w0p14_l100, input rise at 7.40589 ns: prima driver delay -960.3 ps -77736.2% MISS, prima far arrival -960.3 ps -54273.0% MISS
- nor3_1 A->Y on met2_w0p14_l500, input rise at 7.40589 ns: prima driver delay -818.3 ps -111.5% MISS, prima far arrival -818.3 ps -110.1% MISS
- nor3_1 A->Y on met2_w0p14_l2000, input rise at 1.5 ns: prima driver delay -81.3 ps -8.0% MISS, prima far arrival -80.4 ps -7.0% MISS, dmp far slew +44.1 ps +5.1% MISS
- nor3_1 A->Y on met2_w0p42_l100, input rise at 7.40589 ns: prima driver delay -944.3 ps -4997.5% MISS, prima far arrival -944.3 ps -4948.8% MISS
- nor3_1 B->Y on met1_w0p14_l100, input rise at 7.40589 ns: prima driver delay -791.9 ps -2366.7% MISS, prima far arrival -791.9 ps -2407.4% MISS
- nor3_1 B->Y on met1_w0p14_l500, input rise at 7.40589 ns: prima driver delay -668.7 ps -87.4% MISS, prima far arrival -668.7 ps -86.3% MISS
- nor3_1 B->Y on met1_w0p14_l2000, input rise at 1.28769 ns: prima driver delay -80.4 ps -8.3% MISS, prima far arrival -77.3 ps -6.9% MISS, dmp far slew +47.0 ps +5.4% MISS
- nor3_1 B->Y on met1_w0p14_l2000, input rise at 1.5 ns: prima driver delay -78.0 ps -7.4% MISS, prima far arrival -77.1 ps -6.4% MISS, dmp far slew +56.8 ps +6.2% MISS
- nor3_1 B->Y on met1_w0p42_l100, input rise at 7.40589 ns: prima driver delay -891.6 ps -12967.6% MISS, prima far arrival -891.6 ps -13358.0% MISS
- nor3_1 B->Y on met2_w0p14_l100, input rise at 7.40589 ns: prima driver delay -812.3 ps -1394.1% MISS, prima far arrival -812.3 ps -1407.0% MISS
- nor3_1 B->Y on met2_w0p14_l500, input rise at 7.40589 ns: prima driver delay -681.0 ps -96.6% MISS, prima far arrival -681.0 ps -95.3% MISS
- nor3_1 B->Y on met2_w0p14_l2000, input rise at 1.5 ns: prima driver delay -77.4 ps -7.7% MISS, prima far arrival -76.5 ps -6.7% MISS, dmp far slew +45.2 ps +5.2% MISS
- nor3_1 B->Y on met2_w0p42_l100, input rise at 7.40589 ns: prima driver delay -910.2 ps -2313.1% MISS, prima far arrival -910.2 ps -2324.0% MISS
- nor3_1 C->Y on met1_w0p14_l100, input rise at 7.68791 ns: prima driver delay -874.5 ps -714.1% MISS, prima far arrival -874.5 ps -717.4% MISS
- nor3_1 C->Y on met1_w0p14_l500, input rise at 7.68791 ns: prima driver delay -623.4 ps -85.3% MISS, prima far arrival -623.5 ps -84.1% MISS
- nor3_1 C->Y on met1_w0p14_l2000, input rise at 1.28769 ns: prima driver delay -81.8 ps -8.5% MISS, prima far arrival -78.7 ps -7.1% MISS, dmp far slew +48.4 ps +5.5% MISS
- nor3_1 C->Y on met1_w0p14_l2000, input rise at 1.5 ns: prima driver delay -79.3 ps -7.6% MISS, prima far arrival -78.3 ps -6.6% MISS, dmp far slew +58.8 ps +6.4% MISS
- nor3_1 C->Y on met1_w0p42_l100, input rise at 7.68791 ns: prima driver delay -854.1 ps -917.6% MISS, prima far arrival -854.1 ps -919.6% MISS
- nor3_1 C->Y on met1_w0p42_l500, input fall at 1.5 ns: prima driver delay +101.1 ps +5.8% MISS, prima far arrival +100.9 ps +5.8% MISS
- nor3_1 C->Y on met1_w0p42_l2000, input fall at 7.68791 ns: prima driver delay +458.1 ps +6.2% MISS, prima far arrival +456.9 ps +6.1% MISS
- nor3_1 C->Y on met2_w0p14_l100, input rise at 7.68791 ns: prima driver delay -888.6 ps -592.3% MISS, prima far arrival -888.6 ps -594.4% MISS
- nor3_1 C->Y on met2_w0p14_l100, input rise at 1.5 ns: prima driver delay -27.4 ps -15.4% MISS, prima far arrival -27.4 ps -15.4% MISS
- nor3_1 C->Y on met2_w0p14_l500, input rise at 7.68791 ns: prima driver delay -637.3 ps -95.4% MISS, prima far arrival -637.3 ps -94.1% MISS
- nor3_1 C->Y on met2_w0p14_l2000, input rise at 1.5 ns: prima driver delay -78.7 ps -7.9% MISS, prima far arrival -77.8 ps -6.8% MISS, dmp far slew +46.9 ps +5.4% MISS
- nor3_1 C->Y on met2_w0p42_l100, input rise at 7.68791 ns: prima driver delay -873.9 ps -677.3% MISS, prima far arrival -873.9 ps -678.3% MISS
- nor3_1 C->Y on met2_w0p42_l100, input rise at 1.5 ns: prima driver delay -15.0 ps -8.1% MISS, prima far arrival -15.0 ps -8.1% MISS
- nor3_1 C->Y on met2_w0p42_l500, input fall at 1.5 ns: prima driver delay +98.5 ps +6.0% MISS, prima far arrival +98.3 ps +6.0% MISS
- nor3_1 C->Y on met2_w0p42_l2000, input fall at 7.68791 ns: prima driver delay +417.9 ps +6.0% MISS, prima far arrival +416.6 ps +5.9% MISS

sta: FAIL, 526 of 576 rows within 5 percent or 2 ps on driver delay, far arrival and far slew with the guards held (within bound: prima 439, dmp 521, ccs_ceff 514), 45 prima trace guard failures, 0 axis guard failures, 6 proven prima keys, 5 pin slew keys; report in build/reports/sta_sweep.md; cpu 1531.7 s, wall 1212 s
