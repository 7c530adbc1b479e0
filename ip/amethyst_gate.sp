.include coil.sp

* the scales carry each coil's tolerance
.subckt amethyst_gate rfin out lg en vdd vss lg_scale=1 ls_scale=1 ld_scale=1
* lg and ls re-centred for the attenuator switches' capacitance at rf
xlg rfin rf coil l={4.4n*lg_scale}
xls src vss coil l={0.95n*ls_scale}
xld drn vdd coil l={2.5n*ld_scale}
xcore rf src drn out lg en vdd vss ibias lna_core
* ibias2 and imix serve the differential variant and stay open here
xbias ibias ibias2 imix en vdd vss lna_bias
.ends amethyst_gate
