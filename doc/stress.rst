NBTI stress
===========

``gatewear stress`` gives every PMOS of a cell its own NBTI threshold shift,
following the gate-level model of "A Novel Gate-Level NBTI Delay Degradation
Model with Stacking Effect" (Luo et al., PATMOS 2007), Section 2. The shifts
are written one line per device, keyed by full cell name and ``.sp`` device
name::

    shift DHLx2_ASAP7_75t_R/M12 2.732008e-02

States
------

A state is one input vector together with the stored value it can hold. Its
probability is the product of the input probabilities and the probability of
the stored value, which for DHLx2 and DFFHQNx1 is SP(D). While a latch is
transparent its Q equals D, so DHLx2 has six states and DFFHQNx1 eight. A gate
without storage (INVx1, NOR2xp33, BUFx2) has one state per input vector.
States of zero probability are dropped before any stress condition is formed.

The cell template says how each state is set up. The stored value is written
by an input sequence (a clock edge for the flop, the closing edge for the
latch), then the inputs take their values, clock first. The inputs are then
held for 20 us and every PMOS terminal is read. The long hold matters: a stack
node that no transistor drives keeps the voltage the last edge left on it, and
in DHLx2 the drain of M13 took about 10 us to leak to its DC level. Read after
1 us, the state CLK=1 D=1 Q=1 gave M13 a V_sg of -0.42 V or -0.03 V depending
on the sequence that led to it.

Conditions and shifts
---------------------

V_sg of a PMOS is the higher of its drain and source voltages less its gate
voltage. A PMOS is fully stressed when V_sg is within ``full_margin`` of VDD,
partially stressed when V_sg lies between \|V_th\| and that, and relaxed
otherwise. \|V_th\| of ``pmos_rvt`` comes from our own DC sweep of one fin at
each corner (constant-current criterion, stated in the report). Every distinct
stress voltage is its own condition, and the shift mixes them as the paper's
equations 6 to 10 do. The constants of the predictive term are named inputs in
``nbti/constants.tcl`` and are the project's assumptions.

A is not given directly. The statement of work assumes that a PMOS under full
DC stress at 0.7 V and 25 C shifts by 30 mV after ten years, and ``stress``
solves A from that assumption (the shift is linear in A) with the \|V_th\| of
``pmos_rvt`` that our own sweep gives at TT. The report states A, the \|V_th\|
it was solved with, and the 30 mV that the model then gives. Stress at another
corner will solve A at TT as well.

For now ``stress`` stops at SS and FF before any run. The temperature term is
still exp(-E_a/(k_B T)), not yet under the 1/4 power of the predictive model, and
on its own it multiplies a shift by 46 from 25 C to 100 C and divides it by
about 6 from 25 C to 0 C.

Findings on the sample cells at TT
----------------------------------

The report ``doc/stress_tt.md`` was made by the command and commit it names.
With every stack node at its DC level, no PMOS of DHLx2 or DFFHQNx1 sees
partial stress at 0.7 V: a stacked PMOS is either fully stressed or sees at
most about 30 mV, far below \|V_th\|. The stacked PMOS (DHLx2 M12 and M13, DFFHQNx1 M15,
M16 and M20) are stressed half as often as the others (p_s = 0.25 against 0.5
at SP 0.5), but the duty-cycle factor is flat (xi(0.25) equals xi(0.5)), so all
21 PMOS end with the same 27.3 mV shift after 10 years (30 mV times xi(0.5) of
0.911). The stacking effect of
the model shows in these cells only through the duty cycle, and only where
p_s is far from 0.25 to 0.5.

The stacked PMOS of NOR2xp33 (M3, gate B, between M2 and Y) sees no partial
stress either: with A high the node above it discharges through it into the
low Y, and its V_sg is 29 mV. It is stressed only with both inputs low, so
its duty cycle is 0.25 against 0.5 for M2, and both end at 27.3 mV
(``doc/path_cells.rst``).

Checks
------

``tests/cases/stress/compare_dhlx2.tcl`` runs the hand-written deck
``tests/cases/stress/dhlx2_states.sp``, which walks DHLx2 through all six
states in one transient, and compares each state's V_sg of M12 and M13 (within
5 mV), its condition (exactly) and its probability with ``gatewear stress`` at
SP(D) 0.5 and 0.9. The equations are recomputed by hand in
``tests/unit/nbti.test``. Two planted faults in ``signoff/ci.toml`` must fail
these checks: a time exponent of 1/2, and every PMOS taken to have VDD on its
source.
