* ixtrap cell states: ${title}
* One instance per state or pin, each with its own supply source so that its current can be read.
${models}
.include ${cells}
.temp ${temp}
.option num_threads=1

vdd vdd 0 dc ${supply}

* sources
${sources}

* instances
${instances}

* loads
${loads}

.control
${control}
.endc
.end
