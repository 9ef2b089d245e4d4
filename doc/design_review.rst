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
own section below in the same form, and so do U1 to U6 and V1 to V5, from the
held-back checkers of the remaining cells and the review that followed them,
and X1 to Y3, on the derate chain, the clock-gate rule as built and the
pulse stimulus.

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
       edge and a doubled estimate; the fit report (the note "Gate-level fit").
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
       the note "Characterisation" for the measured run.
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
       the note "Characterisation"); sign-off's between-point arc items. The
       fit's check reads t0 from the fresh table at every unseen point.
   * - R11
     - The derate bound charged the 10 % path allowance twice.
     - medium
     - Absolute arrivals against OpenSTA with the aged library, ratios against
       ngspice.
     - ``tests/cases/flop2flop/check_paths.tcl`` on the flop-to-flop and the
       mixed design in ``tests/run``, with the whole-table derates and with
       those of each design, and the ``least_ratio`` and ``slew_term`` faults
       of ``signoff/ci_aged.toml`` (the note "Derates and path checks").
   * - R12
     - "About 6 steps" a constraint point is the minimum, not the mean.
     - medium
     - 8 steps a point in the budget. Each search starts from the neighbours
       already found, with a 16 ps bracket.
     - Runs per table in the note "Characterisation".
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
     - Every clock-gate run holds one whole CLK pulse and reads GCLK over the
       whole window. ``gate_block`` wants GCLK below 10 % of VDD throughout,
       ``gate_pass`` a pulse to 90 % of VDD that ends low, with a delay at
       most 1.1 times and a high time at least 0.9 times those of the run
       with ample margin. Done with ICGx2.
     - ``tests/unit/gate.test``: ``gate-pass-late``, ``gate-pass-short``,
       ``gate-pass-never``, ``gate-pass-runt``, ``gate-pass-stays-high``,
       ``gate-block-glitch``. The ICGx2 CI part and ``signoff/ci_icg.toml``.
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
       table in the note "Characterisation".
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
       the note "Ageing").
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
       with the tables of 476eaf3 in the note "Characterisation".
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
       the note "Characterisation".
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
       (the note "Path cells and mapping").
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
       the note "Characterisation".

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

Findings of the held-back checkers and the review of the remaining cells
------------------------------------------------------------------------

Before ICGx2, SDFHx1 and DFFASRHQNx1 were built, an independent checker of
each ran the plan's pass tests against the kit's own tables at TT (U1 to
U6), and a review of the amended plan followed (V1 to V5). The fixes stand
in the plan, gatewear architecture, in its sections "The other four cells",
"Decks, pool and cache" and "Sign-off configurations". Rows whose cell is not
built yet name the issue that brings it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - U1
     - The clock-gate hold tests read GCLK only. The ENA hold of an enabling
       edge at 20 ps by 20 ps passed at -37.3 ps with the latch node at
       0.46 V, where the kit holds -21.6 ps.
     - high
     - A hold also watches the latch node (``N_M11_g``, named in the
       template), and ``char`` stops when the netlist lacks it. Because the
       rising CLK edge alone couples 83 mV into the node at a 5 ps clock
       slew, more than 10 % of VDD even with ample margin, the node may move
       at most 10 % of VDD further than in the run with ample margin at the
       same point. Our hold at 20 ps by 20 ps is -21.5 ps.
     - ``tests/unit/gate.test``: ``gate-hold-node-low``,
       ``gate-hold-node-high``, ``gate-hold-node-feedthrough``,
       ``gate-hold-node-overshoot``, ``gate-hold-node-hidden``,
       ``gate-latch-node-missing``. The ICGx2 hold hand deck with its
       companion. The hold tables against the kit's in the report "ICGx2 at TT".
   * - U2
     - The clock-gate run's CLK high time and ample offset were unstated. A
       320 ps data ramp lasts about 430 ps, so a hold data edge at the ample
       offset could land after CLK falls.
     - high
     - CLK stays high for the ample offset, the data ramp's tail and GCLK's
       settle time, so the ample offset of a hold lies inside the high phase.
     - ``gate-place-320`` and ``gate-place-fast-clock`` in
       ``tests/unit/gate.test``.
   * - U3
     - The kit's ``combinational_fall`` CLK to GCLK arc under
       ``when (!ENA & !SE)`` had no run that produces it.
     - medium
     - It is run with IQ written high and both inputs dropped while CLK is
       high, so that GCLK falls with CLK.
     - The whole ICGx2 at TT (``make library``) and ``signoff/fresh_icg.toml``.
       The CI part leaves it out, and signoff notes it as missing there.
   * - U4
     - SETN's second arc to QN, a ``preset`` arc under ``!RESETN``, was
       missing.
     - medium
     - The plan names the arc.
     - Not built yet (pending row ``plan:cell:DFFASRHQNx1_ASAP7_75t_R``).
   * - U5
     - A probe at its threshold can stop on "timestep too small", and one
       such probe would stop a whole search.
     - medium
     - Such a probe runs once more at half the step as a new deck, and a
       second failure is an error naming the case.
     - ``tests/unit/pool.test``: ``pool-retry-half-step``,
       ``pool-retry-fails-again``, ``pool-retry-other-error``,
       ``pool-retry-no-tran``, ``pool-retry-not-probe``,
       ``pool-probe-names-case``.
   * - U6
     - Side-state tables were underdefined. A hold ``when`` table from the
       hold case alone would sit below the unconditional table, and "the
       slowest is written" left the transition's state open.
     - medium
     - The unconditional constraint table is the largest over its side
       states at every entry, and every delay and transition table comes
       from the slowest state at each point. SDFHx1's hold ``when`` tables
       take the larger of their hold and capture cases.
     - ``tests/unit/sidestate.test``: ``sidestate-largest``,
       ``sidestate-one-state``, ``sidestate-edge-missing``,
       ``sidestate-slowest``. The capture rule of SDFHx1 is not built yet
       (pending row ``plan:cell:SDFHx1_ASAP7_75t_R``).
   * - V1
     - The latch-node hold fails signoff's own hold check: 30 % short of the
       table GCLK is still clean, so ``ci.toml`` would fail on the ICGx2
       part.
     - high
     - ICGx2 is signed off in configurations of its own with
       ``differs = {hold = ...}`` and the measured reason. Every other cell
       keeps the full check.
     - ``signoff/ci_icg.toml`` in CI, ``signoff/fresh_icg.toml`` and
       ``signoff/aged_icg.toml`` in ``make library``. A scratch run of
       signoff on the CI part without ``differs`` failed the ENA rise holds
       at two points ("the cell works at -23.72 ps with no glitch"). Our own
       2 ps check and the hold hand deck stand in.
   * - V2
     - The latch-node window could end after the latch opens: at a 320 ps
       clock slew the latch input conducts about 50 ps before CLK's falling
       50 % point.
     - high
     - The window ends at the start of CLK's falling ramp.
     - ``gate-node-window-320`` in ``tests/unit/gate.test``.
   * - V3
     - The DFFASRHQNx1 CI part ran one quiet ``non_seq`` experiment twice.
     - medium
     - The CI part takes the ``non_seq_setup`` of RESETN and of SETN.
     - Not built yet (pending row ``plan:cell:DFFASRHQNx1_ASAP7_75t_R``).
   * - V4
     - The budgets left out ``gatewear check`` on the new parts and counted
       searches alone.
     - medium
     - The CI table and the library estimate are restated from measured
       rates.
     - ``tests/run`` prints the minutes of each step; the closing figures of
       each issue.
   * - V5
     - The clock-gate high-time rule was scoped and sized wrongly: it would
       have bound the pulse-width runs, and at a 320 ps data slew with a 5 ps
       clock slew it ended about 213 ps before the data ramp.
     - medium
     - The rule applies to setup and hold runs and is the ample offset plus
       the data ramp's tail plus GCLK's settle time.
     - ``gate-place-320`` and ``gate-place-fast-clock`` in
       ``tests/unit/gate.test``.

Findings on the derate chain and the clock-gate rule as built
-------------------------------------------------------------

Held-back designs, a held-back check of the clock gate and a mutation draw on
commit 40b3cd2 gave X1 to X3, and a review of the amended plan that worked
cases by table arithmetic gave X5 to X7. The mutation draw also found two
places that no test read (Y1 and Y2). A check of the pulse tables against
direct runs gave Y3. X4, X8 and X9, on the cost of a run,
come with the issue on cheaper runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - X1
     - An absolute 10 % band on the clock gate's latch node has no passing
       side at fast clocks. The rising CLK edge alone couples 83 mV into the
       node at a 5 ps clock slew with IQ low, so the first CI search stopped
       at its limit.
     - high
     - The node may move at most 10 % of VDD further from its rail than in
       the run with ample margin at the same slews, and each hold point gets
       that reference run.
     - ``gate-hold-node-feedthrough`` and ``gate-hold-node-overshoot`` in
       ``tests/unit/gate.test``. The ICGx2 hold hand deck with its companion.
   * - X2
     - The derate's slew term covered one stage. Our DFFHQNx1 driving three
       of the kit's gates in a chain put the design's lines 0.045 ps below
       OpenSTA's aged arrival, because the first receiver's aged output slew
       slows the gate after it.
     - high
     - The fresh and aged transitions are carried down a chain of INVx1
       until they differ by less than 0.01 ps or after eight stages, and
       every stage's delay difference is added.
     - ``derate-chain-two-stages``, ``derate-chain-settled``,
       ``derate-chain-limit`` and ``derate-chain-faster`` in
       ``tests/unit/derate.test``. The design ``chain`` in
       ``tests/cases/flop2flop`` with ``check_paths.tcl``, and the fault
       ``one_stage`` of ``signoff/ci_aged.toml``.
   * - X3
     - A design report cut at an arc boundary was read as whole, and a lookup
       far past the index was taken at face value (a 100000 ps slew gave
       DFFHQNx1 0.93, written as 1).
     - high
     - ``sta/report_arcs.tcl`` ends its report with the count of its arcs,
       and the reader stops when the line is missing or its count differs. A
       lookup more than one interval past an axis takes the larger of the
       whole-table ratio, the end slope ratio and its own ratio.
     - ``derate-report-cut``, ``derate-report-count``,
       ``derate-report-after-count``, ``derate-past-axes``,
       ``derate-past-slew``, ``derate-past-whole`` and
       ``derate-past-load-low`` in ``tests/unit/derate.test``.
   * - X5
     - A non-positive slew or load would have stopped the reader on real
       designs, whose SDC often sets no transition or load, so OpenSTA
       reports 0 ps at an ideal clock and 0 fF at a pin driving only an
       output port.
     - medium
     - Zero is an ordinary lookup. A negative or non-numeric value stops the
       reader.
     - ``derate-report-zero``, ``derate-report-negative``,
       ``derate-past-zero`` and ``derate-report-bad-number`` in
       ``tests/unit/derate.test``.
   * - X6
     - The whole-table ratio alone can sit below the extrapolated ratio: INVx1
       A fall to Y rise at 0.72 fF and 520 ps gives 1.348 against a whole
       table of 1.313.
     - medium
     - Past one interval the end slope ratio of the table counts as well.
     - ``derate-past-inverter`` in ``tests/unit/derate.test`` (1.341 kept at
       480 ps, more than 1.348 at 520 ps).
   * - X7
     - The later stages of the chain were placed where a transition carries
       furthest. At DFFHQNx1 CLK to QN rise, 5 ps and 46.08 fF, that adds
       14.20 ps where a chain held at 46.08 fF adds 14.71 ps.
     - medium
     - Each later stage takes the index load whose chain to the end adds the
       most delay.
     - ``derate-chain-carrying-load`` and ``derate-chain-large-load`` in
       ``tests/unit/derate.test``.
   * - Y1
     - No test read the clock gate's measure lines. Measuring GCLK's high
       time from its falling crossing made every width 0, the ample run's
       included, and every table stayed the same, so the high-time rule could
       no longer fail.
     - medium
     - No change to the measures. The lines are run in ngspice on stand-in
       waveforms of known timing, and the judge is tested with a missing
       figure and with ``gate_close`` at a high level.
     - ``gate-measures-stand-in``, ``gate-measures-width-edges``,
       ``gate-pass-half-measured`` and ``gate-pulse-close-high`` in
       ``tests/unit/gate.test``. The characterisation note says which
       tables the high-time rule decides today (none in the CI part).
   * - Y2
     - With ``||`` for ``&&`` in the point filter of ``derate -design``, a
       lookup counted for every delay table with the same output edge, and
       NOR2xp33's fall line moved from 1.122256 to 1.122939 with every CI step
       passing.
     - medium
     - No change to the filter. A test with two inputs whose lookups differ
       holds it.
     - ``derate-design-two-inputs`` in ``tests/unit/derate.test``, in both
       orders, and NOR2xp33 in ``derate_hand.tcl`` on the ``f2f`` design.
   * - Y3
     - No document gave the shape of a pulse narrower than its ramps, so
       direct runs of another shape fail correct tables.
     - low
     - The characterisation note, section "Pulses narrower than their
       ramps", now gives it.
     - ``pulse-swing-hand`` in ``tests/unit/pulse.test``.
