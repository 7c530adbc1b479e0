amethyst-gate bias cell start-up into the core replica and matching loads

* the core is not a cell of this configuration, so the deck brings it itself
.include ../build/netlist/lna_core.spice
.include ../ip/coil.sp
.include board.sp

* core with its coils on ibias
vport port 0 dc 0
rport port rfin 50
xlg rfin rf coil l=4.4n
xls src vssc coil l=0.95n
xld drn vddc coil l=2.5n
xcore rf src drn out lg en vddc vssc ibias_core lna_core

* out is ac-coupled and has no mixer here, so it is given a dc path to
* keep the op matrix from going singular
rout out vssc 1meg

* second core half's replica and mixer tail reference
xreplica2 ibias2_load ibias2_load vssc vssc sg13_lv_nmos w=3u l=0.13u ng=1 m=4 rfmode=1
xtail imix_load imix_load vssc vssc sg13_lv_nmos w={12u*64/416} l=0.13u ng=1 m=1 rfmode=1

* bias cell on its own supply, an ammeter in each output
xbias ibias ibias2 imix en vddb vssc lna_bias
vibias ibias ibias_core 0
vibias2 ibias2 ibias2_load 0
vimix imix imix_load 0

* supplies, mode and enable
xwire supply vddc supply_wire
xreturn vssc 0 ground_return
vsup supply 0 pwl(0 0 10u {vdd})
vbias vddb 0 pwl(0 0 10u {vdd})
rlg drive lg 1k
ren drive_en en 1k
vlg drive 0 0
ven drive_en 0 pwl(0 0 10u {vdd})

* gmin stepping for every op, because a newton step can throw m1's gate
* out to where rb, its only dc path, no longer pulls it back
.options noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save l.xls.lcoil#branch vibias#branch vibias2#branch vimix#branch vbias#branch

* 30 us after the ramp gives the true final value
tran 10n 40u 0 20n
meas tran id_m1 find l.xls.lcoil#branch at=40u
.include bias_check.inc

let i_ibias = vibias#branch
let i_ibias2 = vibias2#branch
let i_imix = vimix#branch
let i_supply = -vbias#branch
wrdata bias.txt i_ibias i_ibias2 i_imix i_supply
.endc
.end
