Gate-level fit
==============

``gatewear age`` also fits the gate-level delay form of "A Novel Gate-Level
NBTI Delay Degradation Model with Stacking Effect" (Section 3.2, equation 15)
to every delay arc and output edge:

    aged delay = t0 + sum over PMOS of (g_i t0 + h_i) dVth_i

t0 is the fresh delay that a timing tool reads from the fresh library, and
each PMOS has its own pair g_i, h_i. We also fit a form with a slew term,
(g_i t0 + h_i + k_i s) dVth_i, where s is the input slew, because the paper's
form ties the increase to t0 alone, and t0 mixes slew and load, which age
differently.

The fit
-------

Each PMOS of the cell is shifted alone by 30 mV (every other PMOS keeps a
source of 0 V) at slews 10, 40 and 160 ps by loads 1.44, 5.76 and 23.04 fF.
The delay change over 30 mV gives one slope per point, and g_i, h_i (and k_i)
are least squares (tcllib ``math::linearalgebra::leastSquaresSVD``) of the
nine slopes against t0 (and the slew). t0 at the fit points is a direct fresh
run. The fit table ``lib/aged10y/tt/fit_table.txt`` has one row per cell, arc,
edge and PMOS with both forms, and its first line names the command.

The check on unseen points
--------------------------

The fit is checked where it was never fitted: at slews 7, 28, 113 and 240 ps
by loads 1.0, 4.1, 16.3 and 35 fF (2.0 fF instead of 1.0 for DHLx2, whose
load index starts at 1.44 fF), with six shift sets:

========== ===============================================================
set        shifts
========== ===============================================================
shifts     the library's own ten-year shifts at SP 0.5 (27.3 mV)
shifts5y   five years at SP 0.5
shifts20y  twenty years at SP 0.5
shifts_d09 ten years with D high 90 % of the time, where the shifts differ
random1    each PMOS uniform from 0 to twice its ten-year shift, seed 1
random2    the same with seed 2
========== ===============================================================

A shift set may also carry points of its own (``point CELL RELATED PIN SLEW
LOAD`` lines beside its ``shift`` lines). Such a set is run only on the cells
and arcs it names and only at those points, each with a fresh and an aged
direct run, and the fit report lists every one of its points. ``make library``
adds two such sets of DFFLQx4, ``tests/cases/fit/dfflqx4_uneven1.tcl`` and
``dfflqx4_uneven2.tcl``, in which each PMOS lies between 0 and twice its
ten-year shift and the largest loads go far past the check's own 35 fF.

The prediction takes t0 from the fresh table by bilinear interpolation, as a
user of the fit would, and must lie within 5 % or 2 ps, whichever is larger,
of a direct run on the aged netlist with that shift set. An arc and edge that
misses at any point in either form is left out of the fit table and stands on
``signoff/pending`` with its worst error. ``age`` then reads the written table
back and checks it once more on every point, and fails when a written arc
misses, so CI fails on it. The worst error over every point is printed.

Because ageing moves a delay by a few percent, the 5 % bound cannot see a fit
that is off by a factor of 2. ``tests/cases/fit/compare_pair.tcl`` therefore
recomputes the pair of DFFHQNx1 M23 (the QN pull-up) on CLK to QN rise from
the hand-written deck ``dffhqnx1_m23.sp``, which runs fresh and M23-shifted
copies of the cell at all nine fit points, with its own least squares written
out. g and h must agree within 5 %. ``tests/cases/fit/discriminates.tcl``
shows the check failing with the pair doubled and with the pair read from the
fall edge.

The increase itself (aged less fresh) is reported at every unseen point and
not held to a bound: the predicted increase over t0 is compared with the
direct aged run less the direct fresh run.

The traditional estimate
------------------------

The traditional estimate puts the worst shift of the cell on every PMOS. We
evaluate it in the paper's form and compare its increase with the same form
at each PMOS's own shift (as the paper's Table 2 does) and with the direct
run. At SP 0.5 every PMOS of the sample cells carries the same shift, so the
two estimates are the same there, and the report gives the overestimate only
for the sets whose shifts differ (D 0.9 and the two random sets).
``tests/cases/fit/traditional.tcl`` compares the estimate for DFFHQNx1 CLK to
QN rise at 28 ps and 4.1 fF, with the worst D 0.9 shift on every PMOS, with a
second run that puts that shift on every PMOS, within 25 % of the increase,
and fails when the estimate is doubled.

Results on the sample cells at TT
---------------------------------

The figures below come from the CI run of commit dcc1459 on a clean clone
(``.ci/run``, empty HOME), with the five cells of ``cells/sample.txt``.
``doc/fit_tt.md`` is the fit report that run wrote, and
``doc/fit_histograms.png`` was drawn from its data by ``doc/fit_histograms.gp``
(gnuplot), as ``tests/run`` draws it.

======================================== ================== ==================
figure                                   paper's form       with slew term
======================================== ================== ==================
worst error on unseen points             -14.93 %           -11.49 %
arcs and edges beyond 5 % or 2 ps        5 of 14            3 of 14
worst error on the 9 that pass both      -3.90 %            -3.12 %
DFFHQNx1 CLK to QN rise, increase error  +121.1 %           -22.8 %
pair of M23 against the hand deck        g -0.04 %,         (not checked)
                                         h +0.16 %
======================================== ================== ==================

Both forms keep the aged delay of the flop and the latch close, but only the
form with a slew term follows the increase. The paper's form misses it by more
than 100 % at the slow corners of most arcs, as the scratch probe of the
design review found (119 % on DFFHQNx1 CLK to QN rise at 240 ps and 1 fF,
121.1 % here). The slew term predicts the aged delay better on ten of the
fourteen arcs and edges.

Five arcs and edges miss and are left out of the fit table, each on
``signoff/pending`` with its worst error: the falling edges of BUFx2 and of
DHLx2 D to Q, where only the paper's form misses, and the rising edges of
INVx1 and NOR2xp33, where both forms miss. On the single-stage gates the
misses come at the slow input slews and small loads (INVx1 rise at 240 ps and
1.0 fF with the ten-year set: -13.2 % with the paper's form, -5.9 % with the
slew term). There t0 itself, read from the fresh table, lies 2.4 % below a
direct fresh run (39.65 ps against 40.62 ps), which takes up half the bound
before ageing is counted.

The two uneven DFFLQx4 sets were run in ``make library`` at commit 331fe81.
It took every other run from the cache of an earlier whole-library run in the
same build folder, so ``age`` ran 4 decks and read 4082 from the cache. The paper's
form misses at both of their points on both edges of CLK to Q, while the slew
term holds:

=============== ========== ========= ====== ====== ================= ================
set             slew, load edge      fresh  aged   paper's form      slew term
=============== ========== ========= ====== ====== ================= ================
dfflqx4_uneven1 81.6 ps,   cell_rise 221.53 255.29 270.47 (+5.94 %)  251.74 (-1.39 %)
                117.53 fF  cell_fall 195.44 206.41 231.71 (+12.26 %) 206.16 (-0.12 %)
dfflqx4_uneven2 276.2 ps,  cell_rise 268.82 303.04 321.69 (+6.16 %)  301.56 (-0.49 %)
                133.84 fF  cell_fall 241.90 270.44 290.21 (+7.31 %)  269.83 (-0.23 %)
=============== ========== ========= ====== ====== ================= ================

Delays are in ps, fresh and aged being direct runs. Both points lie five to
six times past the largest fit load (23.04 fF), so the paper's form, whose
increase grows with t0, is extrapolated there and overshoots the direct
increase (49.0 ps predicted against 33.8 ps direct on the rise at the first
point). The other 96 points of each edge, at loads up to 35 fF, pass. Both edges of DFFLQx4 CLK to
Q are therefore left out of the fit table and stand on ``signoff/pending``
with these errors.

The clock gate was fitted in ``make library`` at commit 8ec01b4, on the same
unseen grid and shift sets, and the paper's form misses on all three of its
arcs and edges: CLK to GCLK rise at 1 of 96 points (+5.38 %), CLK to GCLK
fall at 36 (-12.45 %) and the fall under !ENA & !SE at 34 (-13.49 %). The
slew term holds on the first two and misses the third at one point
(-5.04 %). All three are left out of the fit table and stand on
``signoff/pending`` (the report "ICGx2 at TT").

At D 0.9 the shifts of DHLx2 and DFFHQNx1 range only from 27.2 to 29.2 mV,
because the duty-cycle factor is flat (the note "NBTI stress"), and the path
cells do not see D. The traditional estimate there overestimates the
increase by a median of 1.1 % to 4.9 % per arc against the form (6.2 % at
most). With the random sets, where shifts range from 0 to twice the ten-year
value, the median overestimate on the NOR2xp33 rising edges is 14.6 % to
61.5 %, and it reaches several hundred percent on falling edges whose
increases are small. A negative median comes from PMOS whose shift speeds
the arc up, so the worst shift on every PMOS is not always the slowest case.

The paper reports a model error of at most 1.8 % (Table 2, NOR3) and a
traditional overestimate of 29.8 % (NOR2) to 50.0 % (NOR4), for NOR gates and
an inverter in a 90 nm bulk CMOS model, with the error taken at one point a
gate and the shifts from its own stress model. Ours are ASAP7 FinFET cells
with parasitics at 7 nm, with the error taken at 16 unseen points an edge for
each of six shift sets. The model errors are of the same order where the form
holds (within 3.9 %). On our NOR2xp33 the overestimate with the random sets
brackets the paper's NOR2 figure, but our own stress model gives both PMOS of
the stack the same shift at equal input probabilities (the note "Path cells and mapping"),
so there the traditional estimate overestimates nothing.

With the fit, ``age`` ran 2305 runs and took 11.9 minutes of the 27.6-minute
CI run.
