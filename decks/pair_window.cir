* ixtrap virtual array: matched pairs of one size and polarity swept in one gate window
* Fields marked with a dollar sign are filled in for each deck by ixtrap.pairs.
${models}
.temp ${temp}
.option num_threads=1
${random}

* gate and drain force lines
vg gn 0 dc 0
vd dn 0 dc ${vds}
${lines}

* each device: drain sense source, gate series source, transistor
${devices}

* sense currents
.save v(gn)
${saves}

.control
set filetype=binary
dc vg ${start} ${stop} ${step}
write window.raw
.endc

.end
