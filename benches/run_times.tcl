#!/usr/bin/env tclsh
# Bench run times from a sign-off folder
#
# Usage: run_times.tcl SPEC_FOLDER
# Each run folder under SPEC_FOLDER/BENCH/ holds the deck or command script
# that signoff wrote first and the files that the run wrote after it. A run's
# time is the newest file's time less the oldest's, so a run that signoff
# stopped at its time-out shows only the time to its last file.

proc fail {message} {
    puts stderr "run_times.tcl: $message"
    exit 1
}

lassign $argv spec
if {$spec eq "" || ![file isdirectory $spec]} {fail "no sign-off folder '$spec'"}

set benches [lsort [glob -nocomplain -type d -directory $spec *]]
if {[llength $benches] == 0} {fail "no bench folders in $spec"}

puts "run times from the files of each run; a run stopped at its time-out counts to its last file"
puts [format "%-12s %5s %12s %12s" bench runs "longest min" "total min"]
foreach bench $benches {
    set longest 0
    set total 0
    set runs 0
    foreach run [glob -nocomplain -type d -directory $bench *] {
        set paths [glob -nocomplain -type f -directory $run *]
        if {[llength $paths] == 0} {fail "$run holds no files"}
        set start Inf
        set stop -Inf
        foreach path $paths {
            set start [expr {min($start, [file mtime $path])}]
            set stop [expr {max($stop, [file mtime $path])}]
        }
        set seconds [expr {int($stop - $start)}]
        set longest [expr {max($longest, $seconds)}]
        incr total $seconds
        incr runs
    }
    if {$runs == 0} {fail "$bench holds no runs"}
    puts [format "%-12s %5d %12.1f %12.1f" [file tail $bench] $runs [expr {$longest / 60.0}] [expr {$total / 60.0}]]
}
