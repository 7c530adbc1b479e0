amethyst-gate whole circuit from a supply ramp: idle after a kick, then gain in both modes

* -40 dBm from 11.07 us, a 6.32 mV emf
venv envelope 0 pwl(0 0 11.07u 0 11.071u 6.325m)
bport port 0 v=v(envelope)*sin(2*pi*2.44e9*time)
rport port rfin 50
.include fixture.sp
.param own_sources=1

* supply steps of +20 mV, -40 mV and +20 mV 1 ns apart ring the supply loop,
* and their zero net area leaves no slow recovery at the mixer gate
vsup supply 0 pwl(0 0 10u {vdd} 10.965u {vdd} 10.9651u {vdd+0.02} 10.966u {vdd+0.02}
+ 10.9661u {vdd-0.02} 10.967u {vdd-0.02} 10.9671u {vdd})

vmix vmix 0 pwl(0 0 10u {vdd_mix})
ven drive_en 0 pwl(0 0 10u {vdd})

* mode pin to low gain at 11.11 us
vlg drive 0 pwl(0 0 11.11u 0 11.1101u {vdd})

* 50 ps doublets into rfin and into the drain through the coupling capacitor,
* with no net charge, so that they ring every mode without shifting a bias
ikick_in 0 rfin pwl(0 0 10.985u 0 10.98501u 1m 10.98502u 1m 10.98503u -1m 10.98504u -1m 10.98505u 0)
ikick 0 out pwl(0 0 11u 0 11.00001u 1m 11.00002u 1m 11.00003u -1m 11.00004u -1m 11.00005u 0)

* breakpoints every 10 ps from just before the supply pulse
vtick tick 0 pwl(0 0 10p 1u 20p 0) r=0 td=10.96u
rtick tick 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vssc) v(port) l.xdut.xls.lcoil#branch

tran 10p 11.15u 10.5u 10n
meas tran id_m1 find l.xdut.xls.lcoil#branch at=10.95u
.include bias_check.inc

* low gain, over the gain window
meas tran id_m1_lg avg l.xdut.xls.lcoil#branch from=11.13u to=11.15u
let id_m1 = id_m1_lg
set point = _lg
.include bias_check.inc

let vgate = v(out) - v(vssc)
let vsource = v(port)
let id = l.xdut.xls.lcoil#branch
wrdata whole.txt vgate vsource id
.endc
.end
