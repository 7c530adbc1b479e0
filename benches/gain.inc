* ac 2 behind 50 ohm is 1 V incident at the port
vport port 0 dc 0 ac 2
rport port rfin 50
.include fixture.sp

.control
set num_threads=1

* high gain
op
let id_m1 = i(l.xdut.xls.lcoil)
.include bias_check.inc
let mixer_gate = v(out) - v(vssc)
print mixer_gate

* m1 against 16 times the replica, which the six output units of the bias feed
let id_rep = @n.xdut.xbias.xm5a.nsg13_lv_pmos[ids] + @n.xdut.xbias.xm5b.nsg13_lv_pmos[ids] + @n.xdut.xbias.xm5c.nsg13_lv_pmos[ids] + @n.xdut.xbias.xm5d.nsg13_lv_pmos[ids] + @n.xdut.xbias.xm5e.nsg13_lv_pmos[ids] + @n.xdut.xbias.xm5f.nsg13_lv_pmos[ids]
let replica_ratio = id_m1 / (16 * abs(id_rep))
print replica_ratio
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

* low gain
alterparam mode=1
reset
op
let id_m1_lg = i(l.xdut.xls.lcoil)
if id_m1_lg < 1e-3
  echo Error: M1 drain current is below 1 mA in low gain
end
ac lin 3 2.43g 2.45g
let gain = db(v(out) - v(vssc))
meas ac gain_lg_db find gain at=2.44g
let step = $gain_hg - gain_lg_db
echo "step_db = $&step"
.endc
