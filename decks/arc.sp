* obwire arc session: ${cell} ${related} to ${output}
.include "${models}"
.include "${netlist}"
.temp ${temperature}
.option seed=${seed}
* Gear integration, because the trapezoidal rule rings in the load current after a fast edge.
.option method=gear

.param vdd_value=${vdd}
.param slew_ramp=100p load=1f v_start=0 v_end=${vdd} t_start=${t_start}
${side_params}

* SUPPLIES
vpwr vpwr 0 {vdd_value}
vgnd vgnd 0 0

* DRIVER AND SIDE INPUTS
vin ${related_node} 0 pwl(0 {v_start} {t_start} {v_start} {t_start+slew_ramp} {v_end})
${side_sources}

* CELL AND LOAD
xdut ${instance_nodes} ${cell}
vload ${output_node} load_node 0
cload load_node 0 {load}
${other_loads}

.control
set num_threads=1
set filetype=binary
${points}
quit
.endc
.end
