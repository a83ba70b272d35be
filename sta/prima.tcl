# obwire prima check: @{cell} from @{related} on @{load} pF
read_liberty @{liberty}
read_verilog @{verilog}
link_design @{design}
read_spef @{spef}
set_cmd_units -time ns -capacitance pF

# The calculators live in the sta namespace and are not exported.
proc report_point {calculator edge output_edge slew} {
    sta::set_delay_calculator $calculator
    set_input_transition $slew [get_ports @{related}]
    puts "POINT $calculator @{related} $edge $output_edge $slew"
    report_checks -unconstrained -${edge}_from [get_ports @{related}] -${output_edge}_to [get_ports @{output}] \
        -fields {capacitance slew} -digits 6
}

# POINTS
@{points}
