* LEDRLATR.spice
* ----------------------------------------------------------------------
* LEDR identity-function latch with reset to a token
* ----------------------------------------------------------------------

.subckt LEDRLATR D1 D0 S RN T1 T0 Q1 Q0 VDD VSS

* input and reset complements
XI1N  d1n  D1   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XI1P  d1n  D1   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XI0N  d0n  D0   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XI0P  d0n  D0   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XISN  sn   S    VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XISP  sn   S    VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XIRN  rnn  RN   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XIRP  rnn  RN   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1

* rail 0, set Q0 (m0 low): D0 & D1 & S, D0 & !D1 & !S, cut by RN at m0
XA0N0  m0   RN   a00  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XA0N1  a00  S    a01  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XA0N2  a01  D1   a02  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XA0N3  a02  D0   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XB0N0  m0   RN   b00  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XB0N1  b00  d1n  b01  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XB0N2  b01  D0   b02  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XB0N3  b02  sn   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1

* rail 0, reset Q0 (m0 high): !D0 & D1 & !S, !D0 & !D1 & S, cut by rnn at m0
XA0P0  m0   rnn  c00  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XA0P1  c00  S    c01  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XA0P2  c01  d1n  c02  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XA0P3  c02  D0   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XB0P0  m0   rnn  e00  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XB0P1  e00  D1   e01  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XB0P2  e01  D0   e02  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XB0P3  e02  sn   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1

* rail 0, reset token: m0 driven to !T0 while RN is low
XT0N1  m0   T0   t01  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XT0N2  t01  rnn  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XT0P1  m0   T0   t02  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XT0P2  t02  RN   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1

* rail 0 keeper and output, two fingers
XK0N  m0  Q0  VSS  VSS  sg13_hv_nmos  w=0.3u  l=3u     ng=1
XK0P  m0  Q0  VDD  VDD  sg13_hv_pmos  w=0.3u  l=1u     ng=1
XO0N1  Q0  m0  VSS  VSS  sg13_hv_nmos  w=0.3u  l=0.45u  ng=1
XO0N2  Q0  m0  VSS  VSS  sg13_hv_nmos  w=0.3u  l=0.45u  ng=1
XO0P1  Q0  m0  VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XO0P2  Q0  m0  VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1

* rail 1, set Q1 (m1 low): D1 & D0 & S, D1 & !D0 & !S, cut by RN at m1
XA1N0  m1   RN   a10  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XA1N1  a10  S    a11  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XA1N2  a11  D0   a12  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XA1N3  a12  D1   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XB1N0  m1   RN   b10  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XB1N1  b10  d0n  b11  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XB1N2  b11  D1   b12  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XB1N3  b12  sn   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1

* rail 1, reset Q1 (m1 high): !D1 & D0 & !S, !D1 & !D0 & S, cut by rnn at m1
XA1P0  m1   rnn  c10  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XA1P1  c10  S    c11  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XA1P2  c11  d0n  c12  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XA1P3  c12  D1   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XB1P0  m1   rnn  e10  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XB1P1  e10  D0   e11  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XB1P2  e11  D1   e12  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XB1P3  e12  sn   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1

* rail 1, reset token: m1 driven to !T1 while RN is low
XT1N1  m1   T1   t11  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XT1N2  t11  rnn  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XT1P1  m1   T1   t12  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XT1P2  t12  RN   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1

* rail 1 keeper and output, two fingers
XK1N  m1  Q1  VSS  VSS  sg13_hv_nmos  w=0.3u  l=3u     ng=1
XK1P  m1  Q1  VDD  VDD  sg13_hv_pmos  w=0.3u  l=1u     ng=1
XO1N1  Q1  m1  VSS  VSS  sg13_hv_nmos  w=0.3u  l=0.45u  ng=1
XO1N2  Q1  m1  VSS  VSS  sg13_hv_nmos  w=0.3u  l=0.45u  ng=1
XO1P1  Q1  m1  VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XO1P2  Q1  m1  VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
.ends LEDRLATR
