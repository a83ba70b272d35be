* obwire prima reference: ${cell} on a lumped load
.lib "${models}" ${process}
.include "${netlist}"
.temp ${temperature}
.option seed=${seed}
.option method=gear

.param vdd_value=${vdd}
.param slew_ramp=100p load=75f t_start=${t_start}
.param ${levels}

* SUPPLIES
vpwr vpwr 0 {vdd_value}
vgnd vgnd 0 0

* INPUTS
${sources}

* CELL AND LOAD
xdut ${instance_nodes} ${cell}
cload ${output_node} 0 {load}

.control
set num_threads=1
set filetype=binary
${points}
quit
.endc
.end
