Switch-back level
=================

Written by ``make switchback`` (sweep/switchback.tcl) on 2026-12-25, outside CI, as
``tclsh sweep/switchback.tcl doc/switchback.rst 9``, from ``signoff sim
sweep/switchback.toml change --corner CORNER --samples 0``. lna_core is extracted from its
drawn layout, and the design is commit d989b7a. At each corner the strong bench's mode
change (lg falls under a steady tone and the run follows it for 0.5 us) is run in 1 dB
steps, upwards from -22 dBm while the lowest n-diffusion junction stays at -0.3 V or above
and downwards while it does not. The switch-back level is the largest level that holds at
every corner.

======================  =================  ==========================================================
Corner                  Largest level dBm  Lowest junction through the change
======================  =================  ==========================================================
tt                      -21                -22 dBm: -0.2659 V, -21 dBm: -0.2972 V, -20 dBm: -0.3313 V
ss_bcs_hv_cold_ld_low   failed
ff_bcs_hv_hot_ld_low    failed
ss_bcs_hv_hot_ld_low    failed
ss_bcs_hv_hot_ls_low    -21                -22 dBm: -0.2407 V, -21 dBm: -0.2697 V, -20 dBm: -0.3014 V
ff_bcs_hv_cold          failed
ff_bcs_hv_hot_lg_low    failed
ff_bcs_lv_cold          failed
ss_bcs_hv_cold_ld_high  -22                -22 dBm: -0.2963 V, -21 dBm: -0.3313 V
======================  =================  ==========================================================

Misses:

- ss_bcs_hv_cold_ld_low: change in build/switchback/ss_bcs_hv_cold_ld_low printed nothing (log build/switchback/ss_bcs_hv_cold_ld_low.log)
- ff_bcs_hv_hot_ld_low: change in build/switchback/ff_bcs_hv_hot_ld_low printed nothing (log build/switchback/ff_bcs_hv_hot_ld_low.log)
- ss_bcs_hv_hot_ld_low: change in build/switchback/ss_bcs_hv_hot_ld_low printed nothing (log build/switchback/ss_bcs_hv_hot_ld_low.log)
- ff_bcs_hv_cold: change in build/switchback/ff_bcs_hv_cold printed nothing (log build/switchback/ff_bcs_hv_cold.log)
- ff_bcs_hv_hot_lg_low: change in build/switchback/ff_bcs_hv_hot_lg_low printed nothing (log build/switchback/ff_bcs_hv_hot_lg_low.log)
- ff_bcs_lv_cold: change in build/switchback/ff_bcs_lv_cold printed nothing (log build/switchback/ff_bcs_lv_cold.log)
