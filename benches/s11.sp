amethyst-gate input reflection across the band in high gain

.include ../ip/amethyst_gate.sp
.include fixture.sp
.param vdd=1.2 vdd_mix=1.2

vport rfin 0 dc 0 ac 1 portnum 1 z0 50
* ngspice needs a second port, so it terminates a resistor of its own
vdummy dummy 0 dc 0 ac 0 portnum 2 z0 50
rdummy dummy 0 50
xdut rfin out lg vddc vssc amethyst_gate
xmix out vmix vssc mixer_gm

vsup supply 0 {vdd}
xwire supply vddc supply_wire
xreturn vssc 0 ground_return
vmix vmix 0 {vdd_mix}
vlg drive 0 0
rlg drive lg 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let id_m1 = i(l.xdut.xls.lcoil)
let id_ma = id_m1 * 1000
echo "id_m1_ma = $&id_ma"
if id_m1 < 1e-3
  echo Error: M1 drain current is below 1 mA
end
if id_m1 > 10e-3
  echo Error: M1 drain current is above 10 mA
end

sp lin 17 2.40g 2.48g
wrdata s11.txt s_1_1
.endc
.end
