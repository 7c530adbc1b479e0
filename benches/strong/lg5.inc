* low gain at +5 dBm, apart because it needs the corner's reltol
venv envelope 0 pwl(0 0 10n 0 10.5n {emf(5)} 40n {emf(5)})
vlg drive 0 {vdd}
ven drive_en 0 {vdd}
.include tone.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include probes.inc
save $probes l.xdut.xls.lcoil#branch
tran 20p 40n 0 20p
meas tran id_m1 find l.xdut.xls.lcoil#branch at=9n
set point = _lg
.include ../bias_check.inc
wrdata strong_{$run}.txt $probes
.endc
