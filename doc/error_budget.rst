Error budget
============

The amplifier's gain and noise figure are set by the input device M1 and its
bias current, the series loss of the input loop and the drain tank, and its
supply power by M1's current. The plan gave each of these a first-cut budget,
held at the typical corner unless a corner is named. The measured values come
from ``signoff run signoff/amethyst_gate.toml`` of 2026-12-24, in which
lna_core is extracted from its drawn layout and lna_bias and mixer_gm are
schematics, except where a row names another run. That run is of the
design released before the enable pin, the input attenuator, the four-finger
replica and the wider cascode were added. This budget has not been renewed
for them; the present figures are in the datasheet's results table.

Budgets
-------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Budget
     - Measured
     - Limit in the specification
   * - M1 drain current
     - 5.0 mA, at least 0.75 of it at the slow cold corners
     - 5.72 mA at tt, 4.52 mA at ss_cold (0.79)
     -
   * - Replica current (M3 = M1 / 16)
     - 0.31 mA
     - 0.353 mA (M1 current over 16 times the replica is 1.012)
     -
   * - Beta multiplier and start-up
     - 0.11 mA, start-up under 0.5 uA once running
     - 0.12 mA (60 uA a branch), start-up 28 nA at most over the corners
       and crossings, from the bias cell's own operating points, not from
       signoff
     -
   * - Supply power, amplifier and bias
     - 6.5 mW
     - 7.43 mW, 7.80 mW worst of 16 mismatch samples
     - at most 9.6 mW
   * - HG voltage gain to the mixer gate
     - 20.5 dB, at least 16.5 dB at every corner
     - 22.19 dB at tt, 19.63 dB at ss_hot
     - at least 15 dB
   * - Gain step
     - 13 dB, 11.5 to 14.5 dB at every corner
     - 12.68 dB at tt, 11.00 dB at ss_hot (0.5 dB under the corner budget)
     - 10 to 16 dB
   * - Noise figure, HG
     - 2.7 dB, at most 3.4 dB at every corner
     - 2.14 dB at tt, 3.08 dB at ss_hot
     - at most 4.0 dB
   * - S11, 2.40 to 2.48 GHz
     - at most -14 dB at every corner
     - -15.33 dB at tt, -12.56 dB at ss_hot (1.4 dB over the corner budget)
     - at most -9 dB
   * - Gain change at -22 dBm
     - at most 0.5 dB
     - 0.022 dB at worst (ss_hot)
     - within 1 dB
   * - Drain current after the supply ramp
     - within 1 % by 1.5 us after the ramp at ss_cold
     - 0.020 % from 2 us after the ramp at ss_cold (the 1.5 us point is not
       measured)
     - within 1 % by 2 us

Two corner budgets are missed while the specification's limits hold. S11 at
ss_hot is limited by the input network rather than the bias, because an
ideal current source in place of lna_bias reached only -11.74 dB there on the
schematic before the core was drawn, with the first Cex. The step at ss_hot
follows the drain tank's loss at 85 C. The noise figure meets its corner
budget with 0.3 dB to spare.

Noise terms
-----------

The noise bench prints each group's share of the noise factor, the source
being 1. The groups are found by instance name, which the extracted core
renumbers, so this table comes from ``signoff sim signoff/amethyst_gate.toml
noise --corner CORNER --schematic`` (lna_core as schematic without wire
loads, 2026-12-24). On the extracted core the same total reads 0.04 dB
higher at tt and 0.12 dB higher at ss_hot.

============================  ========  ========  ========
term                          budget    tt        ss_hot
============================  ========  ========  ========
M1 channel and gate           0.45      0.289     0.524
Lg loss                       0.13      0.152     0.182
Ls loss                       0.08      0.026     0.030
load (Ld loss and Rload)      0.12      0.093     0.151
cascode                       0.07      0.010     0.024
output rppd                             0.034     0.038
bias, Rb and replica          0.01      0.007     0.007
gain switch, off                        0.002     0.004
mixer load                              0.003     0.005
supply and mode drive                   0.006     0.009
other                                   0.002     0.003
total                         0.86      0.624     0.975
noise figure                  2.7 dB    2.10 dB   2.96 dB
============================  ========  ========  ========

The budget's 0.08 for Ls loss also held the gate resistance and Cdc loss,
which fall in M1's term and in other here. M1's term is below its budget
because the bias now runs M1 at 5.72 mA rather than 5.0 mA.

Gain terms
----------

The gain bench prints the gate-source voltage over the incident voltage, the
drain voltage over the incident voltage, and the mixer gate over the drain.
At ss_cold, the corner with the least bias current, signoff sim of
2026-12-24 gives:

=====================  ===========  ===============  ==============
term                   plan         extracted core   schematic core
=====================  ===========  ===============  ==============
gate over incident     2.4 dB       3.31 dB          3.47 dB
drain over incident    21.4 dB      20.74 dB         22.12 dB
mixer gate over drain  -0.4 dB      -0.48 dB         -0.31 dB
gain                   20.5 dB      20.26 dB         21.81 dB
=====================  ===========  ===============  ==============

The plan's drain term is 59 mS per volt incident into about 200 ohm. The
tank capacitor is sized for the drawn core's wiring, so the schematic without
wire loads resonates above the band, and at ss_cold the wcs MIM corner moves
the extracted tank a little below it. The two cores therefore differ at the
drain by 1.4 dB there, and by 1.3 dB the other way at tt.

Input device and finger count
-----------------------------

M1 is 96 um wide at L = 0.13 um, drawn as n single-finger rfmode=1 instances
so that the schematic carries the same gate resistance as the extracted
device. The record *Finger sweep of the input device* (``make sweep``,
schematic without wire loads, tt, M1 held at 5.72 mA, 2026-12-24) gives:

====  ==========  ===========  =========  ================  ============
n     NF dB       S11 max dB   Cg fF      Rg formula ohm    Rg kit ohm
====  ==========  ===========  =========  ================  ============
8     2.179       -16.64       157.7      26.92             9.07
16    2.099       -16.54       164.7      6.73              4.34
24    2.095       -16.44       171.4      2.99              3.08
32    2.104       -16.33       178.0      1.68              2.51
64    2.166       -15.82       204.1      0.42              1.73
====  ==========  ===========  =========  ================  ============

The count chosen is n = 32. From 16 to 32 fingers the noise figure is flat
within 0.01 dB. Below 16 the gate resistance costs noise (2.18 dB at 8
fingers and 3.37 dB at 2), and above 32 the poly-end fringe, 0.83 fF per
finger from the fit of Cg = (Cox L + Cov) W + Cf n, and the added diffusion
perimeter raise Cg and move the match. At 32 the replica M3 = M1 / 16 is
exactly two fingers of the same 3 um width, so it is drawn common-centroid
with M1 and shares its finger edge effects, while 16 fingers would leave a
one-finger replica. The price is 0.01 dB of noise figure against 24 fingers.

The kit's rf model gives a gate resistance for n single-finger instances of
total width W = 96 um of 184.6 / n^2 + 41.15 / n + 1.04 ohm, that is
RSHG (Wf / (3 ngcon) + XGW) / (ngcon L) + RINT / (Wf L) + RGO per finger with
rshg = 3 ohm per square, rgo = 40 ohm and ngcon = 2. Above about 8 fingers it
follows 1 / n plus a constant rather than the 1 / n^2 of the specification's
Rg = Rsh W / (3 n^2 L), which gives 1.68 ohm at n = 32 with Rsh = 7 ohm per
square against the kit's 2.51 ohm.

One instance with ng = 32 carries 41.3 ohm, because the model adds RGO once
per instance. *Design review* (DR1) gives it at tt as 3.91 dB of noise
figure and -15.16 dB of S11 with the first noise bench and the wire loads.
Run again with the noiseless-source bench on the schematic without wire
loads and with the first bias cell (``signoff sim ... --schematic``, tt), it
read 3.44 dB and -14.21 dB, against 2.18 dB and -15.49 dB for the 32 single
fingers in the same state.

Input match
-----------

Cex of 0.72 pF (21.9 um square) and the drawn core's g1 wiring bring Ctot near
0.97 pF, so Lg = 4.8 nH and Ls = 0.9 nH resonated with it and the 4 pF Cdc at
2.44 GHz, with the 0.2 nH ground return of the benches in the loop. The
loop's series loss was about 11 ohm (Lg 7.4, Ls 1.4, the gate 2.5 and Cdc
0.06 ohm). The input attenuator's off switches later added about 80 fF at rf,
and Lg is now 4.4 nH and Ls 0.95 nH (*Design notes*, Noise and match with the
attenuator), which this budget has not been renewed for.
