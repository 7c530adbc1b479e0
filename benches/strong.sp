amethyst-gate strong input: power staircase in high gain, low gain and powered down

* emf for p dBm incident on 50 ohm
.func emf(p) {2*sqrt(0.1*pwr(10, p/10))}

* holds of 30 ns up to -20 dBm and 40 ns above, each read in its last 15 ns;
* high gain from 11 us, low gain from 11.45 us, en low from 12.03 us
venv envelope 0 pwl(0 0 11u 0 11.001u {emf(-30)} 11.03u {emf(-30)} 11.031u {emf(-25)}
+ 11.06u {emf(-25)} 11.061u {emf(-20)} 11.09u {emf(-20)} 11.091u {emf(-18)} 11.13u {emf(-18)}
+ 11.131u {emf(-17)} 11.17u {emf(-17)} 11.171u {emf(-16)} 11.21u {emf(-16)} 11.211u {emf(-15)}
+ 11.25u {emf(-15)} 11.251u {emf(-14)} 11.29u {emf(-14)} 11.291u {emf(-13)} 11.33u {emf(-13)}
+ 11.331u {emf(-12)} 11.37u {emf(-12)} 11.371u {emf(-11)} 11.41u {emf(-11)} 11.411u {emf(-10)}
+ 11.45u {emf(-10)} 11.451u {emf(-30)} 11.49u {emf(-30)} 11.491u {emf(-20)} 11.52u {emf(-20)}
+ 11.521u {emf(-12)} 11.55u {emf(-12)} 11.551u {emf(-9)} 11.59u {emf(-9)} 11.591u {emf(-8)}
+ 11.63u {emf(-8)} 11.631u {emf(-7)} 11.67u {emf(-7)} 11.671u {emf(-6)} 11.71u {emf(-6)}
+ 11.711u {emf(-5)} 11.75u {emf(-5)} 11.751u {emf(-4)} 11.79u {emf(-4)} 11.791u {emf(-3)}
+ 11.83u {emf(-3)} 11.831u {emf(-2)} 11.87u {emf(-2)} 11.871u {emf(-1)} 11.91u {emf(-1)}
+ 11.911u {emf(0)} 11.95u {emf(0)} 11.951u {emf(2)} 11.99u {emf(2)} 11.991u {emf(5)}
+ 12.03u {emf(5)} 12.031u {emf(0)} 12.23u {emf(0)})
bport port 0 v=v(envelope)*sin(2*pi*2.44e9*time)
rport port rfin 50
.include fixture.sp
.param own_sources=1

vsup supply 0 pwl(0 0 10u {vdd})
vmix vmix 0 pwl(0 0 10u {vdd_mix})

* lg high for the low-gain staircase, and low again with en low, where the
* switch node is held by its rhigh alone
vlg drive 0 pwl(0 0 11.45u 0 11.451u {vdd} 12.03u {vdd} 12.031u 0)
ven drive_en 0 pwl(0 0 10u {vdd} 12.03u {vdd} 12.031u 0)

* gear keeps the low-gain steps from 0 dBm up from stopping on a timestep
* too small, which they do at reltol=1e-3 with either method
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(envelope) v(drive) v(drive_en) v(port) v(out) l.xdut.xls.lcoil#branch
+ v(xdut.xcore.x) v(xdut.xcore.g1) v(xdut.src) v(vssc) v(xdut.drn) v(xdut.xcore.vcg)
+ v(xdut.xcore.x3) v(xdut.ibias) v(xdut.xcore.s3) v(xdut.xcore.ls2) v(lg) v(vddc)
+ v(xdut.xbias.nbias) v(xdut.xbias.pbias) v(xdut.xbias.degen) v(xdut.xbias.start)

tran 20p 12.23u 10.9u 10n
meas tran id_m1 find l.xdut.xls.lcoil#branch at=10.95u
.include bias_check.inc

wrdata strong.txt v(envelope) v(drive) v(drive_en) v(port) v(out)
+ v(xdut.xcore.x) v(xdut.xcore.g1) v(xdut.src) v(vssc) v(xdut.drn) v(xdut.xcore.vcg)
+ v(xdut.xcore.x3) v(xdut.ibias) v(xdut.xcore.s3) v(xdut.xcore.ls2) v(lg) v(vddc)
+ v(xdut.xbias.nbias) v(xdut.xbias.pbias) v(xdut.xbias.degen) v(xdut.xbias.start)
.endc
.end
