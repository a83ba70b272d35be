* obwire receiver check: ${cell} pin ${related} behind a series resistor
.include "${models}"
.include "${netlist}"
.temp ${temperature}
.option seed=${seed}
.option method=gear

* SUPPLIES
vpwr vpwr 0 ${vdd}
vgnd vgnd 0 0

* DRIVER AND SIDE INPUTS
vin source 0 pwl(0 ${start} 1n ${start})
rpin source ${related_node} 1k
${side_sources}

* CELL AND LOAD
xdut ${instance_nodes} ${cell}
cload ${output_node} 0 1f
${other_loads}

.control
set num_threads=1
set filetype=binary
${points}
quit
.endc
.end
