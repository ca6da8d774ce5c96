* TAP.spice
* ----------------------------------------------------------------------
* Well and substrate ties, no devices
* ----------------------------------------------------------------------

.subckt TAP VDD VSS
.ends TAP
