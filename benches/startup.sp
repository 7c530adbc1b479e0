amethyst-gate input-device current after a 10 us supply ramp

vport port 0 dc 0
rport port rfin 50
.include fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save l.xdut.xls.lcoil#branch xdut.xcore.x

* 30 us after the ramp gives the true final value
tran 10n 40u 0 20n
meas tran id_m1 find l.xdut.xls.lcoil#branch at=40u
.include bias_check.inc
meas tran vds_m1_2us find v(xdut.xcore.x) at=12u

let id = l.xdut.xls.lcoil#branch
wrdata startup.txt id
.endc
.end
