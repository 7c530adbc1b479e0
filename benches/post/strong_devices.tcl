# terminals of every sg13_lv device of lna_core and lna_bias, as nets of
# the schematics in d g s b order; fingers on the same nets share one entry
set strong_devices {
    core_m1   nmos {x g1 src vss}
    core_m2   nmos {drn vcg x vss}
    core_m3   nmos {x3 ibias s3 vss}
    core_m3c  nmos {ibias vcg x3 vss}
    core_m4   nmos {ls2 lg vss vss}
    bias_m1   nmos {nbias nbias vss vss}
    bias_m2   nmos {pbias nbias degen vss}
    bias_m3   pmos {nbias pbias vdd vdd}
    bias_m4   pmos {pbias pbias vdd vdd}
    bias_m5   pmos {ibias pbias vdd vdd}
    bias_m6   pmos {start nbias pbias vdd}
    bias_m7   nmos {start nbias vss vss}
    bias_m8   nmos {pbias start nbias vss}
}

# the node each block's net is probed at: ports through the nets of
# amethyst_gate and the fixture, inner nets inside the instance
set strong_ports {
    core {rf xdut.rf src xdut.src drn xdut.drn out out lg lg vdd vddc vss vssc ibias xdut.ibias}
    bias {ibias xdut.ibias vdd vddc vss vssc}
}
set strong_instances {core xdut.xcore bias xdut.xbias}
