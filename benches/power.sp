amethyst-gate supply power of amplifier and bias after a supply ramp

vport port 0 dc 0
rport port rfin 50
.include fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(supply) i(vsup) l.xdut.xls.lcoil#branch

tran 10n 20u 0 50n
meas tran id_m1 find l.xdut.xls.lcoil#branch at=20u
.include bias_check.inc

* the mixer has its own supply, so vsup feeds amplifier and bias alone
let psup = -v(supply) * i(vsup)
wrdata power.txt psup
.endc
.end
