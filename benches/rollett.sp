amethyst-gate rollett stability factor from 0.5 to 10 GHz

* port 2 sits behind a dc block so that the mixer gate keeps its bias
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
cblock p2 out 100p
.include fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let id_m1 = i(l.xdut.xls.lcoil)
.include bias_check.inc
let mixer_gate = v(out) - v(vssc)
print mixer_gate

sp dec 40 0.5g 10g
wrdata sparams.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
