#!/usr/bin/env tclsh
# wake_table.tcl against runs with known figures

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root benches measure wake_table.tcl]
set cases [file join $root tests cases wake_table]
set work [file join $root build tests wake_table]
file delete -force $work
file mkdir $work

source [file join [file dirname [info script]] check.tcl]

proc run {folder {commit {}}} {
    global script cases work
    if {$commit eq ""} {set commit [file join $cases commit]}
    file delete -force [file join $work table.md]
    set code [catch {exec tclsh $script $folder $commit [file join $work table.md] 2>@1} output]
    set table ""
    if {[file readable [file join $work table.md]]} {
        set handle [open [file join $work table.md]]
        set table [read $handle]
        close $handle
    }
    return [list $code $table]
}

# known runs: a finished one, one with a missing figure and step misses of both signs, one stopped without a figure
lassign [run $cases] code table
check "known runs give a table" {$code == 0}
check "tt 10 mA row with its CPU" {[string first "| tt | 10mA | 20.5 | 1.222 | 229.5 | 3.5 | 0 | 0 | 1 | 0 | 2678 |" $table] >= 0}
check "ss_cold 100 mA row, missing value shown, misses summed by size" \
    {[string first "| ss_cold | 100mA | 14.25 | 1.238 | 312.5 | no value | 2 | 0 | 1 | 3 | stopped |" $table] >= 0}
check "stopped run without figures" \
    {[string first "| ff_hot | 10mA | no value | no value | no value | no value | no value | no value | no value | no value | stopped |" $table] >= 0}
check "10 mA ahead of 100 mA, tt ahead of ff_hot" \
    {[string first "| tt | 10mA" $table] < [string first "| ff_hot | 10mA" $table] && [string first "| ff_hot | 10mA" $table] < [string first "| ss_cold | 100mA" $table]}
check "commit named" {[string first "commit 3b4c4e9" $table] >= 0}

# faulty inputs must fail
proc copy_case {name} {
    global cases work
    set folder [file join $work $name]
    file delete -force $folder
    file copy $cases $folder
    return $folder
}
proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
lassign [run [file join $work missing]] code table
check "missing run folder fails" {$code != 0 && $table eq ""}
set folder [copy_case garbled]
write_file [file join $folder wake tt_iload_10m post.log] "wake_time_us = 20.5\nil_peak_ma: 229.5\n"
lassign [run $folder] code table
check "garbled line fails" {$code != 0 && $table eq ""}
set folder [copy_case badvalue]
write_file [file join $folder wake tt_iload_10m post.log] "vout_peak_v = 1.2x\n"
lassign [run $folder] code table
check "unreadable value fails" {$code != 0 && $table eq ""}
set folder [copy_case badname]
file mkdir [file join $folder wake tt_10m]
lassign [run $folder] code table
check "unreadable run folder fails" {$code != 0 && $table eq ""}
file mkdir [file join $work empty wake]
lassign [run [file join $work empty]] code table
check "folder without a run fails" {$code != 0 && $table eq ""}
lassign [run $cases [write_file [file join $work commit] "not a commit\n"]] code table
check "unreadable commit fails" {$code != 0 && $table eq ""}

finish
