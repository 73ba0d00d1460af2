* ixtrap device array: eight sizes of sg13_lv_nmos and sg13_lv_pmos
* Fields marked with a dollar sign are filled in for each corner by ixtrap.devices.
${models}
.temp ${temp}
.option num_threads=1

* sizes and gate shifts
${params}

* gate and drain force lines
vgn gn 0 dc 0
vdn dn 0 dc ${vds}

* pMOS lines follow the nMOS lines, negated
egp gp 0 gn 0 -1
edp dp 0 dn 0 -1

* nMOS: drain sense source, gate series source (internal gate below the terminal by the shift)
vsn1 dn dn1 dc 0
vgn1 gn gn1 dc {dvt_n1}
xn1 dn1 gn1 0 0 sg13_lv_nmos w={w1} l={l1} ng=1 m=1
vsn2 dn dn2 dc 0
vgn2 gn gn2 dc {dvt_n2}
xn2 dn2 gn2 0 0 sg13_lv_nmos w={w2} l={l2} ng=1 m=1
vsn3 dn dn3 dc 0
vgn3 gn gn3 dc {dvt_n3}
xn3 dn3 gn3 0 0 sg13_lv_nmos w={w3} l={l3} ng=1 m=1
vsn4 dn dn4 dc 0
vgn4 gn gn4 dc {dvt_n4}
xn4 dn4 gn4 0 0 sg13_lv_nmos w={w4} l={l4} ng=1 m=1
vsn5 dn dn5 dc 0
vgn5 gn gn5 dc {dvt_n5}
xn5 dn5 gn5 0 0 sg13_lv_nmos w={w5} l={l5} ng=1 m=1
vsn6 dn dn6 dc 0
vgn6 gn gn6 dc {dvt_n6}
xn6 dn6 gn6 0 0 sg13_lv_nmos w={w6} l={l6} ng=1 m=1
vsn7 dn dn7 dc 0
vgn7 gn gn7 dc {dvt_n7}
xn7 dn7 gn7 0 0 sg13_lv_nmos w={w7} l={l7} ng=1 m=1
vsn8 dn dn8 dc 0
vgn8 gn gn8 dc {dvt_n8}
xn8 dn8 gn8 0 0 sg13_lv_nmos w={w8} l={l8} ng=1 m=1

* pMOS: drain sense source, gate series source (internal gate above the terminal by the shift)
vsp1 dp dp1 dc 0
vgp1 gp1 gp dc {dvt_p1}
xp1 dp1 gp1 0 0 sg13_lv_pmos w={w1} l={l1} ng=1 m=1
vsp2 dp dp2 dc 0
vgp2 gp2 gp dc {dvt_p2}
xp2 dp2 gp2 0 0 sg13_lv_pmos w={w2} l={l2} ng=1 m=1
vsp3 dp dp3 dc 0
vgp3 gp3 gp dc {dvt_p3}
xp3 dp3 gp3 0 0 sg13_lv_pmos w={w3} l={l3} ng=1 m=1
vsp4 dp dp4 dc 0
vgp4 gp4 gp dc {dvt_p4}
xp4 dp4 gp4 0 0 sg13_lv_pmos w={w4} l={l4} ng=1 m=1
vsp5 dp dp5 dc 0
vgp5 gp5 gp dc {dvt_p5}
xp5 dp5 gp5 0 0 sg13_lv_pmos w={w5} l={l5} ng=1 m=1
vsp6 dp dp6 dc 0
vgp6 gp6 gp dc {dvt_p6}
xp6 dp6 gp6 0 0 sg13_lv_pmos w={w6} l={l6} ng=1 m=1
vsp7 dp dp7 dc 0
vgp7 gp7 gp dc {dvt_p7}
xp7 dp7 gp7 0 0 sg13_lv_pmos w={w7} l={l7} ng=1 m=1
vsp8 dp dp8 dc 0
vgp8 gp8 gp dc {dvt_p8}
xp8 dp8 gp8 0 0 sg13_lv_pmos w={w8} l={l8} ng=1 m=1

.control
set filetype=binary
${control}
.endc

.end
