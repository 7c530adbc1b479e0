amethyst-gate gain at -22 dBm against -52 dBm, single tone, high gain

.include ../ip/amethyst_gate.sp
.include fixture.sp
.param vdd=1.2 vdd_mix=1.2

* emf envelope: -52 dBm from 11.5 us, -22 dBm from 11.545 us
venv envelope 0 pwl(0 0 11.5u 0 11.501u 1.589m 11.545u 1.589m 11.546u 50.24m)
bport port 0 v=v(envelope)*sin(2*pi*2.44e9*time)
rport port rfin 50
xdut rfin out lg vddc vssc amethyst_gate
xmix out vmix vssc mixer_gm

vsup supply 0 pwl(0 0 10u {vdd})
xwire supply vddc supply_wire
xreturn vssc 0 ground_return
vmix vmix 0 pwl(0 0 10u {vdd_mix})
vlg drive 0 0
rlg drive lg 1k

* breakpoints every 20 ps once the tones start
vtick tick 0 pwl(0 0 20p 1u 40p 0) r=0 td=11.49u
rtick tick 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vssc) v(port) l.xdut.xls.lcoil#branch

tran 20p 11.7u 11.4u 10n
meas tran id_m1 find l.xdut.xls.lcoil#branch at=11.45u
let id_ma = id_m1 * 1000
echo "id_m1_ma = $&id_ma"
if id_m1 < 1e-3
  echo Error: M1 drain current is below 1 mA
end
if id_m1 > 10e-3
  echo Error: M1 drain current is above 10 mA
end

let vgate = v(out) - v(vssc)
let vsource = v(port)
wrdata compression.txt vgate vsource
.endc
.end
