Switch-back level
=================

Written by ``make switchback`` (sweep/switchback.tcl) on 2026-12-25, outside CI, as
``tclsh sweep/switchback.tcl doc/switchback.rst 9``, from ``signoff sim
sweep/switchback.toml change --corner CORNER --samples 0 --at switchback_level=LEVEL``.
lna_core is extracted from its drawn layout, and the design is commit 8424b81 with
uncommitted changes to signoff/amethyst_gate_strong.toml. The strong bench's mode change
(lg falls under a steady tone and the run follows it for 0.5 us) runs at every corner of
the strong configuration at one level a round, in 1 dB steps from -22 dBm, upwards while
the lowest n-diffusion junction stays at -0.3 V or above at every corner and downwards
while it does not. The table gives that junction voltage in volts.

======================  =======  ==============
Corner                  -22 dBm  -21 dBm
======================  =======  ==============
tt                      -0.2659  -0.2972
ss_bcs_hv_cold_ld_low   -0.2162  -0.2405
ff_bcs_hv_hot_ld_low    -0.1876  -0.2107
ss_bcs_hv_hot_ld_low    -0.1976  -0.2216
ss_bcs_hv_hot_ls_low    -0.2407  -0.2697
ff_bcs_hv_cold          -0.2412  -0.2687
ff_bcs_hv_hot_lg_low    -0.2253  -0.2531
ff_bcs_lv_cold          -0.2378  -0.2644
ss_bcs_hv_cold_ld_high  -0.2963  -0.3313 (miss)
======================  =======  ==============

The switch-back level is -22 dBm.

