# Wire load by fan-out

# Routed sky130 hd nets carry 0.1 to 0.2 fF/um (met1 and li1 with their
# neighbours). At 0.15 fF/um a net gets 2 fF (about 13 um: the pin escapes
# and via stacks) plus 2 fF for each sink (another 13 um of route, about the
# pin spacing in a placed block of a few hundred cells).
set wire_base_ff 2.0
set wire_sink_ff 2.0
set wire_marker "wire loads by fan-out"
set wire_supply_pins {VGND VNB VPB VPWR}
set wire_output_pins {X Y Q Q_N GCLK COUT SUM HI LO}

proc wire_load_ff {sinks} {
    global wire_base_ff wire_sink_ff
    return [expr {$wire_base_ff + $wire_sink_ff * $sinks}]
}

# pin order of every subcircuit of a kit SPICE file, as cell -> pins
proc kit_pin_orders {kit_path} {
    set orders {}
    set handle [open $kit_path]
    while {[gets $handle line] >= 0} {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
            dict set orders $cell [string trim $pins]
        }
    }
    close $handle
    return $orders
}
