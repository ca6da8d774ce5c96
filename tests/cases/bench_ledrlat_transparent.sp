* bench_ledrlat_transparent.sp
* ----------------------------------------------------------------------
* LEDRLAT stand-in whose outputs follow D, ignoring S
* ----------------------------------------------------------------------

.subckt LEDRLAT D1 D0 S Q1 Q0 VDD VSS
e1  Q1  VSS  D1  VSS  1
e0  Q0  VSS  D0  VSS  1
.ends LEDRLAT
