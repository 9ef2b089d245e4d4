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

RESULTS
