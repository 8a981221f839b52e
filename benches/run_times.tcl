#!/usr/bin/env tclsh
# Bench run times from a sign-off folder
#
# Usage: run_times.tcl SPEC_FOLDER CONFIG.toml
# Each run folder under SPEC_FOLDER/BENCH/ holds the deck or command script
# that signoff wrote first and the files that the run wrote after it. A deck
# that calls rusage logs its analysis CPU time; one whose log lacks it was
# stopped at its time-out or crashed, and counts for the bench's whole
# minutes, as does any run whose files span them. Other runs count the time
# from their first file to their last.

proc fail {message} {
    puts stderr "run_times.tcl: $message"
    exit 1
}

lassign $argv spec config
if {$spec eq "" || ![file isdirectory $spec]} {fail "no sign-off folder '$spec'"}
if {$config eq "" || ![file readable $config]} {fail "no configuration '$config'"}

# read each bench's time-out from the configuration, 30 minutes by default
set handle [open $config]
set text [read $handle]
close $handle
set limits [dict create]
foreach block [lrange [regexp -all -inline -indices {\[\[bench\]\]} $text] 0 end] {
    set start [lindex $block 1]
    set rest [string range $text $start end]
    if {[regexp -indices {\n\[} $rest next]} {set rest [string range $rest 0 [lindex $next 0]]}
    if {![regexp -line {^name\s*=\s*"([^"]+)"} $rest -> name]} {fail "a bench without a name in $config"}
    set minutes 30
    if {[regexp -line {^minutes\s*=\s*(\S+)} $rest -> value]} {
        if {![string is double -strict $value] || $value <= 0} {fail "bench $name has minutes '$value'"}
        set minutes $value
    }
    dict set limits $name $minutes
}

set benches [lsort [glob -nocomplain -type d -directory $spec *]]
if {[llength $benches] == 0} {fail "no bench folders in $spec"}

puts "run times: CPU from each deck's rusage, a stopped run counted for its bench's whole minutes"
puts [format "%-12s %5s %8s %12s %12s %12s" bench runs stopped "longest min" "CPU min" "wall min"]
set sum_cpu 0.0
set sum_wall 0.0
set sum_stopped 0
foreach bench $benches {
    set name [file tail $bench]
    if {![dict exists $limits $name]} {fail "bench $name is not in $config"}
    set limit [expr {60.0 * [dict get $limits $name]}]
    set longest 0.0
    set cpu_total 0.0
    set wall_total 0.0
    set runs 0
    set stopped 0
    foreach run [lsort [glob -nocomplain -type d -directory $bench *]] {
        set paths [glob -nocomplain -type f -directory $run *]
        if {[llength $paths] == 0} {fail "$run holds no files"}
        set start Inf
        set stop -Inf
        foreach path $paths {
            set start [expr {min($start, [file mtime $path])}]
            set stop [expr {max($stop, [file mtime $path])}]
        }
        set wall [expr {double($stop - $start)}]

        # analysis CPU of a deck that calls rusage
        set cpu $wall
        set deck [file join $run run.sp]
        if {[file readable $deck]} {
            set handle [open $deck]
            set timed [regexp -line {^\s*rusage\s} [read $handle]]
            close $handle
            if {$timed} {
                set log [file join $run run.log]
                set seconds {}
                if {[file readable $log]} {
                    set handle [open $log]
                    foreach {- value} [regexp -all -line -inline {^Total analysis time \(seconds\) = (\S+)} [read $handle]] {
                        if {![string is double -strict $value]} {fail "unreadable analysis time '$value' in $log"}
                        lappend seconds $value
                    }
                    close $handle
                }
                set cpu [expr {[llength $seconds] ? [tcl::mathop::+ {*}$seconds] : -1}]
            }
        }
        if {$cpu < 0 || $wall >= $limit} {
            incr stopped
            set cpu $limit
            set wall $limit
        }
        set longest [expr {max($longest, $cpu)}]
        set cpu_total [expr {$cpu_total + $cpu}]
        set wall_total [expr {$wall_total + $wall}]
        incr runs
    }
    if {$runs == 0} {fail "$bench holds no runs"}
    puts [format "%-12s %5d %8d %12.1f %12.1f %12.1f" $name $runs $stopped \
        [expr {$longest / 60}] [expr {$cpu_total / 60}] [expr {$wall_total / 60}]]
    set sum_cpu [expr {$sum_cpu + $cpu_total}]
    set sum_wall [expr {$sum_wall + $wall_total}]
    incr sum_stopped $stopped
}
puts [format "%-12s %5s %8d %12s %12.1f %12.1f" sum "" $sum_stopped "" [expr {$sum_cpu / 60}] [expr {$sum_wall / 60}]]
