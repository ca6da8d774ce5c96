* LEDRXOR.spice
* ----------------------------------------------------------------------
* Strict LEDR exclusive-or of two pairs, both rails
* ----------------------------------------------------------------------

.subckt LEDRXOR A1 A0 B1 B0 Z1 Z0 VDD VSS

* input complements
XIA1N  a1n  A1   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XIA1P  a1n  A1   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XIA0N  a0n  A0   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XIA0P  a0n  A0   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XIB1N  b1n  B1   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XIB1P  b1n  B1   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XIB0N  b0n  B0   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XIB0P  b0n  B0   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1

* rail 1, set Z1 (m1 low) when A1 ^ B1 and A0 ^ B0, which holds only
* with equal phases: A1 B1 branches from m1 to k1, A0 B0 branches from
* k1 to VSS, four four-device paths
XS1A1  m1   B1   s11  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS1A2  s11  a1n  k1   VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS1B1  m1   A1   s12  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS1B2  s12  b1n  k1   VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS1C1  k1   B0   s13  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS1C2  s13  a0n  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS1D1  k1   A0   s14  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS1D2  s14  b0n  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1

* rail 1, reset Z1 (m1 high) when !(A1 ^ B1) and !(A0 ^ B0)
XR1A1  m1   A1   r11  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR1A2  r11  B1   j1   VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR1B1  m1   b1n  r12  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR1B2  r12  a1n  j1   VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR1C1  j1   a0n  r13  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR1C2  r13  b0n  VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR1D1  j1   B0   r14  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR1D2  r14  A0   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1

* rail 1 keeper and output, two fingers
XK1N   m1   Z1   VSS  VSS  sg13_hv_nmos  w=0.3u  l=3u     ng=1
XK1P   m1   Z1   VDD  VDD  sg13_hv_pmos  w=0.3u  l=1u     ng=1
XO1N1  Z1   m1   VSS  VSS  sg13_hv_nmos  w=0.3u  l=0.45u  ng=1
XO1N2  Z1   m1   VSS  VSS  sg13_hv_nmos  w=0.3u  l=0.45u  ng=1
XO1P1  Z1   m1   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XO1P2  Z1   m1   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1

* rail 0, set Z0 (m0 low) when A0 ^ B1 and A1 ^ B0: A0 B1 branches
* from m0 to k0, A1 B0 branches from k0 to VSS
XS0A1  m0   A0   s01  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS0A2  s01  b1n  k0   VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS0B1  m0   B1   s02  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS0B2  s02  a0n  k0   VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS0C1  k0   b0n  s03  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS0C2  s03  A1   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS0D1  k0   a1n  s04  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS0D2  s04  B0   VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1

* rail 0, reset Z0 (m0 high) when !(A0 ^ B1) and !(A1 ^ B0)
XR0A1  m0   a0n  r01  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR0A2  r01  b1n  j0   VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR0B1  m0   B1   r02  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR0B2  r02  A0   j0   VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR0C1  j0   B0   r03  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR0C2  r03  A1   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR0D1  j0   a1n  r04  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XR0D2  r04  b0n  VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1

* rail 0 keeper and output, two fingers
XK0N   m0   Z0   VSS  VSS  sg13_hv_nmos  w=0.3u  l=3u     ng=1
XK0P   m0   Z0   VDD  VDD  sg13_hv_pmos  w=0.3u  l=1u     ng=1
XO0N1  Z0   m0   VSS  VSS  sg13_hv_nmos  w=0.3u  l=0.45u  ng=1
XO0N2  Z0   m0   VSS  VSS  sg13_hv_nmos  w=0.3u  l=0.45u  ng=1
XO0P1  Z0   m0   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
XO0P2  Z0   m0   VDD  VDD  sg13_hv_pmos  w=0.8u  l=0.4u   ng=1
.ends LEDRXOR
