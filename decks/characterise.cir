* ixtrap characterisation: ${title}
* One instance of the cell; every point of the session re-runs it with its own parameters.
${models}
.include ${cells}
.temp ${temp}
* truncation error held tight, so that a coarse step still follows the cell's inner nodes
.option num_threads=1 reltol=1e-4 trtol=1
.param ${params}

* supply of the cell, own source so that its charge can be read
vdut vdut 0 dc ${supply}
vdd vdd 0 dc ${supply}

* stimulus
${stimulus}

* cell and load
${instance}
${load}

.save ${saves}

.control
${control}
.endc
.end
