.. ======================================================================
.. characterisation.rst
.. How cilt char measures the cells and writes Liberty
.. ======================================================================

================
Characterisation
================

``cilt char`` simulates each logic cell on the netlist that
``signoff extract`` writes (``build/extracted/CELL.spice``) with the kit's
``sg13_hv`` device models, and writes one whole Liberty library for each
corner. ``cilt specify`` then writes the Verilog specify block of each
cell from the typical library. ``make lib`` runs both and copies the
libraries into ``lib/``, where signoff's rebuilt check holds them equal
to the ones that CI writes again at every landing.

1. Corners and conditions
=========================

The corners are those of the specification, as listed in the following
table.

=======  ==========  =======  ===========  ==================
Corner   Models      Supply   Temperature  Library
=======  ==========  =======  ===========  ==================
typ      ``mos_tt``  3.3 V    25 C         ``lib/cilt_typ.lib``
slow     ``mos_ss``  3.0 V    125 C        ``lib/cilt_slow.lib``
=======  ==========  =======  ===========  ==================

An input is a straight ramp. Its transition, the table index, is the
ramp's 20 to 80 % time, so the whole ramp lasts the index divided by
0.6. Delays run from 50 % of the input to 50 % of the output. Every table
is 5 by 5, with input transitions of 0.02, 0.08, 0.2, 0.5 and 1 ns and
loads of 0.001, 0.004, 0.012, 0.03 and 0.08 pF. The units are ns, pF, V,
nW for leakage and pJ for energy. The library header states the same.

2. Arcs and side states
=======================

The arcs are not listed by hand. Each cell is given as its next-state
function, and ``deriveArcs`` walks every state that single input moves
reach from a state that the inputs alone fix (for C2, A = B; for LEDRLAT,
D1 ^ D0 ^ S = 1). Every move of one input that moves an output is an arc
event. Events are grouped by output, moving input and the levels of the
other inputs, which become the group's ``when`` and ``sdf_cond``. Each
group holds one sense. Where a group can be reached from several states
(LEDRLAT's data arcs, where the other output either holds its token or
lags), each state is simulated and the slowest delay at each grid point
is kept, with that state's slew and energy.

C2 and LEDRLAT are written as a ``statetable`` with ``state_function``
outputs, because OpenSTA reads that form without a warning and times
through it as a combinational cell. The groups that result are listed in
the following table.

=======  ======  ==============================================
Cell     Groups  Form
=======  ======  ==============================================
INV_X1   1       ``function : "!A"``
INV_X4   1       ``function : "!A"``
BUF_X2   1       ``function : "A"``
TIEHL    0       ``function : "1"`` and ``"0"``, leakage only
XOR2     4       ``function : "(A ^ B)"``, each input's sense by the other's level
C2       4       statetable, each group one edge
LEDRLAT  24      statetable, 12 for each output, each group one edge
=======  ======  ==============================================

3. Measurements
===============

Each table comes from one ngspice run. The run sets up its state with
the event's input vectors 2 ns apart, then loops over the 25 points with
``alterparam`` and ``reset``. A run prints each figure as
``cilt NAME VALUE``, and ``cilt char`` stops with the run folder named
when a line does not parse, a figure is missing or repeated, a figure is
no finite number, or ngspice reports an error or a failed measurement.
Runs are bounded by their simulated time, with a largest step of 10 ps
and ``reltol = 1e-4``. At that step the inverter's delays stayed within
0.8 % of a run at 2 ps.

The figures are measured as follows.

- Delay and output transition from ``meas`` crossings after the event.
- Internal energy of an output edge: the charge from VDD over the event
  times the supply, less the quiet current before the event over the same
  span, and less the load's C V^2 on a rising output.
- Pin capacitance: the charge drawn from the input's source over one
  rising and one falling ramp at 0.2 ns, over the swing. Where the cell
  has a state in which the move leaves every output as it was (C2,
  LEDRLAT), that state is used, and the supply energy of those moves is
  the pin's own ``internal_power``.
- Leakage in every reachable state: the supply current after 1 ms, since
  nodes between off devices settle through leakage alone. Outputs are
  named in ``when`` where the inputs leave the state open.

Every run has its own folder under ``build/char`` and one thread, and
``--jobs`` runs are simulated at once (default: the number of cores).

4. Run time
===========

In the CI run of commit fa75150 (``HOME=$(mktemp -d) bash .ci/run`` on a
fresh clone, 8 cores, ``--jobs 8``) the ``char`` stage took 499 s for the
seven logic cells at both corners, against the budget of 15 minutes.
LEDRLAT takes most of it: 51 runs a corner, 32 of them tables of 25
transients on 34 devices. An earlier ``make lib`` of the first four cells
alone took 7 min 32 s of wall time and 54.8 min of processor time for 164
runs.
