* BUF_X2.spice
* ----------------------------------------------------------------------
* Buffer: INV_X1 input stage, output stage of twice its drive
* ----------------------------------------------------------------------

.subckt BUF_X2 A X VDD VSS

* input inverter
XIN   an  A   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XIP   an  A   VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1

* output inverter, two fingers a side
XON1  X   an  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XON2  X   an  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XOP1  X   an  VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XOP2  X   an  VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
.ends BUF_X2
