.. ======================================================================
.. pipe4.rst
.. The four-stage PTDR1 pipeline block
.. ======================================================================

==============
pipe4 pipeline
==============

pipe4 is a pair of LEDRENC encoders, a LEDRXOR scrambler and a
four-stage PTDR1 shift pipeline on ``cilt_hv`` rows. The encoders turn
the bits on DIN and KEY into tokens each time the phase request DPIN
moves, and the scrambler gives the token DIN ^ KEY once both have
arrived. Stage 0 is a LEDRLATR, the others are LEDRLAT. Each stage passes a token while the phase of its input pair differs from its
select S, and S is the phase of the next stage, taken from an XOR2 on
that stage's outputs. A stage therefore takes a new token only after the
next stage has copied the one it holds. Stage 1 also drives an
observation port, so its S is the C2 join of stage 2's phase and the
observer's acknowledge. The source is acknowledged with the phase of
stage 0 through a BUF_X2, the receiver's acknowledge enters through a
BUF_X2, and each rail of the output pair leaves through an INV_X1 and an
INV_X4. The block holds every row cell of the library.

1. Ports
========

The ports are listed in the following table.

======  =========  ===============================================
Port    Direction  Function
======  =========  ===============================================
DIN     input      data bit
KEY     input      scrambling bit, XOR-ed with DIN
DPIN    input      phase of the bits offered on DIN and KEY
RST_N   input      active-low reset of both encoders and stage 0 to 01
DACK    output     phase of the token taken by stage 0
OBS1    output     stage 1's pair, state rail, for the observer
OBS0    output     stage 1's pair, phase rail
OACK    input      phase of the last token taken by the observer
Z1      output     output LEDR pair, state rail
Z0      output     output LEDR pair, phase rail
ACK     input      phase of the last token taken by the receiver
======  =========  ===============================================

A source offers a new bit by setting DIN and KEY and then moving DPIN,
once DACK equals the phase of the bit it offered last. DIN and KEY must
be stable from LEDRENC's setup time before the DPIN edge to its hold
time after it. The receiver and the observer copy the phase of the pair
they have taken into ACK and OACK, and Z carries DIN ^ KEY.

2. Structure
============

The instances of ``blocks/pipe4/pipe4.v`` are listed in the following
table.

=====================  ========  ======================================
Instance               Cell      Role
=====================  ========  ======================================
encoder                LEDRENC   DIN and DPIN to the scrambler's A pair
key_encoder            LEDRENC   KEY and DPIN to the scrambler's B pair
mix                    LEDRXOR   the token DIN ^ KEY to stage 0
reset_token            TIEHL     stage 0's reset token 01 on T1, T0
stage0                 LEDRLATR  first stage, reset to 01
stage1 to stage3       LEDRLAT   pipeline stages
done0 to done3         XOR2      phase of each stage's pair
join1                  C2        stage 1's select from stage 2 and OACK
dack_drive, ack_drive  BUF_X2    DACK driver, ACK input buffer
z1_drive0, z0_drive0   INV_X1    first stage of the Z1, Z0 drivers
z1_drive1, z0_drive1   INV_X4    Z1, Z0 drivers
=====================  ========  ======================================

RST_N resets both encoders to 01 (ODD, state 0). The scrambler then sees
two ODD tokens of state 0 and drives 01 itself, and stage 0 resets to
that same token from its T1 and T0 pins, so nothing moves at stage 0
when RST_N rises. With DPIN at 1, every stage holding 01, join1 at 1 and
ACK and OACK at 1, the pipeline is at rest. Stages 1 to 3 have no reset,
so their power-up state is set by the testbench.

3. Layout
=========

``make route BLOCK=pipe4`` runs ``blocks/flow.tcl`` in OpenROAD with
``BLOCK=pipe4``, the kit's technology LEF and the cells' LEF, and streams
the GDS from the DEF and the cells' GDS with ``blocks/stream.py`` (layer
map ``blocks/cilt.map``). signoff's routed check now judges ledr_ser8
(``doc/ledr_ser8.rst``), so pipe4 is routed only on request. The core,
set in ``blocks/pipe4/floorplan.tcl``, is six rows of 216 sites (103.68
um), so that every row holds more than two tap intervals and the inner
rows, whose taps are a whole interval apart, have room for the seven
wide cells (LEDRENC 35.52 um twice, LEDRXOR 35.04 um, LEDRLATR
37.44 um and three LEDRLAT of 24.00 um). With five rows the detailed
placement fails. Tracks are at 0.48 um in x, on the cells' Metal2 track
centres, and 0.42 um in y.
TAP is the tap and the row-end cap. ``tapcell`` is given half the tap
interval of ``doc/template.rst``, because it offsets alternate rows by
that amount and sets taps a whole interval (40.32 um) apart within a
row. The top and bottom rows get taps at 19.20 um. Metal1 follow-pins
under Metal4 straps (1.2 um wide, 20.16 um pitch) carry VDD and VSS.
Signals route on Metal2 to Metal5, and FILL4, then FILL1, close every
gap.

The results of one ``make block`` run while pipe4 was the routed block
are given in the following table. ``make route BLOCK=pipe4 JOBS=2`` with
the shared ``blocks/flow.tcl`` wrote the same DEF.

=============================  ==============================
Figure                         Value
=============================  ==============================
Die                            113.28 um by 47.04 um
Core                           103.68 um by 35.28 um, 6 rows
Cell area and utilisation      1931 um2, 53%
Taps and row-end caps          20 and 12
Fill cells                     147 FILL4, 24 FILL1
Signal wire length             945 um
Vias                           139
Detailed-route violations      0
Run time                       about 30 s, signoff included
=============================  ==============================

4. Timing
=========

The pipeline has no clock. Every loop runs from a stage's S input
through its output, the next stage's D to Q arc and a completion XOR2
back to S. ``blocks/pipe4/pipe4.sdc`` opens each loop at the S to Q arcs
of the stage that completion frees, as listed in the following table.

=========  ================  ==================================================
Instance   Disabled arcs     Loop opened
=========  ================  ==================================================
stage0     S to Q1, S to Q0  stage0, stage1, done1
stage1     S to Q1, S to Q0  stage1, stage2, done2, join1
stage2     S to Q1, S to Q0  stage2, stage3, done3
=========  ================  ==================================================

stage3's S is the port ACK and lies on no loop inside the block. The D to
Q arcs stay enabled, so the forward path from DPIN through the encoders
and the scrambler to Z is timed. DIN and KEY reach the outputs only
through LEDRENC's setup and hold against DPIN, which OpenSTA does not
check without a clock, and RST_N only through stage 0's RN arcs and
its recovery and removal against S, D1 and D0.

``make sta BLOCK=pipe4`` runs ``blocks/pipe4/sta.tcl`` in OpenSTA on the netlist, the
SDC and each corner's Liberty (``LIB=lib/cilt_slow.lib sta -exit
blocks/pipe4/sta.tcl`` for one corner). The ports have a 0.2 ns input
transition and a 0.01 pF load. The longest forward path and the longest
completion path, from DPIN through the encoder, stage 0 and done0 to
DACK, are given in the following table.

===========  ==================================================================  ========  =========
Path         Through                                                             typ (ns)  slow (ns)
===========  ==================================================================  ========  =========
Forward      DPIN, key_encoder Z0, mix B0 to Z1, stage0 to stage3, z1 drivers    6.416     9.824
Completion   DPIN, key_encoder Z0, mix B0 to Z0, stage0 D0 to Q0, done0, DACK    4.504     6.915
===========  ==================================================================  ========  =========

With the scrambler and a reset stage the forward path grew from 3.920
ns typ and 5.953 ns slow (one encoder and four LEDRLAT). The key
encoder's P to Z0 delay is 0.94 ns at typ, the scrambler's B0 to Z1
1.21 ns and stage 0's D1 to Q1 1.86 ns, against 0.63 to 0.83 ns for
each LEDRLAT. LEDRXOR and LEDRLATR fall slowly because their PMOS term
paths are four devices of 0.8 um (``doc/cells.rst``). The cells are not
sized yet.

5. Verification
===============

``signoff run signoff/cilt.toml --only routed`` passed on the GDS and
database of pipe4 while pipe4 was the routed block (commit edf65a7): the
block used every row cell as drawn and passed the kit's DRC and LVS.

``tests/verilog/pipe4_tb.v`` runs in ``make test`` (``make verilog``) on
the cells' Verilog models. After reset a source offers 400 random bits
on DIN and as many on KEY (seed 7), each pair set 1 ns before DPIN
moves, and the receiver and the observer each acknowledge after a random
delay. The testbench checks that both see DIN ^ KEY in order, that each
token moves exactly one wire, and that no output wire moves while its
receiver still holds its phase. Four cases are run, as listed in the
following table.

===============  ===========  =============  =============  ==============
Case             Source (ns)  Receiver (ns)  Observer (ns)  Most in flight
===============  ===========  =============  =============  ==============
eager receiver   1 to 3       0 to 2         0 to 2         3
slow receiver    0 to 1       5 to 15        0 to 2         5
slow observer    0 to 1       0 to 2         5 to 15        3
both slow        0 to 1       5 to 15        4 to 12        5
===============  ===========  =============  =============  ==============

In the slow-receiver cases the tokens queue, so every stage must hold a
new token while its S says the next stage has not copied the last one.
``tests/scripts/test_pipe4_tb.py`` also runs the testbench on a pipe4
whose join ignores the observer and on a latch model that never holds,
and both must fail.
