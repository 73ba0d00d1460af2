* ixtrap delvto reference: the array's sizes with the shift given to PSP as delvto
* Its curves are compared with the device array's curves under the same gate-source shift.
${models}
.include ${delvto_lib}
.temp ${temp}
.option num_threads=1

* sizes and shifts
${params}

* force lines as in the device array
vgn gn 0 dc 0
vdn dn 0 dc ${vds}
egp gp 0 gn 0 -1
edp dp 0 dn 0 -1

* nMOS
vsn1 dn dn1 dc 0
xn1 dn1 gn 0 0 delvto_lv_nmos w={w1} l={l1} ng=1 m=1 delvto_v={dvt_n1}
vsn2 dn dn2 dc 0
xn2 dn2 gn 0 0 delvto_lv_nmos w={w2} l={l2} ng=1 m=1 delvto_v={dvt_n2}
vsn3 dn dn3 dc 0
xn3 dn3 gn 0 0 delvto_lv_nmos w={w3} l={l3} ng=1 m=1 delvto_v={dvt_n3}
vsn4 dn dn4 dc 0
xn4 dn4 gn 0 0 delvto_lv_nmos w={w4} l={l4} ng=1 m=1 delvto_v={dvt_n4}
vsn5 dn dn5 dc 0
xn5 dn5 gn 0 0 delvto_lv_nmos w={w5} l={l5} ng=1 m=1 delvto_v={dvt_n5}
vsn6 dn dn6 dc 0
xn6 dn6 gn 0 0 delvto_lv_nmos w={w6} l={l6} ng=1 m=1 delvto_v={dvt_n6}
vsn7 dn dn7 dc 0
xn7 dn7 gn 0 0 delvto_lv_nmos w={w7} l={l7} ng=1 m=1 delvto_v={dvt_n7}
vsn8 dn dn8 dc 0
xn8 dn8 gn 0 0 delvto_lv_nmos w={w8} l={l8} ng=1 m=1 delvto_v={dvt_n8}

* pMOS
vsp1 dp dp1 dc 0
xp1 dp1 gp 0 0 delvto_lv_pmos w={w1} l={l1} ng=1 m=1 delvto_v={dvt_p1}
vsp2 dp dp2 dc 0
xp2 dp2 gp 0 0 delvto_lv_pmos w={w2} l={l2} ng=1 m=1 delvto_v={dvt_p2}
vsp3 dp dp3 dc 0
xp3 dp3 gp 0 0 delvto_lv_pmos w={w3} l={l3} ng=1 m=1 delvto_v={dvt_p3}
vsp4 dp dp4 dc 0
xp4 dp4 gp 0 0 delvto_lv_pmos w={w4} l={l4} ng=1 m=1 delvto_v={dvt_p4}
vsp5 dp dp5 dc 0
xp5 dp5 gp 0 0 delvto_lv_pmos w={w5} l={l5} ng=1 m=1 delvto_v={dvt_p5}
vsp6 dp dp6 dc 0
xp6 dp6 gp 0 0 delvto_lv_pmos w={w6} l={l6} ng=1 m=1 delvto_v={dvt_p6}
vsp7 dp dp7 dc 0
xp7 dp7 gp 0 0 delvto_lv_pmos w={w7} l={l7} ng=1 m=1 delvto_v={dvt_p7}
vsp8 dp dp8 dc 0
xp8 dp8 gp 0 0 delvto_lv_pmos w={w8} l={l8} ng=1 m=1 delvto_v={dvt_p8}

.control
set filetype=binary
${control}
.endc

.end
