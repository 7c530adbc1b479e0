* en low with lg low at 0 dBm; M1 is off, so no bias check here
venv envelope 0 pwl(0 0 10n 0 10.5n {emf(0)} 40n {emf(0)})
vlg drive 0 0
ven drive_en 0 0
.include tone.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include probes.inc
save $probes
tran 20p 40n 0 20p
wrdata strong_off.txt $probes
.endc
