.include coil.sp

* the scales carry each coil's tolerance
.subckt amethyst_gate rfin out lg vdd vss lg_scale=1 ls_scale=1 ld_scale=1
xlg rfin rf coil l={4.8n*lg_scale}
xls src vss coil l={0.9n*ls_scale}
xld drn vdd coil l={2.5n*ld_scale}
xcore rf src drn out lg vdd vss ibias lna_core
xbias ibias vdd vss lna_bias
.ends amethyst_gate
