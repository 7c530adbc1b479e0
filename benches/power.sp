amethyst-gate supply power of amplifier and bias after a supply ramp

.include ../ip/amethyst_gate.sp
.include fixture.sp
.param vdd=1.2 vdd_mix=1.2

vport port 0 dc 0
rport port rfin 50
xdut rfin out lg vddc vssc amethyst_gate
xmix out vmix vssc mixer_gm

* the mixer has its own supply, so vsup feeds amplifier and bias alone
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
save v(supply) i(vsup) l.xdut.xls.lcoil#branch

tran 10n 20u 0 50n
meas tran id_m1 find l.xdut.xls.lcoil#branch at=20u
let id_ma = id_m1 * 1000
echo "id_m1_ma = $&id_ma"
if id_m1 < 1e-3
  echo Error: M1 drain current is below 1 mA
end
if id_m1 > 10e-3
  echo Error: M1 drain current is above 10 mA
end

let psup = -v(supply) * i(vsup)
wrdata power.txt psup
.endc
.end
