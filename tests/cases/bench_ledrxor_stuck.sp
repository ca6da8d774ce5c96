* bench_ledrxor_stuck.sp
* ----------------------------------------------------------------------
* LEDRXOR stand-in that holds token 00 forever
* ----------------------------------------------------------------------

.subckt LEDRXOR A1 A0 B1 B0 Z1 Z0 VDD VSS
e1  Z1  VSS  VSS  VSS  1
e0  Z0  VSS  VSS  VSS  1
.ends LEDRXOR
