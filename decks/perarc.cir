* ixtrap per-arc Monte Carlo: ${title}
* One shifted instance of the cell; every corner re-runs it with its own sources, load, window, step and, for
* the flip-flop, nodesets.
${models}
.include ${cells}
.temp ${temp}
* truncation error held tight, so that a coarse step still follows the cell's inner nodes
.option num_threads=1 ${options}
${params}
* supply
vdd vdd 0 dc ${supply}

* stimulus
${stimulus}

* cell and loads
${instance}
${loads}

.save ${saves}

.control
${control}
.endc
.end
