.. ======================================================================
.. pipe.rst
.. The PTDR1 cycle: prediction and measurement
.. ======================================================================

================================
PTDR1 cycle prediction
================================

A PTDR1 pipeline is a chain of LEDRLAT stages. Stage i passes a token
while the phase of its input pair differs from its select S, and S is the
phase of stage i+1, taken from an XOR2 on that stage's outputs. In a
shift pipeline the function block between latches is a wire, so the
latch that receives a token plays the part of the LEDR paper's function
block, and each token's time at a stage is bounded by one loop of three
delays, as listed in the following table.

=====  ==========================================================  ===========================
Term   Delay                                                       Measured as
=====  ==========================================================  ===========================
t_f    forward: the wire and the receiving latch                   D to Q of the receiving
                                                                   LEDRLAT
t_c    latch release                                               S to Q of the LEDRLAT that
                                                                   completion frees
t_d    completion                                                  the receiving stage's XOR2
=====  ==========================================================  ===========================

The predicted cycle, the time between two tokens at a stage, is
t_f + t_c + t_d, a rate of 1 / (t_f + t_c + t_d). The two latch delays
are never merged.

1. Benches
==========

``cilt pipe --stages N --structure ptdr1 --bench benches/pipeN.sp``
writes the bench that signoff runs as ``pipe4`` and ``pipe8`` on the
extracted cells at typ and slow, and ``cilt pipe --stages N --measure``
runs the same deck itself at both corners and prints its table. Each deck
holds two circuits that share only the supplies.

- The open pipeline: N stages of extracted LEDRLAT and XOR2 with an eager
  source and an eager sink. The source is a LEDRLAT whose D1 is its own Q0
  through an INV_X1 and whose D0 is its own Q1, with S the phase of
  stage 1, so its D is always the next token of the sequence 00 10 11 01
  and it passes that token as soon as stage 1 has taken the last. The
  sink's S is its own phase, so it takes each token on arrival. Every
  stage starts at 00 (``.ic``). The data moves both rails, each both
  ways: Q1 rising, Q0 rising, Q1 falling, Q0 falling. The cycle is the
  time per token of stage N/2, from its XOR2 output's 8th to 20th
  crossing of mid-supply, 12 tokens or three turns of the sequence,
  because the four kinds of token differ in delay.
- The delay fixture: five stages as in the pipeline, f3 under test, with
  PWL drives only on f1's D and f5's S (200 ps edges). f3's D comes from
  f2 and its S from f4's XOR2, so its input edges are those the cells
  give each other, and each net around it carries the pipeline's loads.
  Four releases of f5 give S-last passes of f3 (t_c), then four tokens
  offered one every 6 ns give D-last passes (t_f), each of the four
  kinds once, and t_d is read in both. Each term is the mean of its four
  kinds.

Every crossing is looked for inside its own window and in order, each
window must end on the expected token, each pipeline token's D and S
must fall between the middle stage's phase steps, and the run must reach
the fixture's last window. A failed check echoes its reason and sets
``abs_error_pct`` to 1000, which ``cilt pipe`` refuses with the run
folder named. The largest step is 40 ps: against 10 ps it moved the
cycle by 0.15 % at typ and 0.06 % at slow, and every term's mean by at
most 0.41 %. The decks also print, at the middle stage, the mean time
between D and S arriving (``d_to_s_ns``), which the separate delay runs
never exercise.

2. Results
==========

The delay terms, each kind's figure and the predictions of
``cilt pipe --stages 4 --measure`` and ``--stages 8 --measure`` are given
in the following table (ns; kinds in the order Q1 rise, Q0 rise, Q1
fall, Q0 fall).

===========================  =================================  =================================
Figure                       typ                                slow
===========================  =================================  =================================
t_f                          0.566 (0.459 0.507 0.710 0.589)    0.874 (0.719 0.792 1.083 0.903)
t_c                          0.585 (0.518 0.486 0.665 0.670)    0.902 (0.793 0.764 1.016 1.035)
t_d                          0.266 (0.314 0.215 0.251 0.282)    0.411 (0.495 0.347 0.381 0.423)
Predicted, t_f + t_c + t_d   1.417                              2.187
pipe4 cycle, error           1.592, -11.02 %                    2.448, -10.64 %
pipe8 cycle, error           1.595, -11.16 %                    2.448, -10.63 %
pipe4 D to S at stage 2      0.139                              0.206
pipe8 D to S at stage 4      0.107                              0.154
===========================  =================================  =================================

Both rows of the specification, ``pipe4_prediction_error`` and
``pipe8_prediction_error`` (at most 10 %), are missed by 0.6 to 1.2
points at both corners, and stay in ``signoff/pending`` with these
figures. Every stage of pipe8 shows the same cycle within 0.03 %, and
pipe4 and pipe8 agree within 0.2 %, so neither end sets the pace.

The Liberty gives the second prediction. ``blocks/ptdr1/liberty.py
FIGURES LIBERTY`` reads the figures that ``cilt pipe --measure`` writes
for each corner (``build/pipe/pipeN_CORNER.figures``), among them the 20
to 80 % transition of each measured delay's input edge in the fixture,
and looks up each kind's term in the timing group of its pin, related
pin, ``when`` (the kind's side state) and edge, at that transition and at
the load of the net (the next stage's D pin and the stage's own XOR2 pin
on a Q rail, a LEDRLAT's S pin on an XOR2's output), by bilinear
interpolation and never beyond a table's end. For pipe4 the results are
given in the following table (ns).

===========================  =================================  =================================
Figure                       typ                                slow
===========================  =================================  =================================
t_f (Liberty, SPICE)         0.565, 0.566                       0.871, 0.874
t_c                          0.580, 0.585                       0.897, 0.902
t_d                          0.269, 0.266                       0.418, 0.411
Predicted                    1.414, 1.417                       2.186, 2.187
Error against pipe4's cycle  -11.20 %, -11.02 %                 -10.70 %, -10.64 %
===========================  =================================  =================================

For pipe8 the Liberty's errors are -11.34 % typ and -10.69 % slow, against
-11.16 % and -10.63 % from the fixture. ``make pipe`` runs both benches at
both corners and prints the three predictions.

The Liberty's tables give the fixture's delays within 1.7 % for each
term's mean and within about 5 % for each kind (the XOR2's kinds whose
input falls read 4 to 5 % high), and the two sums agree within 0.2 %, so
the miss lies in the sum t_f + t_c + t_d and not in how the terms are
measured.

OpenSTA gives the third prediction. ``blocks/ptdr1/sta.tcl`` builds the
same pipeline twice, once with every S from a port (t_f, D to Q of stage
N/2) and once with every D from a port (t_c and t_d, S to Q and the
XOR2), because OpenSTA breaks a netlist's loops where it chooses when it
builds its graph, before an SDC's ``set_disable_timing`` applies. The
pins that the cut nets fed are ports loaded as those pins were, and the
ports have a 0.2 ns transition. For each kind it takes the worst path
through the pair's own rail, and the results are given in the following
table.

===========================  =================================  =================================
Figure                       typ                                slow
===========================  =================================  =================================
t_f                          0.605                              0.931
t_c                          0.594                              0.909
t_d                          0.304                              0.470
Predicted                    1.503, -5.7 % against pipe8        2.310, -5.6 % against pipe8
===========================  =================================  =================================

Without case analysis OpenSTA takes, for each arc, the slowest of the
Liberty's ``when`` groups, where a pipeline stage sees one side state,
and its slews come from its own propagation, so its t_f runs 7 % above
the fixture's. That brings its sum within 6 % of the measured cycle,
for a reason that has nothing to do with the pipeline's timing.

3. Where the prediction misses
==============================

The four kinds of token differ by up to 55 % in t_f (0.459 to 0.710 ns
at typ), and a stage fires when the later of its D and its S has arrived,
so the slow kinds set the pace more often than their share. A max-plus
event model of the pipeline with each kind's own three delays gives
1.558 ns at typ and 2.395 ns at slow, 2.1 % below the measured cycle,
and with every kind set to the mean it gives t_f + t_c + t_d exactly. The
kind spread therefore accounts for about 9 of the 11 points. The rest is
the latch running slower when D and S arrive together: in pipe8 they
come 0.11 ns apart on average at typ, and the token of kind Q0 fall,
whose D and S arrive 4 ps apart, takes 0.70 ns where the fixture gives
0.59 ns (t_f) and 0.67 ns (t_c).

The benches take each term as the mean of its four kinds, since every
token of the sequence passes the loop once. A prediction from the
slowest kind alone (0.710 + 0.665 + 0.251 = 1.626 ns
at typ) would lie 2 % above the cycle, and the max-plus model 2 % below
it, but neither is t_f + t_c + t_d, and the specification's rows stand
on the mean.

4. Rings
========

A closed ring of N stages with K phase steps (K tokens and N - K
bubbles) cycles no faster than the bound max(t_f + t_c + t_d, N t_f / K,
N (t_c + t_d) / (N - K)), because the tokens or the gaps set the pace when
either is scarce. ``cilt pipe --stages N --ring K --measure`` writes a
ring deck with the delay fixture of the open benches, runs it at typ and
slow, and prints the three terms, the bound, the measured cycle and their
ratio. The comparison has no pass mark, and no ring deck goes to
``benches/``. Two rings are built, as listed below.

- N = 4, K = 2: without an inversion each stage of such a ring only ever
  moves one rail, so the deck holds two rings, one moving Q1 and one
  moving Q0, and the cycle is the mean of both.
- N = 8, K = 3: K is odd, so the link from stage 8 to stage 1 carries an
  INV_X1 on its Z0 rail, paired with an INV_X1 on the acknowledge that
  crosses it (stage 8's S is stage 1's phase inverted). The tokens repeat
  a sequence of six pairs in which Q1 moves twice as often as Q0.

Each ring starts from ``.ic`` values that a logic model of the ring
builds from the tokens' places and data, and the deck checks the start
state, the phase steps and every pair that the watched stage shows. The
results are given in the following table (ns).

======  ======  =====  =====  =======  =========  ===========  =====  ======  ======  ========
Ring    Corner  t_f    t_c    t_d      Loop       Tokens term  Bound  Cycle   Ratio   Largest
======  ======  =====  =====  =======  =========  ===========  =====  ======  ======  ========
4, 2    typ     0.566  0.585  0.266    1.417      1.133        1.701  1.796   1.056   bubbles
4, 2    slow    0.874  0.902  0.411    2.187      1.748        2.627  2.769   1.054   bubbles
8, 3    typ     0.566  0.585  0.266    1.417      1.510        1.510  1.710   1.132   tokens
8, 3    slow    0.874  0.902  0.411    2.187      2.331        2.331  2.616   1.122   tokens
======  ======  =====  =====  =======  =========  ===========  =====  ======  ======  ========

The bubbles term of the 4-stage ring is the bound (1.701 ns typ), and the
8-stage ring's bubbles term is 1.361 ns typ and 2.101 ns slow. Both
rings run slower than their bound, by 5 % and 12 to 13 %, as the open
pipeline runs 11 % slower than t_f + t_c + t_d. The 8-stage ring also
carries the two inverters of its inverted link, which the bound leaves
out, and its token sequence moves Q1, the slower rail, twice as often as
Q0. The measured ratio of a 4-stage ring with two tokens, 1.27 times
t_f + t_c + t_d at typ, shows that a ring cannot stand in for the open
pipeline when the prediction is checked.
