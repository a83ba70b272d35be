* obwire truth table: ${cell}
.include "${models}"
.include "${netlist}"
.temp ${temperature}
.option seed=${seed}

* SUPPLIES
vpwr vpwr 0 ${vdd}
vgnd vgnd 0 0

* ONE INSTANCE PER INPUT VECTOR
${instances}

.control
set num_threads=1
set filetype=binary
op
write truth.raw ${vectors}
quit
.endc
.end
