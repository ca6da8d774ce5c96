# ======================================================================
# sta.tcl
# PTDR1 pipeline delays t_f, t_c and t_d in OpenSTA
# ======================================================================
# Run from the project root: sta -exit blocks/ptdr1/sta.tcl
# LIB names the Liberty file (default lib/cilt_typ.lib), STAGES the
# pipeline's stage count (default 8), OUT a scratch folder.

set library [expr {[info exists ::env(LIB)] ? $::env(LIB) : "lib/cilt_typ.lib"}]
set stages  [expr {[info exists ::env(STAGES)] ? $::env(STAGES) : 8}]
set out     [expr {[info exists ::env(OUT)] ? $::env(OUT) : "build/ptdr1_sta"}]
if {$stages < 4 || $stages % 2} { error "STAGES must be even and at least 4, not $stages" }
set middle [expr {$stages / 2}]
file mkdir $out

# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

# Every loop of the pipeline runs through a D to Q and an S to Q arc, and
# OpenSTA breaks loops where it likes when the graph is built. So the
# forward netlist takes each S from a port and the backward one each D,
# and a port stands for the pin that the cut net fed, with that pin's
# load: a LEDRLAT's S on each phase, the next stage's D pin on each
# output rail (its own XOR2 pin is in the netlist).
proc module {stream name stages cut} {
    set ports {}
    set lines {}
    for {set i 1} {$i <= $stages} {incr i} {
        if {$cut == "select" || $i == 1} {
            set d1 [expr {$i == 1 || $cut == "data" ? "d${i}_1" : "q[expr {$i - 1}]_1"}]
            set d0 [expr {$i == 1 || $cut == "data" ? "d${i}_0" : "q[expr {$i - 1}]_0"}]
        } else {
            set d1 d${i}_1
            set d0 d${i}_0
        }
        if {$cut == "select" || $i == $stages} {
            set s s$i
        } else {
            set s p[expr {$i + 1}]
        }
        foreach port [list $d1 $d0 $s] {
            if {[string match {[ds]*} $port]} { lappend ports "input $port" }
        }
        lappend lines "    LEDRLAT l$i (.D1($d1), .D0($d0), .S($s), .Q1(q${i}_1), .Q0(q${i}_0));"
        lappend lines "    XOR2 x$i (.A(q${i}_1), .B(q${i}_0), .Y(p$i));"
    }
    for {set i 1} {$i <= $stages} {incr i} {
        if {$cut == "select" || $i == 1} { lappend ports "output p$i" }
        if {$cut == "data" || $i == $stages} { lappend ports "output q${i}_1" "output q${i}_0" }
    }
    set names [lmap port $ports {lindex $port 1}]
    puts $stream "module $name ([join $names {, }]);"
    foreach port $ports { puts $stream "    [lindex $port 0] [lindex $port 1];" }
    for {set i 1} {$i <= $stages} {incr i} {
        if {[lsearch $names q${i}_1] < 0} { puts $stream "    wire q${i}_1, q${i}_0;" }
        if {[lsearch $names p$i] < 0} { puts $stream "    wire p$i;" }
    }
    puts $stream [join $lines "\n"]
    puts $stream "endmodule"
}

foreach {name cut} {forward select backward data} {
    set stream [open $out/ptdr1_${stages}_$name.v w]
    module $stream $name $stages $cut
    close $stream
}

read_liberty $library
set select_load [get_property [get_lib_pins */LEDRLAT/S] capacitance]
set data_load   [get_property [get_lib_pins */LEDRLAT/D1] capacitance]

# ----------------------------------------------------------------------
# Delays of the middle stage
# ----------------------------------------------------------------------

# Time between two pins of the worst path from one to the other with the
# given edge at the second, or at a third pin after it. A latch's Q also
# has arcs from the other rail's D, which a PTDR1 pipeline never uses,
# so the path is held to the pair's own rail.
proc segment {from to edge {after ""}} {
    set through [list -through [get_pins $from] -${edge}_through [get_pins $to]]
    if {$after != ""} { lappend through -through [get_pins $after] }
    set ends [find_timing_paths -unconstrained -path_delay max {*}$through]
    if {[llength $ends] == 0} { error "no path from $from to $to ($edge)" }
    set found {}
    foreach point [get_property [lindex $ends 0] points] {
        dict set found [get_full_name [get_property $point pin]] [get_property $point arrival]
    }
    set first [expr {$after == "" ? $from : $to}]
    set last  [expr {$after == "" ? $to : $after}]
    foreach pin [list $first $last] {
        if {![dict exists $found $pin]} { error "the path from $from to $to ($edge) misses $pin" }
    }
    return [expr {[dict get $found $last] - [dict get $found $first]}]
}

proc loads {select data} {
    set_input_transition 0.2 [all_inputs]
    foreach port [get_ports p*] { set_load $select $port }
    foreach port [get_ports q*] { set_load $data $port }
}

# forward: tokens from stage 1's D, every S from a port
read_verilog $out/ptdr1_${stages}_forward.v
link_design forward
loads $select_load $data_load
set forward {}
foreach rail {1 0} {
    foreach edge {rise fall} {
        lappend forward [segment l$middle/D$rail l$middle/Q$rail $edge]
    }
}

# backward: releases from the last stage's S, every D from a port
read_verilog $out/ptdr1_${stages}_backward.v
link_design backward
loads $select_load $data_load
set release {}
set completion {}
foreach rail {1 0} {
    foreach edge {rise fall} {
        lappend release [segment l$middle/S l$middle/Q$rail $edge]
        lappend completion [segment l$middle/S l$middle/Q$rail $edge x$middle/Y]
    }
}

proc mean {values} { expr {[tcl::mathop::+ {*}$values] / double([llength $values])} }
proc listing {values} { join [lmap value $values {format %.4f $value}] " " }
set t_f [mean $forward]
set t_c [mean $release]
set t_d [mean $completion]
puts [format "stage %d of %d, %s" $middle $stages [file tail $library]]
puts "kinds: Q1 rise, Q1 fall, Q0 rise, Q0 fall"
puts "t_f by kind: [listing $forward] ns"
puts "t_c by kind: [listing $release] ns"
puts "t_d by kind: [listing $completion] ns"
puts [format "t_f %.4f ns, t_c %.4f ns, t_d %.4f ns, predicted %.4f ns" $t_f $t_c $t_d [expr {$t_f + $t_c + $t_d}]]
