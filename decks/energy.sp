* obwire energy reference: ${name} under an ideal ramp of ${swing} V
.option seed=${seed}

* SOURCE
vin ${root} 0 pwl(0 0 1p ${swing})

* NETWORK
${elements}

.control
set num_threads=1
${points}
quit
.endc
.end
