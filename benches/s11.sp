amethyst-gate input reflection across the band in both modes

vport rfin 0 dc 0 ac 1 portnum 1 z0 50
* ngspice needs a second port, so it terminates a resistor of its own
vdummy dummy 0 dc 0 ac 0 portnum 2 z0 50
rdummy dummy 0 50
.include fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let id_m1 = i(l.xdut.xls.lcoil)
.include bias_check.inc

sp lin 17 2.40g 2.48g
wrdata s11.txt s_1_1

* low gain
alterparam mode=1
reset
op
let id_m1 = i(l.xdut.xls.lcoil)
set point = _lg
.include bias_check.inc
sp lin 17 2.40g 2.48g
wrdata s11_lg.txt s_1_1
.endc
.end
