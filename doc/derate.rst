Derates and path checks
=======================

``gatewear derate`` turns the fresh and the aged library into late cell
derates for OpenSTA, one line per cell and input edge::

    bin/gatewear derate -fresh lib/fresh -aged lib/aged10y -sdc lib/age10y.sdc

At every point of every delay table the ratio is the aged delay, plus the
delay that the cell's aged output slew adds in the stages after it (the slew
term), over the fresh delay. Each line holds the greatest ratio of its edge,
and a ratio below 1 is written as 1, because ageing may not make a path
faster in a late check. The tables come from the ``CELL.result`` files beside
the two libraries.

The slew term follows the aged edge down a chain of our own fresh INVx1 as a
reference receiver. The first stage sees the cell's own load, takes the
cell's fresh and aged output transitions, and adds the INVx1 delay at the
aged transition less the one at the fresh transition. Its two output
transitions then drive the next stage, on the other edge, and so on until the
two transitions differ by less than 0.01 ps or eight stages have been added.
A later stage does not know its load, so it takes the index load of INVx1
whose chain gives the most delay to the end. For each index load we run the
rest of the chain with every stage at that load and keep the load with the
largest sum, then do the same at the next stage. The chain found this way is
never below the best chain held at one load. A faster aged edge adds nothing,
so the term is never below zero.

The chain matters because a slower edge is passed on. Our DFFHQNx1 at 5 ps
and 46.08 fF gives a rising QN of 413.0 ps fresh and 444.3 ps aged in the
samples (the Liberty of the clean CI run of commit 8ec01b4). One INVx1 stage
at 46.08 fF turns that into 12.00 ps of extra delay, and the chain adds
14.76 ps over six stages (46.08, 23.04, 46.08, 23.04, 46.08 and 46.08 fF),
above the chain held at 46.08 fF (``derate-chain-large-load`` in
``tests/unit/derate.test`` computes both). On a path of the kit's gates after a lightly loaded flop the first
stage alone leaves out what the second and third gates lose.

OpenSTA picks a cell-delay derate by the arc's input transition, not its
output. A scratch run on the flop-to-flop design showed it: with
``-rise 2.0`` on INVx1, the A rise to Y fall delay went from 8.4984 to
16.9967 ps, and with ``-fall 3.0`` on NOR2xp33 the A fall to Y rise delay
went from 13.83 to 41.50 ps. So the ``-rise`` line of an inverter comes from
its ``cell_fall`` table, both tables of a rising-edge flop go to its
``-rise`` line, and a falling-edge flop has a ``-fall`` line only. Each line
names the arc and point that set it:

.. code-block:: tcl

    # INVx1_ASAP7_75t_R fall: A to Y cell_rise at 320 ps and 0.72 fF, delay ratio 1.301447, slew term 0.7444 ps over 4 stages, ratio 1.320081
    set_timing_derate -late -cell_delay -fall 1.320081 [get_lib_cells gatewear_path_tt/INVx1_ASAP7_75t_R]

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
Lookups of other libraries are counted and left out.

The report ends with a line that counts its arcs (``Arc count: 10`` for
``f2f``), written by ``sta/report_arcs.tcl`` as it goes. A report without that
line, or whose count differs from the arcs read, stops the command, so a report
cut short at an arc boundary is never taken for a smaller design. So do a
cell of one of our library names that the fresh library does not hold, an
arc that the cell lacks, a negative or non-numeric slew or load, and any line
that is not of ``report_dcalc``'s shapes. A slew or load of zero is an
ordinary lookup, because OpenSTA gives an ideal clock and an undriven input a
slew of 0 and a pin that drives only an output port a load of 0 (as on a
design whose SDC sets neither). On our geometric indexes zero lies exactly
one interval before the first point.

A lookup more than one index interval past either end of a table (above
480 ps on a slew index that ends at 160 and 320 ps) is not taken at its
extrapolated value, which can mean little there. A 100000 ps slew gave
DFFHQNx1 a ratio of 0.93, and the flop would have had no derate. Such a
lookup takes the larger of three ratios: the cell's whole-table ratio for its
edge, the ratio of the aged to the fresh slope of the table's end interval on
that axis, and its own extrapolated ratio. The ratio of two straight lines
moves one way only, from the end of the table toward the slope ratio, so the
first two bound every point beyond the high end. At the low end the fresh
line can approach zero first, which is why the point's own ratio counts too.
Where the point lies past both axes, the other coordinate is held inside its
index for the slope. A table whose fresh delay does not grow along that axis
has no such bound, and the command stops. INVx1 A fall to Y rise at 0.72 fF
shows the rule. At 480 ps, exactly one interval past, the lookup keeps its own
ratio (1.341 without the slew term), and at 520 ps it takes the end slope
ratio, 1.495, where its own is 1.348 and the whole table's is 1.320 (sample
Liberty of commit 8ec01b4). The SDC comment of each cell counts the lookups
past a table, and a line that such a lookup sets says so with both ratios.

The designs
-----------

``tests/cases/flop2flop/`` holds three designs, each as a Verilog netlist, an
SDC (an ideal 1 GHz clock with a 20 ps edge) and a SPICE deck of the same
circuit:

=========== ============================================================ ============================================
design      cells                                                        libraries read by OpenSTA
=========== ============================================================ ============================================
``f2f``     launch DFFHQNx1, INVx1, NOR2xp33 (B low), capture            ``gatewear_tt``, ``gatewear_path_tt``
``mixed``   launch DFFHQNx1 driving three INVx1, BUFx2, capture          ``gatewear_tt``, the kit's INVBUF
``chain``   launch DFFHQNx1, NAND2xp33 (B high), INVx1, NOR2xp33 (B      ``gatewear_tt``, the kit's INVBUF and SIMPLE
            low), INVx1, capture, with an INVx1 side load after the
            first INVx1 and after the NOR2
=========== ============================================================ ============================================

In ``mixed`` and ``chain`` the gates come from the kit's Liberty, read in
place, and their netlists stay fresh in the aged ngspice run, as a fresh
library's gates would be. The decks include the prepared kit netlists for the
fresh run and the aged netlists that ``gatewear age`` wrote
(``build/aged/tt/CELL.sp``) for our cells in the aged one. The clock follows
the kit's driver waveform for 20 ps, and the arrival is measured from CLK at
half swing to capture/D at half swing, rising and falling.

``chain`` is there for the chain behind the slew term. Its launch flop drives
only the NAND2 (0.34 fF), so its own edge ages little, and what ageing costs
the path lies mostly in the four kit gates after it, which carry no derate of
ours. The capture flop's QN carries 0.72 fF, so the DFFHQNx1 line is set by
that lookup. With the slew term cut to one stage the design's line drops from
1.069237 to 1.067208, and the ratio check misses by 0.0003 (measured on a
copy with the ``one_stage`` fault).

``tests/cases/flop2flop/check_paths.tcl -design NAME`` runs OpenSTA with the
fresh library, the aged library, the fresh library with the default SDC, and
the fresh library with SDC files that ``gatewear derate -design`` wrote from
the design's own report. It runs ngspice fresh and aged, and fails on any
OpenSTA error, on any warning except those that name one of the kit's Liberty
files, and on a miss of any of:

* the OpenSTA arrival at capture/D within 10 % of ngspice, fresh and aged,
  rising and falling,
* the derated fresh arrival not below the aged arrival, both in OpenSTA, with
  either SDC,
* derated over fresh arrival in OpenSTA at least aged over fresh arrival in
  ngspice, with either SDC, so that the 10 % allowance of the first check is
  not charged twice (design review R11).

The kit's SIMPLE library alone gives ten of warning 1212 (timing groups of
FAx1 and HAxp5 from an output port), so warnings that name a kit file are
counted by number and printed instead (``10 of 1212``).

Three faults of ``signoff/ci_aged.toml`` plant a bug in the derate writer and
write the SDC again. ``least_ratio`` keeps the least ratio instead of the
greatest, and the flop-to-flop bound fails. ``slew_term`` leaves out the slew
term, and the mixed design's bound fails with the design's derates.
``one_stage`` stops the chain after its first stage, and the chain design's
ratio check fails with the design's derates.

Figures are recomputed by hand. ``derate_hand.tcl`` reads the tables of
INVx1, NOR2xp33, BUFx2, DFFHQNx1 and DHLx2 out of both Liberty files with its
own parser, runs the chain of INVx1 with its own interpolation, stop rule and
choice of load, and must find every line of those cells (ratio within 1e-5,
slew term within 1e-4 ps, the same stage count, and the same arc, table and
point). The input edge of each table is written into the script rather than
read from the Liberty. Given a design's report, it reads the lookups out of
it with its own parser, which also wants the arc count, applies the rule for
lookups past a table, and checks the SDC restricted to that design in the
same way, on all three designs. NOR2xp33 has lookups on A and on B in ``f2f``,
each taken for its own arc only. ``discriminates.tcl`` shows it failing with a
doubled ratio, with the INVx1 rise and fall lines exchanged, with the slew
term left out, with a slew term of one stage, with the aged INVx1 tables
swapped, with the DFFHQNx1 ratio of the flop-to-flop design's own SDC doubled,
with the slew and load of that design's report exchanged, with its NOR2xp33 A
and B arcs exchanged, and with its arc count removed. ``arrival_hand.tcl``
takes the slews and loads of OpenSTA's own report of ``f2f``, interpolates
each stage delay with its own bilinear lookup, and must sum to OpenSTA's
arrival within 0.01 ps. The design report's reader is tested on a report that
OpenSTA wrote for ``f2f`` (``tests/fixtures/derate/f2f_arcs.txt``), and on
garbled copies of it.

Results
-------

The figures come from the CI run of commit f9bc09e on a clean clone
(``.ci/run``, empty HOME, 51.1 minutes, all three configurations
``SIGNOFF PASS``, the faults 4 of 4). Its Liberty equals the samples byte for
byte. The one-stage figures come from the CI run of commit c367d2e, and for
``chain`` from a copy of f9bc09e with the ``one_stage`` fault.

===================== ===== ====== ========================================== ========================
cell                  edge  derate set by                                     slew term
===================== ===== ====== ========================================== ========================
BUFx2_ASAP7_75t_R     rise  1.1627 A to Y cell_rise at 5 ps and 92.16 fF      15.92 ps over 5 stages
BUFx2_ASAP7_75t_R     fall  1.1955 A to Y cell_fall at 320 ps and 1.44 fF     0.41 ps over 4 stages
DFFHQNx1_ASAP7_75t_R  rise  1.1445 CLK to QN cell_rise at 5 ps and 46.08 fF   14.76 ps over 6 stages
DHLx2_ASAP7_75t_R     rise  1.1562 D to Q cell_rise at 5 ps and 92.16 fF      15.94 ps over 5 stages
DHLx2_ASAP7_75t_R     fall  1.1912 D to Q cell_fall at 320 ps and 1.44 fF     0.34 ps over 4 stages
INVx1_ASAP7_75t_R     rise  1.0026 A to Y cell_fall at 10 ps and 0.72 fF      0
INVx1_ASAP7_75t_R     fall  1.3201 A to Y cell_rise at 320 ps and 0.72 fF     0.74 ps over 4 stages
NOR2xp33_ASAP7_75t_R  rise  1.0030 B to Y cell_fall at 20 ps and 0.36 fF      0
NOR2xp33_ASAP7_75t_R  fall  1.3731 A to Y cell_rise at 320 ps and 0.36 fF     0.45 ps over 4 stages
===================== ===== ====== ========================================== ========================

NBTI weakens the pull-up alone, so the edges differ widely. An inverter's
falling output (its ``-rise`` line) barely ages, while its rising output ages
by 30 % at a slow input. Against one stage the chain raised every line with a
slow aged edge: DFFHQNx1 from 1.1330 to 1.1445, BUFx2 rise from 1.1582 to
1.1627, DHLx2 rise from 1.1519 to 1.1562 and INVx1 fall from 1.3131 to
1.3201. The slew terms of 15 to 16 ps sit at the largest loads, where INVx1
is read at 46 to 92 fF, at and past the end of its own load index.

The arrival at capture/D, with the pessimism of each derated arrival over the
aged one:

================================= ========= ========= ========== ========== ========== ==========
                                  f2f rise  f2f fall  mixed rise mixed fall chain rise chain fall
================================= ========= ========= ========== ========== ========== ==========
OpenSTA, fresh library            76.27 ps  76.76 ps  92.48 ps   91.35 ps   110.81 ps  116.32 ps
ngspice, fresh netlists           71.21 ps  71.49 ps  86.47 ps   86.44 ps   102.45 ps  106.10 ps
error                             +7.11 %   +7.36 %   +6.95 %    +5.69 %    +8.16 %    +9.64 %
OpenSTA, aged library             81.17 ps  80.67 ps  95.65 ps   95.66 ps   114.15 ps  119.12 ps
ngspice, aged netlists            75.74 ps  74.89 ps  89.53 ps   90.52 ps   105.71 ps  108.66 ps
error                             +7.17 %   +7.72 %   +6.84 %    +5.68 %    +7.99 %    +9.63 %
derated, whole tables             89.25 ps  87.61 ps  101.45 ps  100.33 ps  118.32 ps  123.69 ps
pessimism, whole tables           +9.95 %   +8.60 %   +6.06 %    +4.89 %    +3.65 %    +3.84 %
derated, the design's points      82.02 ps  81.77 ps  97.11 ps   95.99 ps   114.41 ps  119.85 ps
pessimism, the design's points    +1.05 %   +1.36 %   +1.53 %    +0.35 %    +0.23 %    +0.62 %
aged over fresh, ngspice          1.0636    1.0475    1.0354     1.0472     1.0318     1.0241
derated over fresh, whole tables  1.1701    1.1414    1.0970     1.0983     1.0678     1.0634
derated over fresh, design        1.0754    1.0653    1.0501     1.0507     1.0325     1.0304
================================= ========= ========= ========== ========== ========== ==========

The "rise" and "fall" columns are the edges at capture/D. What the chain adds
to the derated arrival against one stage, with the design's points, is
0.29 ps and 0.15 ps on ``f2f``, 0.20 ps and 0.20 ps on ``mixed``, and
0.11 ps and 0.10 ps on ``chain``. In ``mixed`` the design's line of DFFHQNx1
carries 0.68 ps of slew term over four stages, and its falling capture edge
now keeps 0.33 ps over the aged arrival, against 0.13 ps with one stage. On
``chain`` the rising capture edge keeps 0.0006 of ratio over ngspice (0.07 ps
of arrival), which is where the one-stage line misses. The kit's gates in
``chain`` read 9.6 % above ngspice on the falling edge, close to the 10 %
path limit, and that error is the kit's tables against the kit's netlists,
not ours.

Limits of the rule
------------------

* INVx1 stands in for every receiver. A receiver that is more sensitive to its
  input slew than INVx1 at that load (a stacked gate such as NOR2xp33, or a
  gate driving a much larger load than the stage before it) can take more
  than the slew term allows.
* The ratio check charges the aged increase against OpenSTA's fresh arrival,
  which the kit's gates put 8 to 10 % above ngspice. A line that covers the
  absolute increase exactly therefore still misses the ratio check when the
  path is mostly kit gates. ``chain`` with its capture QN unloaded shows it.
  Its line is then set by the launch flop's lookup at 0.34 fF (1.066660), the
  OpenSTA bound keeps 0.12 ps, and the ratio check misses by 0.0006 with the
  chain and by 0.0013 with one stage. That variant is not in CI.
* Below the first load of an index the transitions are extrapolated, and the
  aged and fresh lines can cross. INVx1's rise transition at 18.8 ps and
  0.33 fF reads 9.252 ps aged against 9.255 ps fresh, so the INVx1 line of
  ``f2f`` gets no slew term there.
* At the largest loads INVx1 is extrapolated past its load index, so the slew
  term there (15 to 16 ps) is a straight-line estimate, and it sets the rise
  lines of DFFHQNx1, DHLx2 and BUFx2.
* A lookup past both axes of a table holds the other coordinate inside its
  index for the slope, which bounds the straight lines along each axis but
  not the product term of bilinear extrapolation.
* ``sta/report_arcs.tcl`` calls ``report_dcalc`` for every input and output
  pin pair of every instance, which is quick on these designs and has not
  been timed on a large one. The reader accepts only the line shapes of
  OpenSTA 3.1.0, so another release may stop it until the shapes are added.
