* keeper_LEDRLAT_broken.spice
* ----------------------------------------------------------------------
* LEDRLAT with a device line short of one node
* ----------------------------------------------------------------------

.subckt LEDRLAT D1 D0 S Q1 Q0 VDD VSS

* input complements
XI1N  d1n  D1   VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XI1P  d1n  D1   VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XI0N  d0n  D0   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XI0P  d0n  D0   VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XISN  sn   S    VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XISP  sn   S    VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1

* rail 0, set Q0 (m0 low): D0 & D1 & S, D0 & !D1 & !S
XA0N1  m0   D1   a01  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XA0N2  a01  S    a02  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XA0N3  a02  D0   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XB0N1  m0   sn   b01  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XB0N2  b01  D0   b02  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XB0N3  b02  d1n  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1

* rail 0, reset Q0 (m0 high): !D0 & D1 & !S, !D0 & !D1 & S
XA0P1  m0   d1n  c01  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XA0P2  c01  D0   c02  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XA0P3  c02  S    VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XB0P1  m0   D0   e01  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XB0P2  e01  sn   e02  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XB0P3  e02  D1   VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1

* rail 0 keeper and output
XK0N  m0  Q0  VSS  VSS  sg13_hv_nmos  w=0.3u  l=2u     ng=1
XK0P  m0  Q0  VDD  VDD  sg13_hv_pmos  w=0.3u  l=1u     ng=1
XO0N  Q0  m0  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XO0P  Q0  m0  VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1

* rail 1, set Q1 (m1 low): D1 & D0 & S, D1 & !D0 & !S
XA1N1  m1   D0   a11  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XA1N2  a11  S    a12  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XA1N3  a12  D1   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XB1N1  m1   sn   b11  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XB1N2  b11  D1   b12  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XB1N3  b12  d0n  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1

* rail 1, reset Q1 (m1 high): !D1 & D0 & !S, !D1 & !D0 & S
XA1P1  m1   d0n  c11  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XA1P2  c11  D1   c12  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XA1P3  c12  S    VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XB1P1  m1   D1   e11  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XB1P2  e11  sn   e12  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XB1P3  e12  D0   VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1

* rail 1 keeper and output
XK1N  m1  Q1  VSS  VSS  sg13_hv_nmos  w=0.3u  l=2u     ng=1
XK1P  m1  Q1  VDD  VDD  sg13_hv_pmos  w=0.3u  l=1u     ng=1
XO1N  Q1  m1  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XO1P  Q1  m1  VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
.ends LEDRLAT
