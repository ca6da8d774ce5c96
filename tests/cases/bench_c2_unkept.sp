* bench_c2_unkept.sp
* ----------------------------------------------------------------------
* C2 without its keeper, Y an ideal image of n
* ----------------------------------------------------------------------

* stacks and output inverter as in C2, keeper left out
* 200 fF on n so that leakage, not charge sharing, sets the droop,
* while the stacks still settle n within the bench's 20 ns
.subckt C2_UNKEPT_CORE A B n VDD VSS
XNA  n   A  sn   VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XNB  sn  B  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XPA  n   A  sp   VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XPB  sp  B  VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
XON  yi  n  VSS  VSS  sg13_hv_nmos  w=0.6u  l=0.45u  ng=1
XOP  yi  n  VDD  VDD  sg13_hv_pmos  w=1.2u  l=0.4u   ng=1
CN   n   VSS  200f
.ends C2_UNKEPT_CORE

* Y = VDD - n, so the distance of Y from its rail is that of n
.subckt C2 A B Y VDD VSS
xcore  A  B  n  VDD  VSS  C2_UNKEPT_CORE
ey     Y  VSS  VDD  n  1
.ends C2
