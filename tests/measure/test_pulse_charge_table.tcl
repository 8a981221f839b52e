#!/usr/bin/env tclsh
# pulse_charge_table.py against value lists with known answers

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root benches measure pulse_charge_table.py]
set work [file join $root build tests pulse_charge_table]
file delete -force $work
file mkdir $work

source [file join [file dirname [info script]] check.tcl]

# write a values file with the nominal run and the given samples
proc write_values {name samples {extra {}}} {
    global work
    set path [file join $work $name.csv]
    set handle [open $path w]
    puts $handle "row,where,value"
    puts $handle "pulse_charge,tt,20.00"
    set n 0
    foreach value $samples {
        puts $handle "pulse_charge_mismatch,tt sample [incr n],$value"
    }
    foreach line $extra {puts $handle $line}
    close $handle
    return $path
}

# run the script and return its table as figure -> value, or its exit code
proc run_table {values} {
    global script work
    set doc [file join $work table.md]
    file delete $doc
    if {[catch {exec python3 $script $values $doc 2>@1} output]} {
        return [dict create exit 1]
    }
    set table [dict create exit 0]
    set handle [open $doc]
    foreach {- figure value} [regexp -all -line -inline {^\| ([^|]+?) \| ([-0-9.]+) \|$} [read $handle]] {
        dict set table $figure $value
    }
    close $handle
    return $table
}

# four samples, mean 20, sample sigma sqrt(5/3) = 1.29, in both orders
foreach {label samples} {"rising" {18.5 19.5 20.5 21.5} "falling" {21.5 20.5 19.5 18.5}} {
    set table [run_table [write_values $label $samples]]
    check "$label samples: 4 read" {[dict get $table exit] == 0 && [dict get $table samples] == 4}
    check "$label samples: mean 20.00, sigma 1.29" {[dict get $table mean] == 20.00 && [dict get $table sigma] == 1.29}
    check "$label samples: min 18.50, max 21.50" {[dict get $table min] == 18.50 && [dict get $table max] == 21.50}
}

# a skewed set: the mean moves, not the limits
set table [run_table [write_values skewed {19 19 19 23}]]
check "skewed samples: mean 20.00, max 23.00" {[dict get $table mean] == 20.00 && [dict get $table max] == 23.00}

# missing and garbled inputs fail
check "no samples fail" {[dict get [run_table [write_values none {}]] exit] != 0}
check "a garbled value fails" {[dict get [run_table [write_values garbled {19 2O.1 21}]] exit] != 0}
check "a missing file fails" {[dict get [run_table [file join $work absent.csv]] exit] != 0}

finish
