* emf for p dBm incident on 50 ohm
.func emf(p) {2*sqrt(0.1*pwr(10, p/10))}

bport port 0 v=v(envelope)*sin(2*pi*2.44e9*time)
rport port rfin 50
.include ../fixture.sp
.param own_sources=1

* supplies held from the start, because each staircase starts from the
* operating point
vsup supply 0 {vdd}
vmix vmix 0 {vdd_mix}

* a breakpoint every tick, 20 ps unless a deck sets its own
.param tick=20p
vtick tick 0 pwl(0 0 {tick} 1u {2*tick} 0) r=0 td=0
rtick tick 0 1k
