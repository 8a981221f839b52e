#!/usr/bin/env tclsh
# Bench run times from a sign-off folder
#
# Usage: run_times.tcl SPEC_FOLDER
# Each run folder under SPEC_FOLDER/BENCH/ holds the deck that signoff wrote
# first (run.sp) and the files that the run and its post script wrote after
# it. A run's time is the newest file's time less the deck's.

proc fail {message} {
    puts stderr "run_times.tcl: $message"
    exit 1
}

lassign $argv spec
if {$spec eq "" || ![file isdirectory $spec]} {fail "no sign-off folder '$spec'"}

set benches [lsort [glob -nocomplain -type d -directory $spec *]]
if {[llength $benches] == 0} {fail "no bench folders in $spec"}

puts [format "%-12s %5s %12s %12s" bench runs "longest min" "total min"]
foreach bench $benches {
    set longest 0
    set total 0
    set runs 0
    foreach run [glob -nocomplain -type d -directory $bench *] {
        set deck [file join $run run.sp]
        if {![file exists $deck]} {fail "$run has no run.sp"}
        set start [file mtime $deck]
        set stop $start
        foreach path [glob -nocomplain -type f -directory $run *] {
            set stop [expr {max($stop, [file mtime $path])}]
        }
        set seconds [expr {$stop - $start}]
        set longest [expr {max($longest, $seconds)}]
        incr total $seconds
        incr runs
    }
    if {$runs == 0} {fail "$bench holds no runs"}
    puts [format "%-12s %5d %12.1f %12.1f" [file tail $bench] $runs [expr {$longest / 60.0}] [expr {$total / 60.0}]]
}
