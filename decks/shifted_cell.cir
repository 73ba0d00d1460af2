* ixtrap shifted-cell check: ${title}
* Every arc drives a pair: the shifted cell and the same cell built with delvto, with equal shifts.
${models}
.include ${shifted_cells}
.include ${delvto_cells}
.include ${delvto_lib}
.temp ${temp}
.option num_threads=1

* supply and stimulus
${stimulus}

* instance pairs
${instances}

* output loads
${loads}

.save ${saves}

.control
${control}
.endc
.end
