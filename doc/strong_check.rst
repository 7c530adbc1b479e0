Strong bench check
==================

Written by ``make strong-check`` (sweep/strong_check.tcl) from ``signoff sim`` of the strong bench at ss_bcs_hv_cold_ld_low on the extracted core, 2026-12-24.

The bench's high-gain binding hold at the 1 dB point (-8.622 dBm) was run
again for 1.5 us from its operating point, and its mode change at the switch-back level
(-22 dBm) with 1.0 us of recovery. The long hold's figures are read in its
last 10 ns, where ls2 drifted -0.060 mV and mid -0.020 mV over the last 0.5 us.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench (V)
     - Long run (V)
     - Difference (mV)
   * - max_device_v, high-gain binding hold
     - 1.7467
     - 1.7471
     - +0.4
   * - min_junction_v, high-gain binding hold
     - -0.2154
     - -0.2154
     - +0.0
   * - min_junction_change_v
     - -0.2162
     - -0.2162
     - -0.0

The figures agree within 2 mV (largest difference 0.4 mV).
