#!/usr/bin/env tclsh
# Wire loads on the logic nets of a leaf netlist
#
# Usage: wire_load.tcl NETLIST.spice KIT_CELLS.spice
# Rewrites NETLIST.spice in place. A logic net is one that meets a signal pin
# of a kit standard cell, and its sinks are kit-cell inputs, transistor gates
# and, for an output port, the pin itself.

source [file join [file dirname [info script]] wire_rule.tcl]

lassign $argv netlist_path kit_path
if {$kit_path eq ""} {
    puts stderr "usage: wire_load.tcl NETLIST.spice KIT_CELLS.spice"
    exit 2
}

# read the pin order of every kit cell
array set kit_pins [kit_pin_orders $kit_path]

# join continuation lines
set handle [open $netlist_path]
set text [read $handle]
close $handle
if {[string first $wire_marker $text] >= 0} {
    puts "wire_load: [file tail $netlist_path] has its wire loads already"
    exit 0
}
set lines {}
foreach line [split $text \n] {
    if {[string match +* $line] && [llength $lines] > 0} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}

# count the sinks of every net that meets a kit cell
set sinks [dict create]
set logic [dict create]
set ground ""
set output_ports {}
foreach line $lines {
    if {[regexp {^\*\.PININFO\s+(.*)$} $line -> pins]} {
        foreach pin $pins {
            if {[string match *:O $pin]} {
                lappend output_ports [string range $pin 0 end-2]
            }
        }
        continue
    }
    if {![regexp -nocase {^x} $line]} continue
    set words [regexp -all -inline {\S+} [regsub -all {\s\w+\s*=\s*('[^']*'|\S+)} $line {}]]
    set model [lindex $words end]
    set nodes [lrange $words 1 end-1]
    if {[info exists kit_pins($model)]} {
        foreach pin $kit_pins($model) node $nodes {
            if {$pin in $wire_supply_pins} {
                if {$pin eq "VGND"} {set ground $node}
                continue
            }
            dict set logic $node 1
            if {$pin ni $wire_output_pins} {
                dict incr sinks $node
            }
        }
    } elseif {[regexp {^sky130_fd_pr__(special_)?[np]fet} $model]} {
        dict incr sinks [lindex $nodes 1]
    }
}
if {[dict size $logic] == 0} {
    exit 0
}
if {$ground eq ""} {
    puts stderr "wire_load: no ground found on the kit cells of $netlist_path"
    exit 1
}

# write the loads before the last .ends
set loads [list "* $wire_marker, written by cells/wire_load.tcl"]
set total 0.0
foreach net [lsort [dict keys $logic]] {
    set count [expr {[dict exists $sinks $net] ? [dict get $sinks $net] : 0}]
    if {$net in $output_ports} {incr count}
    set farads [wire_load_ff $count]
    set total [expr {$total + $farads}]
    lappend loads [format "Cwire_%s %s %s %gf" $net $net $ground $farads]
}
set raw [split $text \n]
set end [lsearch -regexp -all $raw {^\.ends}]
if {[llength $end] == 0} {
    puts stderr "wire_load: $netlist_path has no .ends"
    exit 1
}
set raw [linsert $raw [lindex $end end] {*}$loads]
set handle [open $netlist_path w]
puts -nonewline $handle [join $raw \n]
close $handle
puts "wire_load: [file tail $netlist_path], [dict size $logic] logic nets, [format %.0f $total] fF"
