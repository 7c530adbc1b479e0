.param emf_small=6.325m emf_large=112.5m

* one tone at 2.44 GHz, small to 6 ns, then large
venv envelope 0 pwl(0 {emf_small} 6n {emf_small} 6.01n {emf_large} 12n {emf_large})
bport port 0 v=v(envelope)*sin(2*pi*2.44e9*time)
rport port rfin 50
.include ../fixture.sp
.param own_sources=1

* supplies held from the start, because the run starts from the operating point
vsup supply 0 {vdd}
vmix vmix 0 {vdd_mix}
vlg drive 0 {mode*vdd}
ven drive_en 0 {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vssc) v(port) v(xdut.xcore.g1) v(xdut.src) l.xdut.xls.lcoil#branch

* high gain, large step 1.6 dB short of the 1 dB point at tt; the cubic
* term then holds that point, and the model's high-gain iip3 reads about
* 6 dB low, because high-gain compression is not third order
tran 5p 12n 0 5p
meas tran id_m1 find l.xdut.xls.lcoil#branch at=0
.include ../bias_check.inc
let vgate = v(out) - v(vssc)
let vgs = v(xdut.xcore.g1) - v(xdut.src)
let vsource = v(port)
wrdata tone_hg.txt vgate vgs vsource

* low gain
alterparam mode=1
alterparam emf_large=200m
reset
tran 5p 12n 0 5p
meas tran id_m1_lg find l.xdut.xls.lcoil#branch at=0
let id_m1 = id_m1_lg
set point = _lg
.include ../bias_check.inc
let vgate = v(out) - v(vssc)
let vgs = v(xdut.xcore.g1) - v(xdut.src)
let vsource = v(port)
wrdata tone_lg.txt vgate vgs vsource
.endc
