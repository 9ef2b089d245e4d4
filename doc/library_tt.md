# Whole library at TT

`make library` ran in a clean clone of commit 65dd15f on 2026-12-20, from an empty build folder, and ended with exit code 0 after 2905 s. A CI run of commit 45be72d shared the machine for the last 35 minutes of it. The library is the six cells of `cells/library.txt`, each whole: DHLx2, DFFHQNx1, DFFLQx4, INVx1, NOR2xp33 and BUFx2. The figures below are read from the files that run wrote (its Liberty, `constraint_check.txt`, `fit_report.md`, the SDC and signoff's `report.json`).

| step | runs | wall time |
|---|---|---|
| `char` | 3927 done, 424 from the cache | 757 s |
| `stress`, four shift sets | 31 | under a minute |
| `age` with the fit and its check | 3670 done, 420 from the cache | 1525 s |
| `check`, fresh and aged | 44 points each | |

Runs a search: 4.25 fresh (854 searches) and 3.54 aged.

## Per cell

The arc error is the worst over signoff's delay and slew items of the cell (one grid point, one point between grid points and the sharp bends), against the bound of 5 % or 2 ps. The check difference is the largest between a table and our own full-prefix search, against 2 ps. The fit columns give the worst error at the unseen points of the paper's form and of the form with a slew term, over both edges of every arc.

| cell | arc error fresh | arc error aged | check fresh | check aged | fit, paper's form | fit, slew term | derate |
|---|---|---|---|---|---|---|---|
| DHLx2 | 1.05 % (0.41 ps) | 1.14 % (0.48 ps) | 0.25 ps | 0.25 ps | -14.61 % (D to Q fall, left out) | -2.82 % | 1.1869 |
| DFFHQNx1 | 1.22 % (0.28 ps) | 1.21 % (0.29 ps) | 1.50 ps | 1.75 ps | -3.15 % | -2.34 % | 1.0832 |
| DFFLQx4 | 0.40 % (1.70 ps) | 0.57 % (2.57 ps) | 1.50 ps | 1.75 ps | -4.18 % | -1.20 % | 1.1344 |
| INVx1 | 2.52 % (1.33 ps) | 2.60 % (1.37 ps) | | | -14.93 % (rise, left out) | +7.20 % | 1.3014 |
| NOR2xp33 | 1.76 % (0.33 ps) | 1.94 % (0.42 ps) | | | -14.26 % (B to Y rise, left out) | -11.49 % | 1.3608 |
| BUFx2 | 1.32 % (0.51 ps) | 1.26 % (0.53 ps) | | | -10.40 % (fall, left out) | -3.08 % | 1.1899 |

The largest check differences of the flops lie at the point between grid points of a pulse table: the DFFHQNx1 high pulse and the DFFLQx4 low pulse, both with D high (DFFLQx4 aged 64.625 ps in the table against 62.875 ps direct). The DFFLQx4 arc error of 2.57 ps is its aged rise slew at 184.32 fF and a 40 ps input slew, 451.5 ps in the table against 454.1 ps in ngspice. The five arcs and edges that the fit leaves out are those listed in `signoff/pending` before this run, and the DFFLQx4 CLK to Q arc passes in both forms on the shift sets of this run. Two uneven DFFLQx4 shift sets with loads past 100 fF, added to the check later, fail it in the paper's form on both edges (`doc/fit.rst`).

At SP 0.5 every PMOS of DFFLQx4 is fully stressed in some state and relaxed in the others, with a duty cycle of 0.25 or 0.5, and every shift comes out at 27.32 mV, because xi(0.25) equals xi(0.5).

## Signoff

| configuration | verdict | open items |
|---|---|---|
| `signoff/fresh.toml` | SIGNOFF OPEN | `liberty:ss/present`, `liberty:ff/present` |
| `signoff/aged.toml` | SIGNOFF OPEN | `liberty:ss/present`, `liberty:ff/present` |

Every other check passed: lock, logic (6 cells), liberty (22 of 24 items, the two open ones being the corners), arcs (96 of 96) and, for the fresh library, the kit reference with a median error of 3.94 % on delays and slews. Constraints lie 13.7 % from the kit's at the median, which signoff notes and does not judge. The aged configuration is not compared with the kit, because the kit has no aged tables. The SS and FF corners are not built, and their rows stand in `signoff/pending`.
