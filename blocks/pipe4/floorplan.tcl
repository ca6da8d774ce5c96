# ======================================================================
# floorplan.tcl
# pipe4 core size and placement density
# ======================================================================

# six rows of 216 sites (103.68 um), two tap intervals and more a row
set rows     6
set sites    216
set density  0.5
