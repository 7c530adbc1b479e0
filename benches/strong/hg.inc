* high gain from -30 dBm to past its 1 dB point at every corner, 25 ns a
* power from 10 ns, in 2 dB steps around the 1 dB points of -10 to -4 dBm
venv envelope 0 pwl(0 0 10n 0 10.5n {emf(-30)} 35n {emf(-30)} 35.5n {emf(-20)}
+ 60n {emf(-20)} 60.5n {emf(-14)} 85n {emf(-14)} 85.5n {emf(-11)} 110n {emf(-11)}
+ 110.5n {emf(-9)} 135n {emf(-9)} 135.5n {emf(-7)} 160n {emf(-7)} 160.5n {emf(-5)}
+ 185n {emf(-5)} 185.5n {emf(-3)} 210n {emf(-3)})
vlg drive 0 0
ven drive_en 0 {vdd}
.include tone.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include probes.inc
save $probes l.xdut.xls.lcoil#branch
tran 20p 210n 0 20p
meas tran id_m1 find l.xdut.xls.lcoil#branch at=9n
.include ../bias_check.inc
wrdata strong_{$run}.txt $probes
.endc
