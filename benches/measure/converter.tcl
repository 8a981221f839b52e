#!/usr/bin/env tclsh
# Converter figures from a bench's waveform file
#
# Usage: converter.tcl MODE FILE [PERIODS]
# (steady takes PERIODS from a column named periods when it is not given)
#   steady  whole switching periods at the end of the record
#   wake    wake-up from the EN edge to the end of the record
#   noload  input current in the pulse-free window after PGOOD
#   step    undershoot and recovery after the load step
# FILE is written by ngspice wrdata with wr_singlescale and wr_vecnames.
# Every figure is printed as "name = value"; any fault exits 1.

set nominal_vout 1.2

proc fail {message} {
    puts stderr "converter.tcl: $message"
    exit 1
}

# read named columns into lists
proc read_record {path} {
    if {![file readable $path]} {fail "no waveform file $path"}
    set handle [open $path]
    set header [gets $handle]
    set names [regexp -all -inline {\S+} $header]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        fail "no time header in $path"
    }
    foreach name $names {set columns($name) {}}
    set count 0
    set last_time -Inf
    while {[gets $handle line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != [llength $names]} {
            fail "line [expr {$count + 2}] of $path has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                fail "line [expr {$count + 2}] of $path: '$value' is not a number"
            }
            lappend columns($name) $value
        }
        set time [lindex $fields 0]
        if {$time < $last_time} {fail "time runs backwards at line [expr {$count + 2}] of $path"}
        set last_time $time
        incr count
    }
    close $handle
    if {$count < 3} {fail "$path holds only $count points"}
    return [array get columns]
}

proc need {record name} {
    if {![dict exists $record $name]} {fail "the record has no column $name"}
    return [dict get $record $name]
}

# times where a 0..1 signal crosses one half upwards, interpolated
proc rising_edges {times values} {
    set edges {}
    set previous [lindex $values 0]
    set previous_time [lindex $times 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous < 0.5 && $value >= 0.5} {
            lappend edges [expr {$previous_time + ($time - $previous_time) * (0.5 - $previous) / ($value - $previous)}]
        }
        set previous $value
        set previous_time $time
    }
    return $edges
}

# trapezoidal mean, maximum and minimum of a signal between two times,
# interpolated at both ends of the window
proc window_stats {times values start stop} {
    if {$stop <= $start} {fail "empty window from $start to $stop"}
    set area 0.0
    set high -Inf
    set low Inf
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set left [expr {max($previous_time, $start)}]
        set right [expr {min($time, $stop)}]
        if {$right > $left && $time > $previous_time} {
            set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
            set left_value [expr {$previous_value + $slope * ($left - $previous_time)}]
            set right_value [expr {$previous_value + $slope * ($right - $previous_time)}]
            set area [expr {$area + 0.5 * ($left_value + $right_value) * ($right - $left)}]
            foreach end_value [list $left_value $right_value] {
                if {$end_value > $high} {set high $end_value}
                if {$end_value < $low} {set low $end_value}
            }
        }
        set previous_time $time
        set previous_value $value
    }
    if {$high == -Inf} {fail "no points between $start and $stop"}
    return [list [expr {$area / ($stop - $start)}] $high $low]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc measure_steady {record periods} {
    global nominal_vout
    set times [need $record time]
    set edges [rising_edges $times [need $record hs]]
    if {[llength $edges] < $periods + 1} {
        fail "only [llength $edges] pulses, [expr {$periods + 1}] needed for $periods periods"
    }
    set edges [lrange $edges end-$periods end]
    set start [lindex $edges 0]
    set stop [lindex $edges end]

    # period spread over the window
    set lengths {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {lappend lengths [expr {$b - $a}]}
    set mean_period [expr {($stop - $start) / $periods}]
    set spread [expr {[tcl::mathfunc::max {*}$lengths] - [tcl::mathfunc::min {*}$lengths]}]

    lassign [window_stats $times [need $record vout] $start $stop] vout_mean vout_high vout_low
    lassign [window_stats $times [need $record il] $start $stop] il_mean il_high il_low
    lassign [window_stats $times [need $record pin] $start $stop] pin_mean
    lassign [window_stats $times [need $record pout] $start $stop] pout_mean
    if {$pin_mean <= 0} {fail "input power $pin_mean is not positive"}

    figure vout_error_pct [expr {abs($vout_mean - $nominal_vout) / $nominal_vout * 100}]
    figure vout_mean_v $vout_mean
    figure ripple_mv [expr {($vout_high - $vout_low) * 1e3}]
    figure period_var_pct [expr {$spread / $mean_period * 100}]
    figure il_neg_ma [expr {$il_low < 0 ? -$il_low * 1e3 : 0.0}]
    figure efficiency_pct [expr {$pout_mean / $pin_mean * 100}]
    figure fsw_khz [expr {1e-3 / $mean_period}]
}

proc measure_wake {record} {
    set times [need $record time]
    set vout [need $record vout]
    set en_edges [rising_edges $times [need $record en]]
    if {[llength $en_edges] == 0} {fail "EN never rises"}
    set start [lindex $en_edges 0]

    # final value over the last two whole periods
    set edges [rising_edges $times [need $record hs]]
    if {[llength $edges] < 3} {fail "fewer than three pulses after wake-up"}
    lassign [window_stats $times $vout [lindex $edges end-2] [lindex $edges end]] final

    set settled $start
    foreach time $times value $vout {
        if {$time >= $start && abs($value - $final) > 0.02 * $final} {set settled $time}
    }
    if {$settled >= [lindex $edges end-2]} {fail "Vout has not settled within 2% before the last two periods"}
    lassign [window_stats $times $vout $start [lindex $times end]] mean vout_peak
    lassign [window_stats $times [need $record il] $start [lindex $times end]] mean il_peak

    figure wake_time_us [expr {($settled - $start) * 1e6}]
    figure vout_final_v $final
    figure vout_peak_v $vout_peak
    figure il_peak_ma [expr {$il_peak * 1e3}]
}

proc measure_noload {record} {
    set times [need $record time]
    set good [rising_edges $times [need $record pgood]]
    if {[llength $good] == 0} {fail "PGOOD never rises"}
    set start [expr {[lindex $good 0] + 1e-6}]
    set stop [lindex $times end]
    if {$stop - $start < 2e-6} {fail "the window after PGOOD is shorter than 2 us"}
    foreach edge [rising_edges $times [need $record hs]] {
        if {$edge > $start} {fail "a pulse at [expr {$edge * 1e6}] us falls in the window"}
    }
    lassign [window_stats $times [need $record iin] $start $stop] iin
    figure iin_ua [expr {$iin * 1e6}]
}

proc measure_step {record} {
    global nominal_vout
    set times [need $record time]
    set vout [need $record vout]
    set steps [rising_edges $times [need $record step]]
    if {[llength $steps] == 0} {fail "the load never steps"}
    set step [lindex $steps 0]
    set edges [rising_edges $times [need $record hs]]
    set before {}
    set after {}
    foreach edge $edges {
        if {$edge < $step} {lappend before $edge} else {lappend after $edge}
    }
    if {[llength $before] < 3 || [llength $after] < 3} {fail "too few pulses around the step"}
    lassign [window_stats $times $vout [lindex $before end-2] [lindex $before end]] level
    lassign [window_stats $times $vout [lindex $after end-2] [lindex $after end]] final
    lassign [window_stats $times $vout $step [lindex $times end]] mean high low

    set recovered $step
    foreach time $times value $vout {
        if {$time >= $step && abs($value - $final) > 0.01 * $nominal_vout} {set recovered $time}
    }
    if {$recovered >= [lindex $after end-2]} {fail "Vout has not recovered before the last two periods"}
    figure undershoot_mv [expr {($level - $low) * 1e3}]
    figure recovery_us [expr {($recovered - $step) * 1e6}]
}

lassign $argv mode path periods
switch -- $mode {
    steady {
        set record [read_record $path]
        if {$periods eq "" && [dict exists $record periods]} {
            set periods [expr {int([lindex [dict get $record periods] 0])}]
        }
        if {![string is integer -strict $periods] || $periods < 1} {fail "steady needs a period count"}
        measure_steady $record $periods
    }
    wake   {measure_wake [read_record $path]}
    noload {measure_noload [read_record $path]}
    step   {measure_step [read_record $path]}
    default {fail "usage: converter.tcl steady|wake|noload|step FILE \[PERIODS\]"}
}
