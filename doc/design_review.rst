Design review
=============

Amethyst-Gate is a single-ended cascode at 2.44 GHz with inductive source
degeneration, a replica bias fed by a beta multiplier and a pin-selected
low-gain mode. Its plan was reviewed before design work by readers who had
no part in it and saw only the requirements and the plan, and each finding
below is a failing case that they worked through by hand. A second reading of
the plan added SR1 and SR2, and a second round, held on the first circuit
before the core was drawn, added DR10 to DR17. The last column names the test
or run that covers each finding, with its result, or says that it has not
been done yet.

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
       ohm from the kit and 1.68 ohm from the formula at n = 32). One
       ng = 32 instance, measured at tt, read 3.91 dB and -15.16 dB in the
       review and 3.44 dB and -14.21 dB with the noiseless-source bench,
       against 2.18 dB and -15.49 dB for 32 fingers (schematic, first bias
       cell). *Schematic against extraction* (``make extraction``) compares
       the schematic with the extracted core: noise figure +0.04 dB at tt
       and +0.08 dB at ss_cold, S11 +1.01 dB and +0.43 dB, within 0.2 dB and
       2 dB.
   * - DR2
     - moderate
     - A diode replica without a cascode sits about 0.2 V higher in drain
       voltage than M1, so DIBL leaves M1 16 to 30 % short of 16 times the
       replica current.
     - Replica cascode M3c (M2 / 16) with its gate on the cascode-gate line.
       The replica's source also sits on a 22 ohm rppd that copies the
       7 mV drop across the series loss of Ls.
     - The gain bench prints replica_ratio at each corner. signoff run,
       extracted core: 1.012 (tt), 1.013 (ss_hot), 1.011 (ss_cold), 1.015
       (ff_cold).
   * - DR3
     - moderate
     - The budgets left out the series loss of the input loop, so
       the noise figure reaches 3.4 dB at ss_hot, and ss_cold, with half the
       bias current, is the worst gain corner.
     - Budgets re-derived with the loss. ss_cold added to the gain mismatch
       row.
     - gain_hg_mismatch runs at tt, ss_hot and ss_cold (least 19.55 dB,
       ss_hot, extracted core). The noise bench prints each group's noise
       factor term and the gain bench its gate, drain and coupling terms,
       set beside their budgets in *Error budget*, Noise terms and Gain
       terms.
   * - DR4
     - moderate
     - A bench whose operating point lands in the beta multiplier's zero
       state measures a dead amplifier, and compression and the gain step
       still pass because both are ratios of linear paths.
     - Every bench includes one shared bias check, which prints M1's drain
       current after the bench's operating point or ramp and raises an
       ngspice error outside 1 to 10 mA. Transient benches start from a
       supply ramp.
     - Run once on a copy with the start-up injector removed, recorded in
       *Design notes*, Dead bias.
   * - DR5
     - serious
     - A planted slip in the schematic of lna_core stops reaching the
       simulation once the core is drawn, and a slip in the Verilog-A is no
       circuit fault.
     - Both circuit faults are in lna_bias, which stays schematic. The layout
       fault stays in the layout script.
     - signoff's faults check: the double-length rppd is caught by the
       project's bias_current row (M1 at 2.07 mA at ss_cold, DR12), the
       miswired start-up sense gate by startup, and the replica source on
       the src rail by lvs of the drawn core. The double-length rppd run
       through the model bench at tt moves its gm from 38.2 to 24.1 mS and
       its gain from 22.37 to 19.59 dB (*Design notes*, Double-length rppd
       fault through the model).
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
       recorded in *Design notes*, Modulated bias.
   * - DR8
     - moderate
     - A supply wire in vss adds to the input loop, and 1 nH there detunes
       the match and costs gain.
     - The supply wire of 1 nH and 0.5 ohm is in vdd alone, with 20 pF of
       decoupling in the core.
     - Run once with the wire moved into vss, recorded in *Design notes*,
       Supply wire in vss.
   * - DR9
     - moderate
     - The start-up budget left out the mirror's capacitance, the residual
       start-up current and the lag of the cascode-gate filter.
     - Mirror lengths of 1 um, a start-up branch that idles at 28 nA at
       most, and a cascode-gate filter of 0.25 us at tt.
     - startup at ss_cold with 16 samples, printing M1's drain voltage 2 us
       after the ramp. signoff run, extracted core: settle error at most
       0.025 %.
   * - SR1
     - moderate
     - The settling row has only an upper limit, and M1 settles from below,
       so a signed error of -20 % would pass. A model that reads 6 dB low
       would pass model_agree in the same way.
     - settle_error_pct is the largest absolute deviation of M1's current
       from its final value, from 2 us after the ramp to 30 us after it. The
       model's gain error will be taken as an absolute value.
     - The tcltest case of settle_error_pct checks an error of either sign.
       The model bench prints the absolute difference as gain_error_db.
   * - SR2
     - moderate
     - Every bench had a perfect ground, while about 1 nH in the ground
       return would cost about 4 dB of gain and fail S11, and nothing told
       the user so.
     - Every bench returns vss to ground through 0.2 nH and 0.05 ohm, and Lg
       and Ls are sized with it present. The allowed return inductance goes
       in the port table of the datasheet.
     - Runs at 1 pH and 0.4 nH on the extracted core at the four corners,
       given in the datasheet's operating conditions (worst S11 -11.96 dB,
       ss_hot at 0.4 nH), and on the first schematic in *Design notes*,
       Ground return range.
   * - DR10
     - serious
     - The damping rppd of the supply decoupling was 0.4 um long, under the
       kit's 0.50 um (Rppd.e), and Magic's generator would draw it at 0.50 um
       for LVS to refuse. MIMs above the generator's 30 um would be clipped.
     - The damping rppd is 23 um by 0.5 um for the same 8.7 ohm, and every
       MIM above 30 um is drawn as equal units that the schematic repeats.
     - signoff run of the drawn core: DRC with no error and an LVS match.
       The rollett bench after the change (signoff sim, schematic before
       the core was drawn): K = 7.49 at ff_cold.
   * - DR11
     - serious
     - A model whose gain is a product of a short-circuit current and a
       transimpedance reproduces the transistors' gain by construction, so
       gain_error_db reads zero whatever the model holds.
     - The model's parameters come from runs that each see one part, and
       the compared gain is computed by the model.
     - The planted model case with the input Q doubled reads 6.19 dB at tt
       and over 6 dB at every corner, and fails model_agree. The clean model
       reads at most 0.35 dB (ff_cold), from the model bench at each corner.
   * - DR12
     - moderate
     - The double-length rppd was expected to quarter the bias and fail
       gain_hg, but the first cell gave 0.42 of the current and 15.06 dB at
       ss_cold.
     - The fault was aimed at s11_hg (-7.27 dB at ss_cold). With the present
       bias and the drawn core it reads -9.47 dB and passes every locked
       row, so it is now aimed at the project's bias_current row (at least
       4.3 mA).
     - signoff's faults check on the models configuration, with lna_core
       extracted: caught (2.07 mA at ss_cold).
   * - DR13
     - moderate
     - Magic writes rppd and rhigh without EXTBlock and rhigh without nSD,
       so a GDS written from the .mag fails Rppd.d, Rhi.c and Rhi.e.
     - ``make layout`` mends the GDS that the layout script writes
       (layout/resistor_marks.py), and both configurations name that GDS.
     - DRC of the drawn core: no error.
   * - DR14
     - moderate
     - A source resistor with temp=16.85 is given 317 K of noise in
       ngspice 45, so every noise figure read 0.18 to 0.27 dB high.
     - The source resistor is noiseless and the figure adds its 290 K noise.
     - The tcltest cases of nf_db, one from an ngspice deck with a
       noiseless source into a matched load (3.01 dB). A lone resistor read
       317.0 K, 327.15 K and 300.15 K (*Design notes*, Noise figure at
       290 K).
   * - DR15
     - serious
     - A kick at out hardly reaches the supply loop, so idle_ripple_mv stays
       at microvolts with the supply damping at 10 kohm (K = 0.33 at
       ff_cold) or the output rppd shorted (K = 0.68).
     - The whole bench also steps the supply through its wire and kicks
       rfin, and the ringdown row holds the slowest decay time constant at
       the mixer gate at 1.5 ns.
     - ringdown at every corner, at most 0.89 ns (extracted core). Once-off
       copies at ff_cold: the damping at 10 kohm reads 2.13 ns and fails the
       row. The shorted output rppd reads 0.81 ns and passes, because the
       bench's own port and load damp that mode, so it is a listed miss.
   * - DR16
     - moderate
     - The beta multiplier's current fell to 0.60 of its typical value at
       ss_cold, and S11 read -10.38 dB there with little margin for the
       drawn core.
     - A threshold-difference beta multiplier (a 0.5 um diode against 2 um
       units), which holds M1 at 0.79 of its typical current at ss_cold.
     - s11 at every corner and at the six crossings, on the schematic
       (-12.3 dB at worst, *Crossings*) and on the extracted core
       (-12.56 dB at worst over the lock's corners).
   * - DR17
     - moderate
     - DR1's forecast for one ng = 32 instance (5.5 dB and -9.6 dB) was
       not what the kit gives (3.91 dB and -15.16 dB), and the kit's gate
       resistance follows 1 / n plus a constant above about 8 fingers.
     - *Error budget*, Input device and finger count, carries the measured
       figures and the kit's form, and the extracted M1 must stay 32
       single-finger rf devices.
     - ``make extraction`` counts 32 single 3 um rfmode=1 fingers on g1 in
       the extracted netlist and no other transistor gate there.
