amethyst-gate gain at -22 dBm against -52 dBm, single tone, high gain

* emf for -52 dBm from 11.5 us and -22 dBm from 11.545 us
venv envelope 0 pwl(0 0 11.5u 0 11.501u 1.589m 11.545u 1.589m 11.546u 50.24m)
bport port 0 v=v(envelope)*sin(2*pi*2.44e9*time)
rport port rfin 50
.include fixture.sp

* breakpoints every 20 ps once the tones start
vtick tick 0 pwl(0 0 20p 1u 40p 0) r=0 td=11.49u
rtick tick 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vssc) v(port) l.xdut.xls.lcoil#branch

tran 20p 11.7u 11.4u 10n
meas tran id_m1 find l.xdut.xls.lcoil#branch at=11.45u
.include bias_check.inc

let vgate = v(out) - v(vssc)
let vsource = v(port)
wrdata compression.txt vgate vsource
.endc
.end
