# obwire sta check: @{cell} from @{related} to @{output}, four figures a calculator and slew

# A new calculator or input slew makes the next query time the net again, so prima's trace of that
# timing prints between the markers. The pin slew is read first, because an arrival read first after
# read_spef crashes OpenSTA 3.1.0.
proc report_figures {calculator slew} {
    sta::set_delay_calculator $calculator
    set_input_transition $slew [get_ports @{input_port}]
    if {$calculator == "prima"} {
        sta::set_debug ccs_dcalc 3
        sta::set_debug ccs_measure 1
    }
    puts "BEGIN $calculator $slew"
    set lines {}
    foreach edge {rise fall} {
        set pin_slew [get_property [get_pins u_drv/@{output}] slew_max_$edge]
        set pin_arrival [get_property [get_pins u_drv/@{output}] arrival_max_$edge]
        set far_arrival [get_property [get_pins u_rcv/@{receiver_pin}] arrival_max_$edge]
        set far_slew [get_property [get_pins u_rcv/@{receiver_pin}] slew_max_$edge]
        lappend lines "FIGURE $calculator $slew $edge $pin_arrival $pin_slew $far_arrival $far_slew"
    }
    sta::set_debug ccs_dcalc 0
    sta::set_debug ccs_measure 0
    foreach line $lines {
        puts $line
    }
    puts "END $calculator $slew"
}

# POINTS
@{points}
