Error budget
============

The budgets below are the plan's first-cut targets, held at the typical
corner unless a corner is named, with the value measured on the schematic
beside each. Measured values come from ``signoff run signoff/amethyst_gate.toml`` on the
schematic, 2026-12-23, except where a row names another run.

Budgets
-------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Budget
     - Measured
     - Limit in the specification
   * - M1 drain current
     - 5.0 mA
     - 5.007 mA at tt, 2.99 mA at ss_cold
     -
   * - Replica current (M3 = M1 / 16)
     - 0.31 mA
     - 0.309 mA (M1 current over 16 times the replica is 1.013)
     -
   * - Beta multiplier and start-up
     - 0.11 mA, start-up under 0.5 uA once running
     - 0.105 mA, start-up 47 nA at most (ff_cold), from the bias cell's own
       ramp decks, not from signoff
     -
   * - Supply power, amplifier and bias
     - 6.5 mW
     - 6.50 mW, 6.88 mW worst of 16 mismatch samples
     - at most 9.6 mW
   * - HG voltage gain to the mixer gate
     - 20.5 dB, at least 16.5 dB at every corner
     - 21.68 dB at tt, 18.60 dB at ss_cold
     - at least 15 dB
   * - Gain step
     - 13 dB, 11.5 to 14.5 dB at every corner
     - 13.01 dB at tt, 11.23 dB at ss_hot (0.27 dB under the corner budget)
     - 10 to 16 dB
   * - Noise figure, HG
     - 2.7 dB, at most 3.4 dB at every corner
     - 2.57 dB at tt, 3.51 dB at ss_hot (0.11 dB over the corner budget)
     - at most 4.0 dB
   * - S11, 2.40 to 2.48 GHz
     - at most -14 dB at every corner
     - -14.73 dB at tt, -10.40 dB at ss_cold (3.6 dB over the corner budget)
     - at most -9 dB
   * - Gain change at -22 dBm
     - at most 0.5 dB
     - 0.008 dB at tt, 0.011 dB at worst (ss_cold)
     - within 1 dB
   * - Drain current after the supply ramp
     - within 1 % by 1.5 us after the ramp at ss_cold
     - 0.019 % from 2 us after the ramp at ss_cold (the 1.5 us point is not
       measured)
     - within 1 % by 2 us

Three corner budgets are missed while the specification's limits hold. S11
at the slow corners suffers most, because the bias current falls to 0.60 of
its typical value at ss_cold and the real part of the input impedance, set by
gm Ls / Ctot, falls with it. The noise figure at ss_hot carries the 0.11 dB
that the output damping resistor and the damped decoupling added for
stability. These are the first items for the corner work.

Input device and finger count
-----------------------------

M1 is 96 um wide at L = 0.13 um, drawn as n single-finger rfmode=1 instances
so that the schematic carries the same gate resistance as the extracted
device. The sweep in the finger sweep record (``make sweep``, schematic, tt,
M1 held at 5.0 mA) gives:

====  ==========  ===========  =========  ================  ============
n     NF dB       S11 max dB   Cg fF      Rg formula ohm    Rg kit ohm
====  ==========  ===========  =========  ================  ============
8     2.647       -16.12       155.7      26.92             9.07
16    2.567       -15.54       162.5      6.73              4.34
24    2.564       -15.11       169.1      2.99              3.08
32    2.575       -14.72       175.6      1.68              2.51
64    2.642       -13.48       201.4      0.42              1.73
====  ==========  ===========  =========  ================  ============

The count chosen is n = 32. From 16 to 32 fingers the noise figure is flat
within 0.011 dB. Below 16 the gate resistance costs noise (2.65 dB at 8 fingers
and 3.88 dB at 2, against 2.57 dB at 16), and above 32 the poly-end fringe, 0.82 fF per finger from the
fit of Cg = (Cox L + Cov) W + Cf n, and the added diffusion perimeter raise Cg
and move the match (S11 of -13.5 dB at 64). At 32 the replica M3 = M1 / 16 is
exactly two fingers of the same 3 um width, so it can be drawn common-centroid
with M1 and shares its finger edge effects, while 16 fingers would leave a
one-finger replica. The price is 0.011 dB of noise figure against 24 fingers
and 0.8 dB of S11 against 16, where the input match, tuned at 32, sees 13 fF
less capacitance.

At n = 32 the kit's rf model gives 2.51 ohm of gate resistance, against
1.68 ohm from the specification's Rg = Rsh W / (3 n^2 L) with Rsh = 7 ohm per
square. The model adds RGO = 40 ohm once per instance and uses its own sheet
resistance (rshg = 3 ohm per square) with double-sided contacts, so the two
agree only in their 1 / n^2 trend. One 32-finger instance would carry about
41 ohm instead.

Input match
-----------

Cex of 0.79 pF brings Ctot near 0.97 pF, so Lg = 4.8 nH and Ls = 0.9 nH
resonate with it and the 4 pF Cdc at 2.44 GHz, with the 0.2 nH ground return
of the benches in the loop. The loop's series loss is about 11 ohm (Lg 7.4,
Ls 1.4, the gate 2.5 and Cdc 0.06 ohm).
