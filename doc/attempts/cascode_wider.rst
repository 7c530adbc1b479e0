Cascode attempt: M2 and M3c twice as wide
=========================================

M2 and its replica M3c were made twice as wide in the extracted netlist of
the stacked switch as first drawn (commit 581b39b, tank units 20.2 um, Rs
91 ohm), so that x sits closer to vcg at the drain's positive peak.

The strong bench's steady tone at ff_cold put M2 at 1.491 V from drain to x
at its 1 dB point (-12.1 dBm) but 1.567 V at -11 dBm, more than without the
change at that input. The larger drain capacitance detunes the tank: the
gain bench read a high-gain gain of 19.68 dB and a step of 11.19 dB at
ss_hot, and 1.5 dB more gain at ff_cold, which is why that corner
compresses earlier. M2 meets 1.5 V at the 1 dB point only because the
1 dB point falls, not because the stress at a given input falls.
