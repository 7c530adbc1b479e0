amethyst-gate whole circuit through power-down and wake-up in both modes: standby current, wake-up settling, gain before and after

* -40 dBm in two windows of the same shape, before power-down and after the
* last wake-up, with no breakpoint train, so both see the same step control
venv envelope 0 pwl(0 0 10.48u 0 10.481u 6.325m 10.55u 6.325m 10.551u 0
+ 37.48u 0 37.481u 6.325m 37.55u 6.325m 37.551u 0)
bport port 0 v=v(envelope)*sin(2*pi*2.44e9*time)
rport port rfin 50
.include fixture.sp
.param own_sources=1

vsup supply 0 pwl(0 0 10u {vdd})
vmix vmix 0 pwl(0 0 10u {vdd_mix})

* en down at 10.7 us in high gain, lg up at 15.1 us while en is low, en up
* at 19.6 us into low gain, down at 27.6 us, lg down at 28.5 us, en up at
* 29.5 us into high gain; every edge 1 ns through the pins' 1 kohm
ven drive_en 0 pwl(0 0 10u {vdd} 10.7u {vdd} 10.701u 0 19.6u 0 19.601u {vdd}
+ 27.6u {vdd} 27.601u 0 29.5u 0 29.501u {vdd})
vlg drive 0 pwl(0 0 15.1u 0 15.101u {vdd} 28.5u {vdd} 28.501u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vssc) v(port) i(vsup) l.xdut.xls.lcoil#branch

tran 10p 37.6u 10u 10n
meas tran id_m1 find l.xdut.xls.lcoil#branch at=10.45u
.include bias_check.inc

* en low leaves m1 off, so the check is taken again after each wake-up
meas tran id_m1_lg find l.xdut.xls.lcoil#branch at=27.5u
let id_m1 = id_m1_lg
set point = _lg
.include bias_check.inc

meas tran id_m1_wake find l.xdut.xls.lcoil#branch at=37.4u
let id_m1 = id_m1_wake
set point = _wake
.include bias_check.inc

let vgate = v(out) - v(vssc)
let vsource = v(port)
let id = l.xdut.xls.lcoil#branch
let isup = -i(vsup)
wrdata powerdown.txt vgate vsource id isup
.endc
.end
