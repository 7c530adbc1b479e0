.include ../../ip/coil.sp
.include ../board.sp
.param mode=0

* the amplifier of amethyst_gate.sp with its drain brought out
vport port 0 dc 0 ac 1
rport port rfin 50 noisy=0
xlg rfin rf coil l=4.4n
xls src vssc coil l=0.95n
xld drn vddc coil l=2.5n
xcore rf src drn out lg en vddc vssc ibias lna_core
xbias ibias ibias2 imix en vddc vssc lna_bias
xmix out vmix vssc mixer_gm

* ac short at the drain, open until rshort is lowered
vshort drn shorted dc 0
rshort shorted bypass 1e12
cshort bypass vssc 1u

* test current into the drain, off until its ac is raised
itest vssc drn dc 0 ac 0

vsup supply 0 {vdd}
xwire supply vddc supply_wire
xreturn vssc 0 ground_return
vmix vmix 0 {vdd_mix}
vlg drive 0 {mode*vdd}
rlg drive lg 1k
ven drive_en 0 {vdd}
ren drive_en en 1k

* op start as in the fixture
.options noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise

foreach level 0 1
  alterparam mode=$level
  reset
  if $level = 0
    set name = hg
  else
    set name = lg
    set point = _lg
  end

  op
  let id_m1 = i(l.xls.lcoil)
.include ../bias_check.inc

  * input network
  ac lin 51 2.19g 2.69g
  let zin = v(rfin) / (-i(vport))
  let s11 = (zin - 50) / (zin + 50)
  let iin = -i(vport)
  let vgs = v(xcore.g1) - v(src)
  wrdata input_{$name}.txt s11 iin vgs

  * transconductance into an ac short
  alter @rshort[resistance] = 1e-3
  ac lin 51 2.19g 2.69g
  let gm = i(vshort) / (v(xcore.g1) - v(src))
  wrdata gm_{$name}.txt gm
  alter @rshort[resistance] = 1e12

  * output network from a test current, rfin terminated
  alter @vport[acmag] = 0
  alter @itest[acmag] = 1
  ac lin 51 2.19g 2.69g
  let zdd = v(drn) - v(vssc)
  let coupling = (v(out) - v(vssc)) / (v(drn) - v(vssc))
  wrdata output_{$name}.txt zdd coupling
  alter @itest[acmag] = 0
  alter @vport[acmag] = 1

  noise v(out,vssc) vport lin 1 2.44g 2.44g 1
  print all > noise_{$name}.txt
end
.endc
