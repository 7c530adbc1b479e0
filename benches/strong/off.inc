* en low with lg low at 0 dBm, held 40 ns; M1 is off, so no bias check here
venv envelope 0 pwl(0 0 10n 0 10.5n {emf(0)} 50n {emf(0)})
vlg drive 0 0
ven drive_en 0 0
.include tone.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include probes.inc
save $probes
tran 20p 50n 0 20p
wrdata strong_{$run}.txt $probes
.endc
