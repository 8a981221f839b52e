#!/usr/bin/env tclsh
# sequencer reset test in Icarus

set root [file normalize [file join [file dirname [info script]] ..]]
set work [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $work
set image [file join $work sequencer_reset_tb.vvp]

# compile and run; any failure to do either exits non-zero
puts "compiling the reset test"
exec iverilog -g2012 -o $image [file join $root rtl sequencer.sv] \
    [file join $root tests rtl sequencer_reset_tb.sv] >@ stdout 2>@ stderr
puts "running the reset test"
set output [exec vvp -n $image 2>@ stderr]
puts $output

if {![regexp -line {^unknown_outputs = (\d+)$} $output -> unknown]} {
    puts stderr "logic.tcl: the reset test printed no count of unknown outputs"
    exit 1
}
