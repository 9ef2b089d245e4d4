# ICGx2 at TT

`make library` ran in a clone of commit 8ec01b4 beside the project on 2026-12-21 and ended with exit code 0 after 1097 s. Its build folder started with a copy of the cache of the project's working folder, so the six earlier cells ran nothing new. The fresh ICGx2 runs had been made by a `gatewear char` of the same code into a scratch folder just before the commit (1862 runs in 543 s), and `char` in the library run took all 6205 of its runs from the cache, since a cached result is keyed by the full deck text. Stress, the aged library, the fit and its check then ran in full for ICGx2: 12 stress runs, and 2032 runs of `age` in 884 s. A CI run of the same commit shared the machine throughout. The figures below are read from the files that run wrote (its Liberty, `constraint_check.txt`, `age_report.md`, `fit_report.md`, the SDC and signoff's `report.json`).

## Hold and setup against the kit

Each entry is our fresh table less the kit's at the same point, over the 49 points of the table, in ps. ENA is searched with SE low and SE with ENA low, and the unconditional tables are the same tables. The rise tables of the holds are the enabling edges, which the latch node decides, and the fall tables the disabling ones.

| pin | table | median | worst | where the worst lies (data, clock slew) | at 20 ps by 20 ps, ours and the kit's |
|---|---|---|---|---|---|
| ENA | hold_rising rise | -0.22 | -11.47 | 320 ps, 5 ps (-47.25 against -35.78) | -21.50, -21.59 |
| ENA | hold_rising fall | -1.93 | -4.80 | 160 ps, 80 ps (-46.00 against -41.20) | -24.00, -20.22 |
| SE | hold_rising rise | -0.27 | -10.99 | 320 ps, 5 ps (-51.25 against -40.26) | -22.00, -21.57 |
| SE | hold_rising fall | -1.95 | -5.26 | 160 ps, 40 ps (-43.25 against -37.99) | -23.75, -23.23 |
| ENA | setup_rising rise | +1.87 | +10.12 | | |
| ENA | setup_rising fall | -0.32 | -8.60 | | |
| SE | setup_rising rise | +2.11 | +8.11 | | |
| SE | setup_rising fall | -0.16 | -5.82 | | |

Judged on GCLK alone, the ENA hold of an enabling edge at 20 ps by 20 ps would sit below -35 ps, where GCLK still stays under 3 mV in a scratch run of the hold probe of this code, with the latch node at 0.41 V. With the latch node it comes to -21.5 ps against the kit's -21.6 ps. Our largest hold differences lie at the slowest data slew with the fastest clock, where our holds come out 11 ps more negative than the kit's.

At slews of 40 ps and below our CLK pulse widths lie within 2.4 ps of the kit's for the enabled low pulse (29.0 to 45.0 ps against 28.6 to 42.8 ps) and within 8.8 ps for the enabled high pulse (14.5 to 31.5 ps against 13.4 to 40.3 ps), and 2.4 to 12.1 ps above the kit's for the disabled low pulse (22.5 to 51.0 ps against 20.1 to 40.3 ps). From 80 ps on the kit's widths equal the slew (80.6, 161.1 and 321.0 ps), while ours keep following the cell (53.8 to 259.8 ps at 80 to 320 ps). CLK to GCLK lies 5.1 % (rise) and 5.0 % (fall) above the kit's at the median. Over ICGx2 and the three gates of its library, signoff put the median error of delays and slews at 3.88 % and that of the constraints at 4.69 %.

## Searches and our own check

The fresh cell has 413 searches (eight constraint tables and three pulse tables) and took 3.58 runs a search, with 315 reference runs: one at each point of a `gate_pass` table and of a hold table, and one at each slew of a pulse table. The aged cell took 3.36 runs a search. `gatewear check` searched one grid point and one point between grid points of every searched table, fresh and aged, 22 points each: the largest difference from the table was 0.5 ps on both sides, against the bound of 2 ps, and the eight unconditional tables equal the largest of their side states entry for entry.

## Ageing

At SP(ENA) 0.5, SP(SE) 0.1 and SP(CLK) 0.5 the fourteen PMOS shift by 27.2 to 29.2 mV after ten years (`lib/stress/shifts.tcl` of the run). The greatest increases of CLK to GCLK are 17.2 ps on the rise and 12.5 ps on the fall, 8.5 % and 21.1 % of the fresh delay. The holds of the aged cell lie 1.25 to 4.75 ps below the fresh ones at the median, and its setups 3.5 to 5.5 ps above. The derate of ICGx2 is 1.2114, set by the CLK to GCLK fall at 320 ps and 1.44 fF, and is written against the clock-gate library (`gatewear_icg_tt`).

The paper's form misses the 5 % or 2 ps bound at unseen points on all three arcs and edges of ICGx2, which are therefore left out of the fit table and stand in `signoff/pending`: CLK to GCLK rise at 1 point (worst +5.38 %), CLK to GCLK fall at 36 (worst -12.45 %), and the fall under !ENA & !SE at 34 (worst -13.49 %). With the slew term the first two pass at every point (-2.21 % and -2.62 %), and the third misses at one point (-5.04 %).

## Signoff

| configuration | verdict | open items |
|---|---|---|
| `signoff/fresh_icg.toml` | SIGNOFF OPEN | `liberty:ss/present`, `liberty:ff/present` |
| `signoff/aged_icg.toml` | SIGNOFF OPEN | `liberty:ss/present`, `liberty:ff/present` |

Every other check passed: lock, logic (4 of 4 cells, the statetable included), liberty (16 of 18 items, the two open ones being the corners) and arcs (69 of 69). signoff checked each hold only for being long enough, as `differs` asks, and noted the high CLK pulse with the gate enabled as not simulated, since no input sequence it allows shows it. The SS and FF corners are not built.
