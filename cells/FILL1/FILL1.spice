* FILL1.spice
* ----------------------------------------------------------------------
* One-site filler, no devices
* ----------------------------------------------------------------------

.subckt FILL1 VDD VSS
.ends FILL1
