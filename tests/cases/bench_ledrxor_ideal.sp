* bench_ledrxor_ideal.sp
* ----------------------------------------------------------------------
* Behavioural strict LEDRXOR with resistive outputs
* ----------------------------------------------------------------------

.subckt LEDRXOR A1 A0 B1 B0 Z1 Z0 VDD VSS

* input levels
ba1  ha1  VSS  v = v(A1, VSS) > v(VDD, VSS) / 2
ba0  ha0  VSS  v = v(A0, VSS) > v(VDD, VSS) / 2
bb1  hb1  VSS  v = v(B1, VSS) > v(VDD, VSS) / 2
bb0  hb0  VSS  v = v(B0, VSS) > v(VDD, VSS) / 2

* state follows the new token only while the phases agree
bsame  same  VSS  v = (v(ha1) != v(ha0)) == (v(hb1) != v(hb0))
bset1  VSS  s1  i = v(same) * (v(VDD, VSS) * (v(ha1) != v(hb1)) - v(s1, VSS)) / 1k
bset0  VSS  s0  i = v(same) * (v(VDD, VSS) * (v(ha0) != v(hb1)) - v(s0, VSS)) / 1k
c1     s1   VSS  100f
c0     s0   VSS  100f
rleak1 s1   VSS  1g
rleak0 s0   VSS  1g

* outputs through 1 kohm, so a planted pull can move them
e1   d1  VSS  s1  VSS  1
e0   d0  VSS  s0  VSS  1
r1   d1  Z1   1k
r0   d0  Z0   1k
.ends LEDRXOR
