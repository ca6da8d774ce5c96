* bench_ledrlat_stuck.sp
* ----------------------------------------------------------------------
* LEDRLAT stand-in that holds token 10 forever
* ----------------------------------------------------------------------

.subckt LEDRLAT D1 D0 S Q1 Q0 VDD VSS
e1  Q1  VSS  VDD  VSS  1
e0  Q0  VSS  VSS  VSS  1
.ends LEDRLAT
