* bench_ledrlatr_swapped.sp
* ----------------------------------------------------------------------
* LEDRLATR with T1 and T0 exchanged, resetting to the wrong token
* ----------------------------------------------------------------------

* the schematic is read with it under the name LEDRLATR_SCHEMATIC
.subckt LEDRLATR D1 D0 S RN T1 T0 Q1 Q0 VDD VSS
xcell  D1 D0 S RN T0 T1 Q1 Q0 VDD VSS  LEDRLATR_SCHEMATIC
.ends LEDRLATR
