* one high-gain hold at pin dBm from the operating point, which the run may
* preset with .ic; the impedance at ls2 and vcg gives their time constants
.param pin=-10 stop=60n
venv envelope 0 pwl(0 0 0.5n {emf(pin)})
vlg drive 0 0
ven drive_en 0 {vdd}
.include tone.inc
.csparam stop_time = {stop}
.csparam tick_time = {tick}

* for the ac runs alone
iprobe_ls2 0 xdut.xcore.ls2 dc 0 ac 0
iprobe_vcg 0 xdut.xcore.vcg dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include probes.inc

* 1 MHz lies well below every pole but the hold networks'
alter iprobe_ls2 ac = 1
ac lin 1 1meg 1meg
wrdata strong_{$run}_ls2.txt v(xdut.xcore.ls2) v(xdut.xcore.mid)
alter iprobe_ls2 ac = 0
alter iprobe_vcg ac = 1
ac lin 1 1meg 1meg
wrdata strong_{$run}_vcg.txt v(xdut.xcore.vcg)

save $probes l.xdut.xls.lcoil#branch
tran $&tick_time $&stop_time 0 $&tick_time
let id_m1 = l.xdut.xls.lcoil#branch[0]
set point = _hold
.include ../bias_check.inc
wrdata strong_{$run}.txt $probes
.endc
