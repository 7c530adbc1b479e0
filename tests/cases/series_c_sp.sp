series capacitor of 100 ohm reactance at 1 GHz between two 50 ohm ports
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 0 portnum 2 z0 50
c1 in out 1.5915494e-12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 5 0.5g 2.5g
wrdata series_c_sp.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
