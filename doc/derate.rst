Derates and path checks
=======================

``gatewear derate`` turns the fresh and the aged library into late cell
derates for OpenSTA, one line per cell and input edge::

    bin/gatewear derate -fresh lib/fresh -aged lib/aged10y -sdc lib/age10y.sdc

At every point of every delay table the ratio is the aged delay, plus the
increase that the cell's aged output slew causes in the stage it drives, over
the fresh delay. That increase (the slew term) is read from our own fresh
INVx1 tables as a reference receiver at the same load: the INVx1 delay at the
cell's aged output transition less the one at its fresh output transition,
taken as zero when the aged edge is faster. Each line holds the greatest ratio
of its edge, and a ratio below 1 is written as 1, because ageing may not make
a path faster in a late check. The tables come from the ``CELL.result`` files
beside the two libraries.

OpenSTA picks a cell-delay derate by the arc's input transition, not its
output. A scratch run on the flop-to-flop design showed it: with
``-rise 2.0`` on INVx1, the A rise to Y fall delay went from 8.4984 to
16.9967 ps, and with ``-fall 3.0`` on NOR2xp33 the A fall to Y rise delay
went from 13.83 to 41.50 ps. So the ``-rise`` line of an inverter comes from
its ``cell_fall`` table, both tables of a rising-edge flop go to its
``-rise`` line, and a falling-edge flop has a ``-fall`` line only. Each line
names the arc and point that set it:

.. code-block:: tcl

    # INVx1_ASAP7_75t_R fall: A to Y cell_rise at 320 ps and 0.72 fF, delay ratio 1.301447, slew term 0.4653 ps, ratio 1.313093
    set_timing_derate -late -cell_delay -fall 1.313093 [get_lib_cells gatewear_path_tt/INVx1_ASAP7_75t_R]

Each merged library gets its own SDC file beside the one named: the flops and
latches ``age10y.sdc`` (library ``gatewear_tt``), the gates ``age10y_path.sdc``
(``gatewear_path_tt``) and the clock gate ``age10y_icg.sdc``
(``gatewear_icg_tt``). A user who reads our flops beside another library's
gates reads ``gatewear_tt.lib`` and ``age10y.sdc`` alone, and no cell name is
defined twice.

A cell in one library only, tables on different grids, a missing delay or
transition table, a delay that is not a positive number, a result that cannot
be read and a fresh library without INVx1 stop the command with a message
naming the input.

Setup and hold do not age through a delay derate, because
``-cell_delay`` scales delay arcs only. The aged library carries its own
setup, hold and pulse tables from aged runs, and it is what covers them.

Derates for one design
----------------------

The greatest ratio of a cell usually sits at a corner of its tables that a
given design never reaches (the gates at a 320 ps input slew), so the default
lines are loose. ``-design REPORT`` restricts each cell's ratio to the slews
and loads that the design uses. The report comes from OpenSTA, run on the
design with the fresh libraries, its SDC and ``sta/report_arcs.tcl``, which
writes ``report_dcalc`` of every delay arc of every instance:

.. code-block:: tcl

    read_liberty lib/fresh/tt/gatewear_tt.lib
    read_liberty lib/fresh/tt/gatewear_path_tt.lib
    read_verilog design.v
    link_design top
    read_sdc design.sdc
    set report_arcs_file arcs.txt
    source sta/report_arcs.tcl

Then ``gatewear derate ... -design arcs.txt`` takes, for each cell and input
edge, the greatest ratio over the lookups that OpenSTA made in the design, at
their input slew and load, interpolated in the tables as OpenSTA does (straight
lines past the ends of an index). A cell of our libraries that the design
does not use keeps its line over the whole tables, and the SDC says so.
Lookups of other libraries are counted and left out. A cell of one of our
library names that the fresh library does not hold, an arc that the cell
lacks, and any line that is not of ``report_dcalc``'s shapes stop the
command.

The designs
-----------

``tests/cases/flop2flop/`` holds two designs, each as a Verilog netlist, an
SDC (an ideal 1 GHz clock with a 20 ps edge) and a SPICE deck of the same
circuit:

=========== ====================================================== ====================================
design      cells                                                  libraries read by OpenSTA
=========== ====================================================== ====================================
``f2f``     launch DFFHQNx1, INVx1, NOR2xp33 (B low), capture      ``gatewear_tt``, ``gatewear_path_tt``
``mixed``   launch DFFHQNx1 driving three INVx1, BUFx2, capture    ``gatewear_tt``, the kit's INVBUF
=========== ====================================================== ====================================

In ``mixed`` the gates come from the kit's INVBUF Liberty, read in place, and
their netlists stay fresh in the aged ngspice run, as a fresh library's gates
would be. The decks include the prepared kit netlists for the fresh run and
the aged netlists that ``gatewear age`` wrote (``build/aged/tt/CELL.sp``) for
our cells in the aged one. The clock follows the kit's driver waveform for
20 ps, and the arrival is measured from CLK at half swing to capture/D at
half swing, rising and falling.

``tests/cases/flop2flop/check_paths.tcl -design NAME`` runs OpenSTA with the
fresh library, the aged library, the fresh library with the default SDC, and
the fresh library with SDC files that ``gatewear derate -design`` wrote from
the design's own report. It runs ngspice fresh and aged, and fails on any
OpenSTA warning or error and on a miss of any of:

* the OpenSTA arrival at capture/D within 10 % of ngspice, fresh and aged,
  rising and falling,
* the derated fresh arrival not below the aged arrival, both in OpenSTA, with
  either SDC,
* derated over fresh arrival in OpenSTA at least aged over fresh arrival in
  ngspice, with either SDC, so that the 10 % allowance of the first check is
  not charged twice (design review R11).

Two faults of ``signoff/ci_aged.toml`` plant a bug in the derate writer and
write the SDC again. ``least_ratio`` keeps the least ratio instead of the
greatest, and the flop-to-flop bound fails. ``slew_term`` leaves out the slew
term, and the mixed design's bound fails with the design's derates.

Figures are recomputed by hand. ``derate_hand.tcl`` reads the INVx1 and
DFFHQNx1 tables out of both Liberty files with its own parser, adds the slew
term from its own interpolation in the INVx1 tables, and must find every line
of both cells (ratio within 1e-5, and the same arc, table and point). Given
a design's report, it reads the lookups out of it with its own parser and
checks the SDC restricted to that design in the same way, on both designs.
``discriminates.tcl`` shows it failing with a doubled ratio, with the INVx1
rise and fall lines exchanged, with the slew term left out, with the aged
INVx1 tables swapped, with the DFFHQNx1 ratio of the flop-to-flop design's
own SDC doubled, and with the slew and load of that design's report
exchanged. ``arrival_hand.tcl`` takes the slews and loads of
OpenSTA's own report of ``f2f``, interpolates each stage delay with its own
bilinear lookup, and must sum to OpenSTA's arrival within 0.01 ps. The design
report's reader is tested on a report that OpenSTA wrote for ``f2f``
(``tests/fixtures/derate/f2f_arcs.txt``), and on garbled copies of it.

Results
-------

The figures come from the CI run of commit c367d2e on a clean clone
(``.ci/run``, empty HOME, 36.8 minutes, all three configurations
``SIGNOFF PASS``).

===================== ===== ====== ========================================== =========
cell                  edge  derate set by                                     slew term
===================== ===== ====== ========================================== =========
BUFx2_ASAP7_75t_R     rise  1.1582 A to Y cell_rise at 5 ps and 92.16 fF      15.01 ps
BUFx2_ASAP7_75t_R     fall  1.1938 A to Y cell_fall at 320 ps and 1.44 fF     0.28 ps
DFFHQNx1_ASAP7_75t_R  rise  1.1330 CLK to QN cell_rise at 5 ps and 46.08 fF   12.00 ps
DHLx2_ASAP7_75t_R     rise  1.1519 D to Q cell_rise at 5 ps and 92.16 fF      15.03 ps
DHLx2_ASAP7_75t_R     fall  1.1899 D to Q cell_fall at 320 ps and 1.44 fF     0.23 ps
INVx1_ASAP7_75t_R     rise  1.0026 A to Y cell_fall at 10 ps and 0.72 fF      0
INVx1_ASAP7_75t_R     fall  1.3131 A to Y cell_rise at 320 ps and 0.72 fF     0.47 ps
NOR2xp33_ASAP7_75t_R  rise  1.0030 B to Y cell_fall at 20 ps and 0.36 fF      0
NOR2xp33_ASAP7_75t_R  fall  1.3682 A to Y cell_rise at 320 ps and 0.36 fF     0.27 ps
===================== ===== ====== ========================================== =========

NBTI weakens the pull-up alone, so the edges differ widely. An inverter's
falling output (its ``-rise`` line) barely ages, while its rising output ages
by 30 % at a slow input. The slew terms of 12 to 15 ps sit at the largest
loads, where INVx1 is read at 46 to 92 fF, at and past the end of its own load
index.

The arrival at capture/D, with the pessimism of each derated arrival over the
aged one:

================================= ========== ========== ========== ==========
                                  f2f rise   f2f fall   mixed rise mixed fall
================================= ========== ========== ========== ==========
OpenSTA, fresh library            76.27 ps   76.76 ps   92.48 ps   91.35 ps
ngspice, fresh netlists           71.21 ps   71.49 ps   86.47 ps   86.44 ps
error                             +7.11 %    +7.36 %    +6.95 %    +5.69 %
OpenSTA, aged library             81.17 ps   80.67 ps   95.65 ps   95.66 ps
ngspice, aged netlists            75.74 ps   74.89 ps   89.53 ps   90.52 ps
error                             +7.17 %    +7.72 %    +6.84 %    +5.68 %
derated, whole tables             88.56 ps   86.93 ps   100.73 ps  99.62 ps
pessimism, whole tables           +9.11 %    +7.76 %    +5.32 %    +4.14 %
derated, the design's points      81.73 ps   81.62 ps   96.91 ps   95.79 ps
pessimism, the design's points    +0.69 %    +1.18 %    +1.32 %    +0.14 %
aged over fresh, ngspice          1.0636     1.0475     1.0354     1.0472
derated over fresh, whole tables  1.1611     1.1326     1.0893     1.0905
derated over fresh, design        1.0715     1.0634     1.0479     1.0486
================================= ========== ========== ========== ==========

The "rise" and "fall" columns are the edges at capture/D. In ``mixed`` a
falling capture/D follows a rising QN, whose slower aged edge makes the kit's
INVx1 and BUFx2 slower. The design's line of DFFHQNx1 carries a slew term of
0.48 ps at its lookup and keeps only 0.13 ps over the aged arrival. Without
the slew term that path misses by 0.35 ps, which is what the ``slew_term``
fault shows. The hand checks gave 1.313093 and 1.002605 for INVx1 and 1.132988 for DFFHQNx1, equal
to the SDC, and 76.2717 and 76.7554 ps against OpenSTA's 76.2715 and
76.7556 ps.

Limits of the rule
------------------

* INVx1 stands in for every receiver. A receiver that is more sensitive to its
  input slew than INVx1 at that load (a stacked gate such as NOR2xp33, or a
  gate driving a much larger load than the stage before it) can take more
  than the slew term allows. The design's derates then have little to spare,
  0.56 to 0.95 ps on ``f2f``, where NOR2xp33 receives INVx1's output.
* The slew term covers one stage. The receiver's own output slew also ages a
  little and moves the stage after it, which no line covers.
* At the largest loads INVx1 is extrapolated past its load index, so the slew
  term there (12 to 15 ps) is a straight-line estimate, and it sets the rise
  lines of DFFHQNx1, DHLx2 and BUFx2.
* ``sta/report_arcs.tcl`` calls ``report_dcalc`` for every input and output
  pin pair of every instance, which is quick on these designs and has not
  been timed on a large one. The reader accepts only the line shapes of
  OpenSTA 3.1.0, so another release may stop it until the shapes are added.
