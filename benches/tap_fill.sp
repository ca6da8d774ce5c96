* tap_fill.sp
* ----------------------------------------------------------------------
* TAP, FILL1 and FILL4 between the rails, supply current
* ----------------------------------------------------------------------

vdd  vdd 0 {vdd}
vss  vss 0 0

xtap  vdd vss TAP
xfill vdd vss FILL1
xfill4 vdd vss FILL4

.control
op
let supply_na = abs(i(vdd)) * 1e9
print supply_na
.endc

.end
