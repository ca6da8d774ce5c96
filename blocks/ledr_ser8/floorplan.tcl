# ======================================================================
# floorplan.tcl
# ledr_ser8 core size and placement density
# ======================================================================

# fourteen rows of 300 sites (144.00 um), three tap intervals and more a
# row, for about 5,700 um2 of cells
set rows     14
set sites    300
set density  0.6
