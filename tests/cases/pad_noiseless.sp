noiseless 50 ohm source into a matched 50 ohm load at 290 K, with device terms
v1 in 0 dc 0 ac 1
r1 in out 50 noisy=0
r2 out mid 30
r3 mid 0 20
.temp 16.85
.control
set num_threads=1
set sqrnoise
noise v(out) v1 lin 1 1e9 1e9 1
setplot noise1
print all > pad_noiseless.txt
.endc
.end
