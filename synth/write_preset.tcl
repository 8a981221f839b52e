#!/usr/bin/env tclsh
# RUN preset and probe names of the synthesised sequencer
#
# Usage: write_preset.tcl NETLIST.json TOP STATE.txt SUBCKT.spice CHIP.spice BENCH.spice RUN.ic PROBES.spice
# STATE.txt holds the RTL register bits in RUN, one "register NAME INDEX VALUE"
# line a bit, as synth/sequencer_run_tb.sv prints them. CHIP.spice holds the
# cell that instantiates TOP, and BENCH.spice the instance of that cell.

source [file join [file dirname [info script]] netlist.tcl]

set request_sync {req_sync 1}

# slave-latch nodes of each kit flip-flop: the node equal to Q, then its complement
set storage_nodes(sky130_fd_sc_hd__dfrtp_1) {a_1108_47# a_1283_21#}

proc fail {message} {
    puts stderr "write_preset: $message"
    exit 1
}

lassign $argv json_path top state_path subckt_path chip_path bench_path ic_path probes_path
if {$probes_path eq ""} {
    puts stderr "usage: write_preset.tcl NETLIST.json TOP STATE.txt SUBCKT.spice CHIP.spice BENCH.spice RUN.ic PROBES.spice"
    exit 2
}

# read the register bits of the RTL run
set values [dict create]
set order {}
set complete 0
set handle [open $state_path]
while {[gets $handle line] >= 0} {
    if {$line eq "end of registers"} {
        set complete 1
    } elseif {[lindex $line 0] eq "register"} {
        lassign $line - name index value
        if {$value ne "0" && $value ne "1"} {
            fail "register bit $name\[$index\] is $value in $state_path"
        }
        if {[dict exists $values [list $name $index]]} {
            fail "register bit $name\[$index\] is given twice in $state_path"
        }
        dict set values [list $name $index] $value
        lappend order [list $name $index]
    }
}
close $handle
if {!$complete || [llength $order] == 0} {
    fail "$state_path ends before its last register"
}

# read the instance lines of the written subcircuit
set handle [open $subckt_path]
while {[gets $handle line] >= 0} {
    if {[string match X* $line]} {
        set subckt_line([lindex $line 0]) $line
    }
}
close $handle

if {[catch {netlist_read $json_path $top} module]} {
    fail $module
}
set node_name [netlist_node_names $module]
set signal_bits [netlist_signal_bits $module]

# read the instance of TOP in the chip, and of the chip in the bench
proc read_instance {path cell} {
    set found {}
    set parent ""
    set parent_ports {}
    set handle [open $path]
    while {[gets $handle line] >= 0} {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
            set parent $name
            set parent_ports [string tolower $pins]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set parent ""
        } elseif {[regexp -nocase {^x} $line] && [string equal -nocase [lindex $line end] $cell]} {
            lappend found [list [lindex $line 0] [string tolower [lrange $line 1 end-1]] $parent $parent_ports]
        }
    }
    close $handle
    if {[llength $found] != 1} {
        fail "[llength $found] instances of $cell in $path, not one"
    }
    return [lindex $found 0]
}
set ports [string tolower [concat [dict keys [dict get $module ports]] VPWR VGND]]
lassign [read_instance $chip_path $top] sequencer_instance sequencer_nets chip chip_ports
if {$chip eq ""} {
    fail "the instance of $top in $chip_path is not inside a subcircuit"
}
lassign [read_instance $bench_path $chip] chip_instance chip_nets
if {[llength $sequencer_nets] != [llength $ports] || [llength $chip_nets] != [llength $chip_ports]} {
    fail "the instances of $top and $chip do not match their pins"
}

set prefix $chip_instance.$sequencer_instance

# name a node of TOP as the simulator does: a port is the net that it meets
proc node_path {net} {
    global ports sequencer_nets prefix chip_ports chip_nets chip_instance
    set position [lsearch -exact $ports [string tolower $net]]
    if {$position < 0} {
        return $prefix.$net
    }
    set chip_net [lindex $sequencer_nets $position]
    set position [lsearch -exact $chip_ports $chip_net]
    if {$position < 0} {
        return $chip_instance.$chip_net
    }
    return [lindex $chip_nets $position]
}

# find every flip-flop and the clock gate on the clock input
set flops [dict create]
set clock_gates {}
foreach instance [netlist_instances $module] {
    lassign $instance instance_name name cell
    set type [dict get $cell type]
    set connections [dict get $cell connections]
    if {[string match *__dlclkp_* $type]} {
        set clock_in [dict get $node_name [lindex [dict get $connections CLK] 0]]
        if {[lsearch -exact $ports [string tolower $clock_in]] >= 0} {
            lappend clock_gates [dict get $node_name [lindex [dict get $connections GCLK] 0]]
        }
        continue
    }
    if {![regexp {__(df|dl|sdf|edf)} $type]} {
        continue
    }
    if {![info exists storage_nodes($type)]} {
        fail "no storage nodes are known for $type ($instance_name)"
    }
    set q_bit [lindex [dict get $connections Q] 0]
    set q_net [dict get $node_name $q_bit]
    set clock_net [dict get $node_name [lindex [dict get $connections CLK] 0]]

    # check the instance against the subcircuit that the benches simulate
    if {![info exists subckt_line($instance_name)]
            || [lindex $subckt_line($instance_name) end] ne $type
            || [lindex $subckt_line($instance_name) end-1] ne $q_net} {
        fail "$instance_name ($type, Q $q_net) does not match $subckt_path"
    }

    # map the output onto its register bit
    set matches {}
    if {[dict exists $signal_bits $q_bit]} {
        foreach signal [dict get $signal_bits $q_bit] {
            set key [lrange $signal 0 1]
            if {[dict exists $values $key]} {
                lappend matches $key
            }
        }
    }
    if {[llength $matches] != 1} {
        fail "flip-flop $instance_name (Q $q_net) has [llength $matches] register values, not one"
    }
    set key [lindex $matches 0]
    if {[dict exists $flops $key]} {
        fail "register bit [join $key {[}]\] drives two flip-flops"
    }
    dict set flops $key [list $instance_name $type $q_net $clock_net]
}

# every register bit needs its flip-flop
foreach key $order {
    if {![dict exists $flops $key]} {
        fail "register bit [lindex $key 0]\[[lindex $key 1]\] has no flip-flop"
    }
}
if {[llength $clock_gates] != 1} {
    fail "[llength $clock_gates] clock gates on the clock input, not one"
}
set gated_clock [lindex $clock_gates 0]
if {![dict exists $flops $request_sync]} {
    fail "no flip-flop for [lindex $request_sync 0]\[[lindex $request_sync 1]\]"
}

# write the preset
set generator "generated by synth/write_preset.tcl from the RTL state in RUN (synth/sequencer_run_tb.sv) and the Yosys netlist; do not edit"
set out [open $ic_path.tmp w]
puts $out "* sequencer flip-flops in RUN, $generator"
puts $out "* The deck sets vdd. Each line gives one flip-flop's slave latch and Q."
foreach key $order {
    lassign [dict get $flops $key] instance_name type q_net
    lassign $storage_nodes($type) true_node complement_node
    set one [dict get $values $key]
    set high [expr {$one ? "{vdd}" : "0"}]
    set low [expr {$one ? "0" : "{vdd}"}]
    puts $out ".ic v($prefix.$instance_name.$true_node)=$high v($prefix.$instance_name.$complement_node)=$low v([node_path $q_net])=$high"
}
close $out

# write the probe names
# Each flip-flop is read at its slave latch, which equals Q, because a Q that
# is a port takes the bench's name for it, and a deck that normalises that
# net under the same name (pgood) would shadow the raw vector.
set state {}
foreach key $order {
    lassign [dict get $flops $key] instance_name type
    lappend state "v($prefix.$instance_name.[lindex $storage_nodes($type) 0])"
}
set out [open $probes_path.tmp w]
puts $out "* sequencer probes, $generator"
puts $out ".control"
puts $out "set seq_state = ( [join $state] )"
puts $out "set seq_clock = v([node_path $gated_clock])"
puts $out "set seq_req_sync = v([node_path [lindex [dict get $flops $request_sync] 2]])"
puts $out ".endc"
close $out

file rename -force $ic_path.tmp $ic_path
file rename -force $probes_path.tmp $probes_path
puts "write_preset: [llength $order] flip-flops preset in RUN, gated clock $gated_clock"
