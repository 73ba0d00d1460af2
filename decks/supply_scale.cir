* ixtrap supply scale: a chain of three sg13g2_nand2_1 at one supply
* The middle stage's delay sets the clock edge, window and first step of the path decks at that supply.
${models}
.include ${cells}
.temp ${temp}
.option num_threads=1

vdd vdd 0 dc ${supply}
vin in 0 pwl(0 0 ${rise_start} 0 ${rise_end} ${supply} ${fall_start} ${supply} ${fall_end} 0)

* nand2 chain, B inputs high
x1 n1 in vdd vdd 0 sg13g2_nand2_1
x2 n2 n1 vdd vdd 0 sg13g2_nand2_1
x3 n3 n2 vdd vdd 0 sg13g2_nand2_1

.control
tran ${step} ${stop}
meas tran fall trig v(n1) val=${half} rise=1 targ v(n2) val=${half} fall=1
meas tran rise trig v(n1) val=${half} fall=1 targ v(n2) val=${half} rise=1
.endc
.end
