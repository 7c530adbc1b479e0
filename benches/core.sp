amethyst-gate drawn core with its coils, bias and mixer-gate load, gain in both modes

* the bias and the mixer stay schematics here, so the deck brings them itself
.include ../build/netlist/lna_bias.spice
.include ../build/netlist/mixer_gm.spice
.include gain.inc
.end
