* ixtrap path deck of designs/paths.v: ${title}
* Cells carry a gate series source on every transistor, valued by the instance's dvt_ parameters.
${models}
.include ${cells}
.temp ${temp}
.option num_threads=1

* supply and stimulus
${stimulus}

* wire capacitance of the path nets
${wires}

* cell instances
${instances}

.save ${saves}

.control
${control}
.endc
.end
