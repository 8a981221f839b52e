#!/usr/bin/env tclsh
# sequencer RUN preset test
#
# Usage: sequencer_preset.tcl SYNTH_FOLDER WORK_FOLDER CELLS.spice
# CELLS.spice holds the kit cells extracted from their layouts.

set root [file normalize [file join [file dirname [info script]] .. ..]]
lassign $argv synth work cells
if {$cells eq ""} {
    puts stderr "usage: sequencer_preset.tcl SYNTH_FOLDER WORK_FOLDER CELLS.spice"
    exit 2
}
set synth [file normalize $synth]
set work [file normalize $work]
set cells [file normalize $cells]
file mkdir $work

set passed 0
set failed 0

proc check {condition message} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "pass  $message"
    } else {
        incr failed
        puts "FAIL  $message"
    }
    flush stdout
}

proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

# model lines of the tt corner, as signoff writes them
set model_files {
    sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
    sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
    sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
    sky130A/libs.tech/combined/continuous/models_global.spice
    sky130A/libs.tech/combined/continuous/models_fet.spice
    sky130A/libs.tech/combined/continuous/models_bjt.spice
    sky130A/libs.tech/combined/continuous/models_diodes.spice
    sky130A/libs.tech/combined/continuous/models_resistors.spice
    sky130A/libs.tech/combined/continuous/models_capacitors.spice
    sky130A/libs.tech/combined/corners/tt.spice
    sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
    sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
    sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
}
set vdd 1.8
set stop_time 2e-6

# find the kit and the synthesis outputs
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    check 0 "PDK_ROOT is set"
    finish
}
set missing {}
foreach file $model_files {
    if {![file readable [file join $env(PDK_ROOT) $file]]} {
        lappend missing [file join $env(PDK_ROOT) $file]
    }
}
if {![file readable $cells]} {
    lappend missing $cells
}
foreach file {sequencer.spice sequencer.json sequencer_run.txt sequencer_run.ic sequencer_probes.spice} {
    if {![file readable [file join $synth $file]]} {
        lappend missing [file join $synth $file]
    }
}
foreach file {spice/ourpulsebuck.spice benches/board.spice} {
    if {![file readable [file join $root $file]]} {
        lappend missing [file join $root $file]
    }
}
check {[llength $missing] == 0} "kit models, extracted cells and synthesis outputs found[join [lmap file $missing {format ", missing %s" $file}] {}]"
if {[llength $missing] > 0} {
    finish
}

proc read_lines {path} {
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

# find one instance line of a cell and the subcircuit around it
proc find_instance {path cell} {
    set found {}
    set header ""
    foreach line [read_lines $path] {
        if {[regexp -nocase {^\.subckt\s} $line]} {
            set header $line
        } elseif {[regexp -nocase {^x} $line] && [string equal -nocase [lindex $line end] $cell]} {
            lappend found [list $line $header]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] instances of $cell in $path"
    }
    return [lindex $found 0]
}

# check that the preset writer stops on a register list that does not match
set state_lines [read_lines [file join $synth sequencer_run.txt]]
set first [lsearch -regexp $state_lines {^register }]
set cases [list \
    "a register bit left out" [lreplace $state_lines $first $first] \
    "a register bit without a flip-flop" [linsert $state_lines $first "register spare 0 1"] \
    "an unknown register value" [lreplace $state_lines $first $first "[lrange [lindex $state_lines $first] 0 2] x"] \
    "a list cut short" [lrange $state_lines 0 $first]]
set folder [file join $work writer]
file mkdir $folder
foreach {what lines} $cases {
    set path [file join $folder sequencer_run.txt]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    set status [catch {exec tclsh [file join $root synth write_preset.tcl] \
        [file join $synth sequencer.json] sequencer $path [file join $synth sequencer.spice] \
        [file join $root spice ourpulsebuck.spice] [file join $root benches board.spice] \
        [file join $folder run.ic] [file join $folder probes.spice]} message]
    check {$status != 0 && ![file exists [file join $folder run.ic]]} \
        "preset writer stops on $what: [lindex [split $message \n] 0]"
}

# build the shell: the chip's own pins and sequencer instance, nothing else
lassign [find_instance [file join $root spice ourpulsebuck.spice] sequencer] sequencer_line chip_header
set chip [lindex $chip_header 1]
set chip_ports [string tolower [lrange $chip_header 2 end]]
lassign [find_instance [file join $root benches board.spice] $chip] chip_line
set chip_nets [string tolower [lrange $chip_line 1 end-1]]
set sequencer_nets [string tolower [lrange $sequencer_line 1 end-1]]
foreach line [read_lines [file join $synth sequencer.spice]] {
    if {[regexp -nocase {^\.subckt\s+sequencer\s} $line]} {
        set sequencer_ports [string tolower [lrange $line 2 end]]
    }
}

# name a sequencer pin as the simulator does
proc pin_node {pin} {
    global sequencer_ports sequencer_nets chip_ports chip_nets chip_line
    set net [lindex $sequencer_nets [lsearch -exact $sequencer_ports $pin]]
    set position [lsearch -exact $chip_ports $net]
    if {$position >= 0} {
        return [lindex $chip_nets $position]
    }
    return [lindex $chip_line 0].$net
}
proc chip_net {port} {
    global chip_ports chip_nets
    return [lindex $chip_nets [lsearch -exact $chip_ports $port]]
}

set outputs [dict create bias_en 1 cmp_en 1 drv_en 1 soft_start 0 pgood 1]
set request [lindex $sequencer_nets [lsearch -exact $sequencer_ports req]]

# read the expected level of every flip-flop output from the preset
proc preset_levels {path} {
    set levels [dict create]
    foreach line [read_lines $path] {
        if {[regexp {^\.ic\s} $line]} {
            set q [lindex $line end]
            if {![regexp {^v\(([^)]+)\)=(\S+)$} $q -> node value]} {
                error "unreadable preset line: $line"
            }
            dict set levels [string tolower $node] [expr {$value eq "0" ? 0 : 1}]
        }
    }
    return $levels
}
set levels [preset_levels [file join $synth sequencer_run.ic]]

# write one deck with a given preset
proc write_deck {name preset folder} {
    global env model_files cells synth root chip_header sequencer_line chip_line
    global chip_ports request vdd stop_time levels
    set out [open [file join $folder $name.sp] w]
    puts $out "* sequencer held in RUN by its preset"
    puts $out ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1"
    puts $out ".param process_mc_factor=1\n.param mismatch_factor=1"
    foreach file $model_files {
        puts $out ".include [file join $env(PDK_ROOT) $file]"
    }
    puts $out ".option seed=1 klu chgtol=1e-16 method=gear trtol=3\n.temp 27\n.param vdd=$vdd"
    puts $out ".include $cells"
    puts $out ".include [file join $synth sequencer.spice]"
    puts $out "\n* the chip's pins around its sequencer, REQ held low"
    puts $out $chip_header
    puts $out $sequencer_line
    puts $out "rrequest $request AVSS 1k"
    puts $out ".ends\n$chip_line\n"
    foreach port $chip_ports {
        set net [chip_net $port]
        switch -- $port {
            avdd - vin {puts $out "v$port $net 0 {vdd}"}
            avss - pgnd {puts $out "v$port $net 0 0"}
            clk {puts $out "vclock clock_source 0 0\nrclock clock_source $net 100"}
            en - rst_n {puts $out "v$port ${port}_source 0 {vdd}\nr$port ${port}_source $net 1k"}
            pgood {puts $out "cpgood $net 0 1p"}
            default {puts $out "r$port $net 0 1meg"}
        }
    }
    puts $out ".include $preset"
    puts $out ".include [file join $synth sequencer_probes.spice]"
    puts $out ".tran 5n $stop_time 0 20n"
    set outputs {}
    foreach node [dict keys $levels] {lappend outputs "v($node)"}
    puts $out ".control\nset num_threads=1\nsave \$seq_state \$seq_clock [join $outputs]\nrun"
    puts $out "set wr_singlescale\nset wr_vecnames\nwrdata $name.dat \$seq_state \$seq_clock [join $outputs]\n.endc\n.end"
    close $out
}

# run one deck and read its record: node -> list of values
proc run_deck {name folder} {
    global stop_time
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $handle
    file delete [file join $folder $name.dat]
    puts "running $name ($stop_time s, clock low)"
    flush stdout
    if {[catch {exec sh -c "cd '$folder' && ngspice -b $name.sp > $name.log 2>&1"} message]} {
        error "ngspice failed on $name: $message (see [file join $folder $name.log])"
    }
    set log [file join $folder $name.log]
    foreach line [read_lines $log] {
        if {[regexp -nocase {non-existent node|^\s*error} $line]} {
            error "ngspice on $name: [string trim $line]"
        }
    }
    set path [file join $folder $name.dat]
    if {![file readable $path]} {
        error "ngspice wrote no record for $name (see [file join $folder $name.log])"
    }
    set lines [read_lines $path]
    set names [string tolower [lindex $lines 0]]
    set record [dict create]
    foreach column $names {
        dict set record $column {}
    }
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != [llength $names]} {
            error "garbled row in $path"
        }
        foreach column $names value $line {
            dict lappend record $column $value
        }
    }
    if {[dict size $record] < 2 || [llength [dict get $record time]] < 2} {
        error "empty record in $path"
    }
    return $record
}

proc millivolts {value} {
    if {![string is double -strict $value]} {
        return $value
    }
    return [format "%.3f mV" [expr {$value * 1e3}]]
}

# flip-flops whose output leaves its RUN level by more than a tenth of the supply
proc check_levels {record levels} {
    global vdd
    set report [dict create]
    dict for {node one} $levels {
        set column "v($node)"
        if {![dict exists $record $column]} {
            dict set report $node missing
            continue
        }
        set worst 0
        foreach value [dict get $record $column] {
            set error [expr {abs($value - $one * $vdd)}]
            if {$error > $worst} {
                set worst $error
            }
        }
        dict set report $node $worst
    }
    return $report
}

# run the preset as generated
set folder [file join $work preset]
file mkdir $folder
write_deck preset [file join $synth sequencer_run.ic] $folder
if {[catch {run_deck preset $folder} record]} {
    check 0 $record
    finish
}
set times [dict get $record time]
check {[lindex $times end] >= 0.999 * $stop_time} "record reaches [format %.3g [lindex $times end]] s"
check {[dict size $levels] > 0 && [llength [dict get $record [lindex [dict keys $record] 1]]] == [llength $times]} \
    "[dict size $levels] flip-flops preset, [llength $times] time points"

set report [check_levels $record $levels]
dict for {pin one} $outputs {
    set node [string tolower [pin_node $pin]]
    set worst [expr {[dict exists $report $node] ? [dict get $report $node] : "missing"}]
    check {$worst ne "missing" && [dict get $levels $node] == $one && $worst <= 0.1 * $vdd} \
        "output $pin ($node) held [expr {$one ? {high} : {low}}], worst error [millivolts $worst]"
}
dict for {node worst} $report {
    check {$worst ne "missing" && $worst <= 0.1 * $vdd} \
        "flip-flop output $node held at [dict get $levels $node], worst error [millivolts $worst]"
}

# run a copy with the first flip-flop inverted, which must be caught
set handle [open [file join $synth sequencer_run.ic]]
set original [split [read $handle] \n]
close $handle
set inverted {"* test copy of the RUN preset with its first flip-flop inverted"}
set done 0
set inverted_node ""
foreach line $original {
    if {!$done && [regexp {^\.ic\s} $line]} {
        set fields {}
        foreach field [lrange $line 1 end] {
            regexp {^(v\([^)]+\))=(\S+)$} $field -> node value
            lappend fields "$node=[expr {$value eq {0} ? {{vdd}} : {0}}]"
        }
        set line ".ic [join $fields]"
        regexp {^v\(([^)]+)\)} [lindex $fields end] -> inverted_node
        set done 1
    }
    lappend inverted $line
}
set folder [file join $work inverted]
file mkdir $folder
set handle [open [file join $folder sequencer_run_inverted.ic] w]
puts $handle [join $inverted \n]
close $handle
write_deck inverted [file join $folder sequencer_run_inverted.ic] $folder
if {[catch {run_deck inverted $folder} record]} {
    check 0 $record
    finish
}
set report [check_levels $record $levels]
set caught {}
dict for {node worst} $report {
    if {$worst eq "missing" || $worst > 0.1 * $vdd} {
        lappend caught $node
    }
}
set inverted_node [string tolower $inverted_node]
check {[lsearch -exact $caught $inverted_node] >= 0} \
    "preset with $inverted_node inverted caught (off its RUN level: [join $caught {, }])"

finish
