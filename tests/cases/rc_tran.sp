rc lowpass driven by a sine
v1 in 0 dc 0 sin(0.5 0.4 100meg)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.25n 30.5n 10n 0.25n
wrdata rc_tran.txt v(in) v(out)
.endc
.end
