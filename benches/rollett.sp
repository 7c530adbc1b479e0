amethyst-gate rollett stability factor from 0.5 to 10 GHz

.include ../ip/amethyst_gate.sp
.include fixture.sp
.param vdd=1.2 vdd_mix=1.2

* port 2 sits behind a dc block so that the mixer gate keeps its bias
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 p2 0 dc 0 ac 0 portnum 2 z0 50
cblock p2 out 100p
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
let mixer_gate = v(out) - v(vssc)
print mixer_gate

sp dec 40 0.5g 10g
wrdata sparams.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
