Design review
=============

Amethyst-Gate is a single-ended cascode at 2.44 GHz with inductive source
degeneration, a replica bias fed by a beta multiplier and a pin-selected
low-gain mode. Its plan was reviewed before design work by readers who had
no part in it and saw only the requirements and the plan, and each finding
below is a failing case that they worked through by hand. A second reading of
the plan added SR1 and SR2, and a second round, held on the first circuit
before the core was drawn, added DR10 to DR17. A third round, held on the
signed-off design before the work beyond the specification (strong inputs,
power-down, tolerances, area, the drawn bias and the differential variant),
added DR18 to DR29. A fourth round, held on the built circuits, added DR30
to DR42. The last column names the test or run that covers each finding,
with its result, or says that it has not been done yet. The runs named in
DR1 to DR17 are of the design released before the third round. DR18 to
DR41 name runs of the present design with both drawn blocks extracted and
mixer_gm as a schematic: the release runs ``signoff run
signoff/amethyst_gate.toml --release`` of 2026-12-25 (commit 8a4ca32) and
``signoff run signoff/amethyst_gate_strong.toml --release`` of the same day
(commit bd9996c, the same circuits with the strong bench's shorter mode
change), whose results are in the datasheet, and the records generated from
the same design, unless a row names another run. DR38 and DR39 name once-off runs of
their own time, which were not repeated.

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
   * - DR18
     - serious
     - In high gain with a strong input the off switch's drain ls2, held at
       vss by an rhigh alone, followed the drain swing through Cs, so M4's
       drain junction conducted on each negative peak (-0.60 V at ss_hot,
       -0.71 V at ff_cold at -10 dBm) and the lg pin carried RF.
     - ls2 is held at 0.8 of ibias by R6 (50 kohm) and R10 (four 50 kohm
       units to vss), a level that powers down with the bias. M4's gate is
       fed through R9 (5 kohm) with C9 (0.5 pF). A switched input attenuator
       (a 120 ohm rppd and two 20 um switches from rf to vss, on in low gain
       and with en low) holds M1's source junction at 0 dBm in low gain.
     - Superseded by the stacked switch of DR30. The strong configuration's
       release run: every device but the cascode at most 1.407 V and every
       junction at least -0.227 V at its nine corners, the cascode out of
       reach (DR31). The first cut of the bench on the unrepaired core read
       -0.587 V at tt and -0.583 V at ss_hot on ls2 and failed the junction
       row there (*Design notes*, Strong inputs).
   * - DR19
     - serious
     - The gain step read 11.0 dB at ss_hot, and 9.99 dB with Ld 5 % high,
       because the wcs MIM corner pulled the tank below the band.
     - Tank units of 20.56 um put its resonance in the middle of its MIM
       corners, and Rs (100 ohm with the attenuator) sets the step.
     - gain at every corner: step 13.90 dB (tt), 12.16 dB (ss_hot), 12.54 dB
       (ss_cold), 13.71 dB (ff_cold), 12.64 dB (fs_wcs_lv_cold). ``make
       tolerances`` (*Coil tolerances*): every coil case at every corner
       meets its bar, the least step being 11.23 dB with Ld 5 % high at
       ss_hot (bar 11.0 dB) and the largest 14.78 dB with Ld 5 % high at
       ff_cold. ``make crossings``: the step is at least 12.27 dB at the six
       crossings (ff_wcs_hot) and 12.16 dB over the 60 grid points (ss, wcs,
       1.08 V, 85 C).
   * - DR20
     - serious
     - bias_current failed in 2 of 16 ss_cold samples, and at fast NMOS with
       wcs passives, -40 C and 1.08 V, a point that no corner held.
     - The replica has four fingers in M1's row (M1 / 8). The crossings grid
       runs every process, passive corner, supply end and temperature end,
       and its worst point for M1's current (fs, wcs, 1.08 V, -40 C) is a
       corner of the project's configuration. bias_current_mismatch judges
       the floor over 16 samples at every corner.
     - Release run: bias_current at least 4.70 mA (fs_wcs_lv_cold); over 16
       samples the least is 5.97 mA (tt), 5.78 mA (ss_hot), 4.87 mA
       (ss_cold), 6.03 mA (ff_cold) and 4.52 mA (fs_wcs_lv_cold), all met
       after DR35.
   * - DR21
     - moderate
     - 42,000 um2 of the core is MIM used for decoupling and filtering.
     - Supply decoupling as MOS capacitors, core at most 40,000 um2.
     - Not done yet. The core is still 300 um by 210 um.
   * - DR22
     - serious
     - M1 kept 45 mV of saturation margin at ss_hot, M3c ran in triode at
       ff_cold and the mirror's output kept 64 mV at ss_hot.
     - The cascode M2 is twice as wide (192 um), which lifts M1's drain. The
       gain bench prints Vds - Vdsat of M1, M2, M3, M3c and the mirror's
       output at every corner from probe copies driven by the amplifier's
       nodes.
     - gain at every corner (``signoff sim`` of 2026-12-25, after the mirror
       probe was resized to the drawn mirror): Vds - Vdsat at the worst
       corner: M1 111 mV, M3 96 mV, mirror output 50 mV (ss_hot), M2 441 mV
       and M3c -126 mV (ff_cold). M3c runs in triode
       at tt and ff_cold by construction, as recorded in *Design notes*,
       Saturation margins.
   * - DR23
     - minor
     - The DC block's bottom plates sat on g1, and g1's bus was fed from one
       end.
     - C1's top plates are on g1 and its bottom plates on rf, and g1 is fed
       from both ends of the finger row.
     - ``make extraction`` (*Schematic against extraction*, both blocks):
       noise figure +0.08 dB at tt and +0.12 dB at ss_cold, within 0.2 dB;
       S11 +1.02 dB at tt and +1.59 dB at ss_cold, within 2 dB, because the
       bottom plates' 30 fF sit on rf, where the schematic carries no wire
       load.
   * - DR24
     - serious
     - Pulling the mirror's gates to vdd and the gate line to vss fires the
       start-up injector (0.28 mA through M8, 2.85 uA from M6), and a divider
       from vdd for the switch-node hold draws current with lg high.
     - M16 cuts M8's leg and M15 M6's source, and M17 holds start low. M13
       and M14 take the mirror's gates to vdd and the gate line to vss, and
       M18 to M20 hold ibias, ibias2 and imix at vss. In lna_core M8 takes
       vcg to vss and M7 opens R3's feed. The switch-node hold comes from
       ibias, which powers down.
     - standby at every corner and standby_tt: 0.341 uA (tt), 0.954 uA
       (ss_hot), 0.003 uA (ss_cold), 0.055 uA (ff_cold), 0.023 uA
       (fs_wcs_lv_cold).
   * - DR25
     - serious
     - Thin-oxide NMOS decoupling leaks over the standby budget, and a long
       cell's loss is not seen by the quasi-static model.
     - PMOS cells at most 2 um long, checked once with rfmode=1.
     - Not done yet. The decoupling is still MIM.
   * - DR26
     - serious
     - A 1 us wake-up is spent by the bias filter alone at ss_cold.
     - Rb is 12 kohm. The first wake-up runs showed that the cascode-gate
       filter (R3 with 5 pF) and the start-up injector's delay set the time,
       not Rb, so R3 is 25 kohm and M6 is 0.6 um wide.
     - wakeup at every corner, wakeup_mismatch at ss_cold, the stretch row
       wakeup_time: error at most 0.0067 %, 0.011 % over 16 samples at
       ss_cold, time to 1 % at most 0.63 us (ss_cold).
   * - DR27
     - serious
     - Four replica fingers and the bias floor at every point cost power.
     - Power budget 8.5 mW at tt.
     - power at tt: 8.47 mW, at most 8.80 mW over 16 samples.
   * - DR28
     - serious
     - With en low and a strong input M2 conducted, so 0 dBm drew 1.31 mA
       and put 1.42 V from gate to drain.
     - en low takes vcg to vss and opens R3's feed, and turns the input
       attenuator on.
     - The strong bench with en low at 0 dBm at the nine corners of the
       strong configuration's release run: largest device voltage 1.352 V
       at tt and at most 1.472 V (ff_bcs_hv_cold), lowest junction
       -0.147 V.
   * - DR29
     - minor
     - The 1 to 10 mA bias check would void a standby bench, and the
       differential variant's balun secondary has no dc path.
     - The powerdown bench reads M1 before the first power-down and again
       after the last wake-up, and the strong bench's en-low staircase runs
       as a deck of its own with no bias check.
     - powerdown and strong at every corner. The differential variant is
       not done yet.
   * - DR30
     - serious
     - The strong rows fail at 1.32 V points that no configuration holds: M4
       at 1.57 V and ls2 at -0.33 V (tt, 1.32 V, -40 C), 1.53 V and -0.30 V
       (ff, bcs, 1.32 V, 85 C), 1.71 V and -0.42 V with Ld 5 % low at
       ff_cold. At the 1 dB point ls2 spans about 2.05 V at ff_cold, more
       than the 1.8 V between the bounds, and a stack with a static top gate
       is worse.
     - A two-device gain switch whose top gate follows a fraction of ls2
       and takes its dc through an rhigh. The strong rows move to a
       configuration of their own whose corners are tt and the strong grid's
       worst points.
     - Done with a stack of two 100 um devices (M11 over M4). M11's gate
       takes its dc from lgf through a 20 kohm rhigh and follows about half
       of ls2 through its own overlaps (0.48 extracted), in place of the
       MIM divider, which would have needed a switch to take the gate to
       vdd in low gain. ls2 is held at 2/3 of vdd and the middle node at 1/3
       (*Design notes*, Stacked gain switch). ``make strong-grid`` on the
       extracted core (20 points at 1.08 and 1.32 V, -40 and 85 C, bcs
       passives, and the coils at the worst high-gain points): the switch
       at most 1.358 V, every device but the cascode at most 1.407 V, the
       junction at least -0.215 V in every mode. The strong configuration's
       release run (tt and the grid's eight worst points): device_voltage
       at most 1.407 V, junction_voltage at least -0.227 V and
       junction_voltage_change at least -0.298 V, all met.
   * - DR31
     - serious
     - Under a continuous -12 dBm tone at ff_cold, inside its 1 dB point, the
       cascode M2 reaches 1.526 V from drain to x, and the strong bench shows
       only the worst device (M4), which hides it.
     - M2's stress reduced and judged by the Rollett, ring-down, gain and
       noise rows, or its best figure kept with three recorded attempts. The
       strong bench prints each device group's largest voltage.
     - Out of reach. Three attempts at ff_cold (a 0.3 pF coupling from drn
       to vcg, the same with a smaller tank capacitor, M2 and M3c twice as
       wide) each broke a gain, step, S11 or noise budget, and the one that
       met 1.5 V did so by compressing earlier (*Design notes*, Cascode
       under a strong tone). The strong bench prints the switch, cascode,
       input and other groups in each mode. The strong grid puts M2 over
       1.5 V at every 1.32 V point in high gain, at most 1.732 V at ss, bcs,
       1.32 V, -40 C, and within it at every 1.08 V point (at most 1.447 V)
       and in low gain and with en low (at most 1.473 V). The row
       device_voltage_cascode carries the three attempts as out_of_reach.
       The strong configuration's release run reads M2 at 1.748 V
       (ss_bcs_hv_cold_ld_low), and the row stands open as out of reach.
   * - DR32
     - moderate
     - The strong bench's 25 ns holds read ls2 before its dc settles: its mean
       rises 12 mV at ff_cold under a continuous tone (about 0.2 us), and two
       margins are 14 mV.
     - The bench reads the steady state.
     - The binding high-gain hold starts from its settled dc (DR40), and low
       gain and en low are read at 0 dBm, where ls2 is held by the stack or
       by the powered-down feed. ``make strong-check`` at the grid's
       worst point (ss_bcs_hv_cold_ld_low), with a 1.5 us hold from the
       operating point: within 0.4 mV of the bench on every figure, ls2
       drifting 0.06 mV over the last 0.5 us (*Strong bench check*
       record).
   * - DR33
     - moderate
     - A change from low to high gain under a -15 dBm tone restarts ls2 from
       vss, which stays below -0.3 V for 149 ns at ff_cold (-0.43 V) and
       88 ns at ss_hot.
     - The datasheet states the largest input at which lg may fall, and the
       strong bench holds the junction bound through that change.
     - ``make switchback`` finds -22 dBm at the corners of the strong
       configuration, limited by ss, 1.32 V, -40 C with Ld 5 % high
       (-0.296 V, against -0.331 V at -21 dBm, extracted core). The strong
       bench runs the change at that level, and the row
       junction_voltage_change holds it. The strong configuration's
       release run reads at least -0.298 V through the change, which it
       follows for 200 ns, the lowest point coming 7 to 12 ns after lg
       falls at every corner.
   * - DR34
     - serious
     - The switch drain is held at 0.8 of the replica's gate voltage, not at
       ground as the specification words it, and no document records the
       departure. Held at ground, M4's drain junction conducts from a drain
       amplitude of about 0.3 V.
     - The departure, its reason and this failing case go in the design
       review and in a datasheet section on departures from the
       specification.
     - The datasheet's section on departures gives the stack, the hold at
       2/3 of vdd and this failing case. The strong bench on a copy of the
       schematic with the hold taken to vss (tt, once) put ls2 at -0.35 V
       at -20 dBm and -0.79 V at -11 dBm, and stopped on its drift check,
       because the conducting junction pumps ls2 upwards (*Design notes*,
       Stacked gain switch).
   * - DR35
     - serious
     - bias_current_mismatch missed at fs, wcs, 1.08 V, -40 C (4.268 mA in
       1 of 16 samples). Split by group, the multiplier's 6 by 0.5 um diode
       spread M1's current by 2.2 %, as much as the replica against M1,
       where the plan had put it at 1.6 %.
     - The multiplier's diode is four 6 um fingers and each unit four times
       as wide, so every W/L is kept, and R1 is 13.45 um (about 1.77 kohm)
       for the same current and power. Start-up and wake-up were judged
       again. The drawn cell uses 12 um diode and 24 um unit fingers, and
       R1 is 15.05 um for the same current (*Design notes*, Drawing the
       bias cell).
     - Release run: bias_current_mismatch least 4.515 mA (fs_wcs_lv_cold)
       over 16 samples at every corner; power 8.47 mW at tt, at most
       8.80 mW over 16 samples; startup at most 0.0002 % and
       startup_mismatch 0.0003 %; wakeup at most 0.0067 %, wakeup_mismatch
       0.011 %, wakeup_time at most 0.63 us (*Design notes*, Bias floor at
       the grid's worst point).
   * - DR36
     - moderate
     - The attenuator's off switches detuned the input: NF 2.246 dB at tt
       and 3.126 dB at ss_hot, S11 -11.66 dB at ss_hot, each outside its
       budget.
     - Lg 4.4 nH and Ls 0.95 nH in place of 4.8 and 0.9 nH. The budgets are
       rows of the project (nf_budget_tt, nf_budget, s11_budget).
     - Release run: NF 2.179 dB at tt and 3.006 dB at worst (ss_hot), S11
       at most -12.47 dB (ss_hot). ``make tolerances``: every coil case
       meets its bar, least step 11.23 dB with Ld 5 % high at ss_hot.
       ``make crossings``: S11 reads -11.28 dB at ss_bcs_hot and -11.87 dB
       at ff_hot_lv, listed misses of the budget at those crossings
       (signoff/pending, s11_budget_crossings).
   * - DR37
     - moderate
     - The low-gain input read S11 -10.0 to -11.4 dB and NF 5.9 to 7.6 dB,
       and no row or datasheet line held either.
     - The project's row s11_lg holds the low-gain S11 at -9 dB at every
       corner, and the noise bench prints the low-gain noise figure, which
       the datasheet gives.
     - Release run: s11_lg at most -11.34 dB (ff_cold); low-gain NF 5.65
       to 7.26 dB. Ground return at 0 and 0.4 nH, once on the release
       design: low-gain S11 at most -10.84 dB (fs_wcs_lv_cold, 0.4 nH;
       datasheet, Operating conditions).
   * - DR38
     - serious
     - In one mismatch sample at ss, wcs, 1.08 V, 85 C with Ld 5 % high,
       ngspice passed a low-gain operating point with g1 at -2.7e12 V and
       38.5 mA, and the gain bench printed a step of 20.2 dB from it.
     - Every operating point starts from gmin stepping (``.options
       noopiter``), and every point of every bench is checked for M1 between
       1 and 10 mA in each mode by one include. The cause, a stalled Newton
       iterate that the voltage-relative tolerance lets through while Rb's
       current saturates, is in *Design notes*, Non-physical operating
       points.
     - The gain bench at that point with that sample (sample 13): 6.02 mA and a step of 10.70 dB. 3,600 operating points (seeds 1 to 300, six settings), no non-physical point left against four before.
   * - DR39
     - minor
     - M3c is in triode at most 1.32 V points, and the design notes gave the
       reason at ff_cold alone.
     - The reason for every supply is recorded. No change.
     - ``signoff sim sweep/grid.toml gain`` at the 30 points of 1.32 V: M3c's margin -225 to +87 mV, in triode at 23, replica ratio 0.995 to 1.042 (*Design notes*, Replica cascode in triode at high supply).
   * - DR40
     - serious
     - Waiting for the strong bench's steady state costs about 22 minutes a
       thread at the 1 dB point, and the strong configuration alone would
       take about 28 minutes at seven corners.
     - Each binding hold settles by design or starts from its settled dc,
       and the strong configuration's corners are tt and the strong grid's
       worst points. make test prints each configuration's wall and
       processor time.
     - A first 60 ns hold from the operating point gives the cycle means
       across Cs and at vcg, each is extrapolated with its node's time
       constant (read from its impedance at 1 MHz), and a second hold starts
       from there and must drift by less than 1 mV on ls2 and mid (at tt
       0.03 and 0.2 mV). The same check with 1 us of recovery after the
       mode change agrees within 0.4 mV (*Strong bench check* record). The
       strong configuration's release run took 974 s of wall time and
       6,115 s of user processor time on its own, with the mode change
       followed for 200 ns; its CI time is in *Design notes*, CI time.
   * - DR41
     - serious
     - A stacked gain switch loads the drain through Cs, Rs and ls2's
       capacitance, 0.27 mS with two 100 um devices and 0.82 mS with 200 um
       devices, which would take the least step with a coil 5 % off under
       10 dB.
     - ls2's capacitance within about 30 fF of today's, 100 um devices with
       Rs trimmed, and the step re-centred to at least 11.0 dB with any coil
       at plus or minus 5 %.
     - ls2 carries 39 fF of extracted wiring against 42 fF before, and Rs is
       96 ohm for the stack's 12 ohm. The gain bench prints off_branch_ms,
       0.15 to 0.17 mS over the five corners of the release run, against
       about 0.28 mS for the single switch. ``make tolerances``: least step
       11.23 dB (Ld 5 % high at ss_hot), every coil case within its bars.
   * - DR42
     - serious
     - The differential variant's balun adds its own loss, and with one half
       at 3.04 dB at ss_hot the variant reaches 4.00 to 4.10 dB.
     - The balun's windings serve as the halves' gate inductance, and its k
       and Q are stated.
     - Not done yet.
   * - DR43
     - serious
     - From a stiff supply, the core's decoupling resonates with the ground
       return near the band, so high-gain S11 and the step miss.
     - The datasheet requires the 1 nH supply wire.
     - Not run by any bench.
