.. ======================================================================
.. design_review.rst
.. Findings of the plan reviews and what covers them
.. ======================================================================

==================
cilt design review
==================

The cilt plan was reviewed twice. The first review worked its failing
cases by hand, with token-level event models and with small ngspice
decks on the sg13_hv models. The second was done by reading the plan and
the specification only, and nothing was simulated. The plan has been
changed for each finding, and each finding names the test or run that
covers it or will cover it.

The library holds all 13 row cells today (INV_X1, INV_X4, BUF_X2,
TIEHL, TAP, FILL1, FILL4, C2, XOR2, LEDRLAT, LEDRENC, LEDRXOR and
LEDRLATR). They are drawn by ``cilt gen``, characterised by
``cilt char`` and signed off by ``signoff run``, and the block pipe4
holds every one of them. The C2 hold, encoding and strictness benches
run on the extracted cells. The pipeline builder and its benches,
ledr_ser8, the sizer and the studies are not built yet. The test of a
finding is added with the part that it needs.

1. Plan review
==============

1.1 Failing cases and fixes
---------------------------

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 45

   * - Item
     - Failing case
     - Severity
     - Fix
   * - R1
     - The source loop took DPIN straight from DRDY, so the phase offered
       always equalled the phase taken. DOUT stopped after at most one
       power-up token.
     - serious
     - A bit is offered while DPIN differs from DRDY, and the source loop
       has one inversion. The sink loop (ACK from DPH) has none.
   * - R2
     - A latch with a separate enable that still passes one token lets
       the next one through. The changing rail reaches the storage node
       before the enable closes, and in the LFSR ring the PRBS is
       corrupted.
     - serious
     - Each rail of LEDRLAT is set and reset by three-device full-decode
       terms with a keeper. A change of one input rail can only switch a
       term off.
   * - R3
     - The cycle prediction left out one latch delay. Event models of the
       loop came out 35 to 46% slower than predicted, against a 10%
       tolerance.
     - serious
     - t_f is the wire plus the receiving latch's D to Q delay, t_c the
       freed latch's S to Q delay and t_d the completion delay.
       ``cilt size`` uses the same loop, and the slow-corner budget was
       derived again from about 8 FO4.
   * - R4
     - A powered-up LEDRENC can show the phase that the first stage
       already holds while DPIN asks for a new bit. No token is taken and
       the input end stalls.
     - serious
     - LEDRENC has an active-low reset RN that forces 00, and RST_N also
       resets the first stage. After reset the phase of LEDRENC equals
       DRDY. The source loop during reset is set by S2.
   * - R5
     - A 1.65 um keeper against two 1.2 um NMOS in series does not let C2
       flip at sf, 3.6 V, 125 C, a corner the plan did not check. A lost
       keeper contact shows only hot and in one stored state.
     - serious
     - The keeper is swept on the extracted cell over tt, ss, ff, sf and
       fs, at 3.0 and 3.6 V and at -40 and 125 C. The hold bench runs in
       both stored states.
   * - R6
     - A 127-bit transient of the whole block takes about 8 to 40 minutes,
       which does not fit CI and can exceed signoff's 30-minute bench limit.
     - serious
     - CI runs a 16-bit start-up bench with its ``minutes`` set. The
       127-bit noise study runs outside CI (``make noise``), with a 16-bit
       smoke run in CI.
   * - R7
     - Characterisation with 7 x 7 tables was estimated at 44 minutes on
       2 cores, with LEDRXOR near half of it.
     - serious
     - Tables are 5 x 5, all points of a table share one ngspice run, and
       the budget is 15 minutes on 8 cores. The budget is measured again
       after the first characterisation.
   * - R8
     - About 40 contacted gate columns at 0.96 um make LEDRXOR about
       38.4 um wide, more than the plan's 36.48 um between two TAPs.
     - serious
     - Series stacks use the uncontacted pitch (0.70 um NMOS, 0.65 um
       PMOS), and pre-decoding may halve the stacks. The derived widest
       cell of 80 sites (38.40 um) gives more room, but 40 contacted
       columns would still reach it. ``cilt`` refuses a wider cell.
   * - R9
     - The NMOS band started 0.30 um above the cell edge, where
       ThickGateOx ends at a block's bottom row. TGO.c needs 0.34 um.
     - minor
     - The NMOS band is placed at 0.38 to 1.58 um, the NWell and pSD
       lower edge at 2.20 um and the PMOS band at 2.82 to 5.22 um. The
       band bottom has 0.04 um to spare.
   * - R10
     - The abutment budget counted 484 junctions for 11 cells. signoff
       counts N(2N+1) edge pairs, which is 351 for 13 cells.
     - minor
     - The budget row was corrected to 351 junctions for 13 cells.

The template figures of R8 and R9 are those of ``cilt template``
(``doc/template.rst``) for the 14-track 5.88 um row. The tap interval
derived from LU.a and LU.b (20 um) with a 0.68 um tie is 84 sites
(40.32 um), and the widest cell is that interval less one TAP.

1.2 Coverage
------------

The test or run that covers each finding is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 64 30

   * - Item
     - Covered by
     - State
   * - R1
     - Start-up bench in Icarus and ngspice, and the noise run, with the
       source loop of S2 and the sink loop from DPH
     - not built yet, with ledr_ser8
   * - R2
     - Strictness case "new token at a latch that still passes the
       previous one, S steady" in ``benches/strict_ledrlat.sp`` on the
       extracted LEDRLAT at both corners, signoff logic on LEDRLAT, and
       the fault ``ledrlat_select_swapped``
     - in place
   * - R3
     - pipe4 and pipe8 benches against the 10% prediction tolerance
     - ``benches/pipe4.sp`` and ``benches/pipe8.sp`` from ``cilt pipe``
       keep t_f (D to Q of the receiving latch) and t_c (S to Q of the
       freed latch) apart; both miss the tolerance by about a point
       (``doc/pipe.rst``) and are pending
   * - R4
     - Start-up bench with both power-up phases of every unreset element
     - not built yet, with LEDRENC and ledr_ser8
   * - R5
     - C2 keeper sweep in ``make test`` on the extracted C2,
       ``benches/c2_hold.sp`` in both stored states at both corners, and
       the fault ``c2_keeper_contact``, which the hold bench catches at the
       slow corner only
     - in place
   * - R6
     - Stage times printed by ``.ci/run``, wall and processor time, with
       the longest single runs
     - the printout is in place; the block benches are not built yet
   * - R7
     - Characterisation stage's processor time printed by ``.ci/run``,
       against the ledger's 25 minutes (``doc/characterisation.rst``,
       Section 5)
     - in place; the budget is not met and stands in
       ``signoff/pending`` with its measured figure
   * - R8
     - Template check unit test, in which a cell one site wider than the
       widest cell is refused, and LEDRXOR placed in the routed block
     - in place. LEDRXOR has no pre-decoder: each rail's four terms are
       two series halves of two parallel branches, 16 gate columns a
       rail at the uncontacted pitch, and the cell is 35.04 um wide.
       Unit tests draw it with keepers up to 38.40 um and refuse one
       site more. pipe4 places and routes it.
   * - R9
     - Template check unit test, in which an NMOS band 5 nm closer to the
       row edge than TGO.c fails and the band at the limit passes, and
       signoff's drc and abutment checks of each cell
     - in place for every drawn cell
   * - R10
     - Nothing more is needed
     - closed

2. Second review
================

2.1 Failing cases and fixes
---------------------------

Each case of the second review holds for the plan as written. The cases
and the rules adopted for them are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 45

   * - Item
     - Failing case
     - Severity
     - Fix
   * - S1
     - Only C2 gets the keeper sweep. LEDRLAT and LEDRLATR flip a kept
       node through three series devices and LEDRXOR through up to four,
       so a keeper that passes at tt and ss can stop the stack from
       flipping at sf, 3.6 V, 125 C.
     - serious
     - The 20-point flip and hold sweep of R5, in both stored states,
       runs on every extracted cell with a keeper (C2, LEDRLAT, LEDRLATR,
       LEDRXOR) using its weakest single stack. It runs again on the
       cells that ``cilt size`` produces.
   * - S2
     - With the source loop closed through an inverter, DPIN is already 1
       during reset while LEDRENC and the first stage reset to phase 0
       (DRDY = 0). After RST_N rises DPIN does not change, LEDRENC sees no
       P transition and the link does not start.
     - serious
     - The source loop holds DPIN at 0 until a stated recovery time after
       RST_N rises, and then follows !DRDY. The RN-to-P recovery time is
       characterised, and the benches and the datasheet use the same loop
       circuit.
   * - S3
     - DOUT (Z1) leads DPH (Z1 ^ Z0) by only about one XOR2 delay. A
       heavily loaded DOUT driver can arrive after DPH, and a receiver
       that samples on DPH takes the previous bit.
     - serious
     - The block's datasheet states a minimum DOUT-to-DPH setup time and
       a maximum DOUT load, and DPH is delayed to meet them.

S2 replaces the plan's start-up statement that the environment starts with
DPIN equal to DRDY, which the inverter in the source loop cannot give.

2.2 Coverage
------------

The run that will cover each case is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 64 30

   * - Item
     - Covered by
     - State
   * - S1
     - Keeper sweep at the 20 corner points on C2, LEDRLAT, LEDRENC,
       LEDRLATR and LEDRXOR, and on the sized cells
     - runs in ``make test`` on C2, LEDRLAT, LEDRENC, LEDRXOR and
       LEDRLATR, each through every single path of its stacks (LEDRLATR's
       reset paths too) in both stored states; the sized cells are
       pending
   * - S2
     - Start-up bench with the specified source loop, and the RN-to-P
       recovery arc in characterisation
     - recovery and removal of RN against P rising are in LEDRENC's
       Liberty; ``tests/verilog/ledr_ser8_tb.v`` starts ledr_ser8 from
       reset with the plain inverter loop on the models; the ngspice
       start-up of the extracted block is pending
   * - S3
     - Extracted block at both corners with DOUT fully loaded and DPH
       unloaded
     - ``doc/ledr_ser8.rst``, Section 6, states 0.30 ns at 0.05 pF from
       ``make sta`` at both corners, with DPH delayed by four INV_X1;
       the check on the extracted block is pending

3. Later reviews
================

Three more readings of the plan, after the first issue, found the cases
S4 to S15. Their fixes changed the encoder (Sections 4.3 and 5.2 of the
plan), the PRBS ring and the cycle prediction (Sections 5.1 and 9.1).
The cases, the fixes and what will cover them are listed in the
following table. Of their parts, LEDRENC, its Liberty and its encoding
bench, the ring and the routed block exist, and the runs on the
extracted block and the pipeline prediction do not yet.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Item
     - Failing case and fix
     - Covered by
   * - S4
     - An encoder reset to 00 cannot produce the paper's stream with one
       flip a token. LEDRENC resets to 01 (ODD, state 0) and loads while P
       differs from its output phase.
     - Encoding bench from reset (``benches/encoding.sp``) on the
       extracted cell at both corners, counting flips from the reset
       state, rows ``encoding_code_errors`` and ``encoding_extra_flips``;
       ``tests/verilog/encoding_tb.v`` on the model; the phase-cut fault.
       The start-up bench with the plain inverter loop is pending
   * - S5
     - An encoder with an enable from P races its own D ^ P node. LEDRENC
       is built from full-decode terms in P, D, Z1 and Z0 with keepers
       (``cells/LEDRENC/LEDRENC.spice``, no D ^ P node).
     - The encoding bench's second stream, with D crossing mid-supply at
       the Liberty's setup before each P edge, both corners
   * - S6
     - A D window that ends when the output changes is too short. Setup and
       hold are characterised over the whole closing path.
     - ``cilt char`` searches each boundary until the outputs have
       settled and counts every flip; the encoding bench's third stream
       moves D at the Liberty's hold after each P edge, both corners.
       ``tests/scripts/test_encoding_bench.py`` checks that the bench's
       values are the Liberty's and that a tenth of the hold is counted
   * - S7
     - The first stage was reset to a phase, not to a token. It is a
       LEDRLATR reset to the token that the PRBS LEDRXOR drives.
     - ``ledr_ser8_tb.v`` case ``startup``: every power-up phase of the
       seven unreset stages, DRDY free of pulses; the planted
       ``ledr_ser8_phase_reset.patch`` must show the pulse. The ngspice
       start-up bench is pending
   * - S8
     - The start-up event had no arc. RN to Z0 and Z1 are conditional
       delay arcs of LEDRENC.
     - The RN arcs under ``!D & !P`` and ``D & !P`` in both libraries,
       recovery and removal only against P rising, and signoff's arcs
       check, which passes on them
   * - S9
     - A ring runs slower than an open pipeline. The prediction is checked
       on open 4- and 8-stage pipelines, rings against their own bound.
     - pipe4 and pipe8 benches on open pipelines with an eager source and
       sink (``doc/pipe.rst``); the ring bench is pending
   * - S10
     - Delays measured with bench-inverter edges run about 10% fast. Delays
       are taken at the slews of the cells' own neighbours.
     - pipe4 and pipe8 prediction rows, whose delay fixture drives the
       stage under test through extracted neighbours with the pipeline's
       loads
   * - S11
     - Loops through the LEDRXORs set the block's rate. The block is
       predicted by the maximum cycle ratio of its token graph.
     - ``blocks/ledr_ser8/generate.py derive`` (``doc/ledr_ser8.rst``,
       Section 5): the scrambler loop, 5.39 ns at the slowest typ
       figures, against the bit time of ``ledr_ser8_tb.v``; the
       extracted start-up bench is pending
   * - S12
     - A tap without a latch forms a slower reconvergent cycle. Both
       branches hold latches.
     - The same derivation, where the reconvergent cycle through both
       branches is critical up to 12 ring latches
   * - S13
     - Six values at reset builds a 63-bit sequence or an unequal fork C2.
       Counts are phase steps.
     - ``ledr_ser8_tb.v`` case ``prbs``: DOUT first repeats after 127
       bits; the planted ``ledr_ser8_six_values.patch`` must give 63
   * - S14
     - An inversion without an inverted acknowledge deadlocks. Each
       inversion is paired with one on the acknowledge.
     - ``ledr_ser8_tb.v`` case ``prbs`` (2,000 bits); the planted
       ``ledr_ser8_unpaired_inversion.patch`` must deadlock
   * - S15
     - A ring sized for the pipeline's rate doubles the block. The ring
       gets the fewest stages that keep it off the critical cycle.
     - 13 ring latches from the derivation of ``doc/ledr_ser8.rst``,
       Section 5 (1,594 devices in the block), and the stage times
       printed by ``.ci/run``

3.1 Budget review
-----------------

A review of the budgets after the first CI run with all 13 cells found
the cases T1 to T4. The cases, their fixes and what covers them are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Item
     - Failing case and fix
     - Covered by
   * - T1
     - The processor-time rows did not add up to the total. Section 10 of
       the plan is a ledger whose rows add up, and a change that adds
       simulation names the row it spends.
     - The stage table that ``.ci/run`` prints (wall and processor time
       of every stage, and their totals), and the two-core run in
       ``doc/characterisation.rst``, Section 5
   * - T2
     - A 20-minute 8-core target cannot hold a single-thread block run.
       The 8-core target is 20 minutes before the block transients and
       25 after.
     - The longest single runs that ``.ci/run`` prints (characterisation,
       keeper sweep, script tests)
   * - T3
     - Two start-up runs a corner did not fit, and one drafted row
       compared no bit. One transient a corner, DOUT compared from the
       first bit after the spurious ones.
     - The extracted-block work order's rows and stage times; not built
       yet
   * - T4
     - The characterisation breakdown did not match its total. It is
       measured again in processor time.
     - ``build/char/runs.tsv`` of every ``cilt char`` run and the
       breakdown in ``doc/characterisation.rst``, Section 5

4. Not examined
===============

The first review did not reach the items below. Each is to be settled
with a test of its own when its part is built.

- The token and bubble count of the PRBS7 ring beyond one workable reset
  state. Settled by the token-graph derivation of ``doc/ledr_ser8.rst``,
  Section 5: 13 ring latches holding seven values, two bubbles, and the
  reset tokens of its Section 4.
- The four-device stacks of LEDRXOR against their keepers. Settled by the
  sweep of S1: with 0.8 um PMOS paths against a 0.3/3 um keeper NMOS,
  the flip to 1 is the tightest point of both LEDRXOR and LEDRLATR.
- How OpenSTA and signoff read the Liberty of LEDRLAT and LEDRENC. Both
  are statetables with ``state_function`` outputs, which OpenSTA reads
  without a warning, and signoff's liberty and arcs checks pass on both.
  LEDRENC's setups and its removal are negative; signoff simulated them
  at 0.001 pF and found the first figures, searched at 0.012 pF, up to
  25 ps late, so constraints are now searched at 0.001 pF
  (``doc/characterisation.rst``).
- The bad-input cases of ``cilt``. Those of ``cilt gen`` now have tests
  (an unknown cell, a malformed size, a size that breaks a rule, an unknown
  kit and missing kit files). The other commands are not built yet.
- Whether OpenROAD's ``tapcell -distance`` keeps the tap interval in the
  top and bottom rows. Settled on pipe4: ``tapcell`` sets taps twice the
  given distance apart within a row and offsets alternate rows, so the
  flow gives it half the interval. The top and bottom rows then get taps
  19.20 um apart, closer than needed (``doc/pipe4.rst``).
- The run time of the kit's DRC and LVS and of the fault copies.
- The cost of the 40 sizing evaluations.
