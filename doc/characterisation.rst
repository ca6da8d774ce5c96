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
and 1 ns), and one ngspice run searches the four points of a state one
after the other. The table is smaller than the delay tables to hold the
run time. Both outputs carry 0.001 pF, the smallest
load of the delay grid and the load at which signoff's arcs check
simulates a constraint. The closing path of the encoder runs through its
outputs, so its hold grows with the load. With 0.012 pF the setups
came out up to 25 ps too late for a 0.001 pF output, which signoff's
check found. The state is set up with input vectors 2 ns apart in a
run of its own and restored into the search (Section 4), and the search
checks that the outputs hold the planned state before the moves.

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
the other order's outcome. It ends when each interval is at most 1 % of
its boundary's lag, or 2 ps where that is wider, and a search that has
not narrowed after 40 transients stops the command. The boundary of the
setup (or recovery) is the latest passing lag negated, and that of the
hold (or removal) the earliest passing lag, each within that width and
on its passing side, so the figure can only grow by the width. The
largest boundary over the states is
kept at each point, and the Liberty figure is that boundary moved out
by a tenth of its size, at most 20 ps. The guard covers the cell's
history. In the encoding bench, whose P edges come every 10 ns, D falling
after P falling at typ needed 8 ps more than the search's boundary,
which comes from a state set 2 ns before. Signoff's arcs check wants the
cell disturbed 30 % short of each figure, which a tenth leaves room
for. A search's largest step is 100 ps. A D against P search of LEDRENC
and RN against D1 searches of LEDRLATR at typ and slow gave the same
bounds at 100, 50, 10 and 2 ps. At 200 ps they moved by one search
width, and where the truncation error set the step up to 500 ps,
LEDRLATR's recovery against D1 at typ came out 21 ps short while RN
rose over 1.67 ns.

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

Every route of input vectors that leads to an event, a search, a pin
run or a leakage state is simulated once, in a run of its own, up to
1 ns before its event (0.1 ns before a search's moves). That run prints
the voltage of every output and of every net inside the cell, and
``cilt char`` refuses a saved state that lacks a node, holds a value
more than a fifth of the supply outside the rails, or whose outputs are
not on the side of mid-supply that the route plans. Every other deck
starts from its route's state with ``.ic`` of each node, so it neither
replays the route nor searches for a cold operating point, and its
inputs hold the route's last levels until the event. Where the replay
carried the grid point's load, a slow move of the route could still be
running when the event began (LEDRENC's release of RN with D high, at
slow and 0.08 pF, drew 7 uA 5 ns later). The route is now run without
the load, so every event starts from a settled state.

Each table comes from one ngspice run, which loops over the 25 points
and sets each point's input ramp and load with ``alter``.
``alterparam`` with ``reset``, used before, read the deck and the kit's
models again at every point, about 0.2 s each. A run prints each figure
as ``cilt NAME VALUE``, and ``cilt char`` stops with the run folder
named when a line does not parse, a figure is missing or repeated, a
figure is no finite number, or ngspice reports an error or a failed
measurement. Runs are bounded by their simulated time with
``reltol = 1e-4``. In delay and pin runs the truncation error sets the
step (``trtol = 0.3`` against ngspice's default of 7) up to 500 ps, so
the quiet stretches before and after an event take a few steps and the
edges many. Charge is read off meter nodes that ngspice integrates with
the circuit (a current-controlled source into 1 pF), because a sum of
the sampled supply current misses the first-order steps that follow
each corner of a ramp. ``cilt char --fixed-step 2e-12`` runs the delay
and pin decks with a fixed 2 ps step instead, as a reference (Section 5).

LEDRXOR's and LEDRLATR's setup moves that change no output wait 1 ns,
and their events get 6 ns to settle. LEDRLATR's moves that change an
output wait 4 ns, its constraint searches reach 3.5 ns either way and
give the outputs 5 ns after the later ramp, since at slow its Q falls up
to 2.5 ns after the input at the smallest load and 3.7 ns at the
largest. With the common 1.2 ns, the release of RN against D1 rising at
typ had not finished when D1 moved, and the search stopped at its far
end. ngspice prints a warning where its dynamic gmin stepping fails and
it falls back to true gmin stepping, and where that fails, to source
stepping. The run is kept only where the next method then completes;
any other failure stops it. Only the saved-state runs still find a cold
operating point.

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
- Internal energy of an output edge: the charge from VDD over the event,
  read off its meter, times the supply, less the quiet current of the
  nanosecond before the event over the same span, and less the load's
  C V^2 on a rising output.
- Pin capacitance: the charge drawn from the input's source over one
  rising and one falling ramp at 0.2 ns, read off its meter, over the
  swing. Where the cell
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
``--jobs`` runs are simulated at once (default: the processors that the
command may use). The saved-state runs of every cell at every corner
come first in one pool, then every other run in a second, the cells with
the most groups first, so that no corner waits for the last runs of
another. Each library is written once all runs have finished, and
``build/char/runs.tsv`` lists every run with its wall and processor
seconds, the longest first.

5. Run time
===========

5.1 Where the time went
-----------------------

Before the changes of this section, ``cilt char --all --corners
typ,slow`` of commit edf65a7 ran 974 ngspice runs for 214 min of
processor time, summed over the runs from ``build/char/runs.tsv`` (run
with ``--jobs 6`` while other simulations shared the machine, so each
figure here may be 15 % off). The runs are shared out as in the
following table.

=============================  =====  ======================
Runs                           Count  Processor time (min)
=============================  =====  ======================
LEDRLATR constraint searches   288    57.1
LEDRXOR delay tables           128    44.3
LEDRENC constraint searches    96     32.1
LEDRLATR delay tables          80     25.7
LEDRENC delay tables           36     19.9
LEDRLAT delay tables           48     19.7
all other runs                 298    15.1
=============================  =====  ======================

A delay transient of LEDRXOR took about 0.7 s, of which the operating
point, found again at every grid point, was a fifth, and the replay of
the route to the event a quarter. Of a LEDRENC search transient the
operating point was half (about 1,350 Newton iterations through gmin
and source stepping) and the route another half. ``alterparam`` with
``reset`` read the deck and the kit's models again for each transient,
about 0.2 s.

5.2 Levers
----------

Each lever was adopted after a whole ``cilt char --all --corners
typ,slow`` run with it, and each run kept the levers before it. The runs
are listed in the following table with their processor time, summed
over ``build/char/runs.tsv``.

====  ================================================================  ======  ======================
Run   Levers                                                            Runs    Processor time (min)
====  ================================================================  ======  ======================
0     present settings (commit edf65a7)                                 974     214
1     saved states (Section 4), a state's four searches in one run     964     146
2     1, with steps set by the truncation error and charge meters in    1,252   105
      delay and pin runs, and 500 ps search steps; each search point
      in a run of its own again
3     2, with ``alter`` in place of ``alterparam`` and ``reset``, and   964     63
      a state's four searches in one run
4     3, with each search narrowed to 1 % of its boundary or 2 ps       964     51
5     4, with 100 ps search steps, search states loaded as the          964     59
      searches are, and the quiet current read off the supply's meter
      (the settings of ``lib/``)
====  ================================================================  ======  ======================

Run 5 gives the committed ``lib/``. Run 2's 500 ps search steps moved
LEDRLATR's recovery against D1 by 21 ps at typ, optimistically, where RN
rises over 1.67 ns. Run 5 searches at 100 ps, which matched 50, 10 and
2 ps on the searches that were checked (Section 3). Runs 1 to 4 reached
a search's state with no load on the outputs, and LEDRENC's setup of D
against P rising at slow moved by 6 ps, which loading both outputs with
the search's 0.001 pF took back.

Each run's library was compared with the present one point by point
with ``python3 doc/lib_compare.py PRESENT NEW``. A point is past the
rule where it moves by more than 1 % of its value and by more than its
kind's floor (2 ps for times, 1 fJ for energy, 0.1 fF, 1 pW). The
largest difference of each kind, and the points past the rule, are
listed in the following table for typ and slow.

===  ===========  ==============  =========  ==============  =========
Run  Kind         Largest, typ    Past, typ  Largest, slow   Past, slow
===  ===========  ==============  =========  ==============  =========
1    delay           +0.00256 ns          0      +0.0119 ns          2
     transition       +0.0045 ns         11      -0.0037 ns          1
     energy          -0.01803 pJ        306      +0.1603 pJ        646
     setup                     0          0     -0.00596 ns          1
     hold                      0          0     +0.00198 ns          0
     recovery                  0          0               0          0
     removal          -0.0011 ns          0               0          0
     capacitance       -1e-06 pF          0       -1e-06 pF          0
     leakage        -0.001946 nW          4     +0.00024 nW          0
2    delay            -0.0054 ns          0      +0.0121 ns          2
     transition        +0.011 ns        713      +0.0068 ns        201
     energy           -0.0207 pJ       1009      +0.1557 pJ       1101
     setup           -0.00358 ns          0     -0.00716 ns          4
     hold            -0.00696 ns          0      -0.0111 ns          1
     recovery         -0.0207 ns         11      -0.0311 ns          7
     removal          +0.0242 ns         14      +0.0259 ns          8
     capacitance     -2.3e-05 pF          0     +1.4e-05 pF          0
     leakage        -0.001946 nW          4     +0.00024 nW          0
3    delay            -0.0054 ns          0      +0.0121 ns          2
     transition        +0.011 ns        713      +0.0068 ns        201
     energy           -0.0207 pJ       1009      +0.1557 pJ       1101
     setup           -0.00358 ns          0     -0.00716 ns          4
     hold            -0.00696 ns          0      -0.0111 ns          1
     recovery         -0.0207 ns         11      -0.0311 ns          7
     removal          +0.0242 ns         14      +0.0259 ns          8
     capacitance     -2.3e-05 pF          0     +1.4e-05 pF          0
     leakage        -0.001946 nW          4     +0.00024 nW          0
4    delay            -0.0054 ns          0      +0.0121 ns          2
     transition        +0.011 ns        713      +0.0068 ns        201
     energy           -0.0207 pJ       1009      +0.1557 pJ       1101
     setup           +0.00418 ns          1     -0.00716 ns          5
     hold            -0.00557 ns          0      -0.0083 ns          0
     recovery        +0.02119 ns          7      -0.0259 ns          8
     removal          +0.0259 ns         16      +0.0362 ns         23
     capacitance     -2.3e-05 pF          0     +1.4e-05 pF          0
     leakage        -0.001946 nW          4     +0.00024 nW          0
5    delay            -0.0054 ns          0      +0.0121 ns          2
     transition        +0.011 ns        713      +0.0068 ns        201
     energy          +0.01933 pJ        444       +0.156 pJ        495
     setup           +0.00418 ns          1     +0.00895 ns          1
     hold            +0.00538 ns          0     +0.00596 ns          0
     recovery         +0.0126 ns          0      +0.0202 ns          1
     removal          +0.0121 ns          0      +0.0176 ns          1
     capacitance     -2.3e-05 pF          0     +1.4e-05 pF          0
     leakage        -0.001946 nW          4     +0.00024 nW          0
===  ===========  ==============  =========  ==============  =========

The points past the rule have four causes, each measured on the runs
named.

- The present runs take a fixed step of 10 to 40 ps and sum the sampled
  supply current. At 40 ps LEDRXOR's transitions came out up to 3.8 %
  off a 2 ps run of the same deck and its energies up to 7 %, while the
  saved-state runs with truncation-error steps and charge meters stayed
  within 0.3 % (B1 to Z1 rising with ``!A1 & A0 & !B0``, and B0 to Z1
  rising, typ). Run 1 keeps the fixed steps and sums, so its energies
  already move (306 points at typ), while its delays and transitions
  do not. Run 4 still averaged the sampled supply current for the quiet
  current, and where a settling tail crossed long steps it read
  LEDRLATR's D0 to Q1 rising (typ, first point) as 3.15 uA against
  2.89 uA from the meter and from a 2 ps run, 2 % of that energy.
- The present runs replay each route with the grid point's load on the
  output. LEDRENC's release of RN with D high was still charging 0.08 pF
  at slow when RN fell 5 ns later, and its quiet current, 7 uA, was
  subtracted from the reset's energy over the whole window: 0.29 pJ
  against 0.45 pJ from the settled state of run 5, both confirmed by
  2 ps runs of their decks. The release's delay at slow moved by 12 ps
  (1.1 %) for the same reason.
- A search now stops within 1 % of its boundary, and the reported
  boundary lies on the passing side, so a constraint can grow by that
  width and the present figure's 2 ps. Four constraints of run 5 moved
  by 1.0 to 1.3 %, every one outwards.
- Four leakage states of LEDRLATR draw 3 to 5 pW, set by the charge
  that the route leaves on a stack node between off devices. From the
  saved state, ``!D1 & !D0 & !S & RN & !Q1 & Q0`` draws 3.4 pW against
  5.4 pW from the replay, and each stays within 0.1 pW of its figure
  after 10 ms instead of 1 ms.

Against the reference library of ``cilt char --all --corners typ
--fixed-step 2e-12``, which runs every delay and pin run at a fixed
2 ps step from the saved states, the present and the new libraries
compare as in the following table (typ only, since the reference took
422 min of processor time). Each column is that library less the
reference, and the largest difference and the largest relative
difference of a kind may lie at different points.

===========  ==============  ======  ============  ==============  ======  ============
Kind         Present         Past    Relative (%)  New             Past    Relative (%)
===========  ==============  ======  ============  ==============  ======  ============
delay            +0.0033 ns       0         -1.32      -0.0045 ns       0         -4.95
transition       -0.0112 ns     795        +11.51     +0.00407 ns       0         +1.32
energy          -0.01904 pJ     447        +21.54     -0.00085 pJ       0         +1.99
capacitance     +2.3e-05 pF       0         +0.16       -1e-06 pF       0         -0.01
===========  ==============  ======  ============  ==============  ======  ============

Every delay, transition, energy and capacitance of ``lib/`` lies within
the rule of the reference, where the present library had 795
transitions and 447 energies past it.

5.3 Now
-------

With these settings, ``cilt char --all --corners typ,slow --jobs 6``
(run 5, held to six processors while a two-core CI run held the other
two) ran 964 ngspice runs for 59 min of processor time, summed over its
runs, against the ledger's 25 minutes, which stays in
``signoff/pending``. The runs are shared out as in the following table.

=============================  =====  ======================
Runs                           Count  Processor time (min)
=============================  =====  ======================
LEDRXOR delay tables           128    16.7
LEDRLATR constraint searches   72     14.3
LEDRLATR delay tables          80     9.3
LEDRENC delay tables           36     4.7
LEDRENC constraint searches    24     4.6
LEDRLAT delay tables           48     3.8
saved states                   278    2.9
all other runs                 298    2.6
=============================  =====  ======================

A delay transient of LEDRXOR now takes about 150 time points of three
Newton iterations each, about 0.3 s, nearly all of it in the kit's PSP
models, and the 7,300 delay transients of the four LEDR cells at both
corners hold most of the total. The ledger's 25 minutes cannot be met
without dropping table points or accuracy. The levers below were measured and
not taken.

- Coarser ``when`` groups with screened side states. The side states
  that LEDRXOR's groups would merge differ by up to 18 % at a point, and
  LEDRLAT's by 29 %, and one state is the slowest everywhere in 25 of
  LEDRXOR's 32 merged groups, so a merged group would still need about
  1.3 tables of 25 points and lose the faster states' figures.
- ``trtol = 1`` in the delay runs of the LEDR cells. It saves about a
  quarter of their iterations, but LEDRLAT's transitions came out up to
  6 ps off a 2 ps run, against 1.7 to 3 ps with 0.3.
- Looser solver settings. ``reltol = 1e-3`` moved LEDRXOR's delays by
  up to 10 ps, and with ``trtol = 0.03`` to hold them it saved 6 % of
  the iterations. ``method = gear`` took 25 % more iterations, a first
  step of 100 ps saved 2 %, and ``bypass`` changed nothing.
- A first bracket for each search from the boundary of the state's
  previous point: not tried. The far ends and about ten halvings a
  boundary remain.

5.4 CI stages
-------------

``.ci/run`` prints the wall time of every stage and its processor time
(the user and system time of all its children), their totals, and the
longest single runs of ``cilt char``, of the keeper sweep (a corner's
runs follow one another) and of the script tests, which set a floor on
the wall time that no number of processors lowers. The test and signoff
stages run side by side. The run ``HOME=$(mktemp -d) taskset -c 0,1
bash .ci/run`` on a fresh clone of commit 0f04b8d gave the stage times
in the following table. That commit's characteriser still averaged the
sampled supply current for the quiet current, and three script tests
failed there: two held the encoding bench's skews against the Liberty
before the bench carried the new figures, and one did not yet allow
the keeper sweep's list of run times. Neither changes the cost.

========  ========  =============  ===================
Stage     Wall (s)  Processor (s)  Ledger (processor)
========  ========  =============  ===================
packages  0         0              -
build     171       282            300
char      1,893     3,779          1,500
test      1,521     1,506          900
signoff   2,010     2,462          2,880
total     4,075     8,029          5,580
========  ========  =============  ===================

Two processors need at least 4,014 s for 8,029 s of processor time, and
the run took 68 min, past the specification's 60 and within 90. The
characterisation and test rows are past the ledger and stand in
``signoff/pending`` with ``budgets:ci_two_cores``. The longest single
runs were LEDRLATR's search run ``check0_rise1`` at typ (26 s), the
keeper sweep's LEDRLATR at fs, 3.0 V, -40 C (54 s of processor time in
106 s) and the script test ``test_strict_ledrxor.PlantedCells`` with
the charge-sharing cell (87 s in 167 s).

The same two-core run on a fresh clone of commit cb41740, with the block
ledr_ser8 routed in the build and judged by signoff in place of pipe4,
gave the stage times in the following table.

========  ========  =============
Stage     Wall (s)  Processor (s)
========  ========  =============
packages  0         0
build     143       254
char      1,869     3,735
test      1,661     1,641
signoff   2,265     2,831
total     4,278     8,461
========  ========  =============

It took 71.3 min, past the specification's 60 and within 90. signoff's
routed check of ledr_ser8 took 236 s of its wall time, and the test
stage grew by the block's Icarus testbench and the token-graph tests.

The same run on all eight processors of this machine (``HOME=$(mktemp
-d) bash .ci/run`` on a fresh clone of commit 9d4e27c) gave the stage
times in the following table.

========  ========  =============
Stage     Wall (s)  Processor (s)
========  ========  =============
packages  0         0
build     90        246
char      401       3,198
test      291       1,151
signoff   498       2,201
total     990       6,796
========  ========  =============

The run took 16.5 min, within the 20 minutes for eight processors. Its
longest single runs were LEDRLATR's search run ``check12_rise1`` at slow
(19 s) and the keeper sweep's LEDRLATR at fs, 3.0 V, -40 C (37 s of
processor time in 76 s).

With ledr_ser8 routed and signed off, the pipe4 and pipe8 benches in
signoff's spec check and their script tests in the test stage, the
eight-processor run of commit 701d229 gave the stage times in the
following table.

========  ========  =============
Stage     Wall (s)  Processor (s)
========  ========  =============
packages  0         0
build     90        288
char      456       3,634
test      447       1,721
signoff   644       2,906
total     1,190     8,549
========  ========  =============

It took 19.8 min, within the 20 minutes for eight processors before the
block transients. signoff's 2,906 s of processor time meet the ledger's
48 minutes (2,880 s) only just, and the test stage's 1,721 s include
the pipe benches' script tests (about 190 s).

The test stage's processor time in the two-core run of 0f04b8d is shared
out as in the following table.

==================================================  =============
Part                                                Processor (s)
==================================================  =============
keeper sweep: C2, LEDRLAT, LEDRENC, LEDRXOR,        826
LEDRLATR (12, 102, 153, 250 and 310 s)
script tests, 192 jobs                              675
unit tests                                          5
Icarus testbenches                                  below 1
==================================================  =============

Before, the same parts took 2,811 s of processor time at ``JOBS=3``,
with the keeper sweep at 1,383 s. The keeper sweep now runs every cell's
corners in one pool, shares one deck among probes wired alike (about
4,100 decks became 740), and lets the truncation error set the step of
its flip transients (``trtol = 0.3``, at most 50 ps), which kept every
margin and verdict and moved no flip delay by more than 6.1 ps. The
script tests run side by side, one job a test, the longest first by
``tests/scripts/durations.txt``. The keeper's level decks and threshold
sweeps (about half of its time) and the strictness benches' planted
decks remain.
