#!/usr/bin/env tclsh
# wake_table.tcl against runs with known figures

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root benches measure wake_table.tcl]
set cases [file join $root tests cases wake_table]
set work [file join $root build tests wake_table]
file delete -force $work
file mkdir $work

source [file join [file dirname [info script]] check.tcl]

proc run {values {commit {}}} {
    global script cases work
    if {$commit eq ""} {set commit [file join $cases commit]}
    file delete -force [file join $work table.md]
    set code [catch {exec tclsh $script $values $cases $commit [file join $work table.md] 2>@1} output]
    set table ""
    if {[file readable [file join $work table.md]]} {
        set handle [open [file join $work table.md]]
        set table [read $handle]
        close $handle
    }
    return [list $code $table]
}

# known runs, 100 mA listed first in the values
lassign [run [file join $cases values.csv]] code table
check "known runs give a table" {$code == 0}
check "tt 10 mA row with its CPU" {[string first "| tt | 10mA | 20.5 | 1.222 | 229.5 | 3.5 | 0 | 0 | 1 | 0 | 2678 |" $table] >= 0}
check "ss_cold 100 mA row, wake time from the full-load row, missing value shown, stopped" \
    {[string first "| ss_cold | 100mA | 14.25 | 1.238 | 312.5 | no value | 0 | 0 | 1 | 3 | stopped |" $table] >= 0}
check "10 mA ahead of 100 mA" {[string first "| tt | 10mA" $table] < [string first "| ss_cold | 100mA" $table]}
check "commit named" {[string first "commit 3b4c4e9" $table] >= 0}

# faulty inputs must fail
set values [open [file join $cases values.csv]]
set text [read $values]
close $values
proc write_case {name text} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
lassign [run [file join $work missing.csv]] code table
check "missing values file fails" {$code != 0 && $table eq ""}
lassign [run [write_case garbled.csv [string map {"229.5" "229,5"} $text]]] code table
check "garbled line fails" {$code != 0 && $table eq ""}
lassign [run [write_case nocolumn.csv [string map {"row,where" "name,where"} $text]]] code table
check "values without a row column fail" {$code != 0 && $table eq ""}
lassign [run [write_case badvalue.csv [string map {"1.2215" "1.2x"} $text]]] code table
check "unreadable value fails" {$code != 0 && $table eq ""}
lassign [run [write_case empty.csv "row,where,value,unit,netlist\n"]] code table
check "values without a run fail" {$code != 0 && $table eq ""}
lassign [run [file join $cases values.csv] [write_case commit "not a commit\n"]] code table
check "unreadable commit fails" {$code != 0 && $table eq ""}

finish
