* obwire pi playback: ${title}
${includes}
.temp ${temperature}
.option seed=${seed}
.option method=gear

* SUPPLIES
vpwr vpwr 0 ${vdd}
vgnd vgnd 0 0

* SOURCES
${sources}

* DRIVERS
${drivers}

* WIRES
${wires}

.control
set num_threads=1
set filetype=binary
${points}
quit
.endc
.end
