* low gain to high gain under a steady tone at the switch-back level: lg
* falls at fall, and ls2 restarts from vss while the hold recharges cs
.param switchback=-20 fall=10n stop=510n
venv envelope 0 pwl(0 0 0.5n {emf(switchback)})
vlg drive 0 pwl(0 {vdd} {fall} {vdd} {fall+0.1n} 0)
ven drive_en 0 {vdd}
.include tone.inc
.csparam stop_time = {stop}
.csparam tick_time = {tick}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include probes.inc
save $change_probes l.xdut.xls.lcoil#branch
tran $&tick_time $&stop_time 0 $&tick_time
let id_m1 = l.xdut.xls.lcoil#branch[0]
set point = _lg
.include ../bias_check.inc
wrdata strong_{$run}.txt $change_probes
.endc
