50 ohm source into a matched 50 ohm load at 290 K
v1 in 0 dc 0 ac 1
r1 in out 50
r2 out 0 50
.temp 16.85
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise
noise v(out) v1 dec 1 1e6 1e9
setplot noise1
wrdata pad_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
