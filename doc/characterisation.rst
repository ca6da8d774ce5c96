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
group holds one sense. Where both edges of an input move an output the
same way, as P does in LEDRENC, the group is ``non_unate`` and keeps the
slower edge at each point. An input that moves an output both ways under
one condition is refused. Where a group can be reached from several states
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
LEDRENC  12      statetable, P to Z1 and Z0 on both edges, RN by D and P
=======  ======  ==============================================

LEDRENC's routes start from reset with D low. With D high at the start,
ngspice finds the operating point of the schematic only by source
stepping. LEDRENC's release arcs
are the groups of RN with ``when : "!D & !P"`` (Z0 falls) and
``when : "D & !P"`` (Z1 rises). They time the first token, which the
encoder takes when RN rises while P = 0.

3. Constraints
==============

Constraints are derived from the next-state function as arcs are. For
every reachable state and every pair of input moves, both orders are
played through the function. Where the two orders end in different
outputs, or, where the last inputs leave the outputs open, with a
different number of wire flips, the pair has a constraint. The plan
names the inputs that may be a related pin (LEDRENC: P, then RN). The
constrained input gets recovery and removal where one of its levels fixes
the outputs, and setup and hold otherwise. The levels of the remaining
inputs under which a boundary exists become ``when`` and ``sdf_cond``.
Only LEDRENC names related pins, so the other cells have no constraints.

The constraints that result for LEDRENC are listed in the following
table.

===========  =======  ==============================  =========  ======
Constrained  Related  Timing types                    When       States
===========  =======  ==============================  =========  ======
D            P        setup and hold, rising edge     ``RN``     4
D            P        setup and hold, falling edge    ``RN``     4
D            RN       setup and hold, rising edge     ``!P``     2
RN           P        recovery and removal, rising    none       2
===========  =======  ==============================  =========  ======

RN rising against P falling ends in the same token in either order, and
RN falling against any move ends in the reset state, so neither has a
constraint. For RN against P rising with D = 0 both orders end at 01, but
with RN first the pair passes two tokens and with P first none, so the
flip count gives that case its boundary.

Each state and constrained edge is searched at each point of a 2 by 2
table (``constraint_2x2``, related and constrained transitions of 0.02
and 1 ns), one ngspice run a point. The table is smaller than the delay
tables to hold the run time. Both outputs carry 0.001 pF, the smallest
load of the delay grid and the load at which signoff's arcs check
simulates a constraint. The closing path of the encoder runs through its
outputs, so its hold grows with the load. With 0.012 pF the setups
came out up to 25 ps too late for a 0.001 pF output, which signoff's
check found. The state is set up with input vectors 2 ns apart, and the
run checks that the outputs hold the planned state before the moves.

A run moves the constrained input a lag after the related one, 50 % to
50 %, and judges each transient by the final code and by the number of
50 % crossings of the outputs after the setup. An outcome counts only
when the outputs have settled within 10 % of the rails, the code is the
one of its order, and exactly the planned number of wires flipped, so a
runt that crosses 50 % or an extra flip is a failure. The search first
checks both far ends, 1.2 ns plus half of each ramp either way, and
stops the command with the run folder named where either end does not
give its order's outcome (LEDRENC's searches reach 2 ns plus half of
each ramp, since its hold reaches 1.2 ns at slow). It then halves the wider of two open intervals
at each step, one for the latest lag that still gives the outcome of the
constrained input moving first and one for the earliest lag that gives
the other order's outcome. It ends when both are 2 ps or less, and a
search that has not narrowed after 40 transients stops the command. The
boundary of the setup (or recovery) is the latest passing lag negated,
and that of the hold (or removal) the earliest passing lag, each within
2 ps and on its passing side. The largest boundary over the states is
kept at each point, and the Liberty figure is that boundary moved out
by a tenth of its size, at most 20 ps. The guard covers the cell's
history. In the encoding bench, whose P edges come every 10 ns, D falling
after P falling at typ needed 8 ps more than the search's boundary,
which comes from a state set 2 ns before. Signoff's arcs check wants the
cell disturbed 30 % short of each figure, which a tenth leaves room
for. A search step is at most 50 ps, and a search gave
the same bounds within 2 ps at 20, 50 and 100 ps.

Every LEDRENC setup at typ is negative, and so is the removal. P reaches
each term directly, while the output that a load moves takes up to 1 ns
at typ, so D may still change for a few hundred ps after P, and the
boundary between the two tokens is sharp. In a single state the D against
P window, from the negated setup to the hold, is between 2 and 80 ps
wide at typ. The table keeps the largest setup and the largest hold over
the states, so its window is wider.

Signoff's arcs check simulates each constraint at one grid point. Before
that check ran, one figure was compared with a second, separately
written deck on the schematic at typ, with 0.012 pF on each output and
without the guard. For D rising against P rising from the token 00, at
0.02 ns transitions, the search gave a setup of -0.263 ns and a hold of
0.342 ns. The deck below resets the encoder, releases RN with D = 0 and
P = 0, and moves D a lag after P rises 2 ns later.

.. code-block:: spice

   * hold.sp
   .lib '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib' mos_tt
   .include 'cells/LEDRENC/LEDRENC.spice'
   .temp 25
   .options reltol=1e-4
   .param lag = 0.3n
   vdd  vdd 0 3.3
   vss  vss 0 0
   vrn  rn 0 pwl(0 0  4n 0  4.05n 3.3)
   vp   p  0 pwl(0 0  5.98333n 0  6.01667n 3.3)
   vd   d  0 pwl(0 0  {5.98333n + lag} 0  {6.01667n + lag} 3.3)
   xdut d p rn z1 z0 vdd vss LEDRENC
   c1   z1 0 12f
   c0   z0 0 12f

It was run with ``ngspice -b hold.sp`` and a ``foreach`` over the lags
that ``alterparam`` sets, counting 50 % crossings after 5 ns. The results
are listed in the following table.

==========  ============================  ========  =====
Lag         Meaning                       Z1 Z0     Flips
==========  ============================  ========  =====
0.2626 ns   the setup, negated            1 0       1
0.265 ns    2.4 ps later                  1 0       3
0.3413 ns   the setup less 30 % of it     1 0       3
0.2394 ns   0.7 times the hold            1 0       1
0.340 ns    2 ps before the hold          1 0       3
0.3421 ns   the hold                      0 1       1
==========  ============================  ========  =====

The new token (10) is taken at the setup and the old one (01) at the
hold, and both are disturbed just inside them. With the release 4 ns
instead of 2 ns before P the hold boundary moved about 5 ps later, so the
figures hold for the history that the searches use and lie within a few
picoseconds of it otherwise.

4. Measurements
===============

Each table comes from one ngspice run. The run sets up its state with
the event's input vectors 2 ns apart, then loops over the 25 points with
``alterparam`` and ``reset``. A run prints each figure as
``cilt NAME VALUE``, and ``cilt char`` stops with the run folder named
when a line does not parse, a figure is missing or repeated, a figure is
no finite number, or ngspice reports an error or a failed measurement.
Runs are bounded by their simulated time, with a largest step of 10 ps
and ``reltol = 1e-4``. At that step the inverter's delays stayed within
0.8 % of a run at 2 ps. LEDRLAT's delay runs take 20 ps (its D1 to Q0
table at typ stayed within 0.1 % in delay, 1.3 % in transition and
0.5 % in energy of a 10 ps run, at 0.57 times the processor time), and
LEDRENC's 40 ps, since its delays are 0.5 ns and more. In one of its tables (P to Z0 rising, typ)
that step kept the delays within 0.14 %, the transitions within 0.8 %
and the energies within 3.1 % of a 10 ps run, at 0.37 times the
processor time. ngspice prints a warning where its gmin stepping fails
and it falls back to source stepping. The run is kept only where the
source stepping then completes; any other failure stops it.

A move of the setup that loads a token into LEDRENC waits 4 ns, since at
slow with 0.08 pF Z0 falls 2.4 ns after P and a D move inside that time
would load another token. Its other moves wait 1 ns, and its events get
6 ns to settle. The other cells keep 2 ns and 12 ns.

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
  named in ``when`` where the inputs leave the state open. These runs set
  ``gmin`` to 1e-15 S. At ngspice's default of 1e-12 S, which it adds
  on every node of the PSP devices, LEDRENC drew 0.46 nA in the states
  with P = 1 and Z1 Z0 = 01, against 1.4 pA at 1e-15 S, which signoff's
  check also found.

Every run has its own folder under ``build/char`` and one thread, and
``--jobs`` runs are simulated at once (default: the number of cores).
The runs of every cell at every corner are planned first and share one
pool, the cells with the most groups first, so that no corner waits for
the last runs of another. Each library is written once all runs have
finished.

5. Run time
===========

In the CI run of commit fa75150 (``HOME=$(mktemp -d) bash .ci/run`` on a
fresh clone, 8 cores, ``--jobs 8``) the ``char`` stage took 499 s for the
seven logic cells at both corners, against the budget of 15 minutes.
LEDRLAT takes most of it: 51 runs a corner, 32 of them tables of 25
transients on 34 devices. An earlier ``make lib`` of the first four cells
alone took 7 min 32 s of wall time and 54.8 min of processor time for 164
runs.

With LEDRENC, ``make lib`` on this machine (8 cores, ``--jobs 8``) took
14 min 24 s of wall time and 100 min of processor time for the eight
logic cells at both corners, against the budget of 15 minutes, and the
CI run of commit e9ddcaf took 972 s in its ``char`` stage. LEDRLAT's
delay runs then moved to a 20 ps step, and all runs to one pool, and
``make lib`` took 12 min 1 s of wall time and 93 min of processor time
for 348 runs, with the same LEDRENC figures. LEDRENC alone (``cilt char
--cell LEDRENC --corners typ,slow --jobs 8``) took 5 min 13 s and 39 min
of processor time for 162 runs. Its 96 constraint runs and 36 delay runs
are about 60 % and 40 % of its time, and LEDRENC and LEDRLAT together
about nine tenths of the library's. The first full run of LEDRENC, with
10 ps steps, 2 ns setup moves, a 12 ns window and 3 ns searches, took
9 min 45 s. The budget leaves little room for LEDRXOR, so it is to be
measured again with that cell.
