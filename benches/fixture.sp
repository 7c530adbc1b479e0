.include ../ip/amethyst_gate.sp

.param vdd=1.2 vdd_mix=1.2 mode=0 enable=1 own_sources=0 l_return=0.2n
.param tol_lg=1 tol_ls=1 tol_ld=1

.include board.sp

* amplifier and mixer load
xdut rfin out lg en vddc vssc amethyst_gate lg_scale={tol_lg} ls_scale={tol_ls} ld_scale={tol_ld}
xmix out vmix vssc mixer_gm

* supplies, mode and enable pins
xwire supply vddc supply_wire
xreturn vssc 0 ground_return l={l_return}
rlg drive lg 1k
ren drive_en en 1k

* every op starts from gmin stepping rather than a plain newton step
* rb is the only dc path of m1's gate g1, and its current stops growing above
* about 10 kV, so a newton step that throws g1 that far can leave it there,
* where the op passes it as converged because its tolerance grows with the
* node voltage
.options noopiter

* op, ac, noise and sp take the dc values, and tran starts from a 10 us ramp
* a bench with its own vsup, vmix, vlg and ven sets own_sources=1 after this
* include, because the last .param wins
.if (own_sources == 0)
vsup supply 0 dc {vdd} pwl(0 0 10u {vdd})
vmix vmix 0 dc {vdd_mix} pwl(0 0 10u {vdd_mix})
vlg drive 0 {mode*vdd}
ven drive_en 0 dc {enable*vdd} pwl(0 0 10u {enable*vdd})
.endif
