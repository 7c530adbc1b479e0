Error budget
============

The amplifier's gain and noise figure are set by the input device M1 and its
bias current, the series loss of the input loop and the drain tank, and its
supply power by M1's current. The plan gave each of these a first-cut budget,
held at the typical corner unless a corner is named. The measured values come
from the release run ``signoff run signoff/amethyst_gate.toml --release`` of
2026-12-25 (commit 8a4ca32), in which lna_core and lna_bias are extracted from
their drawn layouts and mixer_gm is a schematic, except where a row names
another run. The replica ratio comes from ``signoff sim`` of the gain bench
after its mirror probe was resized to the drawn mirror's fingers
(2026-12-25).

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
     - 6.16 mA at tt, 5.04 mA at ss_cold (0.82)
     -
   * - Replica current (M3 = M1 / 8)
     - 0.62 mA (the plan's 0.31 mA for M1 / 16, doubled)
     - 0.765 mA at tt from the bias cell's own run (``signoff run
       signoff/lna_bias.toml --release``); M1 current over 8 times the
       replica is 1.0076
     -
   * - Beta multiplier
     - 0.11 mA
     - 0.12 mA (60 uA a branch, the reference leg as the bias cell's bench
       reads it at tt); the start-up branch's current once running is not
       measured on the drawn cell
     -
   * - Supply power, amplifier and bias
     - 8.5 mW
     - 8.47 mW, 8.80 mW worst of 16 mismatch samples
     - at most 9.6 mW
   * - HG voltage gain to the mixer gate
     - 20.5 dB, at least 16.5 dB at every corner
     - 22.51 dB at tt, 20.83 dB at ss_hot
     - at least 15 dB
   * - Gain step
     - 13 dB, 11.5 to 14.5 dB at every corner
     - 13.90 dB at tt, 12.16 dB at ss_hot
     - 10 to 16 dB
   * - Noise figure, HG
     - 2.2 dB, at most 3.1 dB at every corner
     - 2.18 dB at tt, 3.01 dB at ss_hot
     - at most 4.0 dB
   * - S11, 2.40 to 2.48 GHz
     - at most -14 dB at every corner (the plan), -12 dB (the project's row)
     - -13.71 dB at tt, -12.47 dB at ss_hot
     - at most -9 dB
   * - Gain change at -22 dBm
     - at most 0.5 dB
     - 0.015 dB at worst (fs_wcs_lv_cold)
     - within 1 dB
   * - Drain current after the supply ramp
     - within 1 % by 1.5 us after the ramp at ss_cold
     - 0.0002 % from 2 us after the ramp at worst (the 1.5 us point is not
       measured)
     - within 1 % by 2 us

The plan's power budget of 6.5 mW was raised to 8.5 mW when the replica
became four fingers (*Design review*, DR27), and its noise budget is the
project's rows nf_budget_tt and nf_budget. One budget is missed while the
specification's limit holds: S11 stays above the plan's -14 dB at every
corner, and within the project's -12 dB row, which replaced it once the
input attenuator's off switches loaded rf (*Design notes*, Noise and match
with the attenuator).

Noise terms
-----------

The noise bench prints each group's share of the noise factor, the source
being 1. The groups are found by instance name, which the extracted blocks
renumber, so this table comes from ``signoff sim signoff/amethyst_gate.toml
noise --corner CORNER --samples 0 --schematic`` (every block as a schematic
without wire loads, 2026-12-25). With both blocks extracted the total reads
0.08 dB higher at tt (2.18 dB) and 0.18 dB higher at ss_hot (3.01 dB).

============================  ========  ========  ========
term                          budget    tt        ss_hot
============================  ========  ========  ========
M1 channel and gate           0.45      0.290     0.493
Lg loss                       0.13      0.140     0.167
Ls loss                       0.08      0.027     0.031
load (Ld loss and Rload)      0.12      0.090     0.138
cascode                       0.07      0.010     0.018
output rppd                             0.037     0.038
bias, Rb and replica          0.01      0.011     0.012
gain switch, off                        0.002     0.004
power-down switches                     0.003     0.004
input attenuator, off                   0.003     0.004
mixer load                              0.003     0.004
supply and mode drive                   0.002     0.002
other                                   0.002     0.003
total                         0.86      0.620     0.918
noise figure                  2.7 dB    2.10 dB   2.83 dB
============================  ========  ========  ========

The budget's 0.08 for Ls loss also held the gate resistance and Cdc loss,
which fall in M1's term and in other here. M1's term is below its budget
because the bias runs M1 at 6.16 mA rather than 5.0 mA.

Gain terms
----------

The gain bench prints the gate-source voltage over the incident voltage, the
drain voltage over the incident voltage, and the mixer gate over the drain.
The extraction record (``make extraction``, 2026-12-25) runs the gain bench
with both blocks extracted and with their schematics:

=====================  ===========  =========  =========  =========  =========
term                   plan         tt,        tt,        ss_cold,   ss_cold,
                                    extracted  schematic  extracted  schematic
=====================  ===========  =========  =========  =========  =========
gate over incident     2.4 dB       3.16 dB    3.31 dB    2.83 dB    3.13 dB
drain over incident    21.4 dB      23.03 dB   21.07 dB   21.96 dB   22.36 dB
mixer gate over drain  -0.4 dB      -0.52 dB   -0.34 dB   -0.47 dB   -0.31 dB
gain                   20.5 dB      22.51 dB   20.73 dB   21.48 dB   22.05 dB
=====================  ===========  =========  =========  =========  =========

The plan's drain term is 59 mS per volt incident into about 200 ohm. The
tank capacitor is sized for the drawn core's wiring, so the schematic without
wire loads resonates above the band at tt and reads 2.0 dB less at the
drain. At ss_cold the wcs MIM corner moves both tanks down, the extracted one
a little below the band and the schematic's into it, so there the schematic
reads 0.4 dB more.

Input device and finger count
-----------------------------

M1 is 96 um wide at L = 0.13 um, drawn as n single-finger rfmode=1 instances
so that the schematic carries the same gate resistance as the extracted
device. The record *Finger sweep of the input device* (``make sweep``,
schematic without wire loads, tt, M1 held at 6.16 mA, 2026-12-25) gives:

====  ==========  ===========  =========  ================  ============
n     NF dB       S11 max dB   Cg fF      Rg formula ohm    Rg kit ohm
====  ==========  ===========  =========  ================  ============
8     2.193       -14.57       157.2      26.92             9.07
16    2.099       -14.66       164.2      6.73              4.34
24    2.090       -14.69       170.9      2.99              3.08
32    2.095       -14.71       177.5      1.68              2.51
64    2.145       -14.71       203.5      0.42              1.73
====  ==========  ===========  =========  ================  ============

The count chosen is n = 32. From 16 to 32 fingers the noise figure is flat
within 0.01 dB. Below 16 the gate resistance costs noise (2.19 dB at 8
fingers and 3.48 dB at 2), and above 32 the poly-end fringe, 0.82 fF per
finger from the fit of Cg = (Cox L + Cov) W + Cf n, and the added diffusion
perimeter raise Cg and move the match. At 32 the replica M3 = M1 / 8 is
exactly four fingers of the same 3 um width, so it is drawn common-centroid
with M1 and shares its finger edge effects, while 16 fingers would leave a
two-finger replica. The price is 0.005 dB of noise figure against 24
fingers.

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
fingers in the same state. That comparison was not repeated on the present
design.

Input match
-----------

Lg = 4.4 nH and Ls = 0.95 nH, with the 0.2 nH ground return of the benches in
the loop, resonate at 2.44 GHz with the 4 pF Cdc in series with about
0.95 pF at g1: Cex of 0.72 pF (21.9 um square), M1's gate, the drawn core's
g1 wiring and the input attenuator's off switches at rf. The loop's series
loss is about 10.8 ohm (Lg 6.7, Ls 1.5, the gate 2.5 and Cdc 0.06 ohm, the
coils at Q = 10). Lg and Ls moved from 4.8 and 0.9 nH when the attenuator's
switches added about 80 fF at rf (*Design notes*, Noise and match with the
attenuator).
