.. ======================================================================
.. template.rst
.. The cilt_hv row template and its derivation
.. ======================================================================

=====================
cilt_hv row template
=====================

Every cilt cell is drawn on the ``cilt_hv`` row template. A row is 14
Metal1 tracks high (5.88 um) and a whole number of 0.48 um sites wide.
VSS runs along the bottom edge and VDD along the top edge, both in
Metal1, and rows are mirrored so that neighbouring rows share a rail.
The thick-oxide devices ``sg13_hv_nmos`` and ``sg13_hv_pmos`` sit in two
horizontal bands, NMOS above the VSS rail and PMOS below the VDD rail,
with the NWell and pSD edge between them. ThickGateOx covers the whole
cell outline, so it abuts across cells and rows. DigiBnd is not drawn,
so the thick-oxide well rules (NW.c1, NW.d1, NW.e1, NW.f1 = 0.62 um)
apply everywhere.

The template is product code. ``cilt`` reads the rule values from the
kit's ``sg13g2_tech_default.json`` and the Metal1 and Metal2 pitches from
the kit's technology LEF at start-up, derives every number below, checks
the result against the rules, and refuses a template, a device size or a
cell width that breaks a rule, naming the rule and the amount.

1. Derivation
=============

1.1 Tracks and sites
--------------------

The Metal1 track pitch (0.42 um) and the site width (0.48 um) are the
Metal1 and Metal2 pitches of the kit's technology LEF, so pins line up
with the router's horizontal and vertical tracks. Tracks lie at
y = 0.42 k from the VSS edge. Metal2 tracks, and with them the x
position of every signal pin's access point, lie at x = 0.24 + 0.48 k.

1.2 Row height
--------------

The row holds, from the VSS edge upwards, the margin below the NMOS
band, an NMOS finger of up to 1.20 um, the space to the NWell edge, the
space from that edge to the PMOS band, a PMOS finger of up to 2.40 um and
the margin above the PMOS band. The finger widths keep the usual 1:2
ratio of NMOS to PMOS width. The lower margin is set by TGO.c (0.34 um),
because at a block's bottom row ThickGateOx ends at the cell edge, and it
also keeps the gate end caps of two mirrored rows Gat.b apart. The two
middle spaces are NW.d1 and NW.c1 (0.62 um each), which also exceed
pSD.j1 and pSD.i1 (0.40 um) because the pSD edge lies on the NWell edge.
The upper margin is NW.c1 (0.62 um), because at a block's top row the
NWell ends at the cell edge. The sum is 5.80 um, and rounding up to whole
tracks gives 14 tracks (5.88 um), as proposed.

The 0.08 um left by the rounding is split equally between the two
block-edge margins, so the NMOS band is 0.38 to 1.58 um, the NWell and
pSD lower edge is at 2.20 um and the PMOS band is 2.82 to 5.22 um. The
plan proposed 0.36, 2.18 and 2.80 um, which gave all of the slack but
0.02 um to the top margin. Both placements pass the kit's rules. The
equal split was chosen because each margin guards a rule that only
applies at a block edge (TGO.c below, NW.c1 above).

1.3 Rails and signal tracks
---------------------------

The rails are 0.48 um wide and centred on the row edges, so each cell
holds half a rail. The process specification rates Metal1 wider than
0.36 um at 1 mA/um (JMAXM1, 11 years at 105 C), so a rail carries
0.48 mA. It gives no 125 C figure. The strap pitch of a block must keep
the current of the cells that a rail segment feeds under that value.
A rail wider than 0.30 um brings in M1.e (0.22 um) for parallel runs over
1 um, so the first signal track must clear 0.24 + 0.22 + 0.08 = 0.54 um
from the row edge, which makes it track 2 (0.84 um). The signal tracks are
2 to 12 (0.84 to 5.04 um). Rails of up to 1.08 um would keep track 2, so
0.48 um also leaves room for cell wiring at y = 0.46 um and above.

1.4 Gates
---------

The gate lengths are the thick-oxide minimums, Gat.a3 (0.45 um NMOS) and
Gat.a4 (0.40 um PMOS). A contacted gate pitch needs L + 2 Cnt.f + Cnt.a =
0.83 um, rounded up to two sites (0.96 um). Inside a series stack without
contacts the gates are L + Gat.b1 apart, 0.70 um for NMOS and 0.65 um for
PMOS.

1.5 Side margins
----------------

Any cell may stand beside any other, in either flip, so each layer keeps
half its space rule from a side edge (rounded up to the 5 nm grid):
Activ 0.105 um (Act.b), GatPoly 0.09 um (Gat.b), gates on Activ
0.125 um (Gat.b1), Cont 0.09 um (Cnt.b) and Metal1 0.09 um (M1.b). The
TAP's pSD around its substrate tie and every NFET gate keep 0.20 um
(half of pSD.j1). The rails run edge to edge. NWell, pSD above the well
edge and ThickGateOx cover the full cell width, so they merge along the
row.

1.6 TAP and the tap interval
----------------------------

TAP ties the NWell to VDD with an N+ tie in the PMOS band and the
substrate to VSS with a P+ tie in the NMOS band. It also ends every row,
where the NWell stops at its outer edge, so each tie keeps NW.e1
(0.62 um) from both side edges. A tie must hold a contact
(Cnt.a + 2 Cnt.c = 0.30 um), so the TAP needs 1.54 um, which is 4 sites
(1.92 um) and leaves a tie 0.68 um wide. The substrate tie keeps NW.f1
(0.62 um) from the well edge, and the well tie keeps NW.e1 above and
below.

LU.a and LU.b require every P+ and N+ device region within 20 um of a
tie. A point midway between two TAP centres that are I apart lies
(I - 0.68) / 2 from each tie, so I may be at most 40.68 um, which rounds
down to 84 sites (40.32 um). The plan proposed 80 sites (38.40 um); the
derivation gives 4 sites more, and the derivation is used. The widest
cell is one TAP less than the interval, 80 sites (38.40 um) against the
proposed 36.48 um. OpenROAD's placement of TAPs at this interval in the
top and bottom rows of a block will be checked with the first routed block.

2. Values
=========

The values that ``cilt template`` derives from the kit are listed in the
following table, each with the limit that its rule sets. The table is
generated by that command, and the script tests compare it with the
command's output.

.. begin cilt template

===================================  ================  ========  ==========================
Item                                 Value             Limit     Rule
===================================  ================  ========  ==========================
Metal1 track pitch (y)               0.42                        tech LEF Metal1 PITCH
Site cilt_hv (x)                     0.48                        tech LEF Metal2 PITCH
Row height                           5.88              >= 5.80   sum of the vertical stack
Row height in tracks                 14                          whole tracks
Rail width (Metal1)                  0.48                        JMAXM1
First signal track                   2 (0.84)          >= 0.54   M1.e
Last signal track                    12 (5.04)         <= 5.34   M1.e
NMOS band bottom                     0.38              >= 0.34   TGO.c
NMOS band top                        1.58                        band of 1.20
NWell and pSD lower edge             2.20              >= 2.20   NW.d1, pSD.j1
PMOS band bottom                     2.82              >= 2.82   NW.c1, pSD.i1
PMOS band top                        5.22              <= 5.26   NW.c1, TGO.c
ThickGateOx                          0 to 5.88                   TGO.a, TGO.c, TGO.e, TGO.f
NMOS gate length                     0.45              >= 0.45   Gat.a3
PMOS gate length                     0.40              >= 0.40   Gat.a4
Contacted gate pitch                 0.96              >= 0.83   Cnt.f, Cnt.a
NMOS stack pitch                     0.70              >= 0.70   Gat.b1
PMOS stack pitch                     0.65              >= 0.65   Gat.b1
Side margin, Activ                   0.105             >= 0.105  Act.b, pSD.d
Side margin, GatPoly                 0.09              >= 0.09   Gat.b
Side margin, gate on Activ           0.125             >= 0.125  Gat.b1
Side margin, Cont                    0.09              >= 0.09   Cnt.b
Side margin, Metal1                  0.09              >= 0.09   M1.b
Side margin, TAP pSD and NFET gates  0.20              >= 0.20   pSD.j1
TAP width                            1.92 (4 sites)    >= 1.54   NW.e1, Cnt.c
TAP tie width                        0.68                        NW.e1
TAP interval                         40.32 (84 sites)  <= 40.68  LU.a, LU.b
Widest cell                          38.40             <= 38.40  LU.a, LU.b
===================================  ================  ========  ==========================

.. end cilt template

3. Template check
=================

``cilt`` checks the derived template against the rules before it draws
anything, and each generator checks what it is asked for. The refusals
are listed in the following table.

==========================================  ================================================
Refused                                     Rule named
==========================================  ================================================
NMOS band nearer the VSS edge than 0.34 um  TGO.c
Band to well edge under 0.62 um             NW.d1, NW.c1, pSD.j1, pSD.i1
PMOS band nearer the VDD edge than 0.62 um  NW.c1, TGO.c, pSD.i1
Signal track within M1.e of a rail          M1.e
Gate length under 0.45 or 0.40 um           Gat.a3, Gat.a4
Gate pitch under its minimum                Cnt.f, Gat.b1
Side margin under half a space rule         Act.b, pSD.d, Gat.b, Gat.b1, Cnt.b, M1.b, pSD.j1
Signal Metal1 within M1.b of a rail         M1.b
Tie too narrow for a contact                Cnt.c
TAP tie nearer a side edge than 0.62 um     NW.e1
Tap interval beyond 20 um to a tie          LU.a, LU.b
Widths that leave too few channel tracks    Cnt.e, M1.b (the shortage is named)
Cell wider than 38.40 um                    LU.a
Cell width not a whole number of sites      site
Finger wider than its band                  NW.d1 (NMOS), NW.c1 (PMOS)
Finger too narrow for a contact             Cnt.c
Any value off the 5 nm grid                 grid
==========================================  ================================================

The unit tests in ``tests/unit/test_template.cpp``,
``tests/unit/test_cells.cpp`` and ``tests/unit/test_matrix.cpp`` set each
enforced value at its limit, which must pass, and 5 nm past it (one site
for the cell width), which must fail with the rule and the amount.

4. Cell layout
==============

INV_X1, TAP and FILL1 are drawn shape by shape. C2, XOR2, LEDRLAT,
LEDRENC, LEDRXOR and LEDRLATR are written as gate-matrix runs and drawn by one placer and channel router
(``src/cells/matrix.cpp``). A run is one diffusion strip in each band,
given left to right as alternating nodes and gates. Gate k of the NMOS
strip shares its column, and its poly, with gate k of the PMOS strip.
A node is contacted where it carries a net, and a series node inside a
stack is left uncontacted, so stacks sit at the uncontacted pitch of
0.70 um (NMOS) and 0.65 um (PMOS). Runs of different widths are set
side by side one Act.b space apart.

Every net other than the rails is wired on one Metal1 trunk on a channel
track between the bands. The channel holds the tracks whose gate
contacts keep Cnt.e from the widest Activ of each band and whose via
pads keep M1.b from the contact straps. A gate reaches its trunk through
its own poly, with the contact on the trunk. A diffusion contact reaches
its trunk straight up or down in Metal1 where no other trunk lies
between, and over a Metal2 jump with a via at each end where one does.
Where two nets meet one column in the two bands, the NMOS net takes the
lower track, two tracks below the PMOS net where they are gates. Such
split columns must not order two nets both ways, so runs whose NMOS and
PMOS terms differ (LEDRLATR's RN and rnn cuts, LEDRXOR's set and reset
networks) sit one column apart, which contacts every node of the run. A pin is its trunk, widened where needed to cover a Metal2
track with room for a via pad, and the LEF blocks every Metal2 jump.

Where Metal1 alone cannot hold the nets, the router tries again with a
second layer. A net without a pin may then take a Metal2 trunk on a
channel track. Its gates are contacted on that track, with a Metal1 pad
and a via under the trunk, so Metal1 of that track must be free at each
of its gate columns. Its diffusion contacts rise to the trunk over Metal2,
so no other Metal2 trunk may lie between. Branch nodes inside term stacks,
which have no gates, take Metal2 first. In this pass the net with the
fewest open places is placed next. A cell that fits on Metal1 is drawn as
before, and the LEF blocks every Metal2 trunk as it blocks the jumps.
LEDRENC and LEDRXOR need the second layer. Before the Metal1 pass, a
search with the same rules, cut short wherever a group of nets that
clash with one another has fewer free tracks than members, decides
whether any Metal1 layout exists. Where none does, as in LEDRENC and
LEDRXOR, the router goes straight to the second layer instead of
spending the Metal1 pass's 200,000 search steps. ``cilt gen --all`` then takes 36 ms (median of 10
runs by ``farm-bench``) against 826 ms before, and every GDS and LEF is
byte for byte as before.

The channel limits the device widths that a cell accepts. The defaults
(0.6 um NMOS and 1.2 um PMOS in every stack) leave seven tracks, tracks
3 to 9. XOR2 fits on Metal1 up to a PMOS width of 1.64 um, where track 8
loses its Cnt.e space, moves one net to Metal2 up to 2.06 um, and
refuses a wider PMOS, where four tracks are left. LEDRLAT needs six
tracks. LEDRENC has 19 nets on seven tracks and uses both layers.
LEDRXOR (16 nets) and LEDRLATR (14 nets) keep every PMOS at 0.8 um,
which leaves eight tracks, tracks 3 to 10. LEDRLATR then fits on Metal1
and LEDRXOR uses both layers. With 1.2 um PMOS the router places
neither of them on seven tracks. Their output inverters have two
fingers each to make up the drive. A size that leaves too few tracks is
refused with the count of nets and tracks. The channel is taken over the
whole cell, so a wide output inverter also narrows it over the term
stacks.

Beside the default sizes that CI signs off, the cells were drawn at C2
wn/wp 1.2/2.4 um, XOR2 wn 1.0 um, XOR2 wp 1.6 um, LEDRLAT wn 1.0 um and
LEDRLAT wp 1.6 um in a scratch copy and passed
``signoff run signoff/cilt.toml --only drc``, and XOR2 at wp 2.06 um,
with one Metal2 trunk, passed the same run. Their schematics were not
changed to match, so LVS was not run at those sizes.
