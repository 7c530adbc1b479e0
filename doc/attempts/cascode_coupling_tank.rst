Cascode attempt: coupling from drn to vcg with a smaller tank
=============================================================

The 0.3 pF cap_cmim from drn to vcg of the first attempt was kept, and the
tank units were cut from 20.2 um to 17.8 um to return the capacitance that
the coupling adds to the drain, in the extracted netlist of the stacked
switch as first drawn (commit 581b39b, Rs 91 ohm).

The strong bench's steady tone at ff_cold put M2 at 1.549 V from drain to x
at its 1 dB point (-9.7 dBm) and 1.469 V at -11 dBm. The retuned drain
moved the input match: S11 read -11.51 dB at ss_hot against the -12 dB
budget, and the noise figure 2.201 dB at tt against the 2.2 dB budget
(s11 and noise benches on the same netlist).
