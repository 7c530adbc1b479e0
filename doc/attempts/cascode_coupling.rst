Cascode attempt: coupling from drn to vcg
=========================================

A 0.3 pF cap_cmim from drn to vcg was added to the extracted netlist of the
stacked switch as first drawn (commit 581b39b, tank units 20.2 um, Rs
91 ohm), so that vcg, and with it x, follows part of the drain's swing.

The strong bench's steady tone at ff_cold (50 ns, read in its last 20 ns)
put M2 at 1.428 V from drain to x at its 1 dB point (-12.1 dBm) and
1.494 V at -11 dBm, against 1.641 V at the 1 dB point (-9.6 dBm) and
1.553 V at -11 dBm without it. The gain bench with the same netlist read a
high-gain gain of 16.98 dB and a step of 9.17 dB at ss_hot, under the
specification's 10 dB, because the coupling adds about 0.3 pF to the drain
tank. With 0.6 pF the high-gain gain fell to 13.35 dB.
