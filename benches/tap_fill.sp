* tap_fill.sp
* ----------------------------------------------------------------------
* TAP and FILL1 between the rails, supply current
* ----------------------------------------------------------------------

vdd  vdd 0 {vdd}
vss  vss 0 0

xtap  vdd vss TAP
xfill vdd vss FILL1

.control
op
let supply_na = abs(i(vdd)) * 1e9
print supply_na
.endc

.end
