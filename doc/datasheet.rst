Amethyst-Gate datasheet
=======================

Amethyst-Gate is a 2.44 GHz low-noise amplifier for the receive path of an
ISM-band transceiver on IHP SG13G2. It is a single-ended cascode with
inductive source degeneration in sg13_lv NMOS, matched to a 50 ohm port
through an on-core MIM DC block, and it drives the gate of the mixer's
transconductor pair through a MIM coupling capacitor. A pin-selected
low-gain mode switches an rppd and MIM branch across the drain load through
a stack of two switches, so that a strong nearby transmitter does not
compress the chain. The amplifier runs from 1.08 to 1.32 V over -40 to 85 C
and draws 7.06 mA at 1.2 V (8.47 mW at tt in the signoff run named under
Results, with both blocks extracted). An enable pin powers it down to 0.34 uA at tt.

Block diagram
-------------

::

    rfin --Lg-- rf --Cdc--+-- M1 (32 single fingers) --x-- M2 --+-- drn --Ld || Rload-- vdd
                 |        |   |                                 |
           Ratt -+   Cex  +-- src --Ls-- vss                    +-- Cc --50 ohm-- out --> mixer gate
      (lg or en low)      |                                     |
                     Rb from the replica (M3, M3c)              +-- Cs -- Rs -- ls2 -- M11 -- mid -- M4 (lg) -- vss
                          |                                                ls2 at 2/3 vdd, mid at 1/3 vdd
                     lna_bias: beta multiplier, start-up, PMOS mirror (ibias, ibias2, imix), en

The gate, source and drain coils (table below) are lumped inductors with
the series loss of Q = 10 at 2.44 GHz and sit outside the drawn core. The core (lna_core) holds M1, the cascode M2, the replica
M3 (four fingers, M1 / 8) with its cascode M3c, the bias resistor Rb
(12 kohm), the DC block, Cex, the drain load and tank capacitor, the supply
decoupling with its damping rppd, the cascode-gate filter with its
power-down switches, the stacked gain switch (M4 under M11) with the
dividers that hold its drain and middle node and its gate filters, the input attenuator and the output coupling. A threshold-difference
beta multiplier with a start-up branch (lna_bias) sources 0.76 mA into the
replica through 13 units of its mirror, and has two more matched outputs
(ibias2 and imix) that are left open in this product.

External coils
--------------

.. list-table::
   :header-rows: 1

   * - Coil
     - Between
     - Inductance
     - Q at 2.44 GHz
     - Series loss
     - Sets
   * - Lg
     - rfin and rf
     - 4.4 nH
     - 10
     - 6.75 ohm
     - the input resonance with Cdc, Cex and M1's gate
   * - Ls
     - src and vss
     - 0.95 nH
     - 10
     - 1.46 ohm
     - the 50 ohm real part of the input
   * - Ld
     - drn and vdd
     - 2.5 nH
     - 10
     - 3.83 ohm
     - the drain tank with the on-core tank capacitor

Lg was 4.8 nH and Ls 0.9 nH before the input attenuator was added. Its off
switches add about 80 fF at rf, and Lg at 4.4 nH with Ls at 0.95 nH
re-centres the input for them (*Design notes*, Noise and match with the
attenuator). Each coil was
run at plus and minus 5 % of its value at the four corners of the sign-off
(*Coil tolerances* record).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - rfin
     - RF input
     - 50 ohm port, dc blocked on the core, through the external Lg
   * - out
     - RF output
     - mixer gate, ac coupled; dc is set by the mixer's own bias
   * - lg
     - digital input
     - high (vdd) selects the low-gain mode, low (0 V) the high-gain mode;
       filtered on the core (5 kohm, 0.5 pF), so it carries no RF
   * - en
     - digital input
     - high (vdd) enables the amplifier, low (0 V) powers it down; the
       benches drive it through 1 kohm with 1 ns edges
   * - vdd
     - supply
     - 1.08 to 1.32 V, through a 1 nH, 0.5 ohm supply wire
   * - vss
     - ground
     - one substrate net; ground return of 0 to 0.4 nH

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
     - Benches
   * - Supply vdd
     - 1.08 to 1.32 V
     - 1.08 V (ss corners), 1.2 V (tt), 1.32 V (ff_cold)
   * - Junction temperature
     - -40 to 85 C
     - -40, 27 and 85 C
   * - Supply wire
     - 1 nH with 0.5 ohm
     - 1 nH in series with 0.5 ohm
   * - Ground return
     - 0 to 0.4 nH
     - 0.2 nH in series with 0.05 ohm; 0 and 0.4 nH in the run below
   * - Source
     - 50 ohm
     - 50 ohm port
   * - Load
     - mixer transconductor gate
     - the mixer_gm schematic on its own 1.08 to 1.32 V supply
   * - lg drive
     - 0 V or vdd
     - through 1 kohm

A stiffer supply fails. With an ideal supply and the 0.2 nH ground return,
the on-core decoupling resonates with the return near the band, so the
high-gain S11 misses the specification's -9 dB and the gain step exceeds
16 dB.

The ground return was checked with both blocks extracted at the five corners
of the results table with 0 and 0.4 nH in place of 0.2 nH (``signoff sim``
of the gain, noise, s11 and rollett benches with ``--at
l_return=0,0.2n,0.4n --samples 0``, 2026-12-25, on the design of the release
run). The worst figures were a gain of 20.69 dB and a step of 12.02 dB
(ss_hot, 0 nH), a noise figure of 3.02 dB (ss_hot, 0.4 nH), an S11 of
-11.78 dB in high gain (ss_hot, 0.4 nH), inside the specification's -9 dB
but over the project's -12 dB budget, and -10.84 dB in low gain
(fs_wcs_lv_cold, 0.4 nH), and a Rollett factor of 3.76 (ff_cold, 0.4 nH).

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - en
     - lg
     - Gain at tt
     - Noise figure at tt
     - S11 at tt, worst in band
     - Supply current at tt
   * - High gain
     - vdd
     - 0 V
     - 22.51 dB
     - 2.18 dB
     - -13.71 dB
     - 7.06 mA
   * - Low gain
     - vdd
     - vdd
     - 8.61 dB
     - 6.56 dB
     - -11.72 dB
     - not measured
   * - Power-down
     - 0 V
     - either
     - -26.1 dB at 0 dBm, the highest over the strong configuration
     - none
     - not run
     - 0.34 uA

Gain is the voltage at the mixer gate over the voltage incident from the
50 ohm port, and comes from the transistors with both blocks extracted. The
supply current comes from the power bench, which runs in high gain alone.
The noise figure and S11 of both modes come from the noise and s11 benches.
Over the five corners of the results table the low-gain noise figure reads
5.65 dB (ss_cold) to 7.26 dB (ss_hot), and the low-gain S11 -11.34 dB at
worst (ff_cold), which the project's row s11_lg holds at -9 dB so that one
port match serves both modes. In low
gain the input attenuator (120 ohm to vss through two 20 um switches) and
the drain branch (Cs and Rs) are switched in together. lg acts on its own
with en low, and the modes can be changed in either order.

Power-down
----------

With en low the bias cell holds its mirror's gates at vdd and its gate line
at vss, cuts the start-up injector's leg and source and holds its start node
low, and holds ibias, ibias2 and imix at vss. The core takes the cascode
gate to vss, opens the cascode-gate filter's feed from vdd, and switches the
input attenuator on. The switch node ls2 and the stack's middle node are
held from the cascode-gate feed, and so fall to vss. When en rises, the start-up branch starts the bias cell again and M1's
current settles through the mirror, the cascode-gate filter and Rb.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Worst corner
     - Limit or budget
   * - Supply current with en low
     - 0.341 uA
     - 0.954 uA (ss_hot)
     - 1 uA at tt, 10 uA at every corner
   * - M1's current 2 us after en rises, against final
     - 0.0001 %
     - 0.0067 % (ss_cold), 0.011 % over 16 samples at ss_cold
     - 1 %
   * - Time from en rising to 1 % of final
     - 0.41 us
     - 0.63 us (ss_cold)
     - 1 us
   * - High-gain gain after wake-up against before power-down
     - -0.001 dB
     - 0.0023 dB (ss_cold)
     - 0.1 dB

The figures come from the powerdown bench of the release run named under
Results, with both blocks extracted. The standby current is read 3.3 us after
each edge and includes the decoupling, which is MIM and leaks nothing.

Strong inputs
-------------

The strong bench steps a 2.44 GHz tone through the 50 ohm port in each mode
and reads the largest voltage between two terminals of every sg13_lv device
of lna_core and lna_bias and the lowest n-diffusion junction voltage. Each
mode is judged at its limit in its steady state: high gain at its 1 dB
point, low gain and en low at 0 dBm. The project holds these at 1.5 V and
-0.3 V: 1.5 V is 0.18 V above the highest supply and inside the 1.65 V gate
rating of the kit's process specification (sections 2.1 and 2.2), and
-0.3 V keeps a junction well short of conduction at 85 C. The strong rows
run at tt and at the worst points of a grid over process, supply,
temperature and coil tolerance (*Strong-input grid* record), with lna_core
extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - P1dB high gain
     - P1dB low gain
     - Largest device voltage but the cascode (high gain, low gain, en low)
     - Cascode M2 (high gain, low gain, en low)
     - Lowest junction voltage (high gain, low gain, en low)
     - Lowest junction through a change to high gain at -22 dBm
     - Largest input within both bounds (high gain, low gain, en low)
   * - tt
     - -12.9 dBm
     - -0.6 dBm
     - 1.23, 1.28, 1.27 V
     - 1.43, 1.20, 1.35 V
     - -0.13, -0.20, -0.15 V
     - -0.266 V
     - -12.9, 0, 0 dBm
   * - ss_bcs_hv_cold_ld_low
     - -8.7 dBm
     - 0.3 dBm
     - 1.37, 1.39, 1.39 V
     - 1.75, 1.32, 1.44 V
     - -0.21, -0.20, -0.11 V
     - -0.217 V
     - -14.0, 0, 0 dBm
   * - ff_bcs_hv_hot_ld_low
     - -8.9 dBm
     - 0.4 dBm
     - 1.38, 1.40, 1.41 V
     - 1.53, 1.32, 1.46 V
     - -0.21, -0.20, -0.13 V
     - -0.187 V
     - -11.0, 0, 0 dBm
   * - ss_bcs_hv_hot_ld_low
     - -8.6 dBm
     - 0.3 dBm
     - 1.37, 1.40, 1.40 V
     - 1.64, 1.32, 1.46 V
     - -0.23, -0.18, -0.13 V
     - -0.197 V
     - -11.0, 0, 0 dBm
   * - ss_bcs_hv_hot_ls_low
     - -10.5 dBm
     - 0.1 dBm
     - 1.36, 1.41, 1.40 V
     - 1.63, 1.32, 1.46 V
     - -0.19, -0.18, -0.13 V
     - -0.240 V
     - -14.0, 0, 0 dBm
   * - ff_bcs_hv_cold
     - -10.5 dBm
     - 0.6 dBm
     - 1.36, 1.39, 1.39 V
     - 1.61, 1.33, 1.47 V
     - -0.17, -0.21, -0.14 V
     - -0.242 V
     - -14.0, 0, 0 dBm
   * - ff_bcs_hv_hot_lg_low
     - -10.7 dBm
     - 0.2 dBm
     - 1.36, 1.40, 1.41 V
     - 1.50, 1.32, 1.46 V
     - -0.17, -0.20, -0.13 V
     - -0.224 V
     - -10.7, 0, 0 dBm
   * - ff_bcs_lv_cold
     - -12.4 dBm
     - -1.6 dBm
     - 1.12, 1.16, 1.16 V
     - 1.36, 1.10, 1.24 V
     - -0.14, -0.21, -0.15 V
     - -0.239 V
     - -9.0, 0, 0 dBm
   * - ss_bcs_hv_cold_ld_high
     - -12.1 dBm
     - 0.3 dBm
     - 1.35, 1.39, 1.39 V
     - 1.69, 1.32, 1.44 V
     - -0.15, -0.20, -0.11 V
     - -0.298 V
     - -20.0, 0, 0 dBm

The corners other than tt are named by process, passives, supply (hv
1.32 V, lv 1.08 V), temperature (cold -40 C, hot 85 C) and the coil that is
5 % off (ld_low is Ld 5 % low). The table comes from the strong bench in
the release run ``signoff run signoff/amethyst_gate_strong.toml --release``
of 2026-12-25, with lna_core and lna_bias extracted; the 1 dB points are
input powers. The largest input is
the highest power of the bench's staircases (-30, -20, -14, -11, -9, -7,
-5 and -3 dBm in high gain, up to +5 dBm in low gain, 0 dBm with en low)
at and below which every device and junction holds, with the high-gain
1 dB point added.

Every device but the cascode holds 1.5 V and every junction -0.3 V in every
mode at every corner. The cascode M2 exceeds 1.5 V from drain to x in high
gain at the 1.32 V corners, up to 1.75 V at ss with Ld 5 % low, because the
drain swings about 1.1 V above vdd before the amplifier compresses while x
stays one threshold below vcg. At 1.32 V in high gain the largest input
within both bounds is therefore set by M2 at most points, at -20 to
-11 dBm on the staircase against 1 dB points of -12.1 to -8.6 dBm; at ff,
bcs, 85 C with Lg 5 % low it is the 1 dB point (-10.7 dBm). At tt it is the 1 dB
point, and at 1.08 V (ff, -40 C) -9 dBm, above the 1 dB point. In low gain
and with en low every corner holds both bounds up to 0 dBm, and none at the
+5 dBm low-gain hold, where a junction falls below -0.3 V.
Three attempts to
relieve M2 each broke a gain, match or noise budget (*Design notes*,
Cascode under a strong tone), and the project's row for the cascode stands
as out of reach with those records.

The mode pin may fall from low to high gain only while the input is at
-22 dBm or below. In low gain the stack holds the switch drain at vss, and
when lg falls the high-gain swing reaches it before its hold has recharged
the cap_cmim, so a stronger input takes its junction below -0.3 V for some
tens of nanoseconds (*Switch-back level* record). A change from high to
low gain under a tone was not run. The power-down gain in the modes table is the strong bench's
0 dBm tone at the mixer gate with en low.

Departures from the specification
---------------------------------

The specification describes the gain step as an rppd and a cap_cmim in
series from the drain node to an sg13_lv NMOS switch to ground, with an
rhigh that holds the switch drain at ground when the switch is off. The
design keeps the rppd, the cap_cmim and the sg13_lv NMOS, and departs from
that wording in two ways.

- The switch is a stack of two 100 um devices. The upper device's gate
  takes its dc from the mode pin's filter through a 20 kohm rhigh and
  follows about half of the switch drain's swing through its own overlap
  capacitance.
- The switch drain (ls2) is held at 2/3 of vdd, and the stack's middle node
  at 1/3 of vdd, by rhigh dividers fed from the cascode-gate feed, which
  powers down with en.

Held at ground, the switch drain follows the drain's swing through the
cap_cmim, so its junction to the substrate reaches minus the drain
amplitude in high gain and conducts from about 0.3 V. A run of the strong
bench at tt on a copy of the schematic with the hold taken to vss put the
switch drain at -0.35 V at -20 dBm and at -0.79 V at -11 dBm, and the
junction's conduction kept the bench from reaching a steady state (see
*Design notes*, Stacked gain switch). At 1.32 V the switch drain spans
about 2 V at the 1 dB point, more than the 1.8 V between the project's
1.5 V device bound and its -0.3 V junction bound, so a single switch cannot
hold both at any hold level, and the stack shares the span between two
devices.

Results
-------

Every row of the specification and of the project is simulated at the four
corners of the sign-off (tt 1.2 V 27 C, ss_hot 1.08 V 85 C, ss_cold 1.08 V
-40 C, ff_cold 1.32 V -40 C, with the resistors and capacitors at their worst
case for ss and best case for ff) and at the crossings grid's point of least
M1 current (fs_wcs_lv_cold: fast NMOS, slow PMOS, wcs passives, 1.08 V,
-40 C), with lna_core and lna_bias extracted from their drawn layouts
(capacitance only) and mixer_gm as a schematic. The table is written by
sweep/results_table.tcl from the spec folder of the release run
``signoff run signoff/amethyst_gate.toml --release`` of 2026-12-25 on commit
8a4ca32, which ends in SIGNOFF PASS: every row of the specification and of
the project in that configuration is met, the lock matches, and the three
planted faults are caught. The strong-input rows are judged in a
configuration of their own (see Strong inputs). A row with mismatch shows its
worst sample at each corner; the area is the bounding box of the drawn core.

.. results table, written by sweep/results_table.tcl

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - fs_wcs_lv_cold
     - State
   * - Voltage gain to the mixer gate, high-gain mode, 2.44 GHz
     - at least 15 dB
     - 22.51
     - 20.83
     - 21.48
     - 21.81
     - 21.41
     - met
   * - Noise figure from .noise, high-gain mode, 2.44 GHz
     - at most 4 dB
     - 2.179
     - 3.006
     - 1.984
     - 1.585
     - 1.967
     - met
   * - S11 across 2.40 to 2.48 GHz, high-gain mode
     - at most -9 dB
     - -13.71
     - -12.47
     - -13.48
     - -12.68
     - -13.32
     - met
   * - Gain at -22 dBm input against its small-signal value, single-tone transient, high-gain mode
     - at least -1, at most 1 dB
     - -0.0047
     - 0.0004
     - 0.0125
     - -0.0035
     - 0.015
     - met
   * - Gain step between modes at 2.44 GHz
     - at least 10, at most 16 dB
     - 13.90
     - 12.16
     - 12.54
     - 13.71
     - 12.64
     - met
   * - Supply power of amplifier and bias, excluding the mixer pair
     - at most 9.6 mW
     - 8.469
     -
     -
     -
     -
     - met
   * - Input-device drain current against its final value, from 2 us after the end of a 10 us supply ramp
     - at most 1 %
     - 0.0001
     - 0.0001
     - 0.0002
     - 0.0001
     - 0.0002
     - met
   * - Low-gain-mode IIP3 from the model
     - at least 0 dBm
     - 9.916
     - 7.319
     - 7.310
     - 11.48
     - 9.337
     - met (stretch)
   * - Rollett K from 0.5 to 10 GHz, on transistors
     - at least 1
     - 7.101
     - 7.993
     - 7.777
     - 6.310
     - 7.768
     - met (stretch)
   * - Whole circuit from a supply ramp, high-gain transient gain to the mixer gate
     - at least 15 dB
     - 22.46
     -
     -
     -
     -
     - met
   * - Whole circuit from a supply ramp, transient gain step after the mode pin changes
     - at least 10, at most 16 dB
     - 13.84
     - 12.05
     - 12.33
     - 13.69
     - 12.48
     - met
   * - Whole circuit with no input after start-up, peak-to-peak ripple at the mixer gate
     - at most 1 mV
     - 0.00432
     - 0.00175
     - 0.00182
     - 0.00564
     - 0.00181
     - met
   * - Voltage gain to the mixer gate, high-gain mode, 2.44 GHz, with mismatch
     - at least 15 dB
     - 22.43 (worst of 16)
     - 20.78 (worst of 16)
     - 21.40 (worst of 16)
     -
     -
     - met
   * - Supply power of amplifier and bias, with mismatch
     - at most 9.6 mW
     - 8.802 (worst of 16)
     -
     -
     -
     -
     - met
   * - Input-device drain current after the supply ramp, with mismatch
     - at most 1 %
     -
     -
     - 0.0003 (worst of 16)
     -
     -
     - met
   * - Verilog-A model against transistors, high-gain voltage gain at 2.44 GHz
     - at most 1 dB
     - 0.24
     - 0.0813
     - 0.0879
     - 0.39
     - 0.0651
     - met
   * - Drawn core area
     - no limit um2
     - 63000
     -
     -
     -
     -
     - measured (stretch)
   * - Whole circuit, slowest decay time constant at the mixer gate after a supply step pair, a kick into rfin and a kick into the drain
     - at most 1.5 ns
     - 0.851
     - 0.891
     - 0.905
     - 0.83
     - 0.906
     - met
   * - Input-device drain current from the bias, at least 0.75 of the first design's 5.72 mA at tt, so that the input match keeps its margin
     - at least 4.3 mA
     - 6.159
     - 5.929
     - 5.044
     - 6.251
     - 4.701
     - met
   * - Input-device drain current from the bias, with mismatch
     - at least 4.3 mA
     - 5.966 (worst of 16)
     - 5.780 (worst of 16)
     - 4.870 (worst of 16)
     - 6.025 (worst of 16)
     - 4.515 (worst of 16)
     - met
   * - Noise figure from .noise, high-gain mode, 2.44 GHz, against its budget at the typical corner
     - at most 2.2 dB
     - 2.179
     -
     -
     -
     -
     - met
   * - Noise figure from .noise, high-gain mode, 2.44 GHz, against its budget at every corner
     - at most 3.1 dB
     - 2.179
     - 3.006
     - 1.984
     - 1.585
     - 1.967
     - met
   * - S11 across 2.40 to 2.48 GHz, high-gain mode, against its budget
     - at most -12 dB
     - -13.71
     - -12.47
     - -13.48
     - -12.68
     - -13.32
     - met
   * - S11 across 2.40 to 2.48 GHz, low-gain mode, so that one port match serves both modes
     - at most -9 dB
     - -11.72
     - -11.82
     - -11.56
     - -11.34
     - -11.39
     - met
   * - Supply current of amplifier and bias with en low, lg high and low, from a transient after settling
     - at most 1 uA
     - 0.341
     -
     -
     -
     -
     - met
   * - Supply current of amplifier and bias with en low, at every corner
     - at most 10 uA
     - 0.341
     - 0.954
     - 0.00297
     - 0.0546
     - 0.0233
     - met
   * - M1's drain current 2 us after en rises against its final value, waking into either mode
     - at most 1 %
     - 0.0001
     - 0.0005
     - 0.0067
     - 0.0002
     - 0.0062
     - met
   * - M1's drain current 2 us after en rises, with mismatch
     - at most 1 %
     -
     -
     - 0.0111 (worst of 16)
     -
     -
     - met
   * - Time from en rising until M1's current stays within 1 % of its final value, against the 1 us budget
     - at most 1 us
     - 0.41
     - 0.529
     - 0.627
     - 0.309
     - 0.584
     - met (stretch)
   * - High-gain gain after the last wake-up against the gain before the first power-down
     - at least -0.1, at most 0.1 dB
     - -0.001
     - 0.002
     - 0.0023
     - 0
     - -0.0019
     - met

.. end of results table

Mismatch
--------

Sixteen fixed-seed mismatch samples are run at each corner that a mismatch
row names. The worst gain is 20.78 dB (ss_hot), the largest supply power
8.80 mW at tt and the worst start-up error 0.0003 % at ss_cold. M1's current
over the samples stays at 4.3 mA or more at every corner, the least being
4.515 mA at the grid's worst point (fs_wcs_lv_cold). The replica and the
bias mirror set M1's current, so mismatch acts on the gain through the bias.

Model
-----

The Verilog-A model (model/amethyst_gate.va, compiled by OpenVAF) carries an
input series resonance fitted in high gain, the low-gain attenuator as a
shunt across it fitted from the low-gain input at 2.44 GHz, and per mode the transconductance referred to M1's gate
voltage with a cubic term, the drain tank, the coupling to the mixer gate and
the noise figure. The model bench fits it at every corner from runs of the
transistors that each see one part of the amplifier, computes the high-gain
gain and compares it with the transistors. The error is at most 0.39 dB
(ff_cold, row model_agree in the results table). A copy of the model with its input Q
doubled reads 6.07 to 6.23 dB of error and is caught.

The model holds the gain within 1 dB from 1.32 to 3.39 GHz and S11 within
2 dB from 0.5 to 2.57 GHz in high gain, and the noise figure within 0.5 dB
from 2.08 to 3.36 GHz. Up to -16 dBm its gain is within 0.23 dB of the
transistors in high gain and 0.44 dB in low gain, and it compresses later
than the transistors (high-gain P1dB -10.2 dBm against -12.8 dBm, low-gain
0.9 dBm against -0.6 dBm). Its noise is one drain source set to the noise
figure at 2.44 GHz, so it reads the noise figure far too low away from the
band (2.37 dB at 0.5 GHz, where the transistors give 9.01 dB). It is
unilateral, so the feedback from drn to g1 that the transistors show is left
out. These figures come from the model sweeps record (``make model-sweeps``,
tt, 2026-12-25) of the present design, with both blocks extracted, and so do
the three curves below.

.. figure:: sweep_gain_s11.png

   Gain to the mixer gate and S11 against frequency at tt, model and
   transistors with both blocks extracted (`make model-sweeps`).

.. figure:: sweep_nf.png

   Noise figure against frequency at tt, model and transistors with
   both blocks extracted (`make model-sweeps`).

.. figure:: sweep_power.png

   Gain against incident power at 2.44 GHz in both modes at tt, model curves
   and transistor points with both blocks extracted (`make model-sweeps`).

Bias cell
---------

The bias cell is judged alone by ``signoff run signoff/lna_bias.toml
--release`` of 2026-12-25, drawn and extracted, with lna_core's schematic on
ibias and a diode-connected copy of the replica on ibias2 and a 64/416 copy
on imix. Its row holds the ibias current 2 us after the end of a 10 us
supply ramp within 1 % of its final value. The ratio error compares each
output with 13 (ibias, ibias2) or 2 (imix) times the reference leg, taken as
half of the cell's supply current beyond its outputs, since M3 and M4 are
equal and the start-up branch is off once started. It includes the
difference in drain voltage between the reference and the outputs.

=======  ==========  ========  ==========  ========  =================
Corner   Settling %  ibias uA  ibias2 uA   imix uA   ratio error, ibias
=======  ==========  ========  ==========  ========  =================
tt       0.00003     765.0     766.7       117.8     -2.2 %
ss_hot   0.00003     736.2     742.0       113.9     -4.3 %
ss_cold  0.00006     627.1     631.2       96.9      -4.8 %
ff_cold  0.00003     773.5     774.3       119.0     -1.2 %
=======  ==========  ========  ==========  ========  =================

Power and area
--------------

The amplifier and its bias draw 8.47 mW from 1.2 V at tt (M1 at 6.16 mA and
the replica at one eighth of it), and at most 8.80 mW over the mismatch
samples. The mixer pair is fed from its own supply and is not counted. The
drawn core measures 300 um by 210 um (63000 um2, the bounding box of lna_core
in the signoff run named under Results). M1's 32 single fingers and the
replica's four sit in one common-centroid row with dummies at both ends
(D, 4, R, 8, R, 8, R, 8, R, 4, D), inside a ptap ring, and the MIM units
fill a 30 um grid around it. The input attenuator lies under the DC block's
plates.

.. figure:: lna_core_layout.png

   lna_core as drawn by the layout script (`make picture`).

The drawn bias cell measures 136 um by 60 um (8179 um2, the bounding box of
lna_bias in ``signoff run signoff/lna_bias.toml --release`` of 2026-12-25).
Its mirror is one row of 30 single 32 um fingers between two dummies, with
the reference M4 beside the centre and the outputs interleaved about it, and
the beta multiplier's diode M1 sits between the mirrored fingers of its
three units in two rows, so that each shares M1's centroid. C2 sits under
the mirror and C1's two MIM units beside it.

.. figure:: lna_bias_layout.png

   lna_bias as drawn by its layout script (`make picture`).

Not covered
-----------

- The coils are lumped models with a fixed Q of 10 at 2.44 GHz. Their layout,
  coupling and self-resonance are not modelled.
- Extraction is capacitance only. Wiring resistance in the src rail and g1's
  bus is not extracted.
- mixer_gm is simulated as a schematic. lna_bias's ibias2 and imix outputs
  serve the differential variant and are left open in the amplifier; the
  bias cell's own bench loads them.
- The model has no power-down state; it covers high and low gain.
- Pads, ESD protection and the package are not modelled, apart from the
  supply wire and the ground return above.
- The noise of the amplifier in transient runs is not simulated, because
  ngspice's devices are silent in transient.
- The crossings of the ranges (slow and cold at high supply, fast and hot at
  low supply, passives against transistors) were run once outside CI and are
  recorded in the crossings record. They are not part of the sign-off.
- The low-gain IIP3 row is a stretch row taken from the model. The transistor
  IIP3 points of the model sweeps record come from one corner (tt).
