# ======================================================================
# flow.tcl
# Block floorplan, power, placement, routing and fill
# ======================================================================
# Run from the project root: BLOCK=ledr_ser8 openroad -exit -no_init blocks/flow.tcl
# BLOCK names the design, whose floorplan.tcl sets rows, sites and
# density; FLOW_HOME names the OpenROAD flow scripts, BLOCK_DIR the
# output folder, JOBS the router's threads.

set design   $::env(BLOCK)
set out      [expr {[info exists ::env(BLOCK_DIR)] ? $::env(BLOCK_DIR) : "build/block/$design"}]
set threads  [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 1}]
set cells    {INV_X1 INV_X4 BUF_X2 TIEHL TAP FILL1 FILL4 C2 XOR2 LEDRLAT LEDRENC LEDRXOR LEDRLATR}
file mkdir $out

# ----------------------------------------------------------------------
# Libraries and netlist
# ----------------------------------------------------------------------

read_lef $::env(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
read_lef lef/cilt_hv.lef
foreach cell $cells { read_lef lef/$cell.lef }
read_verilog blocks/$design/$design.v
link_design $design

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# The core corner sits on a whole number of sites and of rows (so of
# Metal1 tracks too), so cell pins fall on the tracks below.
source blocks/$design/floorplan.tcl
set site      0.48
set row       5.88
set margin_x  [expr {10 * $site}]
set margin_y  $row
set core_w    [expr {$sites * $site}]
set core_h    [expr {$rows * $row}]
initialize_floorplan -site cilt_hv \
    -die_area  [list 0 0 [expr {$core_w + 2 * $margin_x}] [expr {$core_h + 2 * $margin_y}]] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_w}] [expr {$margin_y + $core_h}]]

# tracks: 0.48 um in x on the Metal2 track centres of the cells, 0.42 um in y
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}

# TAP at both row ends and at the tap interval of doc/template.rst (84 sites).
# tapcell takes half the interval: it offsets alternate rows by that much and
# sets taps a whole interval apart within each row.
tapcell -tapcell_master TAP -endcap_master TAP -distance [expr {84 * $site / 2}]

# ----------------------------------------------------------------------
# Power: Metal1 follow-pins under Metal4 straps
# ----------------------------------------------------------------------

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.20 -pitch 20.16 -offset 4.80 -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# ----------------------------------------------------------------------
# Pins and placement
# ----------------------------------------------------------------------

set_routing_layers -signal Metal2-Metal5
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density $density -skip_io
detailed_placement
check_placement -verbose

# ----------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------

# pin access, most of the router's time, is shared among the threads
set_thread_count $threads
global_route
detailed_route -output_drc $out/route_drc.rpt \
    -droute_end_iter 64 -verbose 1
filler_placement {FILL4 FILL1}
check_placement

# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

report_design_area
write_db  $out/$design.odb
write_def $out/$design.def
write_verilog $out/$design.final.v
