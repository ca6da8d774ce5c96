* XOR2.spice
* ----------------------------------------------------------------------
* Static CMOS exclusive OR with input inverters
* ----------------------------------------------------------------------

.subckt XOR2 A B Y VDD VSS

* input complements
XIAN  an  A   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XIAP  an  A   VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XIBN  bn  B   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XIBP  bn  B   VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1

* pull-down: A & B, or !A & !B
XN1   Y   A   x1   VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XN2   x1  B   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XN3   Y   an  x2   VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XN4   x2  bn  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1

* pull-up: (!A | !B) & (A | B)
XP1   p   A   VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XP2   p   B   VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XP3   Y   bn  p    VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XP4   Y   an  p    VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
.ends XOR2
