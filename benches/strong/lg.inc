* low gain from -30 to 0 dBm, 25 ns a power from 10 ns, and 0 dBm held
* 40 ns for the drift check of its binding hold
venv envelope 0 pwl(0 0 10n 0 10.5n {emf(-30)} 35n {emf(-30)} 35.5n {emf(-15)}
+ 60n {emf(-15)} 60.5n {emf(-8)} 85n {emf(-8)} 85.5n {emf(-5)} 110n {emf(-5)}
+ 110.5n {emf(-2)} 135n {emf(-2)} 135.5n {emf(0)} 175n {emf(0)})
vlg drive 0 {vdd}
ven drive_en 0 {vdd}
.include tone.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include probes.inc
save $probes l.xdut.xls.lcoil#branch
tran 20p 175n 0 20p
meas tran id_m1 find l.xdut.xls.lcoil#branch at=9n
set point = _lg
.include ../bias_check.inc
wrdata strong_{$run}.txt $probes
.endc
