amethyst-gate input-device current after a 10 us supply ramp

.include ../ip/amethyst_gate.sp
.include fixture.sp
.param vdd=1.2 vdd_mix=1.2

vport port 0 dc 0
rport port rfin 50
xdut rfin out lg vddc vssc amethyst_gate
xmix out vmix vssc mixer_gm

vsup supply 0 pwl(0 0 10u {vdd})
xwire supply vddc supply_wire
xreturn vssc 0 ground_return
vmix vmix 0 pwl(0 0 10u {vdd_mix})
vlg drive 0 0
rlg drive lg 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save l.xdut.xls.lcoil#branch xdut.xcore.x

* 30 us after the ramp gives the true final value
tran 10n 40u 0 20n
meas tran id_m1 find l.xdut.xls.lcoil#branch at=40u
let id_ma = id_m1 * 1000
echo "id_m1_ma = $&id_ma"
if id_m1 < 1e-3
  echo Error: M1 drain current is below 1 mA
end
if id_m1 > 10e-3
  echo Error: M1 drain current is above 10 mA
end
meas tran vds_m1_2us find v(xdut.xcore.x) at=12u

let id = l.xdut.xls.lcoil#branch
wrdata startup.txt id
.endc
.end
