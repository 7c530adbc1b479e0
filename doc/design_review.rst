Design review
=============

The plan was reviewed before design work by readers who had no part in it and
saw only the requirements and the plan. Each finding below is a failing case
that they worked through by hand. A second reading of the plan added SR1 and
SR2. The last column names the test or run that covers the finding, with its
result, or says plainly that it has not been done yet.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 27 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - serious
     - The kit's rf NMOS adds 40 ohm of gate resistance once per instance,
       so one 32-finger instance carries about 41 ohm while the extracted
       device carries about 2.5 ohm. S11 would sit near -9.6 dB and the noise
       figure near 5.5 dB, and the finger sweep would show a flat floor.
     - M1 is 32 repeated single-finger rfmode=1 instances (a vector instance
       in the schematic, no m=). The error budget carries the kit's gate
       resistance beside the formula's.
     - ``make sweep`` prints both gate resistances against the count (2.51
       ohm from the kit and 1.68 ohm from the formula at n = 32). The
       schematic-against-extraction comparison of noise and S11 waits for the
       layout and is listed as pending.
   * - DR2
     - moderate
     - A diode replica without a cascode sits about 0.2 V higher in drain
       voltage than M1, so DIBL leaves M1 16 to 30 % short of 16 times the
       replica current.
     - Replica cascode M3c (M2 / 16) with its gate on the cascode-gate line.
       The replica's source also sits on a 22 ohm rppd that copies the
       7 mV drop across the series loss of Ls.
     - The gain bench prints replica_ratio at each corner. signoff run,
       schematic: 1.013 (tt), 1.014 (ss_hot), 1.011 (ss_cold), 1.020
       (ff_cold).
   * - DR3
     - moderate
     - The budgets left out the input loop's series loss of about 10 ohm, so
       the noise figure reaches 3.4 dB at ss_hot, and ss_cold, with half the
       bias current, is the worst gain corner.
     - Budgets re-derived with the loss. ss_cold added to the gain mismatch
       row.
     - gain_hg_mismatch runs at tt, ss_hot and ss_cold (least 18.29 dB,
       ss_cold). Printing each noise and gain term beside its budget is not
       done yet and is listed as pending.
   * - DR4
     - moderate
     - A bench whose operating point lands in the beta multiplier's zero
       state measures a dead amplifier, and compression and the gain step
       still pass because both are ratios of linear paths.
     - Every bench prints M1's drain current after its operating point or
       ramp and raises an ngspice error outside 1 to 10 mA. Transient benches
       start from a supply ramp.
     - Run once on a copy with the start-up injector removed, recorded in
       the design notes.
   * - DR5
     - serious
     - A planted slip in the schematic of lna_core stops reaching the
       simulation once the core is drawn, and a slip in the Verilog-A is no
       circuit fault.
     - Both circuit faults are in lna_bias, which stays schematic. The layout
       fault stays in the layout script.
     - signoff's faults check: the double-length rppd is caught by s11_hg
       (-7.27 dB at ss_cold) and the miswired start-up sense gate by startup
       (15.9 % at tt). The layout fault and the model run wait for their
       parts.
   * - DR6
     - moderate
     - An ngspice port drives its node through 50 ohm at DC too, so port 2 at
       out would pull the mixer gate off its bias.
     - Port 2 of the rollett bench sits behind a 100 pF DC block.
     - The rollett bench prints mixer_gate, 1.0717 V at tt, the same as the
       gain bench.
   * - DR7
     - moderate
     - A noiseless transient after a long ramp excites no GHz mode, Gear
       integration damps what there is, and a bias-loop ripple reaches out
       at well under 1 mV, so the stability row could not see an
       oscillation.
     - The whole bench kicks the drain through the coupling capacitor with a
       50 ps charge-neutral doublet, holds the step at 10 ps from the kick on
       with trapezoidal integration, and prints the M1 current ripple beside
       idle_ripple_mv, which is printed as measured.
     - Run once on a copy whose bias output is modulated by 10 % at 1 MHz,
       recorded in the design notes.
   * - DR8
     - moderate
     - A supply wire in vss adds to the input loop, and 1 nH there detunes
       the match and costs gain.
     - The supply wire of 1 nH and 0.5 ohm is in vdd alone, with 20 pF of
       decoupling in the core.
     - Run once with the wire moved into vss, recorded in the design notes.
   * - DR9
     - moderate
     - The start-up budget left out the mirror's capacitance, the residual
       start-up current and the lag of the cascode-gate filter.
     - Mirror lengths of 1 um, a start-up branch that idles at 47 nA at
       most, and a cascode-gate filter of 0.25 us at tt.
     - startup at ss_cold with 16 samples, printing M1's drain voltage 2 us
       after the ramp (0.343 to 0.358 V). signoff run, schematic: settle
       error at most 0.025 %.
   * - SR1
     - moderate
     - The settling row has only an upper limit, and M1 settles from below,
       so a signed error of -20 % would pass. A model that reads 6 dB low
       would pass model_agree in the same way.
     - settle_error_pct is the largest absolute deviation of M1's current
       from its final value, from 2 us after the ramp to 30 us after it. The
       model's gain error will be taken as an absolute value.
     - The tcltest case of settle_error_pct checks an error of either sign.
       The model bench is not built yet and is listed as pending.
   * - SR2
     - moderate
     - Every bench had a perfect ground, while about 1 nH in the ground
       return would cost about 4 dB of gain and fail S11, and nothing told
       the user so.
     - Every bench returns vss to ground through 0.2 nH and 0.05 ohm, and Lg
       and Ls are sized with it present. The allowed return inductance goes
       in the port table of the datasheet.
     - Runs at 0 and 0.4 nH, recorded in the design notes. The datasheet is
       not written yet and is listed as pending.
