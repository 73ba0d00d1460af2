* ixtrap constraint search: ${title}
* Every flip-flop is one probe of a search, with its own clock, data and reset sources.
${models}
.include ${cells}
.temp ${temp}
.option num_threads=1 trtol=1

* supply and stimulus
${stimulus}

* flip-flops
${instances}

* output loads
${loads}

* starting states
${states}

.save ${saves}

.control
${control}
.endc
.end
