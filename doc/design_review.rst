Design review
=============

This table keeps the findings on the plan: R1 to R13 from the design review
held before design work, D1 to D3 from a second reading of the plan and the
specification, S1 to S5 from the review of the faster constraint search, and
B1 to B5, which turned up while the search, the aged library, the path
cells and the restart from a saved state were built and measured. Each finding came with a failing case worked through the plan,
and the plan was changed where the case held. The last column names the test
or run that covers the finding, or the step that will bring it. T1 to T5, from
the review of the remaining cells, corners and library builds, stand in their
own section below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - Shifts keyed by device name only: ``stress`` on DHLx2 writes M9 to M17,
       and ``age`` on DFFHQNx1 puts them on its NMOS M9 to M11 and leaves the
       QN driver unaged.
     - high
     - Shifts are keyed by full cell name and device
       (``DHLx2_ASAP7_75t_R/M12``), and ``age`` stops when a PMOS of any
       library cell has no shift.
     - ``gatewear stress`` writes ``shift DHLx2_ASAP7_75t_R/M12 ...`` lines and
       CI stresses both sample cells. ``tests/unit/age.test``:
       ``age-cli-missing-cell``, ``age-cli-missing-pmos``,
       ``age-cli-device-name-only`` (this very case) and ``age-cli-nmos-key``.
   * - R2
     - One constraint pass test for every cell: DHLx2 setup to the falling
       clock with D early shows a negative "clock-to-output" delay, so the
       bracket never forms.
     - high
     - Each constraint in a cell template names its own pass test
       (``flop_setup``, ``flop_hold``, ``latch_setup``, ``latch_hold``), and
       outputs are read at the end of the window.
     - DHLx2 setup and hold tables built by ``tests/run``; ``gatewear check``
       at one grid point and one point between grid points of every table.
   * - R3
     - Aged netlists written to ``build/aged/TT/DHLx2.sp`` where sign-off
       looks for ``build/aged/tt/DHLx2_ASAP7_75t_R.sp``.
     - high
     - Lower-case corner folders and full cell names everywhere. ``char``
       writes ``lib/fresh/tt/DHLx2_ASAP7_75t_R.lib`` and ``age`` writes
       ``build/aged/tt/DHLx2_ASAP7_75t_R.sp``.
     - ``signoff run signoff/ci_aged.toml`` in ``tests/run``, with
       ``netlist = "build/aged/{corner}/{cell}.sp"``.
   * - R4
     - The 5 % fit gate cannot see a g/h fit off by a factor of 2 on
       DFFHQNx1 at 28 ps and 4.1 fF.
     - high
     - The increase error at every unseen point is reported, not bounded,
       because the paper's form itself misses it by over 100 % at the slow
       corners. The factor of 2 is caught by one g, h pair recomputed from a
       hand-written deck, and the traditional estimate by a second run.
     - ``tests/cases/fit/compare_pair.tcl`` (DFFHQNx1 M23, 5 %) and
       ``tests/cases/fit/traditional.tcl``, with
       ``tests/cases/fit/discriminates.tcl`` failing a doubled pair, the wrong
       edge and a doubled estimate; the fit report (``doc/fit.rst``).
   * - R5
     - The stack rule read the source field, but the kit puts VDD in the
       drain field of DHLx2 M9 and M14.
     - medium
     - A PMOS is stacked when neither channel net is VDD and no NMOS joins
       the same two nets.
     - ``tests/unit/netlist.test``: DHLx2 gives exactly M12 and M13, and
       DFFHQNx1's transmission-gate M19 is not stacked.
   * - R6
     - The full-stress fault is invisible at SP 0.5 because
       xi(0.25) equals xi(0.5).
     - high
     - The stress check compares each state's condition and V_sg of DHLx2
       M12 and M13 with a hand-written operating-point deck at SP(D) 0.5 and
       0.9.
     - ``tests/cases/stress/compare_dhlx2.tcl`` against the hand-written deck
       ``tests/cases/stress/dhlx2_states.sp`` in CI, and the ``full_stress``
       fault of ``signoff/ci.toml``. Unit test of xi at 0.25 and 0.5 in
       ``tests/unit/nbti.test``.
   * - R7
     - SDFHx1 with SE at 0 divides 0 by 0 in the stress mix.
     - medium
     - Zero-probability states are dropped first, and p_s = 0 gives no shift.
     - ``tests/unit/nbti.test`` (p_s = 0, 0.001 and 1) and
       ``tests/unit/stress.test`` (zero-probability states dropped).
   * - R8
     - The CI budget counted one constraint table per cell.
     - medium
     - Budget rebuilt from the kit's table counts and measured run times.
     - ``tests/run`` prints the minutes of each step; see
       ``doc/characterisation.rst`` for the measured run.
   * - R9
     - Pure Tcl sha256 of decks with inlined netlists costs minutes.
     - medium
     - Decks include the prepared netlist by content-addressed file name, and
       hashing uses the critcl build of tcllib.
     - ``tests/unit/deck.test``: a changed netlist gives a new cache key.
   * - R10
     - Interpolation between grid points eats the fit's error budget.
     - high
     - After a delay table is filled, the midpoints of the first and last rows
       and columns are run directly, and a midpoint is added to the index
       where bilinear interpolation misses it by more than 2.5 % or 1 ps.
     - ``gatewear char`` on the sample cells (points added are reported in
       ``doc/characterisation.rst``); sign-off's between-point arc items. The
       fit's check reads t0 from the fresh table at every unseen point.
   * - R11
     - The derate bound charged the 10 % path allowance twice.
     - medium
     - Absolute arrivals against OpenSTA with the aged library, ratios against
       ngspice.
     - ``tests/cases/flop2flop/check_paths.tcl`` in ``tests/run``, and the
       ``least_ratio`` fault of ``signoff/ci_aged.toml`` (``doc/derate.rst``).
   * - R12
     - "About 6 steps" a constraint point is the minimum, not the mean.
     - medium
     - 8 steps a point in the budget. Each search starts from the neighbours
       already found, with a 16 ps bracket.
     - Runs per table in ``doc/characterisation.rst``.
   * - R13
     - Stronger cells override the template's load index (DHLx2 reaches
       92.16 fF).
     - medium
     - Each table's index is the kit's index for that cell and table.
     - ``tests/unit/kit.test`` (DHLx2 ends at 92.16 fF, DFFHQNx1 at
       46.08 fF); sign-off's reference check.
   * - D1
     - A clock-gate setup or hold run passes while GCLK glitches or arrives
       late, because GCLK is only read at the end of the window.
     - high
     - The ICGx2 pass test will require GCLK below 10 % of VDD over the whole
       window when disabled, and a full-swing pulse with a delay at most 1.1
       times the ample-margin delay when enabled.
     - ICGx2 is not built yet (pending row
       ``plan:cell:ICGx2_ASAP7_75t_R:pass_test``).
   * - D2
     - The 2 ps constraint check used the table's own time step, so a table
       4 ps off through step error would check as exact.
     - high
     - ``gatewear check`` repeats each search at 1, 0.5, 0.25 and 0.125 ps
       until two results agree within 0.25 ps, and holds the table to 2 ps of
       that result. A search that never settles is a miss.
     - ``tests/unit/check.test`` and ``gatewear check`` in ``tests/run``.
   * - D3
     - The release library at SS and FF, and the cells outside the CI sample,
       would never get our own exact constraint and fit checks.
     - high
     - The release target must run ``gatewear check`` (and the fit check) on
       every cell and corner, fresh and aged, and withhold a cell that misses.
     - Not built yet (pending row ``plan:step:release_checks``).
   * - S1
     - The search budget counted 420 searches. The sample cells have 490
       constraint searches (each DFFHQNx1 hold point has two cases) and 42
       pulse searches, so a model of the new search put CI at 38 to 42
       minutes.
     - medium
     - The budget is counted over 532 searches, split into first rows, later
       rows and pulses, and measured on the sample cells before it is relied
       on. The CI budget on this machine is 45 minutes.
     - ``gatewear stats -max 4.5`` in ``tests/run``, and the runs-per-table
       table in ``doc/characterisation.rst``.
   * - S2
     - The growing step had no bound. With a wrong ``expect`` the sign never
       changes, and run 13 would simulate 1.4 us.
     - high
     - The step stops at the ample offset of the reference run (the wide
       pulse for a pulse search). One run is made there, and the search then
       stops with a message naming the case.
     - ``tests/unit/search.test``: ``search-never-passes``,
       ``search-never-fails``, ``search-limit-run-count``.
   * - S3
     - A failing delay run can carry a positive margin. DHLx2 latch setup at
       5 ps crosses at 26.6 ps and falls back, and a secant through it lands
       24 ps outside a 1 ps bracket.
     - high
     - A run that fails on anything but its delay has no margin, a failing
       run with a margin of zero or more is taken as having none, and an
       estimate outside the bracket is replaced by the midpoint.
     - ``tests/unit/search.test``: ``search-positive-fail`` and
       ``search-positive-fail-taken-as-none``; ``tests/unit/judge.test``:
       ``judge-delay-returned``.
   * - S4
     - On a quiet test the secant creeps, because the margin is at most
       +0.07 V passing and -0.63 V failing. A first-row DHLx2 hold point 2 ps
       off took 12 runs against 8 by halving.
     - medium
     - Midpoints while the bracket is wider than 1 ps, the secant only inside
       it, and every run on the 0.25 ps grid through the guess.
     - ``tests/unit/search.test``: ``search-quiet`` (30 ps off, 15 runs) and
       ``search-guess-30-above``, ``search-guess-30-below``.
   * - S5
     - A two-case hold point seeded both cases from the larger value. Where
       ``flop_capture`` lies 3 ps above ``flop_hold``, the aged
       ``flop_hold`` search takes 11 runs instead of 2.
     - medium
     - ``char`` writes every case table beside the library (``CELL.cases``),
       and ``gatewear check`` starts each case from its own value. A missing
       case file stops it. The aged search reads the same file and starts
       each case from its own fresh value.
     - ``tests/unit/cases.test`` and ``cli-check-no-cases`` in
       ``tests/unit/cli.test``; ``gatewear check`` in ``tests/run``; the aged
       run counts of ``gatewear stats`` in ``tests/run`` (3.43 runs a search,
       ``doc/ageing.rst``).
   * - B1
     - A pulse that does not reach 90 % of the swing can pass below a band of
       widths that fail. The DFFHQNx1 low pulse with D high at 320 ps passes
       at 190 and 200 ps, fails from 210 to 250 ps and passes from 260 ps, so
       a search that starts in the island returns 185.0 ps where the table
       needs 256.0 ps (103.25 against 125.0 ps at 160 ps).
     - high
     - When a pulse result does not reach 90 % of the swing and the narrower
       run did not write the cell, the widths at steps of 5 % up to 1.5 times
       the result are run too, and a failure starts the search again above
       it. A band narrower than 5 % of the width, or one further above, is
       still missed.
     - ``tests/unit/search.test``: ``search-confirmed-island`` and the other
       ``search-confirmed`` cases; ``tests/unit/pulse.test``; the comparison
       with the tables of 476eaf3 in ``doc/characterisation.rst``.
   * - B2
     - Nodes that no input sequence drives keep their operating point value.
       Net 14 of DFFHQNx1 at the source of M9 reads 0.47 V or 0.67 V after
       the prefix, depending on ``gminsteps``, which moves the high pulse
       with D low by 0.5 ps at 5 and 10 ps. In a DHLx2 stress deck the
       relaxed M13 moves by 41 mV.
     - medium
     - None yet. ``gminsteps=5`` stays out of the stress decks, so the
       hand-written operating-point deck still agrees within 5 mV. A prefix
       that drives every stack node would remove the dependence.
     - The stress check in ``tests/run``. The pulse entries are named in
       ``doc/characterisation.rst``.
   * - B3
     - An operating point can come out wrong without an error. On the aged
       NOR2xp33 at a 7 ps slew with one drawn shift set, the first Newton
       solve ended at v(y) = 8.6e15 V, and the transient stopped at 10 fs.
     - medium
     - Delay decks go straight to gmin stepping (``.option noopiter``), which
       changed no sample table beyond the sixth digit. Other decks keep their
       operating point. A wrong operating point that does not stop the
       transient would not be seen.
     - The fit's check on unseen points in ``tests/run``
       (``doc/path_cells.rst``).
   * - B4
     - ABC will not map onto a library of INVx1 and NOR2xp33 alone ("only 2
       cell classes"), and with a third gate but no buffer its mapper stops.
     - high
     - BUFx2 joins the CI sample, and the mapping check needs it in every
       library it maps onto.
     - ``tests/cases/yosys/check_mapping.tcl`` and its discrimination in
       ``tests/run``.
   * - B5
     - A probe that restarts from the saved prefix state with a ``.nodeset``
       line for every node does not start in that state. The operating point
       lets go of nodes that no input drives, and net 13 of DFFHQNx1 (between
       M16 and M17) went from 0.15 V after the prefix to 0.67 V. At 40 ps by
       40 ps the ``setup_rising`` fall entry moved from -1.0 to -2.75 ps and
       the ``hold_rising`` entries by up to 1.75 ps, while runs with 500 and
       3000 ps of quiet after the prefix left the setup entry at -1.0 ps.
     - high
     - The saved state is applied with ``.ic`` cards and no ``uic``. The
       operating point is still solved, with every saved node held, so the
       nodes inside the device models start consistent with the state, and a
       node that no input drives keeps the charge the prefix left on it.
       Every DFFHQNx1 constraint and pulse table then gave its full-prefix
       value at 40 ps by 40 ps.
     - ``restart-matches-full-prefix`` in ``tests/unit/restart.test``, and
       ``gatewear check``, whose probes keep the full prefix. The table
       comparison with the full-prefix tables is in
       ``doc/characterisation.rst``.

Review of the remaining cells, corners and library builds
---------------------------------------------------------

The plan gained the four remaining cells, constraint probes that restart from
a saved prefix state, the SS and FF corners, ``make library`` with our own
checks on every cell, a new gate for the fit and a larger CI sample. The whole
plan, as changed, was then read against the requirements in an independent
review. Facts were checked against the kit's Liberty and netlist and against
the built project, the budgets were recomputed, and no simulation was run.
Each finding was checked against the kit files or by arithmetic before the
plan was changed. The fixes stand in the plan, gatewear architecture, in its
sections "The other four cells", "Ageing", "Library builds and release",
"Sign-off configurations" and "CI and budgets".

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - T1
     - The ``non_seq`` pass tests held for one direction only. The kit has
       ``non_seq`` tables on RESETN related to SETN and on SETN related to
       RESETN, and with both pins low QN is 0 (``clear_preset_var1 : L``). In
       SETN's hold, RESETN is released first and SETN keeps QN at 0, so the
       delay test sees no QN edge, the reference run fails and all three
       tables stop. In SETN's setup, RESETN's preset raises QN, so the quiet
       test fails even at the ample offset.
     - high
     - The pass test follows from the two pins, not from the timing type.
       Where the expected end value of QN is its value with both pins low,
       the test is a quiet one. Otherwise it is a delay test from the release
       that leaves the other pin alone asserted. Both directions are built,
       and the DFFASRHQNx1 CI part holds one table of each direction.
     - Not built yet (pending row ``plan:cell:DFFASRHQNx1_ASAP7_75t_R``).
       The issue "DFFASRHQNx1 at TT, fresh and aged" brings unit tests of
       the test choice for all four ``non_seq`` tables, the DFFASRHQNx1 CI
       part and a hand-written deck for one ``non_seq`` hold point.
   * - T2
     - The CI budget came to about 71 minutes. The restart from the written
       state gains nothing where a probe has no prefix (DHLx2, the clock gate
       and the asynchronous constraints, about half the new searches). The
       first count also left out the delay, refinement and fit decks of the
       new cells (about 600 decks) and signoff on four configurations.
     - medium
     - The five cells of the present sample stay whole in CI. Every other
       cell, and DFFHQNx1 at SS and FF, enters CI as a CI part, a fixed set
       of fresh tables named in the cell list that CI reads. The recount
       comes to about 44 minutes against the budget of 45. Each issue
       measures CI on a clean clone, and where CI runs over, the cost is
       taken down by a cheaper run or a smaller CI part, never by dropping a
       check of the five whole cells.
     - ``tests/run`` prints the minutes of each step. The first CI part,
       DFFLQx4 with CLK to Q, setup and hold of D (rise), the setup of a
       falling D (for the hand check's companion) and the low CLK pulse with
       D high, is named in ``cells/ci.txt``. CI is measured on a
       clean clone for each change of the sample, and the figure is given
       with that change, not here.
   * - T3
     - The corner sample could not pass the Yosys mapping check. A library
       of INVx1 and DFFHQNx1 alone fails ``check_mapping.tcl`` ("no
       NOR2xp33"), because abc needs NOR2xp33 and BUFx2 (B4), and leaving
       the check out at SS and FF would skip it silently.
     - high
     - NOR2xp33 and BUFx2 join the corner sample, and a library with no flop
       is mapped with a combinational design.
     - Not built yet (pending rows ``plan:corner:ss`` and
       ``plan:corner:ff``). The issue that builds the SS and FF corners brings
       NOR2xp33 and BUFx2 into the corner sample and maps a combinational design onto a
       library with no flop, so that every library CI writes is mapped.
   * - T4
     - The fit gate moved to whichever form passed. INVx1 rise misses with
       the paper's form (-14.93 %), while the slew-and-load form passes the
       same 64 points, so that form would be named the arc's model and the
       arc would leave the list. A form chosen on the check points is also
       no longer measured on points it never saw.
     - high
     - The paper's form is gated at the unseen points, as the statement of
       work asks, and an arc where it misses stays listed with its error. The
       slew-and-load form was chosen in a study at those points, so it is
       gated on a second grid that took no part in the choice. No form is
       chosen per arc.
     - Not built yet. The issue on the gate-level fit brings fit points
       spanning each table, and the slew-and-load form gated on its own
       grid.
   * - T5
     - The release rule could never be met, and a withheld cell failed
       signoff. The ASYNC_DFFHx1 row never clears on this kit. A cell taken
       out of one corner's library with no
       ``fresh:liberty:CELL/ss/present`` row makes ``signoff/fresh.toml``
       end in FAIL, not OPEN.
     - medium
     - The rule stands. No release is cut while the pending list holds a
       row, and the ASYNC_DFFHx1 row gives this as the reason why none is
       cut on this kit. ``make library`` writes the present row of every
       cell it withholds, with the measured error as its reason.
     - ``signoff/fresh.toml`` and ``signoff/aged.toml`` over the sample cells
       and DFFLQx4 at TT, run by ``make library``. The ss and ff corners have
       no ``lib`` in them yet and stand in the pending list. The rows of
       withheld cells, and a unit test that a withheld cell gets its row,
       come with the issue on SDFHx1 and ``make library`` (pending row
       ``plan:step:release_checks``).

Two counts were corrected in the same review, and the plan now uses the
corrected values.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - count
     - first count
     - corrected
   * - searches of DFFASRHQNx1 at one corner
     - 1,500
     - about 940
   * - fresh searches of the whole library at one corner
     - 5,300
     - about 4,000
