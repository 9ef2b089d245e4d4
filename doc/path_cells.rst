Path cells and mapping
======================

The flop-to-flop path of the proof has INVx1 and NOR2xp33 between two
DFFHQNx1, and Yosys can map a design onto our libraries only when they hold
such gates: DFFHQNx1 has QN alone, so ``dfflibmap`` leaves inverters behind,
and ``abc`` needs combinational cells to map any logic onto. INVx1,
NOR2xp33 and BUFx2 therefore join the CI sample, fresh and aged, with stress
and the gate-level fit, and both libraries are mapped in CI.

The gates keep the kit's cell names, so they sit in a merged library of their
own, ``gatewear_path_tt.lib`` (library ``gatewear_path_tt``) beside the flops'
``gatewear_tt.lib``. A user can then read our flops beside another library's
gates without a cell name defined twice. The clock gate has a third merged
library, ``gatewear_icg_tt.lib``, to itself.

Cell templates
--------------

===================== ======== ==================== ================================
cell                  family   function             arcs
===================== ======== ==================== ================================
INVx1_ASAP7_75t_R     INVBUF   ``!A``               A to Y, negative_unate
NOR2xp33_ASAP7_75t_R  SIMPLE   ``(!A * !B)``        A to Y and B to Y, negative_unate
BUFx2_ASAP7_75t_R     INVBUF   ``A``                A to Y, positive_unate
===================== ======== ==================== ================================

The kit's timing groups of these cells have no ``when`` (its ``when`` lines
belong to leakage), so neither do ours. Each arc holds the other input at its
non-controlling value (B low for the A arc of NOR2xp33). Capacitance is taken
with the other input at both values, and the stress states are the input
vectors alone. ``gatewear char`` prints the kit file whose header and indexes
it read for each cell (``asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz`` and
``asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz``).

The output waits 40 ps per fF of load after each edge. With 10 ps per fF the
10 % to 90 % transition of NOR2xp33 at 23.04 fF did not finish inside the
window and the run failed.

The SEQ header names its delay template ``delay_template_7x7`` and the INVBUF
and SIMPLE headers ``delay_template_7x7_x1``, so ``gatewear merge`` adds to
the first header every table template that a later cell library brings, and
stops when two libraries define one template differently.

Delay decks skip the first Newton solve of the operating point and go
straight to gmin stepping (``.option noopiter``). On the aged NOR2xp33 at a
7 ps slew with one drawn shift set of the fit's check, the first Newton solve
ended at v(y) = 8.6e15 V without an error, and the transient then stopped at
10 fs with "timestep too small". The option changed no table value of the
sample cells beyond the sixth digit.

Why BUFx2
---------

``abc -liberty`` rejects a library with two combinational cells ("Library
with only 2 cell classes cannot be used"), and with INVx1, NOR2xp33 and a
NAND2xp33 characterised for the trial, but no buffer, its mapper ``&nf``
stopped without an answer. With
BUFx2 beside INVx1 and NOR2xp33 the mapping works, and the design uses INVx1
and NOR2xp33 alone.

Stress of NOR2xp33
------------------

M2 (gate A) sits at VDD and M3 (gate B) below it, between M2 and Y, so M3 is
the stacked PMOS. At equal input probabilities (the run of
``doc/stress_tt.md``):

========= ==== ============= =============
state     p    M2 V_sg       M3 V_sg
========= ==== ============= =============
A=0 B=0   0.25 0.700 full    0.700 full
A=0 B=1   0.25 0.700 full    0.000 relaxed
A=1 B=0   0.25 0.000 relaxed 0.029 relaxed
A=1 B=1   0.25 0.000 relaxed -0.029 relaxed
========= ==== ============= =============

The lower PMOS sees no partial stress. With A high, M2 is off and the node
between the two PMOS discharges through M3 into the low Y, so M3's V_sg is
29 mV, far below \|V_th\|. M3 is fully stressed only with both inputs low
(p_s 0.25, against 0.5 for M2), and because xi(0.25) equals xi(0.5) both end
at 27.32 mV. The paper's Table 1 gives the NOR4 stack 25.7, 20.6, 14.5 and
5.5 mV from top to bottom. On ASAP7 at TT, with this model, the NOR2 stack
shows no such spread.

The hand comparison
-------------------

``tests/cases/path/compare_nor2.tcl`` runs the hand-written deck
``nor2_a_rise.sp`` (A falling with the kit's 40 ps driver waveform, B low,
Y into 1.44 fF) and compares the delay with the A to Y ``cell_rise`` entry at
40 ps and 1.44 fF, within 2 %. ``tests/cases/path/discriminates.tcl`` shows
the check failing with the entry doubled and with the entry taken from the B
to Y arc, which is 5.7 % slower there.

Mapping check
-------------

``tests/cases/yosys/check_mapping.tcl`` maps ``tests/cases/yosys/pipe.v``
(four flops with logic between them) onto a flop library and a gate library
read together, the merged ``gatewear_tt.lib`` and ``gatewear_path_tt.lib``
that CI writes, fresh and aged in turn:

1. The flop library must hold DFFHQNx1 and the gate library INVx1, NOR2xp33
   and BUFx2, or the check fails naming the missing cell.
2. ``synth -flatten -noabc``, ``dfflibmap`` on the flop library and
   ``abc -liberty`` on the gate library, with an abc script that leaves out
   ``scorr`` and ``dretime``: the flops are mapped first, so abc sees logic
   only, and those two steps only warn about that. Yosys must print no error
   or warning.
3. Every cell of the mapped netlist must be a cell of the two libraries (so
   no Yosys cell is left), and the four flops must be four DFFHQNx1.
4. Icarus Verilog runs the RTL and the mapped netlist side by side on 400
   cycles of random inputs with a fixed seed, with cell models that Yosys
   reads from the same two Liberty files (``read_liberty``). Every flop of
   the design is written from the inputs within four cycles, so the outputs
   must agree from the fifth cycle on.

With ``-icg`` and the clock-gate library before the two, the check maps
``tests/cases/yosys/gated.v`` instead, its enable flops gated by
``clockgate`` onto ICGx2.

``tests/cases/yosys/discriminates.tcl`` merges the fresh gate libraries
without NOR2xp33 into the gate library and shows the check failing with a
message naming it.

Results
-------

The figures come from the CI run of commit dcc1459 on a clean clone
(``.ci/run``, empty HOME), which signed off both configurations with the five
cells (``SIGNOFF PASS``). Sign-off put the median delay and slew error of all
five against the kit's own tables at 3.9 % (bound 25 %).

================================================== ==============================
figure                                             value
================================================== ==============================
NOR2xp33 A to Y rise, 40 ps and 1.44 fF            33.483 ps (table),
                                                   33.723 ps (hand deck), -0.71 %
the same entry from the B to Y arc                 35.630 ps, +5.66 %
mapping, fresh and aged                            9 INVx1, 8 NOR2xp33, 4 DFFHQNx1,
                                                   400 cycles equal to the RTL
greatest aged increase, INVx1 rise                 26.2 ps (30.1 %)
greatest aged increase, NOR2xp33 A to Y rise       41.3 ps (36.1 %)
least aged change, NOR2xp33 A to Y fall            -3.05 ps
least aged change, BUFx2 rise                      -0.28 ps
================================================== ==============================

Ageing slows the rising outputs of the gates the most, by up to 36 % at the
slowest input slew. A falling output can come out sooner after ageing (up to
3 ps on INVx1 and NOR2xp33, 0.28 ps on the rise of BUFx2, whose first stage
falls): the weaker PMOS fights the NMOS less while a slow input crosses. The
aged-against-fresh check of the hand-written aged deck therefore holds only
for DFFHQNx1 CLK to QN rise, and the derate writer will have to floor such
ratios at 1. The gate-level fit misses the rising edges of INVx1 and NOR2xp33
(``doc/fit.rst``).

With the path cells, the clean CI run took 27.6 minutes, ``char`` 9.3 and
``age`` 11.9 of them.
