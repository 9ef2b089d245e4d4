Characterisation
================

``gatewear char`` simulates each cell of a list at one kit corner and writes
one Liberty file per cell. Every number in a table comes from our own ngspice
runs of the kit netlist with its ``PM_`` parasitics. The kit's Liberty is read
for its header (units, thresholds, slew derate, templates, driver waveform) and
for the index lines of each table, never for table values.

Decks
-----

A deck is filled from ``templates/head.sp`` and one of ``delay.sp`` or
``constraint.sp``. It includes the prepared netlist by the sha256 of its text
(``build/netlists/SHA.sp``) and the corner's model file, and its second line
carries the sha256 of the model file and of ``bsimcmg.osdi``. The pool runs
two ngspice jobs at a time, one run folder each, and caches the measured
numbers under the sha256 of the whole deck text. A run that exits non-zero,
prints an error or leaves a required measurement unset fails the cell, and its
deck and log are kept in ``build/failed``.

Inputs follow the kit's ``normalized_driver_waveform`` scaled to the slew
under test. Edges that only set up a state (writing the stored value,
closing a latch) use a 10 ps ramp. Every stored value is written by an input
sequence from the cell template, so no deck sets an internal node.

The decks use ``method=gear`` and loose absolute tolerances
(``abstol=1.17e-9``, ``chgtol=1e-16``, ``trtol=0.15``). With the defaults a
DFFHQNx1 transient at a 30 ps clock slew stopped with "timestep too small" on
the CLK gate net, whose parasitic resistors are raised to 0.05 ohm and whose
coupling capacitors are below 1e-19 F.

Delay and transition
--------------------

One deck serves one input slew and runs every load of the table in turn. Each
transient gives both output edges. After the kit's grid is filled, the
midpoints of the first and last rows and columns are run directly, and a
midpoint is added to a table's index where bilinear interpolation misses it by
more than 2.5 % or 1 ps. On the sample cells at TT no point had to be added.

A delay deck prints at 1 ps, and ngspice takes the largest step of a
transient from the print step unless the ``tran`` line names it, so each
block now names its own: 3 ps for an input slew below 80 ps and 2 ps from
80 ps on (``gw::char::largest_step``). The rule uses the input slew only,
which is known before the deck runs. We chose it from the study below, made
with ``tests/cases/steps/delay_steps.tcl``. It runs every kit slew of one arc
with the loads of its table, one deck after another on one thread, first as
the decks were (1 ps) and then with each largest step, and counts the delays
and transitions that moved by more than 0.25 ps and by more than 0.5 %
against the 1 ps decks. The CPU seconds are the sum over the seven decks
(``/usr/bin/time``), from runs made side by side with other studies, so they
vary by about a tenth.

========================== ======== ============= ============= ============= =============
arc                        1 ps     2 ps          5 ps          10 ps         3 ps below 80 ps
                                                                              slew, else 2 ps
========================== ======== ============= ============= ============= =============
DFFHQNx1 CLK to QN         113.3 s  80.1 s, 0     59.2 s, 2     63.0 s, 4     71.0 s, 0
DHLx2 D to Q               42.7 s   28.3 s, 0     22.0 s, 2     21.5 s, 8     26.5 s, 0
ICGx2 CLK to GCLK          60.0 s   43.5 s, 0     28.6 s, 1     23.5 s, 7     35.9 s, 0
INVx1 A to Y               6.4 s    4.6 s, 0      2.4 s, 6      2.0 s, 13     3.1 s, 0
========================== ======== ============= ============= ============= =============

The number after each time is how many of the arc's delays and transitions
moved beyond both limits. The ones that move are transitions at slow input
slews (the DFFHQNx1 fall transition at 320 ps and 2.88 fF moved by 0.26 ps,
0.71 %, at 3 ps), which is why slow slews keep 2 ps. The largest change under
the rule was 0.228 ps (DFFHQNx1 fall transition at 40 ps and 2.88 fF). A
fixed 3 ps step moved that DFFHQNx1 transition beyond both limits, so no
single step above 2 ps serves every slew. Refinement and fit decks are delay
decks and follow the same rule, so a fresh and an aged delay always come from
decks with the same steps.

Constraints
-----------

Setup, hold and minimum pulse width are found by a search on the offset (or
the pulse width), one ngspice run a step. A larger offset is always the easier
one, so the search keeps a bracket whose lower edge fails and whose upper edge
passes, and stops when the two are 0.25 ps apart. The table holds the passing
edge. A search that has not closed after 24 runs is an error.

Every run answers with a verdict and a signed margin in the unit of its pass
test. For a delay test the margin is 1.1 times the reference delay less the
measured delay (ps), and for a quiet test it is 10 % of VDD less the largest
excursion of the output from its stored rail (V). A run that fails for any
other reason (the output never reaches the expected rail, or reaches it and
comes back) has no margin. The search uses the margins as follows:

1. The first run is at the guess. The second goes 0.25 ps toward the side
   that the first verdict points to, and the step then grows fourfold (1, 4,
   16 ps and so on) until the verdict changes.
2. Runs never go past the ample offset of the reference run, on either side
   (for a pulse, past zero or the wide pulse). When the verdict has not
   changed at that limit, the search stops with a message naming the case.
3. While the bracket is wider than 1 ps the next run is at its midpoint.
   Inside 1 ps the run is placed by regula falsi with the Illinois
   correction when both edges have a margin, and at the midpoint otherwise.
4. Every run lies on the 0.25 ps grid through the guess. A failing run with a
   margin of zero or more is taken as having none, because such a run crossed
   in time and then came back, and its margin says nothing about the edge.

The verdicts alone decide the bracket, so a margin that is not smooth costs
runs but cannot move the result. The quiet margin is the reason for the
midpoints over a wide bracket. It is a few tens of millivolts when passing and
about 0.6 V when failing, so a secant over a wide bracket would creep from the
passing edge.

Each search starts from the results around it. Along the first row and down
the first column of a table the guess is extrapolated from the points before
it on the same row or column: a parabola through the last three, a line
through two, or the last value. The kit's slew index doubles from point to
point, so we extrapolate in the index rather than in the slew. Inside the
table the guess is the left neighbour plus the step that the row above made
between the same two columns. A pulse table extrapolates a straight line in
the slew.

The pass test of each constraint is named in the cell template:

============= ===================================================================
test          passes when
============= ===================================================================
flop_setup    the output ends within 10 % of the new value, with a clock-to-output
              delay at most 1.1 times the delay with ample margin
flop_capture  the same, for a hold run in which the clock edge writes a new value
flop_hold     the output stays within 10 % of the stored rail over the whole window
latch_setup   Q ends at the new value after the latch has closed, with a D-to-Q
              delay at most 1.1 times the transparent D-to-Q delay
latch_hold    Q stays within 10 % of the stored rail over the whole window
============= ===================================================================

A flop's hold is the larger of ``flop_hold`` and ``flop_capture``, because a
clock edge that writes a new value needs D held longer than one that does not.
``char`` writes the table of every case beside the library
(``lib/fresh/tt/CELL.cases``), because ``gatewear check`` and the aged search
start each case from its own value rather than from the larger of the two.

The reference run of a delay test places the data edge at the ample offset.
The edge that the delay is not measured from (the data edge of a flop, the
clock edge of a latch) has long settled by then, so it is driven at the 10 ps
auxiliary slew. The reference deck is then the same along a row or column of
the table, and the cache runs it once, 42 reference runs for the sample cells
where each point had its own before.

Constraint, pulse and capacitance runs use the smallest load of the output's
delay table, a 2 ps time step and ``.option gminsteps=5``. Flop probes start
from the state their prefix wrote, as described below. ``gatewear check``
settles the time step on its own. Stress decks keep the default operating
point, for the reason given under "Tables against the first version". Delay
decks skip the first Newton solve of the operating point
(``.option noopiter``), for the reason given in the note "Path cells and mapping".

Pulses narrower than their ramps
--------------------------------

A pulse narrower than its own ramps turns back before it reaches the far
rail, and there the pulse test is not monotonic in the width. Such a pulse is
the sum of the kit driver's rising and falling ramps, each placed by its 50 %
point, and its width is the time between those two points. The DFFHQNx1 low
pulse at a 320 ps slew passes at 190 and 200 ps, fails from 210 to 250 ps (QN
comes up to 124 ps after the CLK edge against a limit of 108.6 ps), and passes
from 260 ps on. Between the two, the pulse dips to 0.28 V and 0.17 V. The same
pattern shows at 160 ps, where a 104 ps pulse passes and 108 to 124 ps fail. A
search that starts in such an island returns its lower edge, while a pulse
between that value and the band's top does not meet the test.

The table must hold the width from which every wider pulse passes. So when a
pulse search closes on a width that does not reach 90 % of the swing, the
widths at steps of 5 % above it are run too, up to 1.5 times the result or up
to the width that reaches 90 % of the swing. A failure there starts the search
again, with that width as its lower limit. This costs up to eight runs a point
at the larger slews. A failing band narrower than 5 % of the width, or one
more than 1.5 times above an island, would still be missed. Scans at 2 to 8 ps
spacing on the DFFHQNx1 and DHLx2 pulse tables at 80, 160 and 320 ps found
islands only on the DFFHQNx1 low pulses, each with its band within 1.25 times
the island.

Where a constraint run's time goes
----------------------------------

We split one DFFHQNx1 ``setup_rising`` deck (``flop_setup``, D and CLK at
40 ps, offset 20 ps, a 429 ps transient) into four decks that stop after
start-up, after the operating point, at the end of the prefix that writes QN
(221 ps) and at the end. ngspice's ``rusage all`` gave the iterations and
timepoints. The instruction counts come from ``valgrind --tool=callgrind``,
because wall times of single runs on this machine vary by a third from run to
run. The median wall time of seven whole runs is given as well.

========================== ========================== ==========================
part                       1 ps step (first version)  2 ps step, ``gminsteps=5``
========================== ========================== ==========================
start-up                   0.05 G instructions (2 %)  0.05 G (3 %)
operating point            0.37 G (15 %), 370 iter.   0.17 G (9 %), 164 iter.
prefix, 0 to 221 ps        1.09 G (43 %), 364 points  0.92 G (46 %), 294 points
test window, 221 to 429 ps 1.01 G (40 %), 322 points  0.87 G (43 %), 266 points
whole run                  2.52 G, 0.45 s             2.02 G, 0.41 s
========================== ========================== ==========================

The operating point needs dynamic gmin stepping, because the storage loops
start undecided, and ``gminsteps=5`` halves its iterations with the measured
values unchanged to five digits. With a 1 ps step the quiet parts of the
transient cost one timepoint a picosecond, and the 2 ps step halves them. The
prefix is the largest part. Cutting its wait after the QN edge from 134 ps to
46 ps saves another 7 %, but QN at the smallest load is still moving 46 ps
after the CLK edge, so the prefix was left as it is.

Probes that stop once decided
-----------------------------

Much of a probe's window comes after its verdict is known. A quiet test
(``flop_hold``, ``latch_hold``) and a closed clock gate (``gate_block``) have
failed as soon as the output crosses half of VDD away from the rail it must
keep, so their decks carry ``stop when v(qn) > 0.35`` (or ``<`` for a high
rail) and the run ends there. A delay test (``flop_setup``, ``latch_setup``,
``flop_capture``) and an open clock gate (``gate_pass``) have failed when the
output has not crossed half of VDD 2.2 times the reference delay after the
edge it is measured from has ended, because such a delay is twice past the
1.1 limit. Their decks pause at that time (``stop when time > T``), look at
the output so far, and go on with ``resume`` only when it has crossed
(``maximum(v(qn)) > 0.35``). A condition on the output alone would not do
for the clock gate, whose GCLK pulse ends low again. A run that ends early
has no end value, so ``vend`` is optional in these decks and a delay judge
without it fails with no margin. The reference runs get no stop, and neither
does a run whose window ends before its pause. Pulse decks are unchanged.
The verdicts are those of the full window, so every constraint table stays
the same, and the quiet margin of a flipped output becomes about -0.28 V
instead of -0.63 V, which moves regula falsi inside 1 ps a little.

``tests/unit/stops.test`` checks the lines, the pause time against a hand
sum, and runs them in ngspice on stand-in waveforms: a flip that stops at
its crossing, a glitch below half that runs to the end, an output that rises
before the pause and falls after it (it runs to the end and fails on its end
value as before), and one that rises after the pause.

Probes that start from the written state
----------------------------------------

A flop's constraint or pulse probe spends about half its run writing the
stored value (the prefix) and finding an operating point, and the prefix is
the same for every point of a case: its edges use the 10 ps auxiliary slew and
its load is the cell's smallest. So each case with a prefix runs it once, as a
deck of its own (``templates/prefix.sp``), up to the time at which the
probe's own edges would start. That deck prints every node voltage of its last
time point, and ``char`` writes them as ``.ic`` cards to
``build/states/SHA.sp``, named by the sha256 of the text. Each probe of the
case includes that file, starts its sources at the levels the prefix left,
and places its edges 5 ps after time zero. The prefix deck is cached like any
other, and it runs again for another corner or netlist, so the aged probes
start from a state written on the aged netlist. Cases without a prefix (the
DHLx2 setup and hold cases) run as before.

The cards are ``.ic`` without ``uic``. ngspice then still solves the
operating point, with every saved node held at its voltage, so the nodes
inside the BSIM-CMG instances start consistent with the state. We first used
``.nodeset``, which only steers the operating point, and it did not give the
prefix's state back: the operating point lets go of nodes that no input
drives, and net 13 of DFFHQNx1 (between M16 and M17) went from 0.15 V after
the prefix to 0.67 V. At 40 ps by 40 ps that moved the ``setup_rising`` fall
entry from -1.0 to -2.75 ps and the hold entries by up to 1.75 ps. Runs with
500 and 3000 ps of quiet after the full prefix left the setup entry at
-1.0 ps, so the difference was the state, not a time step or a settling time
(design review B5). With ``.ic`` every DFFHQNx1 table gave its full-prefix
value at that point.

Each probe measures its output at time zero, and a probe whose output lies
more than 10 % of VDD from the rail the prefix stored stops the search with a
message naming the case. A state file that is missing, that no longer hashes
to its name, or that holds a line other than an ``.ic`` card stops it too, and
so does a prefix that leaves its output away from both rails.
``tests/unit/restart.test`` holds these cases, among them a saved state of
the other rail, and a probe of DFFHQNx1 ``setup_rising`` at a 20 ps offset
whose CLK-to-QN delay must match the full prefix within 0.1 ps.
``gatewear check`` and the hand-written decks keep the full prefix.

One deck of each kind, counted with ``valgrind --tool=callgrind`` (ngspice
alone, instructions in billions), DFFHQNx1 at TT and 2 ps steps:

========================================================== =========== ==============
deck                                                       full prefix from the state
========================================================== =========== ==============
``setup_rising`` rise probe, 40 ps by 40 ps, 20 ps offset  2.02 G      1.01 G
high CLK pulse with D high, 40 ps slew, 60 ps wide         2.40 G      0.97 G
prefix of that setup case, run once a case                 \-          1.15 G
CLK to QN delay deck, 40 ps slew, seven loads              41.5 G      unchanged
capacitance of CLK with D low                              1.55 G      unchanged
========================================================== =========== ==============

The setup probe runs a 429 ps transient with the full prefix and 213 ps from
the state.

A probe from the state costs about half, because its operating point is
taken with every node held and its transient covers the window alone. The
prefix deck costs a little more than one full probe, so the restart pays from
the second probe of a case on.

``char`` and ``age`` of the five sample cells from an empty build folder,
with two jobs, in clean clones of commit 448cf68 (full prefix) and commit
909ec77 (from the state), run one after the other on this machine with no
other simulation running (``gatewear stress`` ran between the two steps and
is not counted):

=============================== ====================== ======================== =====
step                            full prefix (448cf68)  from the state (909ec77) ratio
=============================== ====================== ======================== =====
``char``                        824 s, 2446 runs       560 s, 2463 runs         0.68
``age`` with the fit            1058 s, 2305 runs      709 s, 2329 runs         0.67
both                            1882 s                 1269 s                   0.67
=============================== ====================== ======================== =====

The delay, refinement, capacitance and fit decks, the latch cases and the
reference runs are unchanged, which is why the whole gains a third where the
flop probes gain a half. The extra runs are the 12 prefix decks, fresh and aged
alike, and 5 fresh and 12 aged search runs: 4.23 runs a search fresh (4.22
before) and 3.46 aged (3.43).

Every constraint and pulse entry of the two runs agrees within 0.25 ps, the
grid step of the search: of 434 fresh entries 6 moved by 0.25 ps and the rest
not at all, and of 434 aged entries 12 moved by 0.25 ps. No entry was further
off, so none needed the run at a 0.125 ps step with the full prefix that we
kept for that case. ``gatewear check`` (full prefix) on the fresh tables of
the same code found all 28 points within 2 ps, the largest difference again
1.5 ps at the point between grid points of the DFFHQNx1 high pulse with D
high.

Our own constraint check
------------------------

``gatewear check`` repeats the search at one grid point and at one point
between grid points of every constraint table, at time steps of 1, 0.5, 0.25
and 0.125 ps, until two results in a row agree within 0.25 ps. Each case
starts from its own table in ``CELL.cases``, and the point takes the largest
case as the table does. The table value (interpolated between grid points)
must lie within 2 ps of that result. A search that never settles counts as a
miss. Every probe of the check runs its full prefix, so tables whose probes
start from a saved state are checked against runs that do not.

Because the check reuses our own deck generator, one point is also checked by
a deck written out by hand. ``tests/cases/constraint/dhlx2_setup.sp`` drives
three copies of DHLx2 from one falling CLK edge (80 ps, straight ramps) with D
rising (10 ps) far ahead, 3 ps earlier than the table's ``setup_falling``
rise value, and 3 ps later. The first two must capture D and the last must
not. ``tests/cases/constraint/discriminates.tcl`` shows that the same check
fails when that table entry is doubled, halved, or taken from the fall table.

``tests/cases/constraint/dfflqx4_setup.sp`` does the same for the falling-edge
flop at the same point of its ``setup_falling`` rise table. Each copy first
writes Q low with a falling CLK edge, and the script stops if any copy has not
stored it. In the clean-clone CI run of commit 45be72d the table holds
-26.0 ps there. The ample copy gives a CLK-to-Q delay of 100.05 ps, the copy
3 ps above passes at 106.86 ps (limit 110.05 ps), and the copy 3 ps below
does not capture D. The hand deck drives straight ramps and the table's decks
the kit's driver waveform. The same companion shows the check failing on the
entry doubled, halved and taken from the fall table.

Runs per table
--------------

The table below was printed by ``bin/gatewear stats -cells cells/sample.txt
-corner TT -lib lib/fresh`` after ``bin/gatewear char -cells cells/sample.txt
-corner TT -out lib/fresh`` from an empty build folder in a clean clone of
commit a2f804e. A search is the search of one case at one point, so a
DFFHQNx1 hold point takes two. The columns give the runs a search on the first
row, on the later rows and of the pulses, and the reference runs of each
table. ``tests/run`` holds the average to 4.5 runs a search.

=========================== ================================ ======== ====== ====== ====== ====== ==========
cell                        table                            searches   runs  first  later  pulse  reference
=========================== ================================ ======== ====== ====== ====== ====== ==========
DHLx2_ASAP7_75t_R           setup_falling rise                     49    188   6.00   3.48      -          7
DHLx2_ASAP7_75t_R           setup_falling fall                     49    266   6.71   5.21      -          7
DHLx2_ASAP7_75t_R           hold_falling rise                      49    175   5.71   3.21      -          0
DHLx2_ASAP7_75t_R           hold_falling fall                      49    178   5.14   3.38      -          0
DHLx2_ASAP7_75t_R           min_pulse_width when D rise             7     43      -      -   6.14          7
DHLx2_ASAP7_75t_R           min_pulse_width when !D rise            7     61      -      -   8.71          7
DFFHQNx1_ASAP7_75t_R        setup_rising rise                      49    187   4.14   3.76      -          7
DFFHQNx1_ASAP7_75t_R        setup_rising fall                      49    185   6.29   3.36      -          7
DFFHQNx1_ASAP7_75t_R        hold_rising rise                       98    330   5.29   3.05      -          7
DFFHQNx1_ASAP7_75t_R        hold_rising fall                       98    381   6.14   3.51      -          7
DFFHQNx1_ASAP7_75t_R        min_pulse_width when D rise             7     55      -      -   7.86          7
DFFHQNx1_ASAP7_75t_R        min_pulse_width when D fall             7     70      -      -  10.00          7
DFFHQNx1_ASAP7_75t_R        min_pulse_width when !D rise            7     56      -      -   8.00          7
DFFHQNx1_ASAP7_75t_R        min_pulse_width when !D fall            7     70      -      -  10.00          7
all                         runs a search: 4.22                   532   2245   5.69   3.55   8.45         84
=========================== ================================ ======== ====== ====== ====== ====== ==========

Below the table ``stats`` lists the grid points run for each delay arc. Each
of the three arcs ran 73, and no point had to be added.

The first version needed 8.05 runs a search (4285 search runs and 336
reference runs of 4674). The first point of each table still costs about ten
runs from its fixed 10 ps start, and the low pulses of DFFHQNx1 pay up to
eight confirmation runs a point. The plan's aim of 4 runs a search is
therefore not reached, and the budget in CI is 4.5.

Time of ``char``
----------------

``char`` on the two sample cells from an empty build folder, with two jobs,
in clean clones on this machine in one session with nothing else running. The
first two rows were run back to back. Commit 801e8e6 differs from a2f804e only
in giving the delay and stress decks ``gminsteps=5`` too, and its constraint
and pulse tables and run counts are the same. The two show how much the wall
time of this machine varies from run to run.

=============================== ===================== =========== ==================
code                            ngspice runs          wall time   ratio to the first
=============================== ===================== =========== ==================
first version (476eaf3)         4674                  1182 s      1
new search (801e8e6)            2380, 254 from cache  469 s       0.40
new search (a2f804e)            2380, 254 from cache  373 s       0.32
=============================== ===================== =========== ==================

The cache serves the reference decks, which repeat along a row or column.

The constraint check of commit 801e8e6 (``bin/gatewear check -cells
cells/sample.txt -corner TT -lib lib/fresh``, whose constraint and pulse
tables are those of a2f804e) found all 28 points within 2 ps in 74 s (3.0
minutes before). The largest difference was again 1.5 ps, at the point between
grid points of the DFFHQNx1 minimum pulse width with D high.

Tables against the first version
--------------------------------

Every entry of the new constraint and pulse tables lies within 0.5 ps of the
tables of commit 476eaf3. Where the guess is the same, both searches return
the lowest passing point on the same grid, so most entries are equal or one
grid step (0.25 ps) apart. Two kinds of entry moved further:

- The DFFHQNx1 low pulses at 160 and 320 ps. Without the confirmation runs
  the new search returned 103.25 and 185.0 ps (with D high), the lower edge of
  the passing islands described above, against 125.0 and 256.0 ps. The first
  version's values are right, because every wider pulse passes there. With the
  confirmation runs the two agree within 0.17 ps.
- The DFFHQNx1 high pulse with D low at 5 and 10 ps, 0.5 ps up (27.25 to
  27.75 ps and 27.5 to 28.0 ps). Both values hold at time steps of 1 and
  0.125 ps, so the step plays no part. The cause is net 14 at the source of
  M9, which the prefix never drives: it keeps its operating point value,
  0.47 V with the default options and 0.67 V with ``gminsteps=5``, and that
  moves the edge at which the narrower pulse fails to write the cell. Neither
  value is more right than the other, since the node's voltage in a real
  circuit depends on its history.

The same undriven nodes are why stress decks keep the default operating
point. With ``gminsteps=5`` the relaxed DHLx2 M13 in the state CLK=1, D=1,
Q=1 read -0.071 V instead of -0.030 V, 41 mV away from the hand-written
operating-point deck, while every condition and every shift stayed the same
to six digits.

The clock gate
--------------

ICGx2 holds ENA | SE in a latch (IQ) that is open while CLK is low, and GCLK
is CLK and IQ through a NAND and an inverter. Its Liberty is a ``statetable``
on CLK, ENA and SE with ``clock_gating_integrated_cell :
latch_posedge_precontrol``. GCLK has ``state_function : "CLK & IQ"``, and the
``clock_gate_*_pin`` flags sit on CLK, ENA, SE and GCLK. ENA counts only
while SE is low and SE only while ENA is low, so each is searched under that
one side state (``when : "!SE"``, ``when : "!ENA"``), and the unconditional
table written beside it is the largest over its side states. With one side
state it is the same table. ``gatewear check`` compares such a table with
that largest entry by entry instead of searching it again.

CLK to GCLK is run from each of the three enabling states (ENA, SE or both
high). At every point and edge the slowest state is written, with the
transition of that state. The kit's
``combinational_fall`` arc under ``when : "!ENA & !SE"`` is run with IQ
written high and both inputs dropped while CLK is high, so that GCLK falls
with CLK.

A clock-gate run holds one whole CLK pulse, and GCLK is read over the whole
window, so a glitch, a late pulse or a pulse cut short fails:

============= ===================================================================
test          passes when
============= ===================================================================
gate_pass     GCLK reaches 90 % of VDD and ends low, with a CLK-to-GCLK delay at
              most 1.1 times and a high time at least 0.9 times those of the
              run with ample margin
gate_block    GCLK stays below 10 % of VDD over the whole window
============= ===================================================================

``gate_pass`` serves the setup of an enabling edge and the hold of a
disabling one, ``gate_block`` the other two. The margin of ``gate_pass`` is
the smaller of the delay and width margins (ps), and that of ``gate_block``
is 10 % of VDD less GCLK's peak (V).

The high-time rule decides no table today. Only ``gate_pass`` reads it, so
no pulse table and no ``gate_block`` table depends on it. We replayed the
``gate_pass`` searches of the CI characterisation of commit 40b3cd2 (the
``char`` step of ``tests/run``) from its result cache. The failing edge of every
ENA setup entry (rise) had failed on the delay alone and that of every ENA
hold entry (fall) on the latch node alone, and GCLK's high time there was
never below 0.992 times that of the run with ample margin. The SE tables are
not in the CI part and were not checked.

GCLK alone cannot judge a hold. While CLK is high the NAND hides a latch that
has been pushed most of the way over and has recovered. In scratch runs of the
ENA hold probe at commit 8ec01b4, at 20 ps by 20 ps, GCLK stayed below 3 mV
with ENA rising 35 ps before CLK, where the latch node had already reached
0.41 V. A hold run therefore also watches the latch node
(``N_M11_g`` in the R netlist, named by ``latch_node`` in the template, and
``char`` stops when the prepared netlist has no such node), from CLK's rising
50 % point to the start of its falling ramp. The rising CLK edge couples into
that node by itself, in the same scratch runs 83 mV toward VDD at a 5 ps clock
slew with IQ low and 31 mV at 20 ps, which is more than 10 % of VDD at the
fastest slew even with ample margin. So the node may move at most 10 % of VDD
further from its rail than it does in the run with ample margin at the same
point. Each hold point
has that reference run, and a hold's margin is the node's (V). The window
ends where CLK's falling ramp starts, because at slow clock slews the latch
input starts to conduct well before the falling 50 % point.

CLK stays high, from its rising 50 % point to the start of its falling ramp,
for the ample offset, the data ramp's tail after its 50 % point and GCLK's
settle time at the load. A hold's data edge at the ample offset has then ended
before CLK starts to fall. The reference runs are taken at the slews of the
point, because the high time follows the data slew.

The CLK pulse widths have tests of their own. Enabled, a high pulse must come
through GCLK to 90 % of VDD and back (``gate_pulse``), and a low pulse must
let the open latch raise IQ from a closed low state, so that GCLK rises with
CLK in time (the flops' ``write`` test). Disabled, a low pulse must let the
latch drop IQ, so that GCLK stays below 10 % of VDD after CLK rises again
(``gate_close``). A first version of the enabled low pulse only asked GCLK to
follow CLK down and up with IQ already high. It gave 14.25 ps at a 5 ps
slew, where a scratch signoff run found the latch still failing to raise IQ
at 16.25 ps, and the kit gives 28.6 ps. The test that writes IQ gives 29.0 ps.

CI runs ``gatewear check`` on the cells of ``cells/ci.txt`` at TT: the five
sample cells whole, the CI part of DFFLQx4 (CLK to Q, setup and hold of a
rising D, the setup of a falling D, and the low CLK pulse with D high) and
the CI part of ICGx2 (CLK to GCLK, setup and hold of ENA with SE low, and the
three CLK pulse widths).
``make library`` runs it on every cell of ``cells/library.txt`` at TT, fresh
and aged, and stops at a miss. The release target must also run the fit
check on every cell at every corner and leave out any cell that misses, and
that stands in ``signoff/pending``.
