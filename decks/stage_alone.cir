* ixtrap stages alone: each path stage as the kit's own cell, ${title}
* Each copy is driven by the input waveform recorded in the composed deck and carries its loads.
${models}
.include ${cells}
.temp ${temp}
.option num_threads=1

* supply and stimulus
${stimulus}

* stage copies
${stages}

.save ${saves}

.control
${control}
.endc
.end
