amethyst-gate noise figure in both modes from .noise

* noiseless source, whose 290 K noise the figure adds back, because a
* resistor with temp= is given 300.15 K plus that value in ngspice 45
vport port 0 dc 0 ac 1
rport port rfin 50 noisy=0
.include fixture.sp

.control
set num_threads=1
set sqrnoise

op
let id_m1 = i(l.xdut.xls.lcoil)
.include bias_check.inc

* one point with its device terms
noise v(out,vssc) vport lin 1 2.44g 2.44g 1
setplot noise1
print all > noise_terms.txt

* low gain, its figure alone
alterparam mode=1
reset
op
let id_m1 = i(l.xdut.xls.lcoil)
set point = _lg
.include bias_check.inc
noise v(out,vssc) vport lin 1 2.44g 2.44g 1
print inoise_spectrum > noise_lg.txt
.endc
.end
