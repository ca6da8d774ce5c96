.. ======================================================================
.. cells.rst
.. Datasheet table of the cilt row cells
.. ======================================================================

=========
cilt cells
=========

Every cilt cell sits on the ``cilt_hv`` row (site 0.48 um by 5.88 um) and
uses the 3.3 V thick-oxide devices ``sg13_hv_nmos`` and ``sg13_hv_pmos``.
INV_X1, TAP, FILL1, FILL4 are drawn shape by shape, and the others from
gate-matrix runs (``doc/template.rst``, Section 4).

1. Cells
========

The cells are listed in the following table, next to the kit's nearest
1.2 V cells. Delays are the typical corner's (tt, 3.3 V, 25 C) from
``lib/cilt_typ.lib``, and the kit's from its typical Liberty
``sg13g2_stdcell_typ_1p20V_25C.lib``. A cell's delay is that of its
slowest arc, the mean of rise and fall, into four times the capacitance
of its own input, with the input transition that each process's inverter
gives into a fan-out of four. It is also given in units of that
process's own FO4, so that a 3.3 V cell and a 1.2 V cell compare on equal
terms. Widths come from ``lef/``, areas are the width times the row
height, and the kit's areas are those of its Liberty (the tie cells'
summed). ``python3 doc/datasheet.py`` writes the table from those files,
and ``make test`` checks that it is up to date.

.. begin cell table

========  =================  ===============  ==========  ==========  ==========  ====  ===========================  ==============  =======
Cell      Function           Devices          Width (um)  Area (um2)  Delay (ns)  FO4   Kit cell                     Kit area (um2)  Kit FO4
========  =================  ===============  ==========  ==========  ==========  ====  ===========================  ==============  =======
INV_X1    Y = !A             2                1.44        8.47        0.212       1.00  sg13g2_inv_1                 5.44            1.00
INV_X4    Y = !A             8, four fingers  3.84        22.58       0.154       0.73  sg13g2_inv_4                 10.89           0.96
BUF_X2    X = A              6                3.36        19.76       0.189       0.89  sg13g2_buf_2                 9.07            1.45
TIEHL     HI = 1, LO = 0     4                2.40        14.11       -           -     sg13g2_tiehi + sg13g2_tielo  14.52           -
XOR2      Y = A ^ B          12               6.24        36.69       0.461       2.18  sg13g2_xor2_1                14.52           3.10
C2        C-element          8                6.72        39.51       0.335       1.58  -                            -               -
LEDRLAT   LEDR latch         38               24.00       141.12      0.896       4.23  -                            -               -
LEDRENC   LEDR encoder       54               35.52       208.86      1.266       5.98  -                            -               -
LEDRXOR   strict LEDR XOR    52               35.04       206.04      1.259       5.95  -                            -               -
LEDRLATR  LEDR latch, reset  60               37.44       220.15      1.683       7.95  -                            -               -
TAP       well ties          none             1.92        11.29       -           -     -                            -               -
FILL1     filler             none             0.48        2.82        -           -     sg13g2_fill_1                1.81            -
FILL4     filler             none             1.92        11.29       -           -     sg13g2_fill_4                7.26            -
========  =================  ===============  ==========  ==========  ==========  ====  ===========================  ==============  =======

FO4 is 211.7 ps for INV_X1 at typ and 61.3 ps for sg13g2_inv_1 at the kit's typical corner (1.2 V, 25 C).

.. end cell table

C2, LEDRLAT, LEDRENC, LEDRXOR and LEDRLATR have no kit counterpart. TAP, FILL1 and FILL4
have no delay, and the kit's fill cells and tie cells have none either.
LEDRENC's slowest arcs are those of P, whose terms are stacks of four and
five devices. D has no delay arc, since it moves nothing while P equals the
output phase, and its setup and hold against P are in the Liberty.

LEDRXOR and LEDRLATR are the slowest cells after LEDRENC. Their term
paths are four devices long, and every PMOS is 0.8 um wide so that the
channel keeps the eight tracks their nets need (``doc/template.rst``,
Section 4), so the storage node rises slowly against the keeper. With
0.02 ns input transitions and 0.001 pF, LEDRLATR's Q falls 1.37 to
1.58 ns after D1, D0 or S at typ and 2.15 to 2.45 ns at slow, against
0.52 to 0.68 ns and 0.80 to 1.07 ns for a rising Q, and LEDRXOR's Z
falls 0.67 to 1.15 ns after its input at typ. The cells are not sized
yet.
