# Extracted wires against the tech LEF

Written by `obwire check extraction` from commit 2667c7d. Extracted R is drv to far through the segment resistors of Magic's `.res.ext`, and C is the net capacitance of its `.ext`, both as read back from the written SPEF. The hand calculation uses RPERSQ, CPERSQDIST and EDGECAPACITANCE of the nominal tech LEF. The min and max tech LEFs give the range. Bounds: 1 percent on R, 2 percent on C. The same bounds hold each segment's R to its own length and each node's C to its share of the net C by the lengths of its segments.

| Wire | R (ohm) | LEF R | R error | LEF R range | C (fF) | LEF C | C error | LEF C range | |
|---|---:|---:|---:|---|---:|---:|---:|---|---|
| met1_w0p14_l100 | 89.28 | 89.29 | -0.010 % | 75.00 to 103.57 | 8.486 | 8.486 | +0.007 % | 8.486 to 8.486 | pass |
| met1_w0p14_l500 | 446.42 | 446.43 | -0.002 % | 375.00 to 517.86 | 42.386 | 42.383 | +0.007 % | 42.383 to 42.383 | pass |
| met1_w0p14_l2000 | 1785.71 | 1785.71 | -0.000 % | 1500.00 to 2071.43 | 169.510 | 169.497 | +0.007 % | 169.497 to 169.497 | pass |
| met1_w0p42_l100 | 29.76 | 29.76 | -0.010 % | 25.00 to 34.52 | 9.231 | 9.230 | +0.007 % | 9.230 to 9.230 | pass |
| met1_w0p42_l500 | 148.81 | 148.81 | -0.002 % | 125.00 to 172.62 | 46.018 | 46.015 | +0.007 % | 46.015 to 46.015 | pass |
| met1_w0p42_l2000 | 595.24 | 595.24 | -0.000 % | 500.00 to 690.48 | 183.969 | 183.956 | +0.007 % | 183.956 to 183.956 | pass |
| met2_w0p14_l100 | 89.28 | 89.29 | -0.010 % | 75.00 to 103.57 | 7.808 | 7.800 | +0.103 % | 7.800 to 7.800 | pass |
| met2_w0p14_l500 | 446.42 | 446.43 | -0.002 % | 375.00 to 517.86 | 38.996 | 38.956 | +0.103 % | 38.956 to 38.956 | pass |
| met2_w0p14_l2000 | 1785.71 | 1785.71 | -0.000 % | 1500.00 to 2071.43 | 155.951 | 155.790 | +0.103 % | 155.790 to 155.790 | pass |
| met2_w0p42_l100 | 29.76 | 29.76 | -0.010 % | 25.00 to 34.52 | 8.319 | 8.295 | +0.285 % | 8.295 to 8.295 | pass |
| met2_w0p42_l500 | 148.81 | 148.81 | -0.002 % | 125.00 to 172.62 | 41.467 | 41.349 | +0.286 % | 41.349 to 41.349 | pass |
| met2_w0p42_l2000 | 595.24 | 595.24 | -0.000 % | 500.00 to 690.48 | 165.772 | 165.299 | +0.286 % | 165.299 to 165.299 | pass |

The min and max tech LEFs carry the nominal capacitance coefficients, so only R has a range.

extraction: PASS, 12 wires within 1 % of hand R and 2 % of hand C from the nominal tech LEF, on the whole wire and on each segment and node
