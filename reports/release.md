# Release build

Written by `make release JOBS=5 KIT=sky130A` at commit 3d6dccb on sky130A, corner tt, with 5 workers, from 2026-12-23T18:50:34Z to 2026-12-23T19:05:44Z. Each cell is characterised alone by `obwire lib`, and its cost is the CPU time of that command and every process under it.

## Characterisation

| Cell | CPU-minutes | Wall time (s) | obwire lib |
|---|---:|---:|---|
| sky130_fd_sc_hd__buf_8 | 4.1 | 132 | written |
| sky130_fd_sc_hd__nor3_1 | 3.6 | 78 | written |
| sky130_fd_sc_hd__inv_1 | 1.4 | 47 | written |
| sky130_fd_sc_hd__nand2_1 | 2.1 | 40 | written |
| sky130_fd_sc_hd__a21oi_2 | 5.4 | 108 | written |
| all 5 cells | 16.5 | 406 | |

## Steps

| Step | Exit code |
|---|---:|
| obwire lib, cell by cell | 0 |
| obwire wires | 0 |
| obwire reduce | 0 |
| obwire check all | 0 |
| signoff run signoff/release.toml | 0 |

## Sign-off

The verdict of each check and of the whole run, from signoff's report.json:

```
PASS  lock       1 of 1 items passed
PASS  logic      5 of 5 items passed
PASS  liberty    19 of 19 items passed
PASS  arcs       113 of 113 items passed
PASS  reference  1 of 1 items passed
N/A   spec       the configuration has no [[spec]] row or [[bench]]
N/A   rebuilt    no [[rebuilt]] view is listed
N/A   goals      no [[goal]] has a bound
PASS  faults     7 of 7 items passed
SIGNOFF PASS, without the release bars
```
