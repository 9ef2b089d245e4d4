Ageing
======

``gatewear age`` writes the aged library: every arc of the fresh library is
simulated again with each PMOS carrying its own NBTI threshold shift from
``gatewear stress``. The team types::

    bin/gatewear age -lib lib/fresh -shifts lib/stress/shifts.tcl -out lib/aged10y

Aged netlists
-------------

The aged netlist is the prepared kit subcircuit (with its ``PM_`` parasitics)
in which the gate of each PMOS is moved to a node of its own, and a voltage
source from the old gate net raises that node by the device's shift. For
DFFHQNx1 M12 at 27.3 mV:

.. code-block:: spice

    NM12 VDD M12_gate_aged N_M12_s VDD pmos_rvt L=2e-08 nfin=2 $X=0.071 $Y=0.189
    Vnbti_M12 M12_gate_aged N_M12_g DC 2.732010e-02

A gate that is 27.3 mV more positive lowers the PMOS's V_sg by exactly that
much, which is a rise of \|V_th\| by the shift. NMOS lines are left as they
are. ``age`` writes each netlist to ``build/aged/tt/CELL.sp`` with a first
line naming the command, and that file is what ``signoff/ci_aged.toml``
simulates. Our own decks include the same text under its hash in
``build/netlists``, so the cache keys follow the shifts.

What stops the command
----------------------

Every input is read and every cell checked before the first run. The command
stops with a message naming the input when

* a cell of the library has no shift at all, or one of its PMOS has none
  (design review R1: shifts made for DHLx2 and read as DFFHQNx1's would land
  on its NMOS M9 to M11 and leave M18 to M23 fresh),
* a shift is given for a device that is not a PMOS of that cell,
* a shift is not a number of volts at or above zero (NaN, an empty field or
  ``27mV`` make the line unreadable),
* the shift file is garbled, has no shift, or was made at another corner
  (``stress`` writes a ``corner tt`` line),
* a fresh result or case table is missing, or a case table lies on another
  grid than the kit's.

The aged files are written to a staging folder inside the out folder and moved
into ``lib/aged10y/tt`` only when every cell is done, so a run that fails
part way leaves the old library as it was.

The aged library
----------------

Delay arcs are run on the grid of the fresh table, with no points added, so
each aged table has exactly the fresh index (including the midpoints that
``char`` added). Constraint and pulse searches use the same pass tests, time
step and reference runs as ``char``. Each case starts from its own fresh
result at the same point (design review S5), moved by the shift that ageing
gave the points before it: inside a table the plane through the left, upper
and upper-left shifts, along the first row the left one, and down the first
column the one above. The guess lies within 1 ps of the aged result at 455 of
the 490 constraint points of the sample cells, against 213 when the fresh
value is taken as it is. That rule was chosen on these same tables.

``age`` writes ``CELL.lib``, ``CELL.result`` (with the shifts it used) and
``CELL.cases`` per cell, the merged libraries as ``char`` does, and
``age_report.md``. The library names hold the folder's name, so
``gatewear_tt.lib`` holds the library ``gatewear_aged10y_tt`` and
``gatewear_path_tt.lib`` the library ``gatewear_aged10y_path_tt``.
``gatewear check`` and ``gatewear stats`` read the aged folder as they read
the fresh one, and ``check`` runs on the aged netlist because the result names
its shifts.

Calibration of A
----------------

The statement of work assumes that a PMOS under full DC stress at 0.7 V and
25 C shifts by 30 mV after ten years. The shift is linear in A, so
``gatewear stress`` solves A from that assumption with our own \|V_th\| of
``pmos_rvt`` at TT (0.2997 V, constant-current criterion of
``doc/stress.rst``). That gives A = 1.112e7 in the units of the stress
report, where the older fixed value of 9.04e6 assumed a \|V_th\| of 0.25 V and
gave 24.4 mV in our model. With the duty-cycle factor xi(0.5) = 0.911, every
PMOS of the sample cells at SP 0.5 now shifts by 27.32 mV. The unit test
``nbti-calibrate-30mv`` writes the shift out by hand and gets 30.000 mV.

Checks
------

``tests/run`` runs, after ``age``:

* ``gatewear stats`` on the aged library, held to 4.5 runs a search,
* ``gatewear check`` on the aged tables, an accuracy gate (2 ps),
* ``tests/cases/age/compare_dffhqnx1.tcl``, the hand-written deck
  ``dffhqnx1_clk_qn.sp``. It drives a fresh and an aged DFFHQNx1 from one CLK
  edge (the kit's driver waveform at 40 ps) into 23.04 fF each. The aged copy
  gets its gate sources from the compare script's own substitution of the
  prepared netlist, with one parameter per PMOS from the shift file. The aged
  ``cell_rise`` entry must lie within 1 % of the hand deck, its increase over
  the fresh entry within 10 % of the hand deck's increase, and no aged
  entry of the CLK to QN ``cell_rise`` table may lie below the fresh one (a
  rule for this arc, not for every cell: ``doc/path_cells.rst``),
* ``tests/cases/age/discriminates.tcl``, which shows the same check failing
  with the hand deck's shifts doubled, with them on the NMOS, and with the
  table's rise and fall entries swapped,
* ``signoff run signoff/ci_aged.toml``, which re-simulates the aged arcs on
  ``build/aged/tt/CELL.sp`` and plants the ``nmos_shift`` fault.

The ``nmos_shift`` fault (``tests/faults/nmos_shift.patch``) puts the gate
sources on the NMOS instead. Its build, ``tests/cases/age/reage_arc.tcl``,
ages only DFFHQNx1 CLK to QN again (seven delay decks) and writes it into the
aged library. The hand check then fails three ways: the entry lies 9 % below
the hand deck, its increase is negative, and all 49 ``cell_rise`` entries of
the arc lie below fresh.

Results on the sample cells at TT
---------------------------------

The figures below come from the CI run of commit dcc1459 on a clean clone
(``.ci/run``, empty HOME). ``doc/age_tt.md`` is the ageing report that run
wrote, and ``doc/stress_tt.md`` its stress report. They cover DHLx2 and
DFFHQNx1; the path cells are in ``doc/path_cells.rst``. The figures of these
two cells did not change from the first clean run of the age step (31c61d3).

====================================== ============ ======================== ========
figure                                 fresh        aged                     limit
====================================== ============ ======================== ========
runs a search                          4.22         3.43                     4.5
first rows, later rows, pulses         5.69, 3.55,  4.21, 3.07, 5.76
                                       8.45
``check``: points beyond 2 ps          0 of 28      0 of 28                  none
``check``: largest difference          1.5 ps       1.75 ps                  2 ps
hand deck, CLK to QN rise                           170.56 ps (table),       1 %
(40 ps, 23.04 fF)                                   170.52 ps (deck)
hand deck, increase over fresh                      11.71 ps (table),        10 %
                                                    11.70 ps (deck)
====================================== ============ ======================== ========

Ageing slows every delay arc. The rising outputs, which the PMOS drive, lose
most: DFFHQNx1 CLK to QN rise by 1.8 to 20.1 ps (up to 8.3 %), DHLx2 CLK to Q
and D to Q rise by up to 18.6 and 17.6 ps. The falling delays grow by a few
percent, because the internal nodes that the PMOS pull up come later.

Setup and hold move by up to 15 ps at the slow corners of the tables, in both
directions. Where the data pin's own PMOS decides the constraint (DHLx2 and
DFFHQNx1 setup with D falling), it grows with the data slew, by 14 to 15 ps
at 320 ps. The constraint tables are flat there, so a few picoseconds of delay
move the 1.1 times delay limit a long way.

One pulse entry fell by 14.5 ps: the DFFHQNx1 low pulse with D high at 160 ps
(124.83 ps fresh, 110.33 ps aged). This is the point where the fresh pulse
passed at 104 ps and failed from 108 to 124 ps (``doc/characterisation.rst``,
"Pulses narrower than their ramps"). A scan of the aged cell at 100 to 200 ps
fails up to 110 ps with no output edge and passes from 110.33 ps on, with a
delay margin of 4.5 ps at 124 ps. Ageing slowed the wide-pulse reference more
than the narrow pulse, so the band no longer fails. The entry follows our pass
test, and it shows how much the 1.1 times delay limit decides pulse widths
near the island.

Run time
--------

On this machine with two jobs, ``age`` took 5.3 minutes for 1940 runs on
DHLx2 and DFFHQNx1 alone in the clean run of 31c61d3 (252 more came from the
cache), against 7.2 minutes and 2380 runs for ``char``. With the fit and the
path cells it took 11.9 minutes for 2305 runs in the run of dcc1459, of 27.6
minutes in all. ``check`` on the aged library took 0.9 to 1.1 minutes, and
``signoff run signoff/ci_aged.toml`` with the fault build 1.0 to 1.4 minutes.
