* obwire sta reference: ${title}
${includes}
.temp ${temperature}
.option seed=${seed}
.option method=gear

* SUPPLIES
vpwr vpwr 0 ${vdd}
vgnd vgnd 0 0

* INPUT
${source}

* DRIVER
${driver}
vdrv ${driver_output} ${root} 0

* WIRE
${wire}

* RECEIVER
${receiver}

.control
set num_threads=1
set filetype=binary
${points}
quit
.endc
.end
