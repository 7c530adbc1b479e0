# terminals of every sg13_lv device of lna_core and lna_bias, as nets of
# the schematics in d g s b order; fingers on the same nets share one entry
set strong_devices {
    core_m1   nmos {x g1 src vss}
    core_m2   nmos {drn vcg x vss}
    core_m3   nmos {x3 ibias s3 vss}
    core_m3c  nmos {ibias vcg x3 vss}
    core_m11  nmos {ls2 tg mid vss}
    core_m4   nmos {mid lgf vss vss}
    core_m5   pmos {enb en vdd vdd}
    core_m6   nmos {enb en vss vss}
    core_m7   pmos {vcgfeed enb vdd vdd}
    core_m8   nmos {vcg enb vss vss}
    core_m9   nmos {att lgf vss vss}
    core_m10  nmos {att enb vss vss}
    bias_m1   nmos {nbias nbias vss vss}
    bias_m2   nmos {pbias nbias degen vss}
    bias_m3   pmos {nbias pbias vdd vdd}
    bias_m4   pmos {pbias pbias vdd vdd}
    bias_m5   pmos {ibias pbias vdd vdd}
    bias_m9   pmos {ibias2 pbias vdd vdd}
    bias_m10  pmos {imix pbias vdd vdd}
    bias_m6   pmos {start nbias m6s vdd}
    bias_m7   nmos {start nbias vss vss}
    bias_m8   nmos {pbias start m8s vss}
    bias_m11  pmos {enb en vdd vdd}
    bias_m12  nmos {enb en vss vss}
    bias_m13  pmos {pbias en vdd vdd}
    bias_m14  nmos {nbias enb vss vss}
    bias_m15  pmos {m6s enb pbias vdd}
    bias_m16  nmos {m8s en nbias vss}
    bias_m17  nmos {start enb vss vss}
    bias_m18  nmos {ibias enb vss vss}
    bias_m19  nmos {ibias2 enb vss vss}
    bias_m20  nmos {imix enb vss vss}
}

# the cascode is judged apart, because its known excess at ff_cold would
# otherwise hide every other device
set strong_groups {
    switch  {core_m4 core_m11}
    cascode {core_m2}
    input   {core_m1 core_m3 core_m3c}
}

# the node each block's net is probed at: ports through the nets of
# amethyst_gate and the fixture, inner nets inside the instance
set strong_ports {
    core {rf xdut.rf src xdut.src drn xdut.drn out out lg lg en en vdd vddc vss vssc ibias xdut.ibias}
    bias {ibias xdut.ibias ibias2 xdut.ibias2 imix xdut.imix en en vdd vddc vss vssc}
}
set strong_instances {core xdut.xcore bias xdut.xbias}
