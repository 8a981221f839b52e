#!/usr/bin/env tclsh
# converter.tcl against records with known answers

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root benches measure converter.tcl]
set work [file join $root build tests measure]
file mkdir $work

source [file join [file dirname [info script]] check.tcl]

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

# remove one named column from a header and its rows
proc drop_column {columns rows name} {
    set index [lsearch -exact $columns $name]
    if {$index < 0} {error "no column $name to drop"}
    return [list [lreplace $columns $index $index] [lmap row $rows {lreplace $row $index $index}]]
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

proc fails {figures} {
    return [expr {[dict get $figures exit] != 0}]
}

# Sampled records. Every toggle lies half-way between two samples, so the
# interpolated crossing falls exactly on it.
set grid 2.5e-9
set sequencer_node "v(xdut.xsequencer."

# Sample columns given as a dict of name and spec, where a spec is
# {logic INITIAL TOGGLES}, {volts INITIAL TOGGLES HIGH} or {value LAMBDA}
# with LAMBDA a function of time.
proc sample_rows {stop columns} {
    global grid
    set specs [dict values $columns]
    set rows {}
    set count [expr {int(round($stop / $grid))}]
    for {set k 0} {$k <= $count} {incr k} {
        set time [expr {$k * $grid}]
        set row [list $time]
        foreach spec $specs {
            lassign $spec kind initial toggles high
            switch -- $kind {
                logic {
                    set index [lsearch -sorted -real -bisect $toggles $time]
                    lappend row [expr {$initial ^ (($index + 1) % 2)}]
                }
                volts {
                    set index [lsearch -sorted -real -bisect $toggles $time]
                    lappend row [expr {$high * ($initial ^ (($index + 1) % 2))}]
                }
                value {lappend row [apply $initial $time]}
            }
        }
        lappend rows $row
    }
    return $rows
}

proc header {columns} {
    return [concat time [dict keys $columns]]
}

# rising clock edge n, and the point 2.5 ns after it where its outputs toggle
proc edge {n} {
    return [expr {1.25e-9 + $n * 62.5e-9}]
}

proc after_edge {n} {
    return [expr {[edge $n] + 2.5e-9}]
}

# Sequencer columns with the given step lengths in clock cycles, as a dict
# of specs. With run set the record starts in RUN (EN, BIAS_EN, CMP_EN,
# DRV_EN and PGOOD high), EN falls 40 ns after edge 5 and the parking
# follows. With wake set, EN rises 40 ns after edge 15 (or 10 edges after
# the parking), between a falling and a rising clock edge, and the wake-up
# follows. req_fall is the edge after DRV_EN after which REQ_SYNC falls
# (negative: low from the start). With wait_park set, EN falls that many
# edges after DRV_EN, before the trip, and the parking follows.
proc sequence_columns {settings} {
    global sequencer_node
    set options [dict merge {
        en_bias 3 bias_cmp 8 cmp_drv 4 req_fall -1 trip_soft 2 trip_pgood 64
        run 0 wake 1 wait_park 0 en_park 3 park_bias 8 edges 200 strays {} soft_early 0
        pgood_drop 0 pulses {normal normal}
    } $settings]
    dict with options {}

    set high [expr {$run ? 1 : 0}]
    foreach name {en bias_en cmp_en drv_en soft pgood} {set $name {}}
    set count {}
    set en_edge 15
    if {$run} {
        set off 5
        lappend en [expr {[edge $off] + 40e-9}]
        lappend drv_en [after_edge [expr {$off + $en_park}]]
        lappend pgood [after_edge [expr {$off + $en_park}]]
        lappend bias_en [after_edge [expr {$off + $en_park + $park_bias}]]
        lappend cmp_en [after_edge [expr {$off + $en_park + $park_bias}]]
        set en_edge [expr {$off + $en_park + $park_bias + 10}]
    }
    set drv -1000
    set trip -1000
    if {$wake} {
        set bias [expr {$en_edge + $en_bias}]
        set cmp [expr {$bias + $bias_cmp}]
        set drv [expr {$cmp + $cmp_drv}]
        lappend en [expr {[edge $en_edge] + 40e-9}]
        lappend bias_en [after_edge $bias]
        lappend cmp_en [after_edge $cmp]
        lappend drv_en [after_edge $drv]
        lappend soft [after_edge $drv]
        if {$wait_park} {
            set off [expr {$drv + $wait_park}]
            lappend en [expr {[edge $off] + 40e-9}]
            lappend drv_en [after_edge [expr {$off + $en_park}]]
            lappend soft [after_edge [expr {$off + $en_park}]]
            lappend bias_en [after_edge [expr {$off + $en_park + $park_bias}]]
            lappend cmp_en [after_edge [expr {$off + $en_park + $park_bias}]]
        } else {
            set trip [expr {max($drv + 5, $drv + $req_fall + 1)}]
            if {$soft_early} {
                lappend soft [after_edge [expr {$drv + 3}]]
            } else {
                lappend soft [after_edge [expr {$trip + $trip_soft}]]
            }
            lappend pgood [after_edge [expr {$trip + $trip_pgood}]]
            if {$pgood_drop} {lappend pgood [after_edge [expr {$trip + $trip_pgood + 4}]]}
        }

        # a count bit that toggles at every clocked edge of the bias step
        for {set n $bias} {$n < $cmp} {incr n} {lappend count [after_edge [expr {$n + 1}]]}
    }
    if {$req_fall < 0} {
        set req_sync [list logic 0 {}]
    } else {
        set req_sync [list logic 1 [list [after_edge [expr {$drv + $req_fall}]]]]
    }

    # clock and gated clock, 30 ns high
    set clock {}
    for {set n 0} {$n <= $edges} {incr n} {lappend clock [edge $n] [expr {[edge $n] + 30e-9}]}

    # pulses after DRV_EN: HS set, the trip 15 ns later, LS set after HS ends
    set hs_set {}
    set trip_toggles {}
    set ls_set {}
    set start [expr {[edge [expr {max($drv, 0) + 2}]] + 10e-9}]
    foreach kind $pulses {
        lappend hs_set $start [expr {$start + 20e-9}]
        if {$kind eq "normal"} {lappend trip_toggles [expr {$start + 15e-9}] [expr {$start + 25e-9}]}
        lappend ls_set [expr {$start + 22.5e-9}] [expr {$start + 40e-9}]
        set start [expr {$start + 250e-9}]
    }

    return [dict create \
        avdd {value {{t} {return 1.8}}} \
        clk [list logic 0 $clock] \
        gclk [list logic 0 $clock] \
        rst_n {logic 0 48.75e-9} \
        en [list logic $high $en] \
        bias_en [list logic $high $bias_en] \
        cmp_en [list logic $high $cmp_en] \
        drv_en [list logic $high $drv_en] \
        soft [list logic 0 $soft] \
        pgood [list logic $high $pgood] \
        req_sync $req_sync \
        hs_set [list logic 0 $hs_set] \
        trip [list logic 0 $trip_toggles] \
        ls_set [list logic 0 $ls_set] \
        ${sequencer_node}state_0) [list volts $high $bias_en 1.8] \
        ${sequencer_node}count_0) [list volts 0 $count 1.8] \
        ${sequencer_node}en_sync_1) [list volts 0 [lsort -real $strays] 1.8]]
}

# run shutdown on a record that parks from RUN, with changes to its columns
proc run_shutdown {name settings {changes {}}} {
    set settings [dict merge [dict create run 1 wake 0 edges 40] $settings]
    set columns [dict merge [sequence_columns $settings] $changes]
    set rows [sample_rows [edge 40] $columns]
    return [run shutdown [write_record $name [header $columns] $rows]]
}

# steady record: HS pulses with given periods, a triangle on Vout and the
# coil, the load switched on at load_at (negative: on from the start), coil
# dips as {period depth sample}, and per period the cycle of the pulse
# generator: normal, notrip, late_trip, early_ls or no_ls
proc steady_rows {periods {options {}}} {
    set options [dict merge {load_at 0.5e-6 dips {} cycles {} strays {}} $options]
    dict with options {}
    set rows {}
    set time 0.0
    set index 0
    foreach period $periods {
        set cycle [lindex $cycles $index]
        set steps 50
        for {set k 0} {$k < $steps} {incr k} {
            set t [expr {$time + $period * $k / $steps}]
            set phase [expr {double($k) / $steps}]
            set hs [expr {$phase < 0.3 ? 1 : 0}]
            set triangle [expr {$phase < 0.5 ? 2 * $phase : 2 - 2 * $phase}]
            set vout [expr {1.225 + 0.010 * $triangle}]
            set il [expr {0.040 + 0.060 * $triangle}]
            foreach {dip_period depth sample} $dips {
                if {$index == $dip_period && $k == $sample} {set il [expr {-$depth}]}
            }
            set load [expr {$load_at < 0 || $t >= $load_at ? 1 : 0}]
            switch -- $cycle {
                notrip {set trip 0}
                late_trip {set trip [expr {$phase >= 0.32 && $phase < 0.4}]}
                default {set trip [expr {$phase >= 0.26 && $phase < 0.34}]}
            }
            if {$cycle eq "early_ls"} {
                set ls [expr {$phase >= 0.1 && $phase < 0.2}]
            } elseif {$cycle eq "no_ls"} {
                set ls 0
            } else {
                set ls [expr {$phase >= 0.32 && $phase < 0.6}]
            }
            set flip 0
            foreach stray $strays {if {$t >= $stray} {set flip [expr {!$flip}]}}
            set hs_set [expr {$index == 0 && $k == 0 ? 0 : $hs}]
            lappend rows [list $t $vout $il $hs 1.0 0.8 $load 1.8 0 1 $hs_set $ls $trip 1.8 [expr {1.8 * $flip}]]
        }
        set time [expr {$time + $period}]
        incr index
    }
    set load [expr {$load_at < 0 || $time >= $load_at ? 1 : 0}]
    lappend rows [list $time 1.225 0.040 1 1.0 0.8 $load 1.8 0 1 1 0 0 1.8 [expr {1.8 * $flip}]]
    return $rows
}

set columns [list time vout il hs pin pout load avdd gclk rst_n hs_set ls_set trip \
    ${sequencer_node}state_0) ${sequencer_node}state_1)]
set five {1e-6 1e-6 1e-6 1e-6 1e-6}

# steady, unequal periods in both orders, the deeper dip early and late
puts "steady"
foreach {label periods dips} {
    "long period last, deeper dip early" {1e-6 1e-6 1e-6 1.1e-6 1e-6} {0 0.050 10 0 0.030 40 3 0.020 40}
    "long period first, deeper dip late" {1e-6 1.1e-6 1e-6 1e-6 1e-6} {0 0.050 10 0 0.020 40 3 0.030 40}
} {
    set path [write_record steady.dat $columns [steady_rows $periods [dict create dips $dips]]]
    set figures [run steady $path 4 0.15]
    check "steady $label: exit 0" {[dict get $figures exit] == 0}
    check "steady $label: error 2.5 %" {[near $figures vout_error_pct 2.5 0.05]}
    check "steady $label: ripple 10 mV" {[near $figures ripple_mv 10.0 0.5]}
    check "steady $label: spread 9.76 %" {[near $figures period_var_pct 9.756 0.15]}
    # the 50 mA dip comes before the load, the 30 mA one outside the measured periods
    check "steady $label: negative 30 mA" {[near $figures il_neg_ma 30.0 0.01]}
    check "steady $label: efficiency 80 %" {[near $figures efficiency_pct 80.0 0.01]}
    check "steady $label: 975.6 kHz" {[near $figures fsw_khz 975.6 1.0]}
    check "steady $label: no state changes" {[near $figures state_changes 0 0]}
    check "steady $label: every LS armed" {[near $figures ls_unarmed 0 0]}
}

# negative current: none, load on from the start, load never on, no load column
set path [write_record positive.dat $columns [steady_rows $five]]
check "steady without a negative coil current: 0 mA" {[near [run steady $path 4 0.02] il_neg_ma 0.0 0]}
set path [write_record load_on.dat $columns [steady_rows $five {load_at -1 dips {0 0.050 10}}]]
check "steady with the load on from the start: 50 mA" {[near [run steady $path 4 0.02] il_neg_ma 50.0 0.01]}
set path [write_record load_off.dat $columns [steady_rows $five {load_at 1 dips {3 0.020 40}}]]
check "steady with the load never on fails" {[fails [run steady $path 4 0.02]]}
lassign [drop_column $columns [steady_rows $five] load] reduced rows
check "steady without a load column fails" {[fails [run steady [write_record no_load_column.dat $reduced $rows] 4 0.02]]}

# state changes without a clock edge: a glitch counts twice
set path [write_record stray.dat $columns [steady_rows $five {strays {2.31e-6}}]]
check "steady with one unclocked change: 1" {[near [run steady $path 4 0.02] state_changes 1 0]}
set path [write_record glitch.dat $columns [steady_rows $five {strays {1.31e-6 1.35e-6}}]]
check "steady with a glitch: 2" {[near [run steady $path 4 0.02] state_changes 2 0]}

# a record that loses its state and stops short still prints its count
set path [write_record stray_short.dat $columns [steady_rows {1e-6 1e-6 1e-6} {strays {2.31e-6}}]]
set result [run steady $path 4 0.02]
check "steady too short for its periods fails" {[fails $result]}
check "steady too short still prints state_changes = 1" {[regexp -line {^state_changes = 1$} [dict get $result text]]}

# LS sets without a trip during the HS pulse before them
foreach {label cycles expected} {
    "no trip in the second cycle" {normal notrip normal normal normal} 1
    "trip after HS in the fourth cycle" {normal normal normal late_trip normal} 1
    "LS before the trip in the first cycle" {early_ls normal normal normal normal} 1
    "two cycles without a trip" {notrip normal normal normal notrip} 2
} {
    set path [write_record unarmed.dat $columns [steady_rows $five [dict create cycles $cycles]]]
    check "steady, $label: ls_unarmed $expected" {[near [run steady $path 4 0.02] ls_unarmed $expected 0]}
}

# high-side pulses that no low side follows
foreach {label cycles expected} {
    "every HS followed by LS" {normal normal normal normal normal} 0
    "no LS after the second HS" {normal no_ls normal normal normal} 1
    "no LS after the first and last HS" {no_ls normal normal normal no_ls} 2
} {
    set path [write_record hs_ends.dat $columns [steady_rows $five [dict create cycles $cycles]]]
    check "steady, $label: hs_ends_unarmed $expected" {[near [run steady $path 4 0.02] hs_ends_unarmed $expected 0]}
}

# an LS set before any HS set, and one after HS high from the start
set rows [steady_rows $five]
foreach k {0 1 2 3 4 5} {lset rows $k 10 0}
foreach k {2 3} {lset rows $k 11 1}
set path [write_record ls_first.dat $columns $rows]
check "steady, LS set before any HS set: ls_unarmed 1" {[near [run steady $path 4 0.02] ls_unarmed 1 0]}
set rows [steady_rows $five]
lset rows 0 10 1
set path [write_record hs_start.dat $columns $rows]
check "steady, HS high from the start: ls_unarmed 1" {[near [run steady $path 4 0.02] ls_unarmed 1 0]}

# steady with too few pulses fails
set path [write_record few.dat $columns [steady_rows {1e-6 1e-6}]]
check "steady with too few pulses fails" {[fails [run steady $path 4 0.02]]}

# steady takes the period count and the settling fraction from columns
set rows {}
foreach row [steady_rows {1e-6 1e-6 1e-6}] {lappend rows [linsert $row end 2 0.02]}
set path [write_record counted.dat [concat $columns periods settle] $rows]
check "steady reads its period count and fraction" {[near [run steady $path] fsw_khz 1000.0 1.0]}
set path [write_record uncounted.dat [concat $columns periods] [lmap row $rows {lrange $row 0 end-1}]]
check "steady without a fraction fails" {[fails [run steady $path]]}
foreach {label fraction} {zero 0 one 1 garbled 0.0x2} {
    check "steady with a $label fraction fails" {[fails [run steady [file join $work steady.dat] 4 $fraction]]}
}
check "steady with one period fails" {[fails [run steady [file join $work steady.dat] 1 0.02]]}

# Settling: the record settles at the first period that its successor
# matches within the fraction, and the measured periods must all come
# later. The first pulse starts high, so its period is not measured. A rise
# is interpolated half a sample ahead of its row, and a sample is a
# fiftieth of the period before it, so 1.025 us after 1.3 us measures
# 1.02775 us, 2.68 % above the 1.00025 us after it, and 1.015 us measures
# 1.01785 us, 1.74 % above the 1.00015 us after it.
puts "steady settling"
set path [write_record settling.dat $columns [steady_rows {1e-6 1.6e-6 1.3e-6 1.1e-6 1e-6 1e-6 1e-6 1e-6 1e-6}]]
set figures [run steady $path 4 0.02]
check "steady after a start transient: settles after 3 periods" {[near $figures settle_periods 3 0]}
check "steady after a start transient: spread 0 %" {[near $figures period_var_pct 0.0 0.01]}
check "steady after a start transient: 1000 kHz" {[near $figures fsw_khz 1000.0 0.5]}
check "steady after a start transient: 5 periods pass" {[near [run steady $path 5 0.02] settle_periods 3 0]}
check "steady with the transient inside the window fails" {[fails [run steady $path 6 0.02]]}
set path [write_record step_low.dat $columns [steady_rows {1e-6 1.3e-6 1.015e-6 1e-6 1e-6 1e-6 1e-6}]]
check "steady with a 1.74 % step: settles after 1 period at 2 %" {[near [run steady $path 5 0.02] settle_periods 1 0]}
check "steady with a 1.74 % step in 5 periods fails at 1.5 %" {[fails [run steady $path 5 0.015]]}
set path [write_record step_high.dat $columns [steady_rows {1e-6 1.3e-6 1.025e-6 1e-6 1e-6 1e-6 1e-6}]]
check "steady with a 2.68 % step: settles after 2 periods at 2 %" {[near [run steady $path 4 0.02] settle_periods 2 0]}
check "steady with a 2.68 % step in 5 periods fails at 2 %" {[fails [run steady $path 5 0.02]]}
set figures [run steady $path 5 0.03]
check "steady with a 2.68 % step: settles after 1 period at 3 %" {[near $figures settle_periods 1 0]}
check "steady with a 2.68 % step in 5 periods: spread 2.76 %" {[near $figures period_var_pct 2.760 0.002]}
set path [write_record alternating.dat $columns [steady_rows {1e-6 1.1e-6 1e-6 1.1e-6 1e-6 1.1e-6}]]
check "steady with alternating periods fails" {[fails [run steady $path 4 0.02]]}
set path [write_record late_step.dat $columns [steady_rows {1e-6 1e-6 1e-6 1.1e-6 1e-6 1e-6}]]
check "steady with a late odd period: spread 9.76 %" {[near [run steady $path 4 0.02] period_var_pct 9.756 0.15]}

# wake: Vout from EN overshoots to 1.25 V and is inside 2 % of 1.2 V 8 us after it
puts "wake"
proc wake_columns {settings} {
    set columns [sequence_columns $settings]
    set en_time [lindex [dict get $columns en] 2 0]
    dict set columns vout [list value [list t [string map [list START $en_time] {
        set t [expr {$t - START + 1e-6}]
        if {$t < 1e-6} {return 0.0}
        if {$t < 5e-6} {return [expr {1.25 * ($t - 1e-6) / 4e-6}]}
        if {$t < 9e-6} {return [expr {1.25 - 0.05 * ($t - 5e-6) / 4e-6}]}
        return 1.2
    }]]]
    dict set columns il [list value [list t "expr {\$t - $en_time > 2e-6 && \$t - $en_time < 2.2e-6 ? 0.3 : 0.05}"]]
    dict set columns hs [list value {t {expr {$t > 2e-6 && int($t / 1e-6) % 2 == 0 && fmod($t, 1e-6) < 0.2e-6 ? 1 : 0}}}]
    return $columns
}

proc run_wake {name settings {changes {}}} {
    set columns [dict merge [wake_columns $settings] $changes]
    set rows [sample_rows 20e-6 $columns]
    return [run wake [write_record $name [header $columns] $rows]]
}

set figures [run_wake wake.dat {}]
check "wake: exit 0" {[dict get $figures exit] == 0}
check "wake: peak 1.25 V" {[near $figures vout_peak_v 1.25 0.001]}
check "wake: coil peak 300 mA" {[near $figures il_peak_ma 300.0 0.5]}
# 1.25 - 0.05 (t - 5) / 4 leaves the 2 % band (1.224 V) at t = 7.08 us
check "wake: 6.08 us from EN" {[near $figures wake_time_us 6.08 0.05]}
# PGOOD rises 2.5 ns after edge 99 (15 + 3 + 8 + 4 + 5 + 64), 5.1 us after
# EN at edge 15 + 40 ns, where the record's Vout falls as 1.25 - 0.05 (t -
# 4 us) / 4 us from EN
set good [expr {(99 - 15) * 62.5e-9 + 2.5e-9 - 40e-9}]
set expected [expr {1.25 - 0.05 * ($good - 4e-6) / 4e-6}]
check "wake: Vout at PGOOD [format %.4f $expected] V" {[near $figures vout_pgood_v $expected 1e-4]}
check "wake: Vout at PGOOD off by [format %.3f [expr {($expected - 1.2) / 0.012}]] %" \
    {[near $figures vout_pgood_error_pct [expr {abs($expected - 1.2) / 0.012}] 0.01]}
foreach {name cycles} {en_bias 3 bias_cmp 8 cmp_drv 4 trip_soft 2 trip_pgood 64} {
    check "wake at the RTL lengths: $name $cycles cycles, miss 0" \
        {[near $figures ${name}_cycles $cycles 0] && [near $figures ${name}_miss 0 0]}
}
check "wake: no parking figures" {![dict exists $figures en_park_cycles]}
check "wake: PGOOD high at the end" {[near $figures pgood_end 1 0]}
check "wake: no state changes" {[near $figures state_changes 0 0]}
check "wake: every LS armed" {[near $figures ls_unarmed 0 0]}

# wake with lengths off the RTL, each different, and PGOOD low again at the end
set figures [run_wake wake_off.dat {en_bias 2 bias_cmp 5 cmp_drv 5 trip_soft 3 trip_pgood 62 pgood_drop 1 pulses {normal notrip}}]
foreach {name cycles miss} {en_bias 2 1 bias_cmp 5 3 cmp_drv 5 1 trip_soft 3 1 trip_pgood 62 2} {
    check "wake off the RTL: $name $cycles cycles, miss $miss" \
        {[near $figures ${name}_cycles $cycles 0] && [near $figures ${name}_miss $miss 0]}
}
check "wake: PGOOD low at the end" {[near $figures pgood_end 0 0]}
check "wake: one LS unarmed" {[near $figures ls_unarmed 1 0]}

# the trip edge: REQ_SYNC read before each edge, from the fifth after DRV_EN
foreach {label req_fall soft pgood} {
    "REQ_SYNC low from the start" -1 2 64
    "REQ_SYNC low after the second edge" 2 2 64
    "REQ_SYNC low after the eighth edge" 8 2 64
} {
    set figures [run_wake wake_trip.dat [dict create req_fall $req_fall]]
    check "wake, $label: trip_soft $soft, trip_pgood $pgood" \
        {[near $figures trip_soft_cycles $soft 0] && [near $figures trip_pgood_cycles $pgood 0]}
}
# the trip taken at edge 5 instead of edge 9 would add 4 cycles to both
set figures [run_wake wake_late.dat {req_fall 8 trip_soft 6 trip_pgood 68}]
check "wake, late trip with SOFT 6 and PGOOD 68 cycles after edge 9" \
    {[near $figures trip_soft_cycles 6 0] && [near $figures trip_pgood_cycles 68 0] && [near $figures trip_pgood_miss 4 0]}

# wake faults
check "wake with EN high from the start fails" {[fails [run_wake wake_en.dat {} {en {logic 1 {}}}]]}
check "wake without a BIAS_EN rise fails" {[fails [run_wake wake_bias.dat {} {bias_en {logic 0 {}}}]]}
check "wake without a DRV_EN rise fails" {[fails [run_wake wake_drv.dat {} {drv_en {logic 0 {}}}]]}
check "wake with REQ_SYNC never low fails" {[fails [run_wake wake_req.dat {} {req_sync {logic 1 {}}}]]}
check "wake with SOFT ended before the trip fails" {[fails [run_wake wake_soft.dat {soft_early 1 req_fall 8}]]}
check "wake without a PGOOD rise fails" {[fails [run_wake wake_pgood.dat {} {pgood {logic 0 {}}}]]}
set columns [wake_columns {}]
set rows [sample_rows 20e-6 $columns]
foreach name {req_sync clk soft} {
    lassign [drop_column [header $columns] $rows $name] reduced smaller
    check "wake without a $name column fails" {[fails [run wake [write_record wake_column.dat $reduced $smaller]]]}
}

# noload: parking from RUN, the charged restart, 30 uA from 0.5 us after
# PGOOD, a pulse before it only
puts "noload"
proc noload_columns {settings pulse_at} {
    set columns [sequence_columns [dict merge {run 1} $settings]]
    set good [lindex [dict get $columns pgood] 2 end]
    dict set columns iin [list value [list t "expr {\$t > $good + 0.5e-6 ? 30e-6 : 5e-3}"]]
    dict set columns hs [list logic 0 [list 0.10125e-6 0.30125e-6 $pulse_at [expr {$pulse_at + 0.2e-6}]]]
    return $columns
}
set columns [noload_columns {} 3.00125e-6]
set figures [run noload [write_record noload.dat [header $columns] [sample_rows 12e-6 $columns]]]
check "noload: 30 uA" {[near $figures iin_ua 30.0 0.01]}
foreach {name cycles} {en_park 3 park_bias 8 en_bias 3 bias_cmp 8 cmp_drv 4 trip_soft 2 trip_pgood 64} {
    check "noload at the RTL lengths: $name $cycles cycles, miss 0" \
        {[near $figures ${name}_cycles $cycles 0] && [near $figures ${name}_miss 0 0]}
}
check "noload: PGOOD and BIAS_EN high at the end" {[near $figures pgood_end 1 0] && [near $figures bias_end 1 0]}
check "noload: no state changes" {[near $figures state_changes 0 0]}
set columns [noload_columns {en_park 2 park_bias 10 bias_cmp 9} 3.00125e-6]
set figures [run noload [write_record noload_off.dat [header $columns] [sample_rows 12e-6 $columns]]]
foreach {name cycles miss} {en_park 2 1 park_bias 10 2 bias_cmp 9 1} {
    check "noload off the RTL: $name $cycles cycles, miss $miss" \
        {[near $figures ${name}_cycles $cycles 0] && [near $figures ${name}_miss $miss 0]}
}
set columns [noload_columns {} 10.00125e-6]
set path [write_record noload_pulse.dat [header $columns] [sample_rows 12e-6 $columns]]
check "noload with a pulse in the window fails" {[fails [run noload $path]]}
set columns [noload_columns {wake 0} 3.00125e-6]
set path [write_record noload_asleep.dat [header $columns] [sample_rows 12e-6 $columns]]
check "noload without the restart fails" {[fails [run noload $path]]}

# wake_park: EN falls 20 edges after DRV_EN, before the trip
puts "wake_park"
proc run_wake_park {name settings {changes {}}} {
    set columns [dict merge [sequence_columns [dict merge {wait_park 20 edges 80} $settings]] $changes]
    return [run wake_park [write_record $name [header $columns] [sample_rows [edge 80] $columns]]]
}
set figures [run_wake_park wake_park.dat {}]
foreach {name cycles} {en_bias 3 bias_cmp 8 cmp_drv 4 en_park 3 park_bias 8} {
    check "wake_park at the RTL lengths: $name $cycles cycles, miss 0" \
        {[near $figures ${name}_cycles $cycles 0] && [near $figures ${name}_miss 0 0]}
}
check "wake_park: no trip figures" {![dict exists $figures trip_soft_cycles]}
check "wake_park: PGOOD and BIAS_EN low at the end" {[near $figures pgood_end 0 0] && [near $figures bias_end 0 0]}
set figures [run_wake_park wake_park_off.dat {en_park 5 park_bias 7}]
foreach {name cycles miss} {en_park 5 2 park_bias 7 1} {
    check "wake_park off the RTL: $name $cycles cycles, miss $miss" \
        {[near $figures ${name}_cycles $cycles 0] && [near $figures ${name}_miss $miss 0]}
}
check "wake_park without the EN fall fails" {[fails [run_wake_park wake_park_en.dat {wait_park 0 edges 180}]]}

# step: 40 mV dip at 5.5 us, back inside 1 % (12 mV) at 6.9 us
puts "step"
proc step_rows {strays} {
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
        set trip [expr {fmod($t, 1e-6) >= 0.15e-6 && fmod($t, 1e-6) < 0.25e-6 ? 1 : 0}]
        set ls [expr {fmod($t, 1e-6) >= 0.22e-6 && fmod($t, 1e-6) < 0.5e-6 && $t > 0.5e-6 ? 1 : 0}]
        set flip 0
        foreach stray $strays {if {$t >= $stray} {set flip [expr {!$flip}]}}
        lappend rows [list $t $vout $step $hs 1.8 0 1 $hs $ls $trip [expr {1.8 * $flip}]]
    }
    return $rows
}
set columns [list time vout step hs avdd gclk rst_n hs_set ls_set trip ${sequencer_node}state_0)]
set figures [run step [write_record step.dat $columns [step_rows {}]]]
check "step: undershoot 40 mV" {[near $figures undershoot_mv 40.0 0.2]}
check "step: recovery 1.9 us" {[near $figures recovery_us 1.9 0.02]}
check "step: no state changes" {[near $figures state_changes 0 0]}
check "step: every LS armed" {[near $figures ls_unarmed 0 0]}
set figures [run step [write_record step_stray.dat $columns [step_rows {5.205e-6}]]]
check "step with one unclocked change: 1" {[near $figures state_changes 1 0]}

# shutdown: parking from RUN
puts "shutdown"
set figures [run_shutdown shutdown.dat {}]
check "shutdown: exit 0" {[dict get $figures exit] == 0}
foreach {name cycles} {en_park 3 park_bias 8} {
    check "shutdown at the RTL lengths: $name $cycles cycles, miss 0" \
        {[near $figures ${name}_cycles $cycles 0] && [near $figures ${name}_miss 0 0]}
}
check "shutdown: no wake-up figures" {![dict exists $figures en_bias_cycles]}
check "shutdown: PGOOD and BIAS_EN low at the end" {[near $figures pgood_end 0 0] && [near $figures bias_end 0 0]}
check "shutdown: no state changes" {[near $figures state_changes 0 0]}
check "shutdown: every LS armed" {[near $figures ls_unarmed 0 0]}
check "shutdown: no current figure" {![dict exists $figures iin_ua]}

set figures [run_shutdown shutdown_off.dat {en_park 4 park_bias 6}]
foreach {name cycles miss} {en_park 4 1 park_bias 6 2} {
    check "shutdown off the RTL: $name $cycles cycles, miss $miss" \
        {[near $figures ${name}_cycles $cycles 0] && [near $figures ${name}_miss $miss 0]}
}

check "shutdown without an EN fall fails" {[fails [run_shutdown shutdown_en.dat {} {en {logic 1 {}}}]]}
set figures [run_shutdown shutdown_bias.dat {} {bias_en {logic 1 {}}}]
check "shutdown without a BIAS_EN fall fails" {[fails $figures]}

# state changes against the gated clock (edges at 1.25 ns + n 62.5 ns, high
# for 30 ns) and RST_N (high from 48.75 ns)
set clocked [edge 30]
foreach {label strays expected} {
    "a change 2.5 ns after a clock edge" {[expr {$clocked + 2.5e-9}]} 0
    "a change 5 ns after a clock edge" {[expr {$clocked + 5e-9}]} 1
    "a change 2.5 ns before a clock edge" {[expr {$clocked - 2.5e-9}]} 1
    "a change 0.2 ns before a clock edge, in its time step" {[expr {$clocked - 0.2e-9}]} 0
    "a change 2.5 ns after a falling clock edge" {[expr {$clocked + 32.5e-9}]} 1
    "a change while RST_N is low" {21.25e-9} 0
    "a glitch of 5 ns between clock edges" {[expr {$clocked + 10e-9}] [expr {$clocked + 15e-9}]} 2
} {
    set figures [run_shutdown states.dat [dict create strays [subst $strays]]]
    check "shutdown, $label: state_changes $expected" {[near $figures state_changes $expected 0]}
}

# a flip-flop at 0.85 V crosses half of AVDD when AVDD falls from 1.8 to 1.6 V
set sag [expr {$clocked + 20e-9}]
set changes [dict create \
    avdd [list value [list t "expr {\$t < $sag ? 1.8 : 1.6}"]] \
    ${sequencer_node}en_sync_1) {value {t {return 0.85}}}]
set figures [run_shutdown avdd.dat {} $changes]
check "shutdown, AVDD falling under a flip-flop at 0.85 V: state_changes 1" {[near $figures state_changes 1 0]}

# missing state columns and a garbled flip-flop value fail
set columns [sequence_columns {run 1 wake 0 edges 40}]
set rows [sample_rows [edge 40] $columns]
foreach name {gclk rst_n avdd hs_set ls_set trip} {
    lassign [drop_column [header $columns] $rows $name] reduced smaller
    check "shutdown without a $name column fails" {[fails [run shutdown [write_record state_column.dat $reduced $smaller]]]}
}
set flip_flops [lsearch -all -inline -glob [header $columns] "${sequencer_node}*"]
set reduced [header $columns]
set smaller $rows
foreach name $flip_flops {lassign [drop_column $reduced $smaller $name] reduced smaller}
check "shutdown without a flip-flop column fails" {[fails [run shutdown [write_record no_flip_flops.dat $reduced $smaller]]]}
set renamed [string map [list $sequencer_node v(xdut.xpulse.] [header $columns]]
check "pulse generator nodes are no flip-flop columns" {[fails [run shutdown [write_record other_node.dat $renamed $rows]]]}
set garbled $rows
lset garbled 500 end 1.8x
check "a garbled flip-flop value fails" {[fails [run shutdown [write_record garbled_flip_flop.dat [header $columns] $garbled]]]}

# garbled and missing inputs fail
puts "inputs"
set columns [list time vout il hs pin pout load avdd gclk rst_n hs_set ls_set trip ${sequencer_node}state_0) ${sequencer_node}state_1)]
set rows [steady_rows $five]
lset rows 10 1 garbage
set path [write_record garbled.dat $columns $rows]
check "a garbled value fails" {[fails [run steady $path 4 0.02]]}
set rows [steady_rows $five]
lset rows 10 1 nan
check "a NaN fails" {[fails [run steady [write_record nan.dat $columns $rows] 4 0.02]]}
set rows [steady_rows $five]
lset rows 10 [lrange [lindex $rows 10] 0 end-1]
check "a short line fails" {[fails [run steady [write_record short.dat $columns $rows] 4 0.02]]}
set rows [steady_rows $five]
lset rows 10 [linsert [lindex $rows 10] end 0]
check "a long line fails" {[fails [run steady [write_record long.dat $columns $rows] 4 0.02]]}
lassign [drop_column $columns [steady_rows $five] pout] reduced rows
check "a missing column fails" {[fails [run steady [write_record nocolumn.dat $reduced $rows] 4 0.02]]}
set rows [steady_rows $five]
lset rows 20 0 0.0
check "time running backwards fails" {[fails [run steady [write_record backwards.dat $columns $rows] 4 0.02]]}
check "a missing file fails" {[fails [run steady [file join $work absent.dat] 4 0.02]]}
check "an unknown mode fails" {[fails [run settle [file join $work steady.dat]]]}

finish
