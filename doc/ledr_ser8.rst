.. ======================================================================
.. ledr_ser8.rst
.. The scrambled LEDR serial link with its PRBS7 ring
.. ======================================================================

=================
ledr_ser8 block
=================

ledr_ser8 is a scrambled LEDR serial link with its own PRBS7 source, on
``cilt_hv`` rows. Single-rail data on DIN enters through a LEDRENC
encoder each time the phase request DPIN moves. A LEDRXOR scrambler adds
a PRBS7 stream (x^7 + x^6 + 1) from an LFSR ring of LEDRLATR stages
around a feedback LEDRXOR, and the scrambled tokens are shifted through
an eight-stage PTDR1 pipeline with XOR2 completion. The pipeline's output
pair leaves on Z1 and Z0, together with the recovered data DOUT (Z1) and
phase DPH (Z1 ^ Z0). With DIN low and both handshakes looped back
outside the block, the block runs free and DOUT carries the raw PRBS7.
The netlist ``blocks/ledr_ser8/ledr_ser8.v`` is written by
``blocks/ledr_ser8/generate.py``, which builds the block's token graph
from the same description.

1. Ports
========

The ports are listed in the following table.

=====  =========  ======================================================
Port   Direction  Function
=====  =========  ======================================================
RST_N  input      active-low reset of the encoder (to 01), of every ring
                  stage to its token and of stage0 to the scrambler's token
DIN    input      data bit, stable over the window of Section 6
DPIN   input      data phase; a bit is offered while DPIN differs from
                  DRDY, and DPIN changes only when it equals DRDY
DRDY   output     phase of the token taken by stage0, the acknowledge for
                  DPIN; 1 while RST_N is low
Z1     output     output LEDR pair, state rail
Z0     output     output LEDR pair, phase rail
DOUT   output     recovered data (Z1), at most 0.05 pF
DPH    output     recovered phase (Z1 ^ Z0), toggles once a bit, trails
                  DOUT by the setup time of Section 6
ACK    input      phase of the last bit taken by the receiver
=====  =========  ======================================================

The free-running source loop is an inverter from DRDY to DPIN, and the
sink loop is a wire from DPH to ACK. DRDY is 1 during reset, so the
inverter holds DPIN at 0 and the first bit (an EVEN token) is already
offered. LEDRENC takes it when RST_N rises. A source that drives DPIN
itself offers nothing by holding DPIN at 1 through reset.

2. Structure
============

The block is drawn in the following diagram, with the LFSR ring below
the data path.

::

              DIN DPIN                                              ACK
               |   |                                                 |
            +--v---v--+  A  +-----------+     +----------+      +----v----+
   RST_N -->| encoder |---->| scrambler |---->|  stage0  |-...->|  stage7 |--> Z1 Z0
            | LEDRENC |     |  LEDRXOR  |     | LEDRLATR |      | LEDRLAT |--> DOUT DPH
            +---------+     +-----^-----+     +----+-----+      +---------+
                                  | B              | stage0_done --> DRDY
                                  |                v
                               +--+--+   fork_out (C2 of ring2 and stage0)
                feedback ----->|ring1|--> ring2 --> ... --> ring9 --+--> tap6a ----------> feedback A
                (LEDRXOR)      +-----+                   fork_taps  +--> tap7a --> tap7b --> tap7c --> feedback B
                                                        (C2 of both taps)               (Z0 and acknowledge inverted)

The instances are listed in the following table. Every row cell of the
library has a role.

============================  ========  ==================================================
Instance                      Cell      Role
============================  ========  ==================================================
encoder                       LEDRENC   DIN and DPIN to the scrambler's A pair
scrambler                     LEDRXOR   DIN ^ s[n] from the encoder and ring1
feedback                      LEDRXOR   s[n] = s[n-6] ^ s[n-7] from tap6a and tap7c
ring1 to ring9                LEDRLATR  LFSR chain, each reset to its token
tap6a                         LEDRLATR  s[n-6] branch
tap7a, tap7b, tap7c           LEDRLATR  s[n-7] branch, one phase step further
stage0                        LEDRLATR  first pipeline stage, reset to the scrambler's token
stage1 to stage7              LEDRLAT   pipeline stages, not reset
ring1_done to stage7_done     XOR2      phase of each latch's pair (21)
fork_out, fork_taps           C2        joins of the two forks
tap7_rail, tap7_ack           INV_X1    phase inversion of s[n-7] and of its acknowledge
z1_drive0, z0_drive0          INV_X1    first stage of the Z1, Z0 and DOUT drivers
dph_delay0 to dph_delay3      INV_X1    DPH delay for the DOUT-to-DPH setup
z1_drive1, z0_drive1          INV_X4    Z1, Z0 drivers
dout_drive                    INV_X4    DOUT driver
drdy_drive, dph_drive         BUF_X2    DRDY and DPH drivers
ack_drive                     BUF_X2    ACK input buffer
ties                          TIEHL     reset tokens on T1 and T0 of every LEDRLATR
TAP, FILL4, FILL1             -         taps, row-end caps and fill, placed by the flow
============================  ========  ==================================================

Each latch passes a token while the phase of its input pair differs from
its select S, and S is the phase of the latch or latches that it feeds.
The block holds 62 logic instances and 1,594 devices (the cells' device
counts of ``doc/cells.rst`` times the instance counts).

3. Token graph
==============

Tokens are counted in phase steps. Two neighbouring latches that show
the same phase hold the same token, and one of them is a bubble. The
recurrence s[n] = s[n-6] ^ s[n-7] needs s[n-6] at the feedback XOR's A
input and s[n-7] at its B input with the same phase, so the further
branch shows its token through an inverted Z0 rail. The forks, joins and
inversions are listed in the following table.

=========================  ============================================================
Element                    Function
=========================  ============================================================
fork after ring1           ring1 feeds ring2 and the scrambler's B pair; ring1's S is
                           the C2 ``fork_out`` of ring2's and stage0's phases
fork after ring9           ring9 feeds tap6a and tap7a; ring9's S is the C2
                           ``fork_taps`` of their phases
join at feedback           the feedback XOR passes s[n] once tap6a and tap7c both show
                           a new token of one phase
join at scrambler          the scrambler passes DIN ^ s[n] once the encoder and ring1
                           both show a new token; stage0 acknowledges both
inversion ``tap7_rail``    tap7c's Z0 to the feedback XOR's B0
inversion ``tap7_ack``     ring1's phase to tap7c's S, paired with ``tap7_rail``
acknowledge of tap6a       ring1's phase, not inverted
=========================  ============================================================

An inverted Z0 with an uninverted acknowledge deadlocks after one bit,
because tap7c then passes only tokens of the wrong phase. Both C2 joins
see equal inputs after reset (Section 4). ``python3
blocks/ledr_ser8/generate.py graph`` lists the 81 edges of the token
graph with their delays and the tokens on them at reset. Each latch is
an event whose data edge and the select edge back from the latch it
feeds hold one token between them, the encoder's edge from the source
loop holds the first bit, and every other edge of a completion XOR2,
join or driver is empty at reset.

4. Reset
========

RST_N low sets the encoder to 01, every ring latch to the token of the
following table, and stage0 to 10. The seed is s[-7] to s[-1] = 1 0 1 1
0 0 1, s[0] = s[-6] ^ s[-7] = 1, and the phase of s[n] is ODD for even n.
A token of state v and phase p is Z1 = v, Z0 = v ^ p.

========  ======  =====  =====  =======
Latch     Holds   State  Phase  Q1 Q0
========  ======  =====  =====  =======
ring1     s[0]    1      ODD    10
ring2     s[0]    1      ODD    10
ring3     s[-1]   1      EVEN   11
ring4     s[-1]   1      EVEN   11
ring5     s[-2]   0      ODD    01
ring6     s[-3]   0      EVEN   00
ring7     s[-4]   1      ODD    10
ring8     s[-5]   1      EVEN   11
ring9     s[-6]   0      ODD    01
tap6a     s[-6]   0      ODD    01
tap7a     s[-6]   0      ODD    01
tap7b     s[-7]   1      EVEN   11
tap7c     s[-7]   1      EVEN   11
stage0    -       1      ODD    10
========  ======  =====  =====  =======

The chain holds s[0] to s[-6], ring1 holds the XOR of the two taps'
tokens, and the further branch holds one step more. ring1 and ring2 both
hold s[0], so ``fork_out`` sees ring2 and stage0 both ODD, and tap6a and
tap7a both hold s[-6], so ``fork_taps`` sees two ODD inputs. With ring1
ODD at the scrambler's B input and the encoder at 01, the scrambler's
full-decode terms drive one known ODD token, 10 (state 0 ^ s[0] = 1),
and stage0 resets to exactly that token. DRDY is therefore 1 while
RST_N is low, and nothing leaves stage0 at release whatever phase the
unreset stages power up in. stage1 to stage7 are not reset and flush.

5. Ring length and bit rate
===========================

The bit rate is the maximum cycle ratio of the block's token graph: every
latch, XOR, C2 and driver is an event, each edge carries the delay of its
target's response, and each cycle's ratio is its summed delay over the
tokens on it (Burns and Martin). ``python3 blocks/ledr_ser8/generate.py
derive`` builds the graph for each ring size, with the extra bubbles
split among the chain and the two branches in every way, and keeps the
split with the shortest cycle. Each delay is a cell's slowest figure from
an input group (D or S of a latch, A or B of a LEDRXOR, P of LEDRENC) in
the specify blocks of ``cells/*/*.v``, which ``cilt specify`` writes
from ``lib/cilt_typ.lib`` at a 0.2 ns input transition and 0.012 pF. The
slowest figures are a LEDRLATR's falling Q (1.74 ns from D, 1.71 ns
from S) and a LEDRXOR's falling Z (1.32 ns). The results are given in
the following table, with the ratio at the fastest figures beside it.

=========  =====  ====  ====  ============  ============  =============================================
Ring       Chain  tap6  tap7  Slowest (ns)  Fastest (ns)  Critical cycle at the slowest figures
=========  =====  ====  ====  ============  ============  =============================================
11         8      1     2     6.985         3.036         both branches and the whole chain, 3 tokens
12         9      1     2     5.741         2.488         the same with one more chain bubble
13         9      1     3     5.393         2.249         scrambler loop: ring1, scrambler, stage0,
                                                          stage0_done, fork_out
14 to 20   -      -     -     5.393         2.139 to      scrambler loop
                                            2.249
=========  =====  ====  ====  ============  ============  =============================================

With 11 latches the slowest cycle runs forward through tap6a and back
through the further branch's acknowledges, the reconvergent cycle that a
tap without a latch would make worse. A bubble in the chain and one in
the further branch take the ring off the critical cycle. From 13 latches
on, the critical cycle is the scrambler loop, which holds one token: the
scrambler's B to Z delay (1.31 ns), stage0's D to Q (1.74), its XOR2
(0.30), ``fork_out`` (0.33) and ring1's S to Q (1.71), 5.39 ns. No ring
length shortens it, because the scrambler has no latch of its own and
couples ring1 to stage0. The ring's own slowest loop at 13 latches is
the local feedback loop (ring1's XOR2, ``tap7_ack``, tap7c's S to Q, the
feedback XOR and ring1's D to Q), 5.388 ns, which no ring length
shortens either. The ring therefore has 13 latches: nine in the chain
with one bubble, one in the s[n-6] branch and three in the s[n-7]
branch with one bubble. At the fastest figures a 13-latch ring still
sets the ratio (2.249 against 2.139 ns from 17 latches), so the
17-latch ring would gain at most 5 % when every arc is fast, for four
LEDRLATR (880 um2 and 240 devices).

The bit time is therefore at most 5.39 ns at typ, 185 Mbit/s, from the
slowest figures, and at least 2.25 ns from the fastest. The Icarus
testbench of Section 9, on the same specify delays with the PRBS moving
rising and falling rails, measured 4.208 ns over bits 100 to 1999,
inside that range. LEDRLATR's falling Q and LEDRXOR's falling Z set the
rate. The cells are not sized yet.

6. DIN window and DOUT-to-DPH setup
===================================

DIN must be stable from LEDRENC's setup time before each DPIN transition
until its hold time after it. The largest figures over LEDRENC's
setup and hold tables (both DPIN edges, every slew) are given in the
following table. A negative setup time lets DIN settle after DPIN has
moved.

======  ==========  =========
Corner  Setup (ns)  Hold (ns)
======  ==========  =========
typ     -0.137      0.865
slow    -0.201      1.173
======  ==========  =========

A receiver takes DOUT when DPH toggles. DOUT leaves stage7's Q1 through
an INV_X1 and an INV_X4, and DPH through stage7's XOR2, four INV_X1 and
a BUF_X2, so DPH trails DOUT. With DOUT at its largest load of 0.05 pF
and DPH unloaded, ``make sta`` gives the times after each edge of
stage7's Q1 in the following table.

======  ==========  ===========  =========  =================
Corner  Q1 edge     DOUT (ns)    DPH (ns)   Setup (ns)
======  ==========  ===========  =========  =================
typ     rise        0.394        0.697      0.304
typ     fall        0.413        0.746      0.333
slow    rise        0.581        1.065      0.484
slow    fall        0.632        1.148      0.516
======  ==========  ===========  =========  =================

DOUT is therefore stable at least 0.30 ns before DPH moves, with DOUT
loaded by at most 0.05 pF. As a second figure, OpenSTA with 0.012 pF
added to every net and DOUT unloaded gives 0.88 ns, and the Icarus
testbench on the specify delays (0.012 pF everywhere) measured 0.77 to
0.85 ns between DOUT and DPH over 503 bits. The extracted block's check
of this figure at both corners is pending (``benches:dout_dph_setup``).

7. Layout
=========

``make block`` runs ``blocks/flow.tcl`` in OpenROAD with ``BLOCK=ledr_ser8``
(core size and density in ``blocks/ledr_ser8/floorplan.tcl``), streams the
GDS with ``blocks/stream.py`` and runs ``signoff run signoff/cilt.toml
--only routed``. The flow is the one of ``doc/pipe4.rst``, Section 3:
taps at the interval of ``doc/template.rst``, Metal1 follow-pins under
Metal4 straps, signals on Metal2 to Metal5, FILL4 and FILL1 in every gap.
The core is fourteen rows of 300 sites, so every row holds more than
three tap intervals. The results of ``make route JOBS=4`` are given in
the following table.

=============================  ==============================
Figure                         Value
=============================  ==============================
Die                            153.60 um by 94.08 um
Core                           144.00 um by 82.32 um, 14 rows
Cell area and utilisation      6698 um2, 56%
Logic instances                62 (1,594 devices)
Taps and row-end caps          56 and 28
Fill cells                     431 FILL4, 103 FILL1
Signal wire length             3447 um
Vias                           534
Detailed-route violations      0
Run time                       45 s wall, 130 s of processor time
=============================  ==============================

``signoff run signoff/cilt.toml --only routed`` passes on the result (15
items, the kit's DRC and LVS of the block with every row cell).

pipe4 is no longer routed in CI. signoff judges one routed block, and
ledr_ser8 holds every cell that pipe4 holds, so routing pipe4 as well
would spend about a minute of the build's processor time on a layout
that no check reads. ``make route BLOCK=pipe4`` still routes it, and its
Icarus testbench stays in ``make test``.

8. Timing
=========

The block has no clock. ``blocks/ledr_ser8/ledr_ser8.sdc`` opens every
loop with ``set_disable_timing`` as listed in the following table.

=========================  ================  ==============================================
Instances                  Disabled arcs     Loop opened
=========================  ================  ==============================================
ring2 to ring8             S to Q1, S to Q0  each latch, the next one and its XOR2
ring1                      S to Q1, S to Q0  ring1, ring2 or the scrambler and stage0, and
                                             ``fork_out``
ring9                      S to Q1, S to Q0  ring9, either tap and ``fork_taps``
tap6a, tap7c               S to Q1, S to Q0  the tap, the feedback XOR, ring1 and its XOR2
                                             (through ``tap7_ack`` for tap7c)
tap7a, tap7b               S to Q1, S to Q0  each latch, the next tap latch and its XOR2
feedback                   every arc         the ring's data loop through the chain and
                                             both taps
stage0 to stage6           S to Q1, S to Q0  each stage, the next one and its XOR2
=========================  ================  ==============================================

stage7's S comes from the ACK port and lies on no loop inside the block.
The D to Q arcs stay enabled, so the forward path from DPIN through the
encoder, the scrambler and all eight stages is timed. ``make sta`` runs
``blocks/ledr_ser8/sta.tcl`` at both corners with a 0.2 ns input
transition, 0.01 pF on DRDY, Z1 and Z0, 0.05 pF on DOUT and none on DPH.
The longest paths are given in the following table.

===========  ======================================================================  ========  =========
Path         Through                                                                 typ (ns)  slow (ns)
===========  ======================================================================  ========  =========
Forward      DPIN, encoder Z1, scrambler A1 to Z0, stage0 to stage7 (Q0), stage7's   9.821     15.021
             XOR2, DPH delay, DPH
Completion   DPIN, encoder Z0, scrambler A0 to Z1, stage0 D1 to Q1, its XOR2, DRDY   4.455     6.802
===========  ======================================================================  ========  =========

stage0 (1.88 ns typ) and the scrambler (1.36 ns) hold a third of the
forward path, against 0.73 ns for each LEDRLAT.

OpenSTA breaks the loops it finds when it builds its timing graph, before
the SDC's arcs are disabled, and ``report_disabled_edges`` lists 198
arcs that it disabled itself, with or without the SDC. Most lie in the
ring or are a latch's arcs from the other rail's D, which a PTDR1 stage
never uses, but they include the B to Y arcs of the XOR2s of stage0,
stage2, stage4 and stage6. The completion path through stage0's Q0 and
its XOR2's B input is therefore missing from the report: stage0's Q0
arrives at 3.994 ns (the forward path's figure) and an XOR2 and the
BUF_X2 add 0.47 to 0.51 ns, so that path ends at about 4.50 ns typ,
1 % past the reported 4.455 ns. A netlist with the XOR2's inputs
exchanged gives 4.464 ns typ and 6.816 ns slow through stage0's Q1 and
the B input.

9. Verification
===============

``tests/verilog/ledr_ser8_tb.v`` runs in ``make test`` (``make verilog``) on
the cells' Verilog models with their specify delays (``iverilog
-gspecify``).
The cases are listed in the following table.

=========  ==========================================================================
Case       Checks
=========  ==========================================================================
prbs       From reset, DIN low, both loops wired as in Section 1, 2,000 bits: DOUT
           equals a software LFSR of x^7 + x^6 + 1 bit for bit from the first bit
           after the spurious ones (at most 16), first repeats after exactly 127
           bits and never after fewer, and no stall of 200 ns occurs. Prints the
           mean bit time over bits 100 to 1999.
startup    The seven unreset stages powered up in each phase, all 128
           combinations, with Q1 = 0 and again with Q1 = 1: the PRBS appears
           within 16 bits of release and DRDY neither moves during reset nor
           pulses at release. Prints the two states slowest to flush.
random     600 random DIN bits (seed 11) with a source and a receiver that wait
           random times (up to 8 and 12 ns): DOUT equals DIN ^ PRBS7 in order and
           every token moves exactly one of Z1 and Z0.
=========  ==========================================================================

A stage's power-up state is forced onto its model's outputs, and its
select is pulsed at power-on so that the model evaluates its real inputs,
as a latch powered up in a passing state would. The results of ``make
verilog`` are given in the following table.

=========================  =====================================================
Figure                     Value
=========================  =====================================================
Bit time (prbs)            4.208 ns (typ specify delays)
First PRBS bit             bit 6 after release, s[0]; period 127
Slowest flush (startup)    stages 1 to 7 powered up 0101010 (Q1 = 0): 6 bits,
                           11.05 ns; next the same phases with Q1 = 1: 6 bits,
                           10.56 ns
Every power-up state       PRBS within 6 bits, no DRDY pulse
Random handshakes          594 bits equal to DIN ^ PRBS7, at most 8 in flight
=========================  =====================================================

``tests/scripts/test_ledr_ser8_tb.py`` runs the cases and three planted
netlists, each a patch in ``tests/faults/`` applied to a copy of the
netlist, with the results in the following table.

======================================  ======================  =====================
Patch                                   Must                    Result
======================================  ======================  =====================
``ledr_ser8_six_values.patch``          give a 63-bit period    period 63, prbs fails
``ledr_ser8_unpaired_inversion.patch``  deadlock                DEADLOCK after 7 bits
``ledr_ser8_phase_reset.patch``         pulse DRDY at release   no pulse, listed miss
======================================  ======================  =====================

The six-value chain ends at s[-5], and its inversion pair sits on the
near tap, since a loop without an inversion needs an even number of
phase steps. stage0 reset to 01 instead of 10 flips both of its rails at
release, but in the models the two rails move only 67 ps apart, which
stage0's XOR2 does not pass, so DRDY does not move. The LEDRLATR model's
path from RN to Q0 names RN's two edges under overlapping conditions,
and Icarus takes the smallest true one, 0.57 ns (RN falling to Q0
rising), for the release, where the Liberty gives 1.59 ns (RN rising to
Q0 falling with D = 10 and S = 0). The fault does show as a two-wire
step at Z before the data bits in 10 power-up states, and the test stays
in as an expected failure until the models time each edge of RN apart.
The start-up on the extracted block at both corners is pending
(``benches:startup``).

