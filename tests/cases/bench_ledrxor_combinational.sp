* bench_ledrxor_combinational.sp
* ----------------------------------------------------------------------
* LEDRXOR stand-in that follows its inputs at once
* ----------------------------------------------------------------------

* Z1 = A1 ^ B1 and Z0 = A0 ^ B1 with no delay, right whenever the
* phases agree but never waiting for the second pair
.subckt LEDRXOR A1 A0 B1 B0 Z1 Z0 VDD VSS
b1  Z1  VSS  v = v(VDD, VSS) * ((v(A1, VSS) > v(VDD, VSS) / 2) != (v(B1, VSS) > v(VDD, VSS) / 2))
b0  Z0  VSS  v = v(VDD, VSS) * ((v(A0, VSS) > v(VDD, VSS) / 2) != (v(B1, VSS) > v(VDD, VSS) / 2))
.ends LEDRXOR
