* FILL4.spice
* ----------------------------------------------------------------------
* Four-site filler, no devices
* ----------------------------------------------------------------------

.subckt FILL4 VDD VSS
.ends FILL4
