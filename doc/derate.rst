Derates and path checks
=======================

``gatewear derate`` turns the fresh and the aged library into one late cell
derate per cell for OpenSTA::

    bin/gatewear derate -fresh lib/fresh -aged lib/aged10y -sdc lib/age10y.sdc

For each cell the derate is the greatest ratio of aged to fresh delay over
every delay arc, edge and table point, read from the ``CELL.result`` files
beside the two libraries. A ratio below 1 is written as 1, because ageing may
not make a path faster in a late check. Each line names the arc and point
that set it:

.. code-block:: tcl

    # INVx1_ASAP7_75t_R: A to Y cell_rise at 320 ps and 0.72 fF, ratio 1.301447
    set_timing_derate -late -cell_delay 1.301447 [get_lib_cells gatewear_tt/INVx1_ASAP7_75t_R]

The library name is the fresh merged library's. A cell in one library only,
tables on different grids, a missing table, a delay that is not a positive
number and a result that cannot be read stop the command with a message
naming the input.

The flop-to-flop design
-----------------------

``tests/cases/flop2flop/`` holds the path of the proof as a Verilog netlist
(``f2f.v``: a launch DFFHQNx1, INVx1, NOR2xp33 with B held low, and a capture
DFFHQNx1), its SDC (``f2f.sdc``: an ideal 1 GHz clock with a 20 ps edge) and
a SPICE deck of the same circuit (``f2f.sp``). The deck includes the prepared
kit netlists of the three cells for the fresh run and the aged netlists that
``gatewear age`` wrote (``build/aged/tt/CELL.sp``) for the aged one. Its clock
follows the kit's driver waveform for 20 ps, as the library's tables assume,
and the arrival is measured from CLK at half swing to capture/D at half
swing, after a clock edge that writes D low (rising arrival) and one that
writes it high (falling arrival).

``tests/cases/flop2flop/check_paths.tcl`` runs OpenSTA three times (fresh
library, aged library, fresh library with the derate SDC) and ngspice twice,
and fails on any OpenSTA warning or error and on a miss of any of:

* the OpenSTA arrival at capture/D within 10 % of ngspice, fresh against the
  fresh netlists and aged against the aged netlists, rising and falling,
* the derated fresh arrival not below the aged arrival, both in OpenSTA,
* derated over fresh arrival in OpenSTA at least aged over fresh arrival in
  ngspice, so that the 10 % allowance of the first check is not charged twice
  (design review R11).

The ``least_ratio`` fault of ``signoff/ci_aged.toml`` makes the writer keep
the least ratio. Its build writes the SDC again, and the bound then fails by
4.5 ps on the rising path, whose cells do not share one ratio.

Two figures are recomputed by hand. ``derate_hand.tcl`` reads the INVx1
tables out of both Liberty files with its own parser, divides them, and must
find the SDC's ratio (within 1e-4) at the same arc and point.
``arrival_hand.tcl`` takes the slews and loads of OpenSTA's own report,
interpolates each stage delay in the Liberty tables with its own bilinear
lookup (straight-line extrapolation below the smallest load), and must sum
to OpenSTA's arrival within 0.01 ps.

Results
-------

The figures come from the CI run of commit 022c270 on a clean clone
(``.ci/run``, empty HOME, 28.9 minutes, both configurations ``SIGNOFF PASS``).

======================= ======== ===================================
cell                    derate   set by
======================= ======== ===================================
BUFx2_ASAP7_75t_R       1.1899   A to Y fall at 320 ps and 1.44 fF
DFFHQNx1_ASAP7_75t_R    1.0832   CLK to QN rise at 5 ps and 46.08 fF
DHLx2_ASAP7_75t_R       1.1869   D to Q fall at 320 ps and 1.44 fF
INVx1_ASAP7_75t_R       1.3014   A to Y rise at 320 ps and 0.72 fF
NOR2xp33_ASAP7_75t_R    1.3608   A to Y rise at 320 ps and 0.36 fF
======================= ======== ===================================

======================================= ============= =============
arrival at capture/D                    rising        falling
======================================= ============= =============
OpenSTA, fresh library                  76.27 ps      76.76 ps
ngspice, fresh netlists                 71.21 ps      71.49 ps
error                                   +7.11 %       +7.36 %
OpenSTA, aged library                   81.17 ps      80.67 ps
ngspice, aged netlists                  75.74 ps      74.89 ps
error                                   +7.17 %       +7.72 %
OpenSTA, fresh library derated          88.31 ps      89.09 ps
margin over the aged OpenSTA arrival    +7.14 ps      +8.42 ps
derated over fresh (OpenSTA)            1.1578        1.1607
aged over fresh (ngspice)               1.0636        1.0475
======================================= ============= =============

OpenSTA lies 7 % above ngspice on the whole path, inside the 10 % limit. The
stages show where: in the fresh rising run, ngspice puts launch/QN at
52.39 ps, INVx1 at 6.91 ps and NOR2xp33 at 11.91 ps, against OpenSTA's 53.94,
8.50 and 13.83 ps, so each gate stage is about 1.6 to 1.9 ps slower in the
tables than in the path. The stages drive 0.33 to 0.62 fF here, at the small
end of their load index (INVx1 drives 0.33 fF, below its smallest 0.36 fF, and
DFFHQNx1 0.62 fF, below its 0.72 fF), and the gate inputs come from a real
gate rather than the kit's driver waveform. This was measured once in a copy of
the path deck and is not part of the check.

The derate is a bound, and a loose one: the greatest ratio of each cell sits
at a corner of its table far from this path (the gates at 320 ps), so the
derated arrival lies 7 to 8 ps above the aged one, where ageing itself adds 4
to 5 ps. The hand checks gave 1.301447 for INVx1 against the SDC's 1.301447,
and 76.2717 and 76.7554 ps against OpenSTA's 76.2715 and 76.7556 ps.
