Amethyst-Gate datasheet
=======================

Amethyst-Gate is a 2.44 GHz low-noise amplifier for the receive path of an
ISM-band transceiver on IHP SG13G2. It is a single-ended cascode with
inductive source degeneration in sg13_lv NMOS, matched to a 50 ohm port
through an on-core MIM DC block, and it drives the gate of the mixer's
transconductor pair through a MIM coupling capacitor. A pin-selected
low-gain mode switches an rppd and MIM branch across the drain load, so
that a strong nearby transmitter does not compress the chain. The amplifier
runs from 1.08 to 1.32 V over -40 to 85 C and draws 6.2 mA at 1.2 V (7.43 mW
at tt in the release run, with lna_core extracted).

Block diagram
-------------

::

    rfin --Lg-- rf --Cdc--+-- M1 (32 single fingers) --x-- M2 --+-- drn --Ld || Rload-- vdd
                          |   |                                 |
                     Cex  +-- src --Ls-- vss                    +-- Cc --50 ohm-- out --> mixer gate
                          |                                     |
                     Rb from the replica (M3, M3c)              +-- Cs -- Rs -- switch (lg) -- vss
                          |
                     lna_bias: beta multiplier, start-up, PMOS mirror

The gate, source and drain coils (Lg 4.8 nH, Ls 0.9 nH, Ld 2.5 nH) are
lumped inductors with the series loss of Q = 10 at 2.44 GHz and sit outside
the drawn core. The core (lna_core) holds M1, the cascode M2, the replica
M3 with its cascode M3c, the bias resistor Rb, the DC block, Cex, the drain
load and tank capacitor, the supply decoupling with its damping rppd, the
gain switch and the output coupling. A threshold-difference beta multiplier
with a start-up branch (lna_bias) sources 0.35 mA into the replica.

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
     - 1.08 to 1.32 V, through a supply wire of up to 1 nH with 0.5 ohm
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
     - up to 1 nH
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

The ground return was checked on the extracted core at the four corners
with 1 pH and 0.4 nH in place of 0.2 nH (`signoff sim` of the gain, noise and
s11 benches with ``--at l_return=1p,0.4n``, 2026-12-24). The worst figures
were a gain of 19.56 dB and a step of 10.98 dB (ss_hot, 1 pH), a noise figure
of 3.10 dB and an S11 of -11.96 dB (ss_hot, 0.4 nH). The Rollett factor at
ff_cold stayed at 4.06 or above from 0.5 to 10 GHz (0.4 nH).

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - en
     - lg
     - Gain at tt
     - Noise figure at tt
     - Supply current at tt
   * - High gain
     - vdd
     - 0 V
     - @@HGGAIN@@
     - @@HGNF@@
     - @@ITT@@
   * - Low gain
     - vdd
     - vdd
     - @@LGGAIN@@
     - not specified
     - @@ITT@@
   * - Power-down
     - 0 V
     - either
     - -31 dB (isolation, strong bench, schematic)
     - none
     - @@STANDBY_TT@@

Gain is the voltage at the mixer gate over the voltage incident from the
50 ohm port, and comes from the transistors with lna_core extracted. In low
gain the input attenuator (120 ohm to vss through two 20 um switches) and
the drain branch (Cs and Rs) are switched in together. lg acts on its own
with en low, and the modes can be changed in either order.

Power-down
----------

With en low the bias cell holds its mirror's gates at vdd and its gate line
at vss, cuts the start-up injector's leg and source and holds its start node
low, and holds ibias, ibias2 and imix at vss. The core takes the cascode
gate to vss, opens the cascode-gate filter's feed from vdd, and switches the
input attenuator on. The switch node ls2 is held from ibias and so falls to
vss. When en rises, the start-up branch starts the bias cell again and M1's
current settles through the mirror, the cascode-gate filter and Rb.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - Worst corner
     - Limit or budget
   * - Supply current with en low
     - @@STANDBY_TT@@
     - @@STANDBY_WORST@@
     - 1 uA at tt, 10 uA at every corner
   * - M1's current 2 us after en rises, against final
     - @@WAKE_TT@@
     - @@WAKE_WORST@@
     - 1 %
   * - Time from en rising to 1 % of final
     - @@WT_TT@@
     - @@WT_WORST@@
     - 1 us
   * - High-gain gain after wake-up against before power-down
     - @@WG_TT@@
     - @@WG_WORST@@
     - 0.1 dB

The figures come from the powerdown bench of the signoff run named under
Results, with lna_core extracted. The standby current is read 3.3 us after
each edge and includes the decoupling, which is MIM and leaks nothing.

Strong inputs
-------------

The strong bench steps a 2.44 GHz tone through the 50 ohm port in each mode
and reads the largest voltage between two terminals of every sg13_lv device
of lna_core and lna_bias and the lowest n-diffusion junction voltage, up to
the high-gain 1 dB point, and up to 0 dBm in low gain and with en low. The
project holds these at 1.5 V and -0.3 V: 1.5 V is 0.18 V above the highest
supply and inside the 1.65 V gate rating of the kit's process specification
(sections 2.1 and 2.2), and -0.3 V keeps a junction well short of
conduction at 85 C.

@@STRONGTABLE@@

The largest input for which both bounds hold is the high-gain 1 dB point in
high gain and 0 dBm in low gain and with en low, at every corner but
ff_cold. At ff_cold (1.32 V, -40 C, fast) the switch node in high gain spans
more than the 1.8 V between the bounds near the 1 dB point, and with en low
at 0 dBm the cascode's drain to source reaches 1.56 V; these are listed
misses of the project's own rows (see *Design notes*, Strong inputs).

Results
-------

Every row of the specification is simulated at the four corners of the
sign-off (tt 1.2 V 27 C, ss_hot 1.08 V 85 C, ss_cold 1.08 V -40 C, ff_cold
1.32 V -40 C, with the resistors and capacitors at their worst case for ss
and best case for ff) with lna_core extracted from its drawn layout
(capacitance only) and lna_bias and mixer_gm as schematics. The table is
written by sweep/results_table.tcl from the spec folder of the release run,
``signoff run signoff/amethyst_gate.toml --release`` of 2026-12-24. A row with
mismatch shows its worst sample at each corner; the area is the bounding box
of the drawn core.

.. results table, written by sweep/results_table.tcl

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - State
   * - Voltage gain to the mixer gate, high-gain mode, 2.44 GHz
     - at least 15 dB
     - 22.19
     - 19.63
     - 20.26
     - 22.06
     - met
   * - Noise figure from .noise, high-gain mode, 2.44 GHz
     - at most 4 dB
     - 2.141
     - 3.076
     - 2.029
     - 1.532
     - met
   * - S11 across 2.40 to 2.48 GHz, high-gain mode
     - at most -9 dB
     - -15.33
     - -12.56
     - -13.55
     - -14.22
     - met
   * - Gain at -22 dBm input against its small-signal value, single-tone transient, high-gain mode
     - at least -1, at most 1 dB
     - -0.0173
     - -0.0216
     - -0.0081
     - -0.0077
     - met
   * - Gain step between modes at 2.44 GHz
     - at least 10, at most 16 dB
     - 12.68
     - 11.00
     - 11.22
     - 12.25
     - met
   * - Supply power of amplifier and bias, excluding the mixer pair
     - at most 9.6 mW
     - 7.426
     -
     -
     -
     - met
   * - Input-device drain current against its final value, from 2 us after the end of a 10 us supply ramp
     - at most 1 %
     - 0.0007
     - 0.0037
     - 0.0203
     - 0.0001
     - met
   * - Low-gain-mode IIP3 from the model
     - at least 0 dBm
     - 5.359
     - 2.443
     - 2.471
     - 8.348
     - met (stretch)
   * - Rollett K from 0.5 to 10 GHz, on transistors
     - at least 1
     - 7.689
     - 8.725
     - 8.518
     - 6.816
     - met (stretch)
   * - Whole circuit from a supply ramp, high-gain transient gain to the mixer gate
     - at least 15 dB
     - 22.13
     -
     -
     -
     - met
   * - Whole circuit from a supply ramp, transient gain step after the mode pin changes
     - at least 10, at most 16 dB
     - 12.64
     - 10.96
     - 11.18
     - 12.24
     - met
   * - Whole circuit with no input after start-up, peak-to-peak ripple at the mixer gate
     - at most 1 mV
     - 0.00153
     - 0.00197
     - 0.00227
     - 0.00569
     - met
   * - Voltage gain to the mixer gate, high-gain mode, 2.44 GHz, with mismatch
     - at least 15 dB
     - 22.08 (worst of 16)
     - 19.55 (worst of 16)
     - 20.14 (worst of 16)
     -
     - met
   * - Supply power of amplifier and bias, with mismatch
     - at most 9.6 mW
     - 7.798 (worst of 16)
     -
     -
     -
     - met
   * - Input-device drain current after the supply ramp, with mismatch
     - at most 1 %
     -
     -
     - 0.0253 (worst of 16)
     -
     - met
   * - Verilog-A model against transistors, high-gain voltage gain at 2.44 GHz
     - at most 1 dB
     - 0.18
     - 0.0544
     - 0.0547
     - 0.348
     - met
   * - Drawn core area
     - no limit um2
     - 63000
     -
     -
     -
     - measured (stretch)
   * - Whole circuit, slowest decay time constant at the mixer gate after a supply step pair, a kick into rfin and a kick into the drain
     - at most 1.5 ns
     - 0.835
     - 0.87
     - 0.887
     - 0.798
     - met
   * - Input-device drain current from the bias, at least 0.75 of its 5.72 mA at tt, so that the input match keeps its margin
     - at least 4.3 mA
     - 5.716
     - 5.509
     - 4.518
     - 5.866
     - met

.. end of results table

Mismatch
--------

Sixteen fixed-seed mismatch samples are run at each corner that a mismatch
row names. The worst gain is @@MMGAIN@@, the largest supply power
@@MMPOWER@@ at tt and the worst start-up error @@MMSTART@@ at ss_cold. M1's current
over the samples stays at 4.3 mA or more at the four corners of the lock,
and at the grid's worst point (fs_wcs_lv_cold) @@BIASOUT@@ of 16 samples fall under it
(least @@BIASLEAST@@ mA), a listed miss. The replica and the bias mirror set M1's
current, so mismatch acts on the gain through the bias.

Model
-----

The Verilog-A model (model/amethyst_gate.va, compiled by OpenVAF) carries an
input series resonance fitted in high gain, the low-gain attenuator as a
shunt across it fitted from the low-gain input at 2.44 GHz, and per mode the transconductance referred to M1's gate
voltage with a cubic term, the drain tank, the coupling to the mixer gate and
the noise figure. The model bench fits it at every corner from runs of the
transistors that each see one part of the amplifier, computes the high-gain
gain and compares it with the transistors. The error is at most 0.35 dB
(ff_cold, row model_agree in the results table). A copy of the model with its input Q
doubled reads 6.01 to 6.19 dB of error and is caught.

The model holds the gain within 1 dB from 1.71 to 3.58 GHz and S11 within
2 dB from 0.5 to 10 GHz in high gain, and the noise figure within 0.5 dB
from 2.08 to 3.22 GHz. Below P1dB its gain is within 0.2 dB of the
transistors in both modes. Its noise is one drain source set to the noise
figure at 2.44 GHz, so it reads the noise figure far too low away from the
band (2.25 dB at 0.5 GHz, where the transistors give 9.41 dB). It is
unilateral, so the feedback from drn to g1 that the transistors show is left
out. These figures come from the model sweeps record (`make model-sweeps`,
tt, 2026-12-24).

.. figure:: sweep_gain_s11.png

   Gain to the mixer gate and S11 against frequency at tt, model and
   transistors with lna_core extracted (`make model-sweeps`).

.. figure:: sweep_nf.png

   Noise figure against frequency at tt, model and transistors with
   lna_core extracted (`make model-sweeps`).

.. figure:: sweep_power.png

   Gain against incident power at 2.44 GHz in both modes at tt, model curves
   and transistor points with lna_core extracted (`make model-sweeps`).

Power and area
--------------

The amplifier and its bias draw @@POWERTT@@ mW from 1.2 V at tt (M1 at @@IDTT@@ mA and
the replica at one eighth of it), and at most @@MMPOWER@@ over the mismatch
samples. The mixer pair is fed from its own supply and is not counted. The
drawn core measures 300 um by 210 um (63000 um2, the bounding box of lna_core
in the signoff run named under Results). M1's 32 single fingers and the
replica's four sit in one common-centroid row with dummies at both ends
(D, 4, R, 8, R, 8, R, 8, R, 4, D), inside a ptap ring, and the MIM units
fill a 30 um grid around it. The input attenuator lies under the DC block's
plates.

.. figure:: lna_core_layout.png

   lna_core as drawn by the layout script (`make picture`).

Not covered
-----------

- The coils are lumped models with a fixed Q of 10 at 2.44 GHz. Their layout,
  coupling and self-resonance are not modelled.
- Extraction is capacitance only. Wiring resistance in the src rail and g1's
  bus is not extracted.
- lna_bias and mixer_gm are simulated as schematics. lna_bias's ibias2 and
  imix outputs serve the differential variant and are left open here.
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
