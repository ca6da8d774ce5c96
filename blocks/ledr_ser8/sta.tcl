# ======================================================================
# sta.tcl
# ledr_ser8 forward, completion and DOUT-to-DPH paths
# ======================================================================
# Run from the project root: sta -exit blocks/ledr_ser8/sta.tcl
# LIB names the Liberty file, default lib/cilt_typ.lib.

set library [expr {[info exists ::env(LIB)] ? $::env(LIB) : "lib/cilt_typ.lib"}]
read_liberty $library
read_verilog blocks/ledr_ser8/ledr_ser8.v
link_design ledr_ser8
read_sdc blocks/ledr_ser8/ledr_ser8.sdc

# forward: a bit offered by DPIN, through the encoder, the scrambler and
# all eight stages
puts "forward path"
report_checks -unconstrained -path_delay max -from [get_ports DPIN] -to [get_ports {Z1 Z0 DOUT DPH}] \
    -fields {slew cap input_pins} -digits 3

# completion: the bit into stage0, its phase back to the source
puts "completion path"
report_checks -unconstrained -path_delay max -from [get_ports DPIN] -to [get_ports DRDY] \
    -fields {slew cap input_pins} -digits 3

# DOUT to DPH: from each edge of stage7's Q1, DOUT at its slowest
# against DPH at its fastest
proc segment {kind edge target} {
    set ends [find_timing_paths -unconstrained -path_delay $kind -${edge}_through [get_pins stage7/Q1] \
                  -to [get_ports $target]]
    if {[llength $ends] == 0} { error "no $kind path through stage7/Q1 to $target" }
    set start ""
    foreach point [get_property [lindex $ends 0] points] {
        if {[get_full_name [get_property $point pin]] == "stage7/Q1"} { set start [get_property $point arrival] }
        set end [get_property $point arrival]
    }
    return [expr {$end - $start}]
}

set setup ""
foreach edge {rise fall} {
    set dout [segment max $edge DOUT]
    set dph  [segment min $edge DPH]
    puts [format "stage7/Q1 %-4s  DOUT after %.3f ns, DPH after %.3f ns, setup %.3f ns" $edge $dout $dph [expr {$dph - $dout}]]
    if {$setup == "" || $dph - $dout < $setup} { set setup [expr {$dph - $dout}] }
}
puts [format "dout to dph setup %.3f ns with the SDC's load on DOUT" $setup]
