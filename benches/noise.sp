amethyst-gate noise figure in high gain from .noise

.include ../ip/amethyst_gate.sp
.include fixture.sp
.param vdd=1.2 vdd_mix=1.2

* noiseless source, whose 290 K noise the figure adds back, because a
* resistor with temp= is given 300.15 K plus that value in ngspice 45
vport port 0 dc 0 ac 1
rport port rfin 50 noisy=0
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
set sqrnoise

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

* one point with its device terms
noise v(out,vssc) vport lin 1 2.44g 2.44g 1
setplot noise1
print all > noise_terms.txt
.endc
.end
