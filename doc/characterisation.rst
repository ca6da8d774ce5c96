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
other inputs, which become the group's ``when`` and ``sdf_cond``.
LEDRLATR's plan also leaves out of an arc's condition every input that
changes none of that output's next levels before and after the move,
and takes such inputs low: T1 and T0 in every arc while RN is high, D1,
D0 and S while RN is low, and T0 in every arc of Q1 (T1 in those of
Q0). Where the move itself forces the outputs, as RN falling does, only
the levels after it count, so the reset arcs name the token pin alone.
Its arcs from D1, D0 and S therefore carry LEDRLAT's conditions and RN,
whatever token T1 and T0 tie. Each RN cut sits at the storage node, so
RN falling cuts every stack off the node whatever D1, D0 and S are. Each
group holds one sense. Where both edges of an input move an output the
same way, as P does in LEDRENC, the group is ``non_unate`` and keeps the
slower edge at each point. An input that moves an output both ways under
one condition is refused. Where a group can be reached from several states
whose inputs differ (LEDRENC's P arcs on both edges), each state is
simulated and the slowest delay at each grid point is kept, with that
state's slew and energy. States that differ only in the other output's
level (LEDRLAT's data arcs, where the other output either holds its
token or lags) load the output alike, and the first of them is
simulated for all.

C2, LEDRLAT, LEDRENC, LEDRXOR and LEDRLATR are written as a
``statetable`` with ``state_function`` outputs, because OpenSTA reads that form without a warning and times
through it as a combinational cell. The groups that result are listed in
the following table.

========  ======  ==============================================
Cell      Groups  Form
========  ======  ==============================================
INV_X1    1       ``function : "!A"``
INV_X4    1       ``function : "!A"``
BUF_X2    1       ``function : "A"``
TIEHL     0       ``function : "1"`` and ``"0"``, leakage only
XOR2      4       ``function : "(A ^ B)"``, each input's sense by the other's level
C2        4       statetable, each group one edge
LEDRLAT   24      statetable, 12 for each output, each group one edge
LEDRENC   12      statetable, P to Z1 and Z0 on both edges, RN by D and P
LEDRXOR   64      statetable, 32 for each output, by the other three inputs
LEDRLATR  38      statetable, 12 data arcs, 6 RN arcs and one token arc an output
========  ======  ==============================================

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
names the inputs that may be a related pin (LEDRENC: P, then RN;
LEDRLATR: S, D1 and D0) and may restrict the constrained inputs
(LEDRLATR: RN only). The constrained input gets recovery and removal
where one of its levels lets the inputs alone fix the outputs, and setup
and hold otherwise. The levels of the remaining inputs under which a
boundary exists become ``when`` and ``sdf_cond``. Where they form no
single product term, they are split into disjoint terms, the largest
first, and each term is a check of its own with the states it holds.
Only LEDRENC and LEDRLATR name related pins, so the other cells have no
constraints. LEDRLAT, and LEDRLATR with RN high, have no setup or hold
of the D rails against S: the PTDR1 protocol orders them, and neither
the specification nor the block asks for them. Nor are T1 and T0
constrained against RN, since a block ties them.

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
constraint.

For LEDRLATR, RN rising against an edge of S, D1 or D0 matters where
the latch passes the token on D1 D0 just before that edge and that
token differs from the one on T1 T0. With RN first the latch takes D
and then closes, with the edge first it keeps T. The states where D
equals T end alike in both orders and have no boundary, so each related
edge has four terms, for example ``D1 & !D0 & !T1`` and
``D1 & !D0 & T1 & T0`` for S rising. That gives 24 checks, each
recovery and removal, over 36 states. For RN against P rising with D = 0 both orders end at 01, but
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
processor time. LEDRXOR's and LEDRLATR's delay runs take 40 ps as
well. Against a 10 ps run, LEDRXOR's A1 to Z1 falling table at typ
stayed within 0.36 % in delay, 1.1 % in transition and 0.15 % in
energy, at 0.32 times the processor time, and LEDRLATR's D1 to Q1
falling table within 0.09 %, 0.39 % and 1.4 %, at 0.44 times. Their
setup moves that change no output wait 1 ns, and their events get 6 ns
to settle. LEDRLATR's moves that change an output wait 4 ns, its
constraint searches reach 3.5 ns either way and give the outputs 5 ns
after the later ramp, since at slow its Q falls up to 2.5 ns after the
input at the smallest load and 3.7 ns at the largest. With the common
1.2 ns, the release of RN against D1 rising at typ had not finished
when D1 moved, and the search stopped at its far end. ngspice prints a warning where its dynamic gmin stepping
fails and it falls back to true gmin stepping, and where that fails, to
source stepping. The run is kept only where the next method then
completes; any other failure stops it.

Every deck but the leakage decks sets ``rshunt = 1e14``, a 1e14 ohm
shunt from each node to ground. Without it ngspice found LEDRLATR's
operating points only after gmin stepping, and a constraint search,
which finds one for each of its transients, spent most of its time
there: one search of RN against D1 took 13.8 s with 13 transients, of
which the operating point was about 0.7 s each, and with the shunt an
operating point took 0.25 s. The shunt draws at most 36 fA a node. In a
LEDRLAT table at typ it moved delays by 0.005 %, transitions by 0.02 %
and energies by 0.2 %, and in a LEDRLATR table by 0.4 %, 0.1 % and
0.3 %.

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

With LEDRXOR and LEDRLATR, ``make lib JOBS=8`` on this machine took
29 min 10 s of wall time and 227 min of processor time for 974 runs,
about twice the budget of 15 minutes, which is listed in
``signoff/pending``. That run still searched LEDRLATR's constraints
with 1.2 ns of reach and 2.5 ns after the later ramp. With the 3.5 ns
and 5 ns it now uses, the same command took 39 min 20 s and 253 min,
while the script tests ran beside it. The runs of that last command,
each timed from its deck to its log and summed, are shared out as in
the following table.

==============================  =====  ==================
Runs                            Count  Summed time (min)
==============================  =====  ==================
LEDRLATR constraint searches    288    80
LEDRXOR delay tables            128    54
LEDRENC constraint searches     96     50
LEDRLATR delay tables           80     42
LEDRENC delay tables            36     34
LEDRLAT delay tables            48     32
all other runs                  298    22
==============================  =====  ==================

A LEDRLATR search without the shunt took 18 s, against 9 to 12 s with
it at the shorter reach.
