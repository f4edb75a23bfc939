# Comparator clock gate

namespace eval ::comparator_gate {

    # Find the pin or input port that drives the net of a pin
    proc driver {pin} {
        set drivers [sta::net_driver_pins [get_nets -of_objects $pin]]
        if {[llength $drivers] != 1} {
            error "comparator gate: [get_full_name $pin] has [llength $drivers] drivers"
        }
        return [lindex $drivers 0]
    }

    # Tell a buffer (0) from an inverter (1) and any other cell (-1)
    proc inversion {instance} {
        set cell [get_lib_cells -of_objects $instance]
        if {[get_property $cell is_buffer]} { return 0 }
        if {[get_property $cell is_inverter]} { return 1 }
        return -1
    }

    proc inputs {instance} {
        return [get_pins -of_objects $instance -filter "direction == input"]
    }

    # Follow buffers and inverters back from a driver to the first other cell or port, counting inversions
    proc trace_back {source} {
        set inverted 0
        while {![sta::Pin_is_top_level_port $source]} {
            set instance [get_cells -of_objects $source]
            set step [inversion $instance]
            if {$step < 0} break
            set inverted [expr {$inverted ^ $step}]
            set source [driver [lindex [inputs $instance] 0]]
        }
        return [list $source $inverted]
    }

    # Find the gate that drives clk_cmp
    # It returns the clock pin, the enable pin, and the edges of clk at the clock pin on which the gate opens and
    # closes. Buffers and inverters are passed on both sides, so the search holds after resizing, port buffering
    # and clock tree synthesis.
    proc find {} {
        set drivers {}
        foreach pin [get_fanin -to [get_ports clk_cmp] -pin_levels 1] {
            if {![sta::Pin_is_top_level_port $pin]} { lappend drivers $pin }
        }
        if {[llength $drivers] != 1} {
            error "comparator gate: clk_cmp has [llength $drivers] drivers"
        }
        lassign [trace_back [lindex $drivers 0]] source
        if {[sta::Pin_is_top_level_port $source]} {
            error "comparator gate: clk_cmp follows port [get_full_name $source] through no gate"
        }
        set gate [get_cells -of_objects $source]

        # Tell the clock input from the enable
        set gate_inputs [inputs $gate]
        if {[llength $gate_inputs] != 2} {
            error "comparator gate: [get_full_name $gate] has [llength $gate_inputs] inputs, not 2"
        }
        set clock_pins {}
        set enable_pins {}
        foreach pin $gate_inputs {
            lassign [trace_back [driver $pin]] origin inverted
            if {[sta::Pin_is_top_level_port $origin] && [get_full_name $origin] eq "clk"} {
                lappend clock_pins $pin
                set clock_inverted $inverted
            } else {
                lappend enable_pins $pin
            }
        }
        if {[llength $clock_pins] != 1 || [llength $enable_pins] != 1} {
            error "comparator gate: [get_full_name $gate] does not have one input from clk and one enable"
        }

        # Place the opening edge at the clock pin
        # clk_cmp pulses while clk is low, so the gate opens on the falling edge of clk at the port.
        if {$clock_inverted} {
            set edges {rise fall}
        } else {
            set edges {fall rise}
        }
        return [list [lindex $clock_pins 0] [lindex $enable_pins 0] {*}$edges]
    }
}
