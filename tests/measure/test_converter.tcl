#!/usr/bin/env tclsh
# converter.tcl against records with known answers

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root benches measure converter.tcl]
set work [file join $root build tests measure]
file mkdir $work

set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        puts "FAIL  $name"
    }
}

# write a record from a list of column names and a list of rows
proc write_record {name columns rows} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    puts $handle [join $columns "  "]
    foreach row $rows {puts $handle [join $row "  "]}
    close $handle
    return $path
}

# run the script, returning its figures as a dict, or the exit code alone
proc run {args} {
    global script
    if {[catch {exec tclsh $script {*}$args 2>@1} output options]} {
        return [dict create exit [lindex [dict get $options -errorcode] end] text $output]
    }
    set figures [dict create exit 0]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {dict set figures $name $value}
    }
    return $figures
}

proc near {figures name expected tolerance} {
    if {![dict exists $figures $name]} {return 0}
    return [expr {abs([dict get $figures $name] - $expected) <= $tolerance}]
}

# steady record: HS pulses with given periods, a triangle on Vout and the coil
proc steady_rows {periods dip_period} {
    set rows {}
    set time 0.0
    set index 0
    foreach period $periods {
        set steps 50
        for {set k 0} {$k < $steps} {incr k} {
            set t [expr {$time + $period * $k / $steps}]
            set phase [expr {double($k) / $steps}]
            set hs [expr {$phase < 0.3 ? 1 : 0}]
            set triangle [expr {$phase < 0.5 ? 2 * $phase : 2 - 2 * $phase}]
            set vout [expr {1.225 + 0.010 * $triangle}]
            set il [expr {0.040 + 0.060 * $triangle}]
            if {$index == $dip_period && $k == 40} {set il -0.020}
            lappend rows [list $t $vout $il $hs 1.0 0.8]
        }
        set time [expr {$time + $period}]
        incr index
    }
    lappend rows [list $time 1.225 0.040 1 1.0 0.8]
    return $rows
}

set columns {time vout il hs pin pout}

# steady, unequal periods in both orders, the dip early and late
foreach {label periods dip} {
    "long period last, dip early" {1e-6 1e-6 1e-6 1.1e-6 1e-6} 1
    "long period first, dip late" {1e-6 1.1e-6 1e-6 1e-6 1e-6} 3
} {
    set path [write_record steady.dat $columns [steady_rows $periods $dip]]
    set figures [run steady $path 4]
    check "steady $label: exit 0" {[dict get $figures exit] == 0}
    check "steady $label: error 2.5 %" {[near $figures vout_error_pct 2.5 0.05]}
    check "steady $label: ripple 10 mV" {[near $figures ripple_mv 10.0 0.5]}
    check "steady $label: spread 9.76 %" {[near $figures period_var_pct 9.756 0.15]}
    check "steady $label: negative 20 mA" {[near $figures il_neg_ma 20.0 0.01]}
    check "steady $label: efficiency 80 %" {[near $figures efficiency_pct 80.0 0.01]}
    check "steady $label: 975.6 kHz" {[near $figures fsw_khz 975.6 1.0]}
}

# steady with too few pulses fails
set path [write_record few.dat $columns [steady_rows {1e-6 1e-6} -1]]
check "steady with too few pulses fails" {[dict get [run steady $path 4] exit] != 0}

# steady takes the period count from a column
set rows {}
foreach row [steady_rows {1e-6 1e-6 1e-6} -1] {lappend rows [linsert $row end 2]}
set path [write_record counted.dat [linsert $columns end periods] $rows]
check "steady reads its period count" {[near [run steady $path] fsw_khz 1000.0 1.0]}

# wake: EN at 1 us, Vout overshoots to 1.25 V, inside 2 % of 1.2 V from 9 us on
set rows {}
for {set k 0} {$k <= 2000} {incr k} {
    set t [expr {$k * 10e-9}]
    set en [expr {$t >= 1e-6 ? 1 : 0}]
    if {$t < 1e-6} {
        set vout 0.0
    } elseif {$t < 5e-6} {
        set vout [expr {1.25 * ($t - 1e-6) / 4e-6}]
    } elseif {$t < 9e-6} {
        set vout [expr {1.25 - 0.05 * ($t - 5e-6) / 4e-6}]
    } else {
        set vout 1.2
    }
    set il [expr {$t > 3e-6 && $t < 3.2e-6 ? 0.3 : 0.05}]
    set hs [expr {$t > 2e-6 && int($t / 1e-6) % 2 == 0 && fmod($t, 1e-6) < 0.2e-6 ? 1 : 0}]
    lappend rows [list $t $vout $il $en $hs]
}
set path [write_record wake.dat {time vout il en hs} $rows]
set figures [run wake $path]
check "wake: exit 0" {[dict get $figures exit] == 0}
check "wake: peak 1.25 V" {[near $figures vout_peak_v 1.25 0.001]}
check "wake: coil peak 300 mA" {[near $figures il_peak_ma 300.0 0.5]}
# 1.25 - 0.05 (t - 5) / 4 leaves the 2 % band (1.224 V) at t = 7.08 us
check "wake: 6.08 us from EN" {[near $figures wake_time_us 6.08 0.05]}

# noload: PGOOD at 2 us, 30 uA after it, a pulse before it only
set rows {}
for {set k 0} {$k <= 1000} {incr k} {
    set t [expr {$k * 10e-9}]
    set pgood [expr {$t >= 2e-6 ? 1 : 0}]
    set hs [expr {$t > 0.5e-6 && $t < 0.7e-6 ? 1 : 0}]
    set iin [expr {$t > 2.5e-6 ? 30e-6 : 5e-3}]
    lappend rows [list $t $iin $pgood $hs]
}
set path [write_record noload.dat {time iin pgood hs} $rows]
check "noload: 30 uA" {[near [run noload $path] iin_ua 30.0 0.01]}
lset rows 800 3 1
set path [write_record noload_pulse.dat {time iin pgood hs} $rows]
check "noload with a pulse in the window fails" {[dict get [run noload $path] exit] != 0}

# step: 40 mV dip at 5.5 us, back inside 1 % (12 mV) at 6.9 us
set rows {}
for {set k 0} {$k <= 1500} {incr k} {
    set t [expr {$k * 10e-9}]
    set step [expr {$t >= 5e-6 ? 1 : 0}]
    if {$t < 5e-6 || $t > 7.5e-6} {
        set vout 1.2
    } elseif {$t < 5.5e-6} {
        set vout [expr {1.2 - 0.04 * ($t - 5e-6) / 0.5e-6}]
    } else {
        set vout [expr {1.16 + 0.04 * ($t - 5.5e-6) / 2e-6}]
    }
    set hs [expr {fmod($t, 1e-6) < 0.2e-6 && $t > 0.5e-6 ? 1 : 0}]
    lappend rows [list $t $vout $step $hs]
}
set path [write_record step.dat {time vout step hs} $rows]
set figures [run step $path]
check "step: undershoot 40 mV" {[near $figures undershoot_mv 40.0 0.2]}
check "step: recovery 1.9 us" {[near $figures recovery_us 1.9 0.02]}

# garbled and missing inputs fail
set rows [steady_rows {1e-6 1e-6 1e-6 1e-6 1e-6} -1]
lset rows 10 1 garbage
set path [write_record garbled.dat $columns $rows]
check "a garbled value fails" {[dict get [run steady $path 4] exit] != 0}
set path [write_record short.dat $columns [list {0 1.2 0 0 1 0.8} {1e-9 1.2 0} {2e-9 1.2 0 0 1 0.8}]]
check "a short line fails" {[dict get [run steady $path 1] exit] != 0}
set path [write_record nocolumn.dat {time vout il hs pin} [list {0 1.2 0 0 1} {1e-9 1.2 0 0 1} {2e-9 1.2 0 0 1}]]
check "a missing column fails" {[dict get [run steady $path 1] exit] != 0}
check "a missing file fails" {[dict get [run steady [file join $work absent.dat] 4] exit] != 0}
check "an unknown mode fails" {[dict get [run settle [file join $work steady.dat]] exit] != 0}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
