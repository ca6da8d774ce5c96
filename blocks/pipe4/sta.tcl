# ======================================================================
# sta.tcl
# pipe4 forward and completion paths in OpenSTA
# ======================================================================
# Run from the project root: sta -exit blocks/pipe4/sta.tcl
# LIB names the Liberty file, default lib/cilt_typ.lib.

set library [expr {[info exists ::env(LIB)] ? $::env(LIB) : "lib/cilt_typ.lib"}]
read_liberty $library
read_verilog blocks/pipe4/pipe4.v
link_design pipe4
read_sdc blocks/pipe4/pipe4.sdc

# forward: a bit offered by DPIN, through the encoder and all four stages
puts "forward path"
report_checks -unconstrained -path_delay max -from [get_ports DPIN] -to [get_ports {Z1 Z0}] \
    -fields {slew cap input_pins} -digits 3

# completion: the bit into stage 0, its phase back to the source
puts "completion path"
report_checks -unconstrained -path_delay max -from [get_ports DPIN] -to [get_ports DACK] \
    -fields {slew cap input_pins} -digits 3
