.include coil.sp

.subckt amethyst_gate rfin out lg vdd vss
xlg rfin rf coil l=4.8n
xls src vss coil l=0.9n
xld drn vdd coil l=2.5n
xcore rf src drn out lg vdd vss ibias lna_core
xbias ibias vdd vss lna_bias
.ends amethyst_gate
