* bench_ledrlatr_unreset.sp
* ----------------------------------------------------------------------
* LEDRLATR stand-in that ignores RN and T
* ----------------------------------------------------------------------

* plain LEDRLAT behind the LEDRLATR ports, read with LEDRLAT.spice
.subckt LEDRLATR D1 D0 S RN T1 T0 Q1 Q0 VDD VSS
xlatch  D1 D0 S Q1 Q0 VDD VSS  LEDRLAT
.ends LEDRLATR
