* high gain from -30 dBm to 3 dB beyond its 1 dB point, 25 ns a power from 10 ns
venv envelope 0 pwl(0 0 10n 0 10.5n {emf(-30)} 35n {emf(-30)} 35.5n {emf(-20)}
+ 60n {emf(-20)} 60.5n {emf(-16)} 85n {emf(-16)} 85.5n {emf(-13)} 110n {emf(-13)}
+ 110.5n {emf(-10)} 135n {emf(-10)} 135.5n {emf(-7)} 160n {emf(-7)})
vlg drive 0 0
ven drive_en 0 {vdd}
.include tone.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include probes.inc
save $probes l.xdut.xls.lcoil#branch
tran 20p 160n 0 20p
meas tran id_m1 find l.xdut.xls.lcoil#branch at=9n
.include ../bias_check.inc
wrdata strong_hg.txt $probes
.endc
