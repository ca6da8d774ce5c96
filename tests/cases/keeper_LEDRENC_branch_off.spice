* keeper_LEDRENC_branch_off.spice
* ----------------------------------------------------------------------
* LEDRENC with one Z1 set branch off
* ----------------------------------------------------------------------

.subckt LEDRENC D P RN Z1 Z0 VDD VSS

* reset and data complements
XIRN  rnn  RN   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XIRP  rnn  RN   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XIDN  dn   D    VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XIDP  dn   D    VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1

* rail 1 complements of Z0 and P
XZAN  za   Z0   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XZAP  za   Z0   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XPAN  pa   P    VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XPAP  pa   P    VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1

* rail 0 complements of Z1 and P
XZBN  zb   Z1   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XZBP  zb   Z1   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XPBN  pb   P    VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XPBP  pb   P    VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1

* rail 1, set Z1 (m1 low): RN & D & !Z1 & (P ^ Z0)
XS1N1  m1   D    a11  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS1N2  a11  RN   a12  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS1N3  a12  z1n  x1   VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS1N4  x1   za   a13  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS1N5  a13  P    VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS1N6  x1   pa   a14  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
* branch gate tied low, so this path of the set stack never conducts
XS1N7  a14  VSS  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1

* rail 1, reset Z1 (m1 high): !D & Z1 & !(P ^ Z0), or RN low
XR1P1  m1   z1n  b11  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR1P2  b11  D    y1   VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR1P3  y1   P    b12  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR1P4  b12  Z0   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR1P5  y1   za   b13  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR1P6  b13  pa   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR1P7  m1   RN   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1

* rail 0, set Z0 (m0 low): !Z0 & (D & Z1 & !P or !D & !Z1 & P), or RN low
XS0N1  m0   z0n  c0   VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS0N2  c0   pb   c02  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS0N3  c02  D    c01  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS0N4  c01  Z1   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS0N5  c0   zb   c03  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS0N6  c03  dn   c04  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS0N7  c04  P    VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS0N8  m0   rnn  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1

* rail 0, reset Z0 (m0 high): RN & Z0 & (D & Z1 & P or !D & !Z1 & !P)
XR0P1  m0   rnn  e01  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR0P2  e01  z0n  e0   VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR0P3  e0   P    e03  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR0P4  e03  Z1   e04  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR0P5  e04  D    VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR0P6  e0   dn   e06  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR0P7  e06  zb   e05  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR0P8  e05  pb   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1

* keepers, outputs and the outputs' complements
XK1N  m1   Z1   VSS  VSS  sg13_hv_nmos  w=0.3u  l=2u     ng=1
XK1P  m1   Z1   VDD  VDD  sg13_hv_pmos  w=0.3u  l=1u     ng=1
XO1N  Z1   m1   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XO1P  Z1   m1   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XC1N  z1n  Z1   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XC1P  z1n  Z1   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XK0N  m0   Z0   VSS  VSS  sg13_hv_nmos  w=0.3u  l=2u     ng=1
XK0P  m0   Z0   VDD  VDD  sg13_hv_pmos  w=0.3u  l=1u     ng=1
XO0N  Z0   m0   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XO0P  Z0   m0   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XC0N  z0n  Z0   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XC0P  z0n  Z0   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
.ends LEDRENC
