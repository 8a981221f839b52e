#!/usr/bin/env tclsh
# run_times.tcl against folders with known times

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root benches run_times.tcl]
set work [file join $root build tests run_times]
file delete -force $work
file mkdir $work

source [file join [file dirname [info script]] check.tcl]

# make one run folder whose files end the given seconds after its deck
proc make_run {folder seconds} {
    file mkdir $folder
    set start 1700000000
    foreach {name offset} [list run.sp 0 run.log $seconds] {
        set path [file join $folder $name]
        close [open $path w]
        file mtime $path [expr {$start + $offset}]
    }
}

proc run {args} {
    global script
    set code [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list $code $output]
}

# two benches, runs of unequal length in both orders
make_run [file join $work good wake tt_iload_10m] 1800
make_run [file join $work good wake tt_iload_100m] 600
make_run [file join $work good steady tt_iload_1m] 120
make_run [file join $work good steady tt_iload_50m] 240
lassign [run [file join $work good]] code output
check "known folder runs" {$code == 0}
check "wake longest 30 min" {[regexp -line {^wake\s+2\s+30\.0\s+40\.0$} $output]}
check "steady longest 4 min" {[regexp -line {^steady\s+2\s+4\.0\s+6\.0$} $output]}

# a command run times from its own files
set folder [file join $work good logic tt]
file mkdir $folder
foreach {name offset} {command.tcl 0 command.log 90} {
    set path [file join $folder $name]
    close [open $path w]
    file mtime $path [expr {1700000000 + $offset}]
}
lassign [run [file join $work good]] code output
check "command run 1.5 min" {$code == 0 && [regexp -line {^logic\s+1\s+1\.5\s+1\.5$} $output]}

# an empty run, an empty bench and a missing folder fail
file mkdir [file join $work norun steady tt_iload_1m]
lassign [run [file join $work norun]] code output
check "run without files fails" {$code != 0}
file mkdir [file join $work empty wake]
lassign [run [file join $work empty]] code output
check "bench without runs fails" {$code != 0}
lassign [run [file join $work missing]] code output
check "missing folder fails" {$code != 0}

finish
