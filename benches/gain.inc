* ac 2 behind 50 ohm is 1 V incident at the port
vport port 0 dc 0 ac 2
rport port rfin 50
.include fixture.sp

* probes: copies of one finger of m1, m3 and the mirror's ibias output, and of
* m2 and m3c, driven from the amplifier's nodes, because the extracted blocks
* renumber their devices
.subckt probe_nmos d g s b w=1u l=0.13u ng=1
ed dd 0 d 0 1
eg gg 0 g 0 1
es ss 0 s 0 1
eb bb 0 b 0 1
xm dd gg ss bb sg13_lv_nmos w={w} l={l} ng={ng}
.ends probe_nmos
xprobe_m1 xdut.xcore.x xdut.xcore.g1 xdut.src vssc probe_nmos w=3u
xprobe_m2 xdut.drn xdut.xcore.vcg xdut.xcore.x vssc probe_nmos w=192u ng=32
xprobe_m3 xdut.xcore.x3 xdut.ibias xdut.xcore.s3 vssc probe_nmos w=3u
xprobe_m3c xdut.ibias xdut.xcore.vcg xdut.xcore.x3 vssc probe_nmos w=24u ng=4
.subckt probe_pmos d g s b w=1u l=1u ng=1
ed dd 0 d 0 1
eg gg 0 g 0 1
es ss 0 s 0 1
eb bb 0 b 0 1
xm dd gg ss bb sg13_lv_pmos w={w} l={l} ng={ng}
.ends probe_pmos
xprobe_mirror xdut.ibias xdut.xbias.pbias vddc vddc probe_pmos w=32u l=1u

* a copy of rs, read at dc, gives its value at the corner
irs 0 rs_probe dc 1m
xprobe_rs rs_probe 0 0 rppd w=5e-6 l=1.58e-6

.control
set num_threads=1

* high gain
op
let id_m1 = i(l.xdut.xls.lcoil)
.include bias_check.inc
let rs_ohm = v(rs_probe) / 1m
print rs_ohm
set rs_value = $&rs_ohm
let mixer_gate = v(out) - v(vssc)
print mixer_gate

* m1 against 8 times the replica, which the mirror's ibias output (13 fingers
* of the probe's size) feeds
let id_rep = 13 * @n.xprobe_mirror.xm.nsg13_lv_pmos[ids]
let replica_ratio = id_m1 / (8 * abs(id_rep))
print replica_ratio

* saturation margins, vds - vdsat in mV, read on the probes below
let vsat_m1_mv = 1000 * @n.xprobe_m1.xm.nsg13_lv_nmos[vsat]
let vsat_m2_mv = 1000 * @n.xprobe_m2.xm.nsg13_lv_nmos[vsat]
let vsat_m3_mv = 1000 * @n.xprobe_m3.xm.nsg13_lv_nmos[vsat]
let vsat_m3c_mv = 1000 * @n.xprobe_m3c.xm.nsg13_lv_nmos[vsat]
let vsat_mirror_mv = 1000 * @n.xprobe_mirror.xm.nsg13_lv_pmos[vsat]
print vsat_m1_mv vsat_m2_mv vsat_m3_mv vsat_m3c_mv vsat_mirror_mv

ac lin 3 2.43g 2.45g
let gain = db(v(out) - v(vssc))
meas ac gain_hg_db find gain at=2.44g
set gain_hg = $&gain_hg_db

* gate, drain and coupling terms
let gate_term = db(v(xdut.xcore.g1) - v(xdut.src))
let drain_term = db(v(xdut.drn) - v(vssc))
let coupling_term = db(v(out) - v(vssc)) - drain_term
meas ac gate_term_db find gate_term at=2.44g
meas ac drain_term_db find drain_term at=2.44g
meas ac coupling_term_db find coupling_term at=2.44g

* off branch's conductance at drn in high gain, from its current through rs
let off_branch = (v(xdut.xcore.ls1) - v(xdut.xcore.ls2)) / (v(xdut.drn) - v(vssc))
let off_branch_ms = 1000 * real(off_branch) / $rs_value
meas ac off_branch_ms find off_branch_ms at=2.44g

* low gain
alterparam mode=1
reset
op
let id_m1 = i(l.xdut.xls.lcoil)
set point = _lg
.include bias_check.inc
ac lin 3 2.43g 2.45g
let gain = db(v(out) - v(vssc))
meas ac gain_lg_db find gain at=2.44g
let step = $gain_hg - gain_lg_db
echo "step_db = $&step"
.endc
