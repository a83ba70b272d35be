# Release build

Written by `make release JOBS=3 KIT=sky130A` at commit ccca19b on sky130A, corner tt, with 3 workers, from 2026-12-23T17:12:19Z to 2026-12-23T17:20:18Z. Each cell is characterised alone by `obwire lib`, and its cost is the CPU time of that command and every process under it.

## Characterisation

| Cell | CPU-minutes | Wall time (s) | obwire lib |
|---|---:|---:|---|
| sky130_fd_sc_hd__buf_8 | 3.6 | 116 | written |
| sky130_fd_sc_hd__nor3_1 | 3.0 | 75 | written |
| all 2 cells | 6.6 | 191 | |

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
PASS  logic      2 of 2 items passed
PASS  liberty    10 of 10 items passed
PASS  arcs       45 of 45 items passed
PASS  reference  1 of 1 items passed
N/A   spec       the configuration has no [[spec]] row or [[bench]]
N/A   rebuilt    no [[rebuilt]] view is listed
N/A   goals      no [[goal]] has a bound
PASS  faults     7 of 7 items passed
SIGNOFF PASS, without the release bars
```
