#!/usr/bin/env tclsh
# run_times.tcl against folders with known times

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root benches run_times.tcl]
set work [file join $root build tests run_times]
file delete -force $work
file mkdir $work

source [file join [file dirname [info script]] check.tcl]

# bench time-outs of the test configuration
set config [file join $work benches.toml]
set handle [open $config w]
puts $handle "\[\[bench\]\]\nname = \"wake\"\ndeck = \"w.sp\"\nminutes = 40\n"
puts $handle "\[\[bench\]\]\nname = \"steady\"\ndeck = \"s.sp\"\n"
puts $handle "\[\[bench\]\]\nname = \"logic\"\ncommand = \"tclsh l.tcl\"\nminutes = 5"
close $handle

# Make one run folder whose files end the given seconds after its deck. A
# CPU time adds rusage to the deck and logs it; "none" adds rusage without
# a logged time, as in a run that was stopped.
proc make_run {folder seconds {cpu {}}} {
    file mkdir $folder
    set start 1700000000
    set deck [open [file join $folder run.sp] w]
    puts $deck "* run\n.control\nrun"
    if {$cpu ne ""} {puts $deck "rusage time"}
    puts $deck ".endc\n.end"
    close $deck
    set log [open [file join $folder run.log] w]
    if {$cpu ne "" && $cpu ne "none"} {puts $log "Total analysis time (seconds) = $cpu"}
    close $log
    file mtime [file join $folder run.sp] $start
    file mtime [file join $folder run.log] [expr {$start + $seconds}]
}

proc run {args} {
    global script
    set code [catch {exec tclsh $script {*}$args 2>@1} output]
    return [list $code $output]
}

# two benches, runs of unequal length in both orders, CPU from the logs
make_run [file join $work good wake tt_iload_10m] 1900 1800
make_run [file join $work good wake tt_iload_100m] 700 600
make_run [file join $work good steady tt_iload_1m] 125 120
make_run [file join $work good steady tt_iload_50m] 250 240
lassign [run [file join $work good] $config] code output
check "known folder runs" {$code == 0}
check "wake longest 30 min CPU, 40 in all, 43.3 wall" {[regexp -line {^wake\s+2\s+0\s+30\.0\s+40\.0\s+43\.3$} $output]}
check "steady longest 4 min CPU, 6 in all, 6.2 wall" {[regexp -line {^steady\s+2\s+0\s+4\.0\s+6\.0\s+6\.2$} $output]}
check "sum 46 min CPU, 49.6 wall" {[regexp -line {^sum\s+0\s+46\.0\s+49\.6$} $output]}

# a run stopped at its time-out counts for the bench's whole minutes
make_run [file join $work good wake ff_hot_iload_10m] 2400 none
lassign [run [file join $work good] $config] code output
check "stopped wake run counts 40 min" {$code == 0 && [regexp -line {^wake\s+3\s+1\s+40\.0\s+80\.0\s+83\.3$} $output]}
make_run [file join $work good steady ss_cold_iload_1m] 1800
lassign [run [file join $work good] $config] code output
check "steady run at its default 30 min counts as stopped" {$code == 0 && [regexp -line {^steady\s+3\s+1\s+30\.0\s+36\.0\s+36\.2$} $output]}

# a command run times from its own files
set folder [file join $work good logic tt]
file mkdir $folder
foreach {name offset} {command.tcl 0 command.log 90} {
    set path [file join $folder $name]
    close [open $path w]
    file mtime $path [expr {1700000000 + $offset}]
}
lassign [run [file join $work good] $config] code output
check "command run 1.5 min" {$code == 0 && [regexp -line {^logic\s+1\s+0\s+1\.5\s+1\.5\s+1\.5$} $output]}

# garbled time, unknown bench, empty run, empty bench, missing inputs fail
make_run [file join $work garbled wake tt_iload_10m] 100 1.5x
lassign [run [file join $work garbled] $config] code output
check "garbled analysis time fails" {$code != 0}
make_run [file join $work unknown step tt] 100 50
lassign [run [file join $work unknown] $config] code output
check "bench missing from the configuration fails" {$code != 0}
file mkdir [file join $work norun steady tt_iload_1m]
lassign [run [file join $work norun] $config] code output
check "run without files fails" {$code != 0}
file mkdir [file join $work empty wake]
lassign [run [file join $work empty] $config] code output
check "bench without runs fails" {$code != 0}
lassign [run [file join $work missing] $config] code output
check "missing folder fails" {$code != 0}
lassign [run [file join $work good]] code output
check "missing configuration fails" {$code != 0}

finish
