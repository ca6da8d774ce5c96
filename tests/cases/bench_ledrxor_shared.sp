* bench_ledrxor_shared.sp
* ----------------------------------------------------------------------
* Earlier LEDRXOR schematic with reset-stack charge sharing
* ----------------------------------------------------------------------

* The four reset terms of a rail are four-device stacks that share
* their middle node (j1, j0). When A1 falls in 20 ps with B1 low and B
* still in the old phase (steps 3 and 17 with A first), XR1P1 joins
* the floating nodes r11, j1 and r12, charged to VDD or above, onto m1,
* which only the weak XK1N holds low, and Z1 crosses vdd/2 before B
* moves.

.subckt LEDRXOR A1 A0 B1 B0 Z1 Z0 VDD VSS

* input complements
XIA1N  a1n  A1  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XIA1P  a1n  A1  VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XIA0N  a0n  A0  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XIA0P  a0n  A0  VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XIB1N  b1n  B1  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XIB1P  b1n  B1  VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XIB0N  b0n  B0  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XIB0P  b0n  B0  VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1

* rail 1, set Z1 (m1 low): (A1 ^ B1) & (A0 ^ B0) with equal phases.
* Four terms, A1 B1 halves to k1 and A0 B0 halves from k1.
XS1N1  m1   A1   s11  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS1N2  s11  b1n  k1   VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS1N3  k1   A0   s12  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS1N4  s12  b0n  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS1N5  VSS  B0   s13  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS1N6  s13  a0n  k1   VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS1N7  k1   B1   s14  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS1N8  s14  a1n  m1   VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1

* rail 1, reset Z1 (m1 high): !(A1 ^ B1) & !(A0 ^ B0)
XR1P1  m1   A1   r11  VDD  sg13_hv_pmos  w=1.6u  l=0.4u   ng=1
XR1P2  r11  B1   j1   VDD  sg13_hv_pmos  w=1.6u  l=0.4u   ng=1
XR1P3  j1   A0   r12  VDD  sg13_hv_pmos  w=1.6u  l=0.4u   ng=1
XR1P4  r12  B0   VDD  VDD  sg13_hv_pmos  w=1.6u  l=0.4u   ng=1
XR1P5  VDD  b0n  r13  VDD  sg13_hv_pmos  w=1.6u  l=0.4u   ng=1
XR1P6  r13  a0n  j1   VDD  sg13_hv_pmos  w=1.6u  l=0.4u   ng=1
XR1P7  j1   b1n  r14  VDD  sg13_hv_pmos  w=1.6u  l=0.4u   ng=1
XR1P8  r14  a1n  m1   VDD  sg13_hv_pmos  w=1.6u  l=0.4u   ng=1

* rail 1 keeper and output
XK1N  m1  Z1  VSS  VSS  sg13_hv_nmos  w=0.3u  l=3u     ng=1
XK1P  m1  Z1  VDD  VDD  sg13_hv_pmos  w=0.3u  l=1u     ng=1
XO1N  Z1  m1  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XO1P  Z1  m1  VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1

* rail 0, set Z0 (m0 low): (A0 ^ B1) & (A1 ^ B0) with equal phases.
* A0 B1 halves to k0 and A1 B0 halves from k0.
XS0N1  m0   A0   s01  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS0N2  s01  b1n  k0   VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS0N3  k0   A1   s02  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS0N4  s02  b0n  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS0N5  VSS  B0   s03  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS0N6  s03  a1n  k0   VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS0N7  k0   B1   s04  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XS0N8  s04  a0n  m0   VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1

* rail 0, reset Z0 (m0 high): !(A0 ^ B1) & !(A1 ^ B0)
XR0P1  m0   A0   r01  VDD  sg13_hv_pmos  w=1.6u  l=0.4u   ng=1
XR0P2  r01  B1   j0   VDD  sg13_hv_pmos  w=1.6u  l=0.4u   ng=1
XR0P3  j0   A1   r02  VDD  sg13_hv_pmos  w=1.6u  l=0.4u   ng=1
XR0P4  r02  B0   VDD  VDD  sg13_hv_pmos  w=1.6u  l=0.4u   ng=1
XR0P5  VDD  b0n  r03  VDD  sg13_hv_pmos  w=1.6u  l=0.4u   ng=1
XR0P6  r03  a1n  j0   VDD  sg13_hv_pmos  w=1.6u  l=0.4u   ng=1
XR0P7  j0   b1n  r04  VDD  sg13_hv_pmos  w=1.6u  l=0.4u   ng=1
XR0P8  r04  a0n  m0   VDD  sg13_hv_pmos  w=1.6u  l=0.4u   ng=1

* rail 0 keeper and output
XK0N  m0  Z0  VSS  VSS  sg13_hv_nmos  w=0.3u  l=3u     ng=1
XK0P  m0  Z0  VDD  VDD  sg13_hv_pmos  w=0.3u  l=1u     ng=1
XO0N  Z0  m0  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XO0P  Z0  m0  VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
.ends LEDRXOR
