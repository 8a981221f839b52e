# Yosys JSON netlist reader for the SPICE writers

package require json

# load one module of a Yosys JSON netlist
proc netlist_read {json_path top} {
    set handle [open $json_path]
    set design [json::json2dict [read $handle]]
    close $handle
    if {![dict exists $design modules $top]} {
        error "no module $top in $json_path"
    }
    return [dict get $design modules $top]
}

# register bit of every named signal bit: bit -> {name index}
proc netlist_signal_bits {module} {
    set signal_bits [dict create]
    dict for {name net} [dict get $module netnames] {
        if {[dict exists $net hide_name] && [dict get $net hide_name]} {
            continue
        }
        set bits [dict get $net bits]
        set offset [expr {[dict exists $net offset] ? [dict get $net offset] : 0}]
        set upto [expr {[dict exists $net upto] ? [dict get $net upto] : 0}]
        set width [llength $bits]
        for {set position 0} {$position < $width} {incr position} {
            if {![string is integer -strict [lindex $bits $position]]} {
                continue
            }
            set index [expr {$upto ? $offset + $width - 1 - $position : $offset + $position}]
            dict lappend signal_bits [lindex $bits $position] [list $name $index $width]
        }
    }
    return $signal_bits
}

# node name of a signal bit: name for one bit, name_index for a vector
proc netlist_label {name index width} {
    set label [expr {$width > 1 ? "${name}_$index" : $name}]
    regsub -all {[^A-Za-z0-9_]} $label _ label
    return $label
}

# SPICE node of every bit, in characters that every SPICE reader takes as one
# node (Yosys names hold ':', '.', '$' and brackets). Named signals win over
# names that Yosys made up, and among them the one nearest the top level, so
# a flip-flop's output is called after its register bit.
proc netlist_node_names {module} {
    # rank every candidate name of a bit
    set best [dict create]
    dict for {name net} [dict get $module netnames] {
        set hidden [expr {[dict exists $net hide_name] && [dict get $net hide_name]}]
        set bits [dict get $net bits]
        set width [llength $bits]
        set offset [expr {[dict exists $net offset] ? [dict get $net offset] : 0}]
        set upto [expr {[dict exists $net upto] ? [dict get $net upto] : 0}]
        set position 0
        foreach bit $bits {
            if {![string is integer -strict $bit]} {
                incr position
                continue
            }
            set index [expr {$upto ? $offset + $width - 1 - $position : $offset + $position}]
            set label [netlist_label $name $index $width]
            set rank [list $hidden [regexp -all {\.} $name] [string length $label]]
            if {![dict exists $best $bit] || [netlist_rank_less $rank [lindex [dict get $best $bit] 0]]} {
                dict set best $bit [list $rank $label]
            }
            incr position
        }
    }

    # keep node names unique after the character mapping
    set node_name [dict create]
    set taken [dict create]
    foreach bit [lsort -integer [dict keys $best]] {
        set label [lindex [dict get $best $bit] 1]
        if {[dict exists $taken $label]} {
            set label "${label}_$bit"
        }
        dict set node_name $bit $label
        dict set taken $label $bit
    }

    # keep the port names exactly as they are in the RTL
    dict for {name port} [dict get $module ports] {
        foreach bit [dict get $port bits] {
            dict set node_name $bit $name
        }
    }
    return $node_name
}

proc netlist_rank_less {a b} {
    foreach x $a y $b {
        if {$x < $y} {return 1}
        if {$x > $y} {return 0}
    }
    return 0
}

# cells in the order of the written subcircuit, each with its instance name
proc netlist_instances {module} {
    set instances {}
    set count 0
    dict for {name cell} [dict get $module cells] {
        lappend instances [list X[incr count] $name $cell]
    }
    return $instances
}
