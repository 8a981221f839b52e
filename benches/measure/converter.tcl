#!/usr/bin/env tclsh
# Converter figures from a bench's waveform file
#
# Usage: converter.tcl MODE FILE [PERIODS [FRACTION]]
# (steady takes PERIODS and FRACTION from columns named periods and settle
# when they are not given)
#   steady    the last PERIODS whole switching periods, all of them after
#             the first two consecutive ones that agree within FRACTION
#   wake      wake-up from the EN edge to the end of the record
#   wake_park wake-up steps, then parking from an EN fall before the trip
#   noload    parking from RUN, the charged restart, and the input current
#             in the pulse-free window after PGOOD
#   step      undershoot and recovery after the load step
#   shutdown  parking from RUN
# FILE is written by ngspice wrdata with wr_singlescale and wr_vecnames.
# Every figure is printed as "name = value"; any fault exits 1.

set nominal_vout 1.2

# Step lengths in 16 MHz CLK cycles, counted by hand through the always_ff
# blocks of rtl/sequencer.sv. Recount them whenever its cycle constants change.
set rtl_cycles {
    en_bias    3
    bias_cmp   8
    cmp_drv    4
    trip_soft  2
    trip_pgood 64
    en_park    3
    park_bias  8
}

# the trip is first possible at this clock edge after the one that raised
# DRV_EN (ARM_CYCLES + 1 in rtl/sequencer.sv)
set arm_edges 5

# a flip-flop change later than this after a gated clock edge is unclocked
set clock_window 3e-9

# A change that a coarse time step carries together with its clock edge can
# interpolate slightly ahead of the edge (0.11 ns at ff_hot), so a change
# this close before an edge belongs to it.
set clock_lead 0.5e-9

# columns of the state counts and of the sequencer steps
set flip_flop_prefix "v(xdut.xsequencer."
set state_columns {gclk rst_n hs_set ls_set trip}
set sequence_columns {clk en bias_en cmp_en drv_en soft pgood req_sync}

proc fail {message} {
    puts stderr "converter.tcl: $message"
    exit 1
}

# Read the record in one pass. Only the analog columns are kept point by
# point, because a record can hold a few hundred thousand rows of 40 columns.
# Logic columns are kept as their 0.5 crossings, and every flip-flop column
# as the times where it crosses half of AVDD.
proc read_record {path analog logic} {
    global flip_flop_prefix
    if {![file readable $path]} {fail "no waveform file $path"}
    set handle [open $path]
    fconfigure $handle -translation binary
    set names [regexp -all -inline {\S+} [gets $handle]]
    if {[lindex $names 0] ne "time" || [llength $names] < 2} {
        fail "no time header in $path"
    }
    set width [llength $names]

    # locate the columns
    foreach name [concat avdd $analog $logic] {
        set column($name) [lsearch -exact $names $name]
        if {$column($name) < 0} {fail "the record has no column $name"}
    }
    set flip_flops [lsearch -all -nocase -glob $names "$flip_flop_prefix*"]
    if {[llength $flip_flops] == 0} {fail "the record has no flip-flop column (${flip_flop_prefix}NAME)"}
    set avdd $column(avdd)
    set analog_index [lmap name $analog {set column($name)}]
    set logic_index [lmap name $logic {set column($name)}]
    foreach name $analog {set values($name) {}}
    foreach name $logic {
        set rises($name) {}
        set falls($name) {}
    }
    set times {}
    set flip_flop_crossings {}

    # Scan the rows. A field that is not a number ends the scan early, and
    # the trailing %s catches anything after the last column.
    set format "[string repeat {%g } $width]%s"
    set count 0
    set line_number 1
    while {[gets $handle text] >= 0} {
        incr line_number
        set line [scan $text $format]
        if {[llength $line] == 1} continue
        if {![string is double -strict [lindex $line end-1]] || [lindex $line end] ne ""} {
            fail "line $line_number of $path is not $width numbers"
        }
        set time [lindex $line 0]
        set levels [lmap index $logic_index {expr {[lindex $line $index] >= 0.5}}]
        set half [expr {0.5 * [lindex $line $avdd]}]
        set states [lmap index $flip_flops {expr {[lindex $line $index] > $half}}]

        if {$count == 0} {
            foreach name $names value [lrange $line 0 end-1] {dict set first $name $value}
            set initial $levels
        } else {
            if {$time < $last_time} {fail "time runs backwards at line $line_number of $path"}
            set step [expr {$time - $last_time}]
            if {$levels ne $last_levels} {
                foreach name $logic index $logic_index old $last_levels new $levels {
                    if {$old == $new} continue
                    set before [lindex $last_line $index]
                    set after [lindex $line $index]
                    set at [expr {$last_time + $step * (0.5 - $before) / ($after - $before)}]
                    if {$new} {lappend rises($name) $at} else {lappend falls($name) $at}
                }
            }
            if {$states ne $last_states} {
                set last_half [expr {0.5 * [lindex $last_line $avdd]}]
                foreach index $flip_flops old $last_states new $states {
                    if {$old == $new} continue
                    set before [expr {[lindex $last_line $index] - $last_half}]
                    set after [expr {[lindex $line $index] - $half}]
                    lappend flip_flop_crossings [expr {$last_time + $step * $before / ($before - $after)}]
                }
            }
        }

        lappend times $time
        foreach name $analog index $analog_index {lappend values($name) [lindex $line $index]}
        set last_line $line
        set last_time $time
        set last_levels $levels
        set last_states $states
        incr count
    }
    close $handle
    if {$count < 3} {fail "$path holds only $count points"}

    foreach name $logic old $initial new $last_levels {
        dict set record initial $name $old
        dict set record final $name $new
        dict set record rises $name $rises($name)
        dict set record falls $name $falls($name)
    }
    dict set record time $times
    dict set record values [array get values]
    dict set record first $first
    dict set record flip_flop_crossings [lsort -real $flip_flop_crossings]
    return $record
}

proc column {record name} {
    return [dict get $record values $name]
}

proc rises {record name} {
    return [dict get $record rises $name]
}

proc falls {record name} {
    return [dict get $record falls $name]
}

# level of a logic column at a time, from its last crossing at or before it
proc level_at {record name time} {
    set rise [lsearch -sorted -real -bisect [rises $record $name] $time]
    set fall [lsearch -sorted -real -bisect [falls $record $name] $time]
    if {$rise < 0 && $fall < 0} {return [dict get $record initial $name]}
    if {$fall < 0} {return 1}
    if {$rise < 0} {return 0}
    return [expr {[lindex [rises $record $name] $rise] > [lindex [falls $record $name] $fall]}]
}

# first time in a sorted list later than a given time
proc first_after {times after message} {
    foreach time $times {
        if {$time > $after} {return $time}
    }
    fail $message
}

# value of a signal at a time, interpolated from the point at or before it
proc value_at {times values index time} {
    set value [lindex $values $index]
    if {$index + 1 >= [llength $times]} {return $value}
    set left [lindex $times $index]
    set right [lindex $times $index+1]
    if {$right <= $left} {return $value}
    return [expr {$value + ([lindex $values $index+1] - $value) * ($time - $left) / ($right - $left)}]
}

# trapezoidal mean, maximum and minimum of a signal between two times,
# interpolated at both ends of the window
proc window_stats {times values start stop} {
    if {$stop <= $start} {fail "empty window from $start to $stop"}
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        fail "the window from $start to $stop is not inside the record"
    }
    set first [lsearch -sorted -real -bisect $times $start]
    set last [lsearch -sorted -real -bisect $times $stop]
    set start_value [value_at $times $values $first $start]
    set stop_value [value_at $times $values $last $stop]

    # points inside the window, closed by the stop
    set inner_times [lrange $times $first+1 $last]
    set inner_values [lrange $values $first+1 $last]
    lappend inner_times $stop
    lappend inner_values $stop_value
    set area 0.0
    set previous_time $start
    set previous_value $start_value
    foreach time $inner_times value $inner_values {
        set area [expr {$area + 0.5 * ($previous_value + $value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set high [tcl::mathfunc::max $start_value {*}$inner_values]
    set low [tcl::mathfunc::min $start_value {*}$inner_values]
    return [list [expr {$area / ($stop - $start)}] $high $low]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Count flip-flop crossings with no gated clock edge in the window before
# them while RST_N is high, and low-side sets without a charge trip during
# the high-side pulse that came before them.
proc measure_state {record} {
    global clock_window clock_lead
    set clock [rises $record gclk]
    set changes 0
    foreach crossing [dict get $record flip_flop_crossings] {
        if {![level_at $record rst_n $crossing]} continue
        set edge [lsearch -sorted -real -bisect $clock $crossing]
        if {$edge >= 0 && $crossing - [lindex $clock $edge] <= $clock_window} continue
        set next [lindex $clock [expr {$edge + 1}]]
        if {$next ne "" && $next - $crossing <= $clock_lead} continue
        incr changes
    }

    # order the pulse events, taking ties as HS rise, trip, HS fall, LS rise
    set events {}
    foreach time [rises $record hs_set] {lappend events [list $time hs_rise]}
    foreach time [rises $record trip] {lappend events [list $time trip]}
    foreach time [falls $record hs_set] {lappend events [list $time hs_fall]}
    foreach time [rises $record ls_set] {lappend events [list $time ls_rise]}
    set high_side [dict get $record initial hs_set]
    set pulse_seen 0
    set armed 0
    set unarmed 0
    foreach event [lsort -real -index 0 $events] {
        switch -- [lindex $event 1] {
            hs_rise {
                set high_side 1
                set pulse_seen 1
                set armed 0
            }
            trip {if {$high_side && $pulse_seen} {set armed 1}}
            hs_fall {set high_side 0}
            ls_rise {if {!$armed} {incr unarmed}}
        }
    }

    figure state_changes $changes
    figure ls_unarmed $unarmed
}

# Count high-side pulses after which no low side starts before the next
# one. In RUN every charge trip arms the low side, so such a pulse was ended
# by something else, such as the HS latch changing state inside one time
# step. A pulse that ends within a nanosecond of the record's end is left out.
proc measure_high_side_ends {record} {
    set times [dict get $record time]
    set record_end [lindex $times end]
    set starts [rises $record hs_set]
    set ends [falls $record hs_set]
    set low_sides [rises $record ls_set]
    set unarmed 0
    foreach start $starts next [concat [lrange $starts 1 end] Inf] {
        set end [lindex $ends [lsearch -sorted -real -bisect $ends $next]]
        if {$end eq "" || $end < $start || $record_end - $end < 1e-9} continue
        set armed 0
        foreach low_side $low_sides {
            if {$low_side > $start && $low_side < $next} {
                set armed 1
                break
            }
        }
        if {!$armed} {incr unarmed}
    }
    figure hs_ends_unarmed $unarmed
}

# clock edges strictly between two times
proc cycles {clock start stop} {
    set count 0
    foreach edge $clock {
        if {$edge > $start && $edge < $stop} {incr count}
    }
    return $count
}

# print step lengths in clock cycles and their difference from the RTL
proc report_lengths {lengths} {
    global rtl_cycles
    foreach {name length} $lengths {
        figure ${name}_cycles $length
        figure ${name}_miss [expr {abs($length - [dict get $rtl_cycles $name])}]
    }
}

# Measure the wake-up steps in clock cycles from the first EN rise after a
# time, up to DRV_EN, and with trip set on to the trip, SOFT and PGOOD.
# Returns the time of the last event measured.
proc measure_wake_steps {record after trip} {
    global arm_edges
    set clock [rises $record clk]
    set en_on [first_after [rises $record en] $after "EN never rises"]
    set bias_on [first_after [rises $record bias_en] $en_on "BIAS_EN does not rise after EN"]
    set cmp_on [first_after [rises $record cmp_en] $bias_on "CMP_EN does not rise after BIAS_EN"]
    set drv_on [first_after [rises $record drv_en] $cmp_on "DRV_EN does not rise after CMP_EN"]
    set lengths [list \
        en_bias [cycles $clock $en_on $bias_on] \
        bias_cmp [cycles $clock $bias_on $cmp_on] \
        cmp_drv [cycles $clock $cmp_on $drv_on]]
    if {!$trip} {
        report_lengths $lengths
        return $drv_on
    }

    # find the trip edge, reading REQ_SYNC just before each clock edge
    set raised [lsearch -sorted -real -bisect $clock $drv_on]
    if {$raised < 0} {fail "no clock edge before DRV_EN rises"}
    set trip_edge ""
    foreach edge [lrange $clock [expr {$raised + $arm_edges}] end] {
        if {![level_at $record req_sync [expr {$edge - 1e-15}]]} {
            set trip_edge $edge
            break
        }
    }
    if {$trip_edge eq ""} {fail "REQ_SYNC is never low at an armed clock edge after DRV_EN"}
    set soft_off [first_after [falls $record soft] $trip_edge "SOFT does not fall after the trip edge"]
    set pgood_on [first_after [rises $record pgood] $trip_edge "PGOOD does not rise after the trip edge"]
    lappend lengths \
        trip_soft [cycles $clock $trip_edge $soft_off] \
        trip_pgood [cycles $clock $trip_edge $pgood_on]
    report_lengths $lengths
    return $pgood_on
}

# Measure the parking from the first EN fall after a time, with DRV_EN
# falling while it drives, and return when the bias went off.
proc measure_park_steps {record after} {
    set clock [rises $record clk]
    set en_off [first_after [falls $record en] $after "EN does not fall"]
    set drv_off [first_after [falls $record drv_en] $en_off "DRV_EN does not fall after EN"]
    set bias_off [first_after [falls $record bias_en] $drv_off "BIAS_EN does not fall after DRV_EN"]
    report_lengths [list en_park [cycles $clock $en_off $drv_off] park_bias [cycles $clock $drv_off $bias_off]]
    return $bias_off
}

proc measure_ends {record} {
    figure pgood_end [dict get $record final pgood]
    figure bias_end [dict get $record final bias_en]
}

proc measure_steady {record periods fraction} {
    global nominal_vout
    set times [dict get $record time]
    set edges [rises $record hs]
    if {[llength $edges] < $periods + 1} {
        fail "only [llength $edges] pulses, [expr {$periods + 1}] needed for $periods periods"
    }
    set lengths {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {lappend lengths [expr {$b - $a}]}

    # The record has settled from the first period that its successor
    # matches within the fraction, and every measured period must come later.
    # A later change of period is left to the spread.
    set settled ""
    for {set index 0} {$index < [llength $lengths] - 1} {incr index} {
        set before [lindex $lengths $index]
        if {abs([lindex $lengths $index+1] - $before) <= $fraction * $before} {
            set settled $index
            break
        }
    }
    if {$settled eq ""} {
        fail [format "no two consecutive periods of the %d agree within %.3g %%" [llength $lengths] [expr {$fraction * 100}]]
    }
    if {[llength $lengths] - $settled < $periods} {
        fail "the record settles after period $settled and leaves [expr {[llength $lengths] - $settled}] periods, $periods needed"
    }
    set edges [lrange $edges end-$periods end]
    set start [lindex $edges 0]
    set stop [lindex $edges end]

    # period spread over the window
    set lengths [lrange $lengths end-[expr {$periods - 1}] end]
    set mean_period [expr {($stop - $start) / $periods}]
    set spread [expr {[tcl::mathfunc::max {*}$lengths] - [tcl::mathfunc::min {*}$lengths]}]

    lassign [window_stats $times [column $record vout] $start $stop] vout_mean vout_high vout_low
    lassign [window_stats $times [column $record pin] $start $stop] pin_mean
    lassign [window_stats $times [column $record pout] $start $stop] pout_mean
    if {$pin_mean <= 0} {fail "input power $pin_mean is not positive"}

    # lowest coil current from the load switching on to the end
    if {[dict get $record initial load]} {
        set applied [lindex $times 0]
    } else {
        set applied [first_after [rises $record load] -Inf "the load is never applied"]
    }
    lassign [window_stats $times [column $record il] $applied [lindex $times end]] il_mean il_high il_low

    figure vout_error_pct [expr {abs($vout_mean - $nominal_vout) / $nominal_vout * 100}]
    figure vout_mean_v $vout_mean
    figure ripple_mv [expr {($vout_high - $vout_low) * 1e3}]
    figure period_var_pct [expr {$spread / $mean_period * 100}]
    figure il_neg_ma [expr {$il_low < 0 ? -$il_low * 1e3 : 0.0}]
    figure efficiency_pct [expr {$pout_mean / $pin_mean * 100}]
    figure fsw_khz [expr {1e-3 / $mean_period}]
    figure settle_periods $settled
}

proc measure_wake {record} {
    global nominal_vout
    set times [dict get $record time]
    set vout [column $record vout]
    set start [first_after [rises $record en] -Inf "EN never rises"]

    # final value over the last two whole periods
    set edges [rises $record hs]
    if {[llength $edges] < 3} {fail "fewer than three pulses after wake-up"}
    lassign [window_stats $times $vout [lindex $edges end-2] [lindex $edges end]] final

    set settled $start
    foreach time $times value $vout {
        if {$time >= $start && abs($value - $final) > 0.02 * $final} {set settled $time}
    }
    if {$settled >= [lindex $edges end-2]} {fail "Vout has not settled within 2% before the last two periods"}
    lassign [window_stats $times $vout $start [lindex $times end]] mean vout_peak
    lassign [window_stats $times [column $record il] $start [lindex $times end]] mean il_peak

    # output when PGOOD first rises
    set good [first_after [rises $record pgood] $start "PGOOD never rises"]
    set index [lsearch -sorted -real -bisect $times $good]
    set vout_good [value_at $times $vout $index $good]

    figure wake_time_us [expr {($settled - $start) * 1e6}]
    figure vout_pgood_v $vout_good
    figure vout_pgood_error_pct [expr {abs($vout_good - $nominal_vout) / $nominal_vout * 100}]
    figure vout_final_v $final
    figure vout_peak_v $vout_peak
    figure il_peak_ma [expr {$il_peak * 1e3}]
}

proc measure_noload {record good} {
    set times [dict get $record time]
    set start [expr {$good + 1e-6}]
    set stop [lindex $times end]
    if {$stop - $start < 2e-6} {fail "the window after PGOOD is shorter than 2 us"}
    foreach edge [rises $record hs] {
        if {$edge > $start} {fail "a pulse at [expr {$edge * 1e6}] us falls in the window"}
    }
    lassign [window_stats $times [column $record iin] $start $stop] iin
    figure iin_ua [expr {$iin * 1e6}]
}

proc measure_step {record} {
    global nominal_vout
    set times [dict get $record time]
    set vout [column $record vout]
    set step [first_after [rises $record step] -Inf "the load never steps"]
    set before {}
    set after {}
    foreach edge [rises $record hs] {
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

# Count state changes before anything that can fail, so a record that lost
# its state prints the count that explains it.
lassign $argv mode path periods fraction
switch -- $mode {
    steady {
        set record [read_record $path {vout il pin pout} [concat $state_columns hs load]]
        measure_state $record
        if {$periods eq "" && [dict exists $record first periods]} {
            set periods [expr {int([dict get $record first periods])}]
        }
        if {![string is integer -strict $periods] || $periods < 2} {fail "steady needs a period count of at least 2"}
        if {$fraction eq "" && [dict exists $record first settle]} {
            set fraction [dict get $record first settle]
        }
        if {![string is double -strict $fraction] || !($fraction > 0 && $fraction < 1)} {
            fail "steady needs a settling fraction between 0 and 1"
        }
        measure_high_side_ends $record
        measure_steady $record $periods $fraction
    }
    wake {
        set record [read_record $path {vout il} [concat $state_columns $sequence_columns hs]]
        measure_state $record
        measure_wake $record
        measure_wake_steps $record -Inf 1
        measure_ends $record
    }
    wake_park {
        set record [read_record $path {} [concat $state_columns $sequence_columns]]
        measure_state $record
        set driving [measure_wake_steps $record -Inf 0]
        measure_park_steps $record $driving
        measure_ends $record
    }
    noload {
        set record [read_record $path iin [concat $state_columns $sequence_columns hs]]
        measure_state $record
        set parked [measure_park_steps $record -Inf]
        set good [measure_wake_steps $record $parked 1]
        measure_noload $record $good
        measure_ends $record
    }
    step {
        set record [read_record $path vout [concat $state_columns hs step]]
        measure_state $record
        measure_step $record
    }
    shutdown {
        set record [read_record $path {} [concat $state_columns $sequence_columns]]
        measure_state $record
        measure_park_steps $record -Inf
        measure_ends $record
    }
    default {fail "usage: converter.tcl steady|wake|wake_park|noload|step|shutdown FILE \[PERIODS\]"}
}
