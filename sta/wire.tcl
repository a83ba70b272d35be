# obwire wire testbench: @{driver} drives @{net} into @{receiver}
@{libraries}
read_verilog @{verilog}
link_design @{design}
set_cmd_units -time ns -capacitance pF
set_input_transition @{slew} [get_ports @{input_port}]

# LIBRARIES
# OpenSTA links a cell from the first library that holds it and times it from the last one.
foreach cell [get_lib_cells */@{driver}] {
    puts "HOLDS [get_property $cell filename]"
}
puts "LINKED [get_property [get_lib_cells -of_objects [get_cells u_drv]] filename]"

proc report_driver {stage} {
    set arc [get_timing_edges -from u_drv/@{input} -to u_drv/@{output}]
    foreach edge {rise fall} {
        puts "DELAY $stage $edge [get_property $arc delay_max_$edge]"
    }
}

# BARE DRIVER
report_driver before

# WIRE
read_spef @{spef}
puts "ANNOTATION"
report_parasitic_annotation -report_unannotated
puts "NET"
report_net -digits 6 @{net}
report_driver after
