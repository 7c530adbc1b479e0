Design notes
============

Amethyst-Gate is a single-ended cascode with inductive source degeneration.
M1 is 32 single 3 um fingers at 0.13 um, biased through a 12 kohm rhigh from
a diode-connected replica (M1 / 8 under its own cascode), which a
threshold-difference beta multiplier feeds. The low-gain mode switches an
rppd and MIM branch across the drain load and an attenuator across the
input, and the enable pin powers the amplifier and its bias down. The notes below record the
failures met while the design was brought up, with cause and fix, and the
once-off runs of the design review.

The design was simulated in three states, and each figure below names its
state: the first schematic, with assumed wire loads and the first bias cell,
the schematic before the core was drawn, and the extracted core of the
signoff run of 2026-12-24. lna_bias and mixer_gm are always schematics.

Replica current ratio
---------------------

M1 carried 4 % less than 16 times the replica current in the first
schematic at tt. The series loss of Ls (1.38 ohm at 0.9 nH and Q = 10) also
carries the dc current, so M1's source sits 7 mV above ground and its gate
drive is that much lower than the replica's. A 22 ohm rppd under the replica
copies that drop at 1/16 of the current. The gain bench prints the ratio as
replica_ratio, which reads 1.011 to 1.015 over the four corners on the
extracted core.

Gain step too close to its upper limit
--------------------------------------

With Rs at 45 ohm the step read 15.1 dB at tt on the first schematic, within
1 dB of the specification's 16 dB. Rs was raised to 63 ohm (rppd 5 x 0.95 um),
which put the step at 13.0 dB at tt and 11.2 dB at ss_hot on that schematic.

Rollett factor below 1
----------------------

The first schematic gave K = 0.60 at 5.6 GHz and 0.82 near 1 GHz at tt
(rollett bench). Near 1 GHz the 1 nH supply wire resonated with the 20 pF of
decoupling, and at 5 to 6 GHz both ports were almost lossless (S11 -1.8 dB,
S22 -0.15 dB). A further 20 pF in series with an 8.7 ohm rppd damps the
supply resonance, and a 50 ohm rppd between the coupling capacitor and out
loads the output port. K then stayed above 7.5 from 0.5 to 10 GHz at every
corner of the first schematic, and on the extracted core it is 6.82 at worst
(ff_cold). The cost on the first schematic was 0.02 dB of gain and 0.07 dB of
noise figure at tt, and the noise figure at ss_hot rose from 3.40 to 3.51 dB
with the first noise bench (see Noise figure at 290 K), 0.11 dB over the
plan's corner budget and 0.49 dB inside the specification's limit.

Kick that moved the mixer gate bias
-----------------------------------

The first whole bench read an idle ripple of 15.4 mV at tt. Its 40 fC kick
into out shifted the mixer gate by about 35 mV, which relaxed through the
22.5 kohm gate resistor of mixer_gm within the idle window, so the reading was
the recovery of a dc shift rather than a ring. The kick is now a doublet of
+1 mA and -1 mA with no net charge, and the ripple read 0.006 to 0.008 mV
over the corners of the first schematic.

Step control in the transient benches
-------------------------------------

A zero-amplitude ngspice PULSE with a 20 ps period set no breakpoints, and a
global 10 ps maximum step over the 10 us ramp would take over a million steps.
The whole and compression benches therefore let the ramp run at steps of up
to 10 ns and place a repeating PWL of 1 uV (r=0, td just before the first
window) that sets a breakpoint every 10 ps (whole) or 20 ps (compression)
from then on.

ngspice details met in the benches
----------------------------------

- ``meas ac ... find ... at=`` fails on a one-point sweep, so the gain bench
  sweeps three points around 2.44 GHz.
- After ``reset`` the plot of the first ac run is no longer current, so the
  high-gain figure is kept in a control variable before the low-gain run.
- ``sp`` needs two ports, so the s11 bench terminates its second port in a
  50 ohm resistor apart from the amplifier.
- A voltage source with both a dc value and a PWL takes the dc value in op,
  ac, noise and sp, and the PWL in tran, so one fixture serves the
  small-signal benches and the benches that start from a supply ramp.
- ``source`` inside ``.control`` reads its file as a new circuit, which
  replaces the bench's own, so the bias check is shared as an ``.include``
  inside ``.control`` instead. ngspice and signoff both read it in place.
- xschem exits with code 10 and writes a netlist when a symbol pin's direction
  differs from the schematic's iopin, so every symbol pin is inout and the
  Makefile fails on any non-zero exit.

Bias over temperature and process (DR16)
----------------------------------------

The first cell held M1 at 5.0 mA at tt but only 2.99 mA at ss_cold (0.60), and
S11 on the schematic before the core was drawn read -10.38 dB there. Over the
ten corners and crossings its current followed temperature (0.77 at -40 C,
1.23 at 85 C), the resistor corner (0.89 at wcs), supply (0.93 at 1.08 V) and
process (0.96 at ss). Three designs were run, each through the s11 bench at
the four corners and the six crossings, on the schematic with the wire loads
of the time:

1. Units at M1's gate length (3 um by 0.13 um, k = 4). M1 carried 3.69 mA at
   ss_cold (0.63) and S11 read -11.36 dB there, and the short units made the
   current rise 28 % from 1.08 to 1.32 V at ss and -40 C.
2. An rsil in series with a shorter rppd, for a positive resistor
   temperature coefficient. M1 carried 0.72 of its typical current at
   ss_cold and S11 read -11.8 dB, but the 14 % process spread of rsil gave
   back most of the gain, and with rppd only a quarter of the resistance the
   double-length fault would hardly have moved the current.
3. A threshold-difference cell, which was kept. A 6 um by 0.5 um diode is
   paired with three 24 um by 2 um units of the same W/L. The halo raises
   the short device's threshold, so the 120 to 135 mV across R1 (2 um by
   17 um, 2.2 kohm, 60 uA a branch) is a threshold step with a weak
   temperature coefficient rather than a term proportional to temperature.

M1 now carries 5.72 mA at tt and 4.52 mA at ss_cold (0.79), and its gm at
ss_cold is 0.90 of its typical value. Supply power at tt rose from 6.50 to
7.43 mW. The smallest saturation margin at ss_cold is 125 mV (the output
mirror), and the start-up branch carries at most 28 nA once the cell runs.
With the first Cex, S11 at ss_hot on the schematic stayed at -11.56 dB, and
a run with an ideal current source in place of the cell reached only
-11.74 dB near 6.5 mA there, so that corner was limited by the input network,
not the bias. After Cex was retuned for the drawn core, S11 on the schematic
reads -12.9 dB at ss_hot and at most -12.3 dB over every corner and crossing
(*Crossings*, and signoff sim with ``--schematic``).

Bias cell and its planted faults
--------------------------------

The first beta multiplier ran its 1 um units in moderate inversion, so
drawing its rppd at twice its length gave 0.42 of the replica current, not the
quarter of a square-law estimate. On that design the patched copy read
15.06 dB of gain at ss_cold and was caught by s11_hg at -7.27 dB.

With the present cell the double-length rppd leaves 0.46 of the current, M1 at
2.07 mA at ss_cold. On the extracted core that copy reads -9.47 dB of S11 at
ss_cold and -9.45 dB at ss_hot, 17.4 dB of gain and 3.69 dB of noise figure at
worst, so it now passes every limit of the specification. The retuned Cex and
the higher bias left that much match margin. The fault is therefore aimed at
the project's own bias_current row, which holds M1 at 4.3 mA at least (0.75 of
its 5.72 mA at tt), the current below which the input match loses its margin
at the slow corners.

With the first start-up branch no single slip of the sense gate (onto degen,
pbias, vss, ibias or its own drain) changed the start, because the pull-up
alone started the cell. A 0.34 pF capacitor from vdd to the start node lifts
it with the supply ramp, and with the sense gate on degen the injector stays
on after the ramp. signoff's faults check saw that as a settling error of
3.42 % at tt and 4.18 % at ff_cold with the schematic cell.

With the cell drawn, a circuit fault must be the same slip in the schematic
and in the layout script, so that LVS still passes and the row moves. A
double-length R1 no longer fits under the mirror row, so the rppd fault now
draws R1 at half its width in both views, which doubles its value: M1 reads
3.03 mA at tt on the patched copy with both blocks extracted, under the
bias_current row's 4.3 mA. The sense gate cannot reach degen in the layout
without a wire of its own, so the start-up fault now puts M7's gate on the
enb gate track, and on the schematic's enb, which holds it off: the injector
stays on and the startup row reads a settling error of 5.74 % at tt. The
drawn cell adds a layout fault of its own, the lower multiplier row's gate
bar left off nbias, which LVS finds.

Mixer load
----------

With 425 ohm loads the mixer pair left saturation at 250 mV peak at its gate
(margin -0.16 V at tt). The loads are 190 ohm, which keeps a margin of at
least 52 mV during that swing over the four corners.

Dead bias (DR4)
---------------

A copy of the project with the start-up injector (M8) removed was run once at
ss_cold on the first schematic. The ac benches still found the live operating
point (gain bench: M1 at 2.99 mA, 18.65 dB), also with a nodeset of the bias
nodes to zero. The compression bench, which starts from the supply ramp, kept
the cell dead (M1 at 84 pA) and its bias check raised the ngspice error that
voids the run. With the bias check taken out of that copy, the dead amplifier
read a gain change of 0.025 dB at a gain of -38.4 dB and so passed
compression_hg, and its whole bench read a step of 11.15 dB at a high-gain
gain of -38.2 dB, which passes the function row. This is the hazard that the
bias check guards against.

Modulated bias (DR7)
--------------------

A copy whose bias output carries an added 31 uA at 1 MHz (10 % of the replica
current) was run once through the whole bench at tt on the first schematic.
The idle ripple at the mixer gate rose from 0.007 to 0.040 mV, far inside the
1 mV of the stability row, while the M1 current ripple printed beside it rose
from 5.5 to 636 uA peak to peak. A slow bias-loop disturbance is therefore
read from the current ripple, not from idle_ripple_mv.

Supply wire in vss (DR8)
------------------------

A copy with the 1 nH, 0.5 ohm supply wire moved from vdd into the ground
return was run once at tt on the first schematic, before the damping of the
supply resonance. It read 22.13 dB of gain (21.70 dB with the wire in vdd), a
step of 13.33 dB and an S11 of -11.99 dB (-14.67 dB). The plan expected about
4 dB less gain. The drain current returns through the on-core decoupling, so
only the input current flows through the wire, which detunes the match without
the degeneration term of a larger Ls.

Ground return range (SR2)
-------------------------

Every bench returns vss to ground through 0.2 nH and 0.05 ohm. Runs at tt on
the first schematic, before the damping of the supply resonance, with 0 and
0.4 nH instead:

=============  ==========  ===========  ========
return         gain dB     S11 max dB   NF dB
=============  ==========  ===========  ========
0 nH           21.51       -16.22       2.508
0.2 nH         21.70       -14.67       2.507
0.4 nH         21.82       -13.47       2.516
=============  ==========  ===========  ========

The slow cold corner has the least S11 margin. With the output damping in
place, s11 at ss_cold on the first schematic read -11.26 dB with no return
inductance and -9.84 dB with 0.4 nH, against -10.40 dB at the nominal 0.2 nH.
A vss return of 0 to 0.4 nH therefore kept every row on that schematic, with
0.84 dB of S11 margin left at 0.4 nH.

CI time
-------

``make signoff`` runs lna_core, lna_bias and amethyst_gate side by side, with
a thread a core, and then the strong configuration on its own with ``-j 9``
and one thread to each of its nine corners (``STRONG_THREADS=1``), so that
every ngspice run has close to a core of its own. ``bash .ci/run`` on a
clean clone (empty HOME, ../shared beside it, 8 cores) took 34 min 1 s in
this order on 2026-12-25 (commit 424148d): amethyst_gate 1,019 s of wall
time and 6,938 s of user processor time, then the strong configuration
958 s and 7,351 s, with lna_bias 42 s and lna_core 41 s.

Before that order, with the four configurations started at once, the
clean-clone run took 23 min 47 s on 2026-12-25 (commit 60c8759), with both
blocks drawn and extracted: amethyst_gate 1,393 s of wall time and 4,356 s
of user processor time, the strong configuration 1,358 s and 5,966 s,
lna_bias 94 s and lna_core 86 s. With the bias cell's first drawing (131
extracted transistors) and the mode change followed for 500 ns the same run
took 38 min 27 s (amethyst_gate 6,408 s and the strong configuration 10,447
s of user processor time); the redraw to 59 transistors and the 200 ns
window brought it back under 30 minutes. The round before, with the bias
cell as a schematic, took 25 min 13 s.

Signoff time-outs with every configuration at once
--------------------------------------------------

Later the same day the clean-clone run on commit e449783 passed in
55 min 22 s, with 2.1 to 2.5 times the processor time of the run on 60c8759
(amethyst_gate 11,028 s of user time, the strong configuration 12,809 s) and
compression runs of 1,689 to 1,775 s of wall time. The next run, on d721ef7
with the same circuits, failed. Compression at all five corners and the
whole bench at tt passed signoff's 30-minute time-out, and the strong bench
at seven of its nine corners passed its 40-minute one. Started at once, the
nine strong corners with up to five ngspice threads each and amethyst_gate's
eight runs held about fifty processes on eight cores (load average 48), so
each run had about a sixth of a core. On its own, compression at tt took
347 s of wall time and 347 s of processor time (``signoff sim
signoff/amethyst_gate.toml compression --corner tt``). The fix is the order
above, and no time-out was changed. In that order the processor time fell
to 1.2 to 1.6 times that of 60c8759, so the crowding itself cost most of
the rise; the rest was not traced.

Noise figure at 290 K (DR14)
----------------------------

The noise bench first held its 50 ohm source resistor at 290 K with
``temp=16.85``. A lone 50 ohm resistor in ngspice 45 at ``.temp 27`` reads a
noise temperature of 317.0 K with ``temp=16.85``, 327.15 K with ``temp=27``
and 300.15 K with no instance temperature, so the instance value is added to
300.15 K rather than taken as the temperature. Every noise figure read 0.18 to
0.27 dB high. The source resistor is now noiseless (``noisy=0``) and the
figure is 10 log10 of 1 plus the amplifier's input-referred noise over
4 k 290 K 50 ohm. On the schematic before the core was drawn, with its wire
loads, the noise figure fell from 2.57 to 2.34 dB at tt and from 3.51 to
3.32 dB at ss_hot.

Ring-down after a kick (DR15)
-----------------------------

The whole bench now rings the amplifier three times before its idle window,
with a supply disturbance through the wire model, a 50 ps current doublet
into rfin and the doublet into out, and ``ring_decay_ns`` is the slowest
decay time constant at the mixer gate. Each is taken from the peak-to-peak
about a fitted line in two 2.5 ns windows 5 ns apart, starting 0.5 ns after
the kick.

A first supply pulse of +20 mV for 10 ns raised the idle ripple from 0.007 to
0.955 mV at tt, within 5 % of the stability row's limit. The pulse coupled
through Cc into the mixer gate, whose bias recovers with a time constant of
about 20 ns, so the idle window saw that recovery. The supply now steps by
+20 mV, -40 mV and +20 mV at 1 ns intervals, whose zero net area leaves no
recovery, and the idle ripple read 0.003 mV at tt on the schematic before the
core was drawn.

Two once-off copies were run through the whole and rollett benches at
ff_cold, on the schematic before the core was drawn:

================================  ==============  =========  ==================
copy                              ring_decay_ns   k_min      at
================================  ==============  =========  ==================
as designed                       0.80            7.49       2.98 GHz
supply damping rppd at 10 kohm    2.13            0.33       1.12 GHz
output rppd shorted               0.81            0.68       5.94 GHz
================================  ==============  =========  ==================

The undamped supply loop moves the figure past the row's bound of 1.5 ns. The
copy with the output rppd shorted does not move it. Its Rollett factor below
1 at 5.94 GHz means that some passive source and load would make it
oscillate, but with the 50 ohm port and the mixer gate of the bench the
5.9 GHz mode is damped. At the rfin node of that copy each ring also falls
by more than a factor of 10 every 2.5 ns (read from a further run that saves
v(rfin)). A later rollett run of the same copy (schematic, ff_cold, R7
replaced by 1 mohm, K = 0.61 at 6.29 GHz) shows why. With port 2 removed, so
that the mixer gate is the only load at out, the reflection at rfin stays at
0.97 or below from 0.5 to 10 GHz (0.92 or below from 4 to 9 GHz). No passive
source can then make that copy oscillate, and a Rollett factor below 1 needs
a load at out other than the mixer gate. Because the whole bench keeps the
real load, no change of its source can make the copy ring, and the case stays
a listed miss on the pending list. The rollett bench remains the only run that
sees it.

Drawable passives (DR10)
------------------------

The damping rppd of the supply decoupling was 20 um by 0.4 um, under the kit's
0.50 um salicide block length (Rppd.e). At 0.5 um the same 8.7 ohm needs
23 um of width (8.70 ohm, against 9.09 ohm at 22 um, from a lone-resistor
run). Every MIM above Magic's 30 um generator limit is split into 1 pF units
of 25.8 um, or two units of equal area for the tank capacitor, and the
schematic repeats each unit as a vector instance. The rollett bench (signoff
sim, schematic before the core was drawn) read K = 7.49 at ff_cold after the
change, against 7.51 before.

Extraction detuned the drain tank
---------------------------------

The first extracted core read a gain step of 8.76 dB at ss_hot and 8.93 dB at
ss_cold, below the specification's 10 dB, and 20.16 dB of gain at tt against
21.68 dB on the first schematic. The drain tank peaked at 2.34 GHz. The wire
loads of the schematic had assumed 20 fF on drn and 15 fF on g1, while
extraction gives 114 fF on drn and 100 fF on g1, with the MIM units' edges
counted as wiring. The tank units were reduced from 22.35 to 21.24 um and Cex
from 23 to 21.9 um, which gave a step of 11.0 to 12.7 dB and 19.0 to 21.8 dB
of gain over the four corners on the extracted core, with the first bias cell.

Drawing the core
----------------

The core is 300 um by 210 um. Its MIM units sit on a 30 um grid of ten
columns and seven rows, with the device island, the gain switch and the rf
units in the bottom row. The island holds one row of single 3 um fingers on a
1.2 um pitch: a dummy, 8 of M1, a replica finger, 16 of M1, a replica finger,
8 of M1 and a dummy, inside a ptap ring, with M2 above it and M3c above the
first replica finger. The g1 bus runs on Metal1 at both ends of the fingers,
strapped on Metal2 and Metal3 and joined beyond the dummies. drn rises from
M2's drain bar to TopMetal2 and runs straight to the gain-step capacitors, and
extraction gives 0.07 fF between drn and g1. The project's own measurement
(``make kitrules``) reads 12.3 um for the farthest N+ point from a substrate
tie, against LU.b's 20 um, and no wide-metal gap under its rule, on the GDS
that ``make layout`` writes.

The extracted netlist keeps M1 as 32 separate fingers, each of the form::

    X7 src g1 x vss sg13_lv_nmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.13u pre_layout=0 rfmode=1

with drain and source exchanged, which the symmetric device does not mind.
``make extraction`` counts them and finds no other transistor gate on g1.

Layout traps
~~~~~~~~~~~~

- The fet generator's ``w`` is the width of one finger, so M2 is drawn as
  ``w 6 nf 16`` and M4 as ``w 5 nf 20``.
- Magic places its via cuts only 5 nm inside the painted via area, 0.1 um for
  TopVia1, so the script paints 0.05 um of metal round Via1 to Via4 and
  TopVia2, and 0.35 um of TopMetal1 round TopVia1.
- Single gate contacts of the multi-finger devices failed M1.d (0.09 um2 of
  Metal1), so each row of gate contacts is joined by a Metal1 bar.
- A TopMetal1 wire beside a MIM plate failed MIM.e and TM1.b, and one that
  overlapped a plate by only 0.55 um failed TM1.a. Wires now reach a plate
  by covering it fully, which also had to follow the smaller Cex.
- TopMetal1 and Metal5 bridges between MIM units were first drawn over each
  other, which added plate overlap capacitance (914 fF of wiring against
  886 fF once they were placed side by side).
- Magic's GDS has no EXTBlock on the rppd and rhigh and no nSD on the rhigh.
  layout/resistor_marks.py adds both over the body poly and its salicide
  block, grown by 0.18 um.
- The core bench first listed lna_bias and mixer_gm as cells of the analog
  configuration. signoff then judged core_gain as met only on the schematic,
  because those cells have no layout, so the bench deck now includes their
  netlists itself and lna_core is the only cell.

Drawing the bias cell
---------------------

The bias cell is 136 um by 60 um (layout/lna_bias.tcl). The output mirror
is one row of 32 single 32 um by 1 um PMOS fingers on a 2.3 um pitch, where
the nwells of neighbouring fingers abut: a dummy at each end, M4 (the
reference) and M3 either side of the centre, M10's two fingers mirrored
about it, and M5 and M9 alternating along the row. M5 and M9 have thirteen
fingers each, so one pair of slots next to the centre is split between
them; their centroids sit 0.12 of a pitch either side of the centre and
M4's half a pitch from it. The gate bar runs over the top gate contacts,
the sources drop to a vdd rail over the row's nwell tap, and each drain
rises on Metal2 to its own Metal3 track above the row, which carries ibias,
ibias2 and imix to the ports on the right edge. A second nwell tap above the
gate bar, joined to the dummies, keeps the far ends of the 32 um fingers
within LU.a's 20 um of a tie.

The beta multiplier is two rows of seven fingers, with M1 (two 12 um
fingers) in the middle of both rows and the twelve 24 um fingers of M2a to
M2c mirrored about it (a b c M1 c b a over c b a M1 a b c), so M1 and each
unit share one centroid. Both rows' strips are joined across the channel
between them, where every strip lands on the track of its net (degen,
pbias, nbias or vss), and the gate bars sit on the channel side, tied to
M1's drain column. R1 is one rppd between the multiplier and the mirror.
The start-up and power-down devices stand in one row under the mirror with
their gates on tracks below and their drains and sources on tracks above.
C2 (15 um) sits under the mirror and C1's two 25.46 um units to its right.
The schematic repeats the layout's units (mirror fingers, multiplier
fingers, C1 units), and its wire loads were removed, because an ideal
capacitor fails LVS.

The first drawing used 16 um mirror fingers (60 of them, every leg mirrored
exactly) and 6 um multiplier fingers, and passed DRC after three mends
(M1.d contacts, an M2.b neck, NW.e at the tap ends) and LVS at its first
run. Extraction keeps every finger as a device, so the bias cell alone
carried 131 transistors against about 30 in its schematic, and the
clean-clone CI run took 38 min 27 s (strong configuration 2,271 s wall and
10,447 s user processor time, amethyst_gate 2,237 s and 6,408 s), over its
30 minutes. The startup bench at tt took 10.4 s of processor time against
6.4 s with the schematic bias, in proportion to the device count. The cell
was redrawn with the fingers above, 59 transistors. The wider multiplier
fingers lower the narrow-width rise of the threshold, which M1's halo makes
larger than M2's, so the cell's current rose by 12 % (M1 at 6.92 mA at tt).
R1 went from 13.45 to 15.05 um to bring M1 back to 6.16 mA at tt, and the
floor at the grid's worst point rose to 4.70 mA (4.51 mA over 16 samples)
from 4.61 and 4.46 mA.

The gain bench read the mirror output's current from the bias cell's M5 by
name, which the extracted cell renumbers, so the first run on the drawn cell
stopped with no such device. It now reads the mirror probe, a copy of M5
driven by the cell's own nodes. Two records also failed on the drawn
design: the finger sweep's stand-in for the bias cell still had the three
ports of the first cell, and the model sweeps' transistor deck still had no
enable pin. Both are mended and rerun. The model sweeps then stopped again,
because the model's low-gain gain does not fall 1 dB by 0 dBm, so the
power staircase now runs to +6 dBm.

After the redraw the gain bench's mirror probe was still a 416 um copy in
16 um fingers, and the release run of the amplifier printed a replica ratio
of 0.43 and a mirror margin of -22 mV at ss_hot: at the 32 um mirror's gate
voltage a 16 um finger carries 2.3 times the current per width. No row
holds these figures. The probe is now one 32 um finger with its current
taken thirteen times, and ``signoff sim`` of the gain bench reads a ratio of
1.0076 at tt and a margin of 50 mV at ss_hot.

The standby current rose with the redraw, from 0.135 to 0.341 uA at tt and
from 0.422 to 0.954 uA at ss_hot (release runs of the two drawings), inside
the 1 uA and 10 uA budgets. The mirror and multiplier keep their total
widths, and the rise was not traced to a device; it leaves less margin for
the MOS decoupling that the core's next redraw brings.

Verilog-A model
---------------

The model (model/amethyst_gate.va) takes its parameters from the model
bench's own runs at each corner, with lna_core extracted and lna_bias and
mixer_gm as schematics. The input network is a series R, L and C fitted to a
51-point S11 sweep from 2.19 to 2.69 GHz, and the gate voltage is the share of
the loop's series capacitance that lies across gate and source. The
transconductance is the current into an ac short at drn over M1's gate
voltage, and the output network is a parallel tank fitted to a test current
into drn with rfin terminated in 50 ohm and the mixer gate loaded. The model
then computes the gain, so a copy of the model with its input Q doubled reads
6.19 dB of error at tt and over 6 dB at every corner (faults check of
``signoff run signoff/amethyst_gate.toml``).

Three attempts were needed before the clean model held at every corner.

1. The gate share was first taken from the DC block alone (4.07 pF, from the
   voltage across it). In a hand run of the parts decks at tt (lna_core
   extracted) the model then put 1.73 V on the gate per volt incident against
   1.51 V on the transistors, and read 1.36 dB high.
   Part of the loop current returns through g1's capacitance to vss and
   through Cgd rather than through Cgs. The share is now the fitted series
   capacitance over the gate capacitance that the transistors show at
   2.44 GHz (current into the loop over gate-source voltage).
2. The first model bench included the gain bench's deck after the corner's
   header, so the bench's own ``.param vdd=1.2`` replaced the corner's
   1.08 V and the transistor gain at ss_hot read 20.17 dB against 19.63 dB
   from the gain bench. The header is now included last in every deck that
   the model bench writes, because the last ``.param`` of a name wins.
3. With the real parts read at the fitted resonances, the error was 0.56 dB at
   ff_cold, where the input resonance sits at 2.58 GHz and the tank at
   2.54 GHz. The coils' series loss makes the tank's parallel conductance fall
   with frequency, so the tank resistance at its resonance overstated |Zdd| at
   2.44 GHz by 0.38 dB. Both real parts are now read at 2.44 GHz. The error is
   then 0.18, 0.05, 0.05 and 0.35 dB at tt, ss_hot, ss_cold and ff_cold
   (`signoff sim ... model` at each corner). What remains at ff_cold is
   feedback from drn to g1, which a unilateral model leaves out: the
   transconductance into a short differs from the one in circuit.

The cubic coefficient of each mode comes from a single-tone power step from
-40 dBm to -15 dBm (high gain) or -10 dBm (low gain), where the gain has
fallen by 0.7 and 0.3 dB at tt. At -22 dBm the high-gain mode is still
slightly expansive (+0.03 dB), so a step there would have given the cubic
term the wrong sign.

Double-length rppd fault through the model
------------------------------------------

The planted bias fault (lna_bias's rppd at 34 um in place of 17 um) was run
once through the model bench at tt, with lna_core extracted (`signoff sim
signoff/amethyst_gate.toml model --corner tt` on a patched copy). It moves
every characterised figure of the model.

==========================  =========  ==================
Figure (model bench, tt)    Clean      Double-length rppd
==========================  =========  ==================
M1 drain current            5.72 mA    2.61 mA
gm, high gain               38.2 mS    24.1 mS
Input Q, high gain          2.47       3.22
Input real part, high gain  36.6 ohm   27.4 ohm
Gain, transistors           22.19 dB   19.50 dB
Gain, model                 22.37 dB   19.59 dB
Low gain, model             9.57 dB    6.81 dB
Noise figure, high gain     2.14 dB    2.81 dB
c3, high gain               -15.1 /V2  -2.91 /V2
c3, low gain                -1.77 /V2  +0.087 /V2
IIP3, low gain (model)      5.36 dBm   17.2 dBm
IIP3, high gain (model)     -4.04 dBm  1.91 dBm
gain_error_db               0.18 dB    0.09 dB
==========================  =========  ==================

The model still follows the transistors' gain on the faulty copy, because
every part is measured again. At 2.61 mA the -10 dBm step of the low-gain
mode reads almost no gain change, so the cubic term turns slightly expansive
(+0.087 /V2) and the model's low-gain IIP3 rises to 17.2 dBm. No transistor
two-tone run was made on the faulty copy, so that IIP3 is the model's reading
of one power step and not a checked linearity.

High-gain IIP3 of the model
---------------------------

The model's high-gain IIP3 at tt is -4.04 dBm from the two-tone run of the
model bench and -4.07 dBm by extrapolation in the model sweeps record (`make
model-sweeps`, 2026-12-24), against 2.2 to 2.4 dBm from two-tone runs of the
transistors in that record, while the 1 dB compression points agree (-13.15 dBm model,
-13.35 dBm transistors). The transistors' IIP3 lies 15.7 dB above their
P1dB, where a single cubic term gives 9.6 dB, so high-gain compression is not
third order and one cubic coefficient cannot hold both points. The power step
of the high-gain mode was left at -15 dBm, which holds P1dB and the gain
curve up to it. In the low-gain mode the model's IIP3 (5.36 dBm from the model
bench, 5.33 dBm in the sweeps record) agrees with the transistors (5.16 to
5.29 dBm), which is the mode of the stretch row.

Strong inputs (DR18)
--------------------

The strong bench steps a 2.44 GHz tone through the 50 ohm port in four
staircases, one ngspice run each, side by side where the bench has threads
to spare (in CI it has one a corner, and they run in turn): high gain from
-30 to -3 dBm, low gain from -30 to 0 dBm, low gain at +5 dBm, and en low at
0 dBm. Each power is held 25 ns. Gate, drain and source are judged against
each other and the gate against the body; drain and source against the
body are junctions, held forward by min_junction_v and printed in reverse
(at most 2.4 V, against the 12 V junction breakdown of the kit's process
specification). The devices are judged in four groups (the gain switch,
the cascode M2, the input stage M1, M3 and M3c, and every other device), and
the bench prints each group's largest voltage in each mode, so that M2's
excess hides no other device.

The figures of each mode are read at a binding hold at the mode's limit, in
its last 10 ns. In low gain and with en low that is the 0 dBm hold of the
staircase. In high gain it is a hold at the 1 dB point found from the
staircase, which has to read the steady state (DR32, DR40): ls2 and vcg
carry slow states, with time constants of 152 ns and 146 ns at tt read from
their impedance at 1 MHz, and the stack's middle node follows ls2 through
the hold divider. A first 60 ns hold from the operating point gives the
cycle means of the voltage across Cs and of vcg, and each is extrapolated
to its settled value with its node's time constant. A second 60 ns hold
starts with ls2, mid and vcg preset there by .ic. ls2 and mid must then
drift by less than 1 mV over whole cycles from 30 ns to the end of the hold,
or the bench fails. At tt the preset moved ls2 by 0.2 mV and vcg by 1.8 mV,
and the second hold drifted 0.03 mV on ls2 and 0.2 mV on mid (strong bench,
extracted core).

The bench costs about 0.5 s of processor time per simulated nanosecond at
the 1 dB point on the extracted core, and more at 0 dBm in low gain, because
the step falls to a few picoseconds. The runs therefore use reltol 1e-3 on
trap with a breakpoint every 20 ps, klu and 1 nS from every node to ground,
which keeps the gain at -30 dBm within 0.01 dB of a reltol 1e-4 run (22.840
against 22.846 dB, tt, before the stacked switch). Gear at reltol 1e-3
without breakpoints read the same gain 1.4 dB low. The +5 dBm hold stops on
a too small step at reltol 1e-3 and runs with gear at the corner's reltol.
At tt on its own the bench took 6 min 21 s of wall time and 15 min 26 s of
processor time with both blocks extracted in the bias cell's first drawing
(``signoff sim`` of 2026-12-25), 638 s of processor time in the release run
of the redrawn cell with the mode change followed for 200 ns,
against 4 min 5 s and 9 min 34 s, with a longest thread (the mode change
below) of 216 s, when the bias cell was a schematic and the switch-back
level -20 dBm.

A first cut of the bench, with 30 to 40 ns holds and no en-low segment, was
run once on the unrepaired core (ls2 held at vss by an rhigh alone). It read
-0.587 V at tt and -0.583 V at ss_hot on ls2, M4's drain, and failed the
junction row, as the review found. That run covered tt and ss_hot only.

The first fix held ls2 at ibias (0.74 V at tt). In high gain ls2 spans about
1.8 V at the 1 dB point, so its peak reached 1.571 V at tt and 1.668 V at
ff_cold, over the 1.5 V bound (``signoff sim`` strong, extracted core). R10 (four 50 kohm units to vss) then made the
hold 0.8 of ibias. In low gain at 0 dBm M1's source swung to -0.386 V at tt
and -0.443 V at ff_cold. That swing is the input loop's current and M1's
drain current through Ls (about 0.34 V at tt), and no bias level moves it.
The attenuator, a 120 ohm rppd (R11) from rf to two 20 um switches, one on
lgf and one on enb, takes part of the input away from M1 in low gain and
with en low. It costs the low-gain mode about 4 dB of gain (``signoff sim`` gain,
schematic, tt), which the larger Rs (100 ohm) returns, and moves the
low-gain 1 dB point up by about 3 dB (strong bench, -3.0 dBm before and
-0.4 dBm after at tt, extracted core).

Three attempts at each row that still misses at ff_cold are recorded.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Run
     - max_device_v at ff_cold
     - min_junction_v at ff_cold
   * - ls2 held at ibias
     - strong, extracted core, holds up to the 1 dB point
     - 1.668 V (ls2)
     - -0.443 V (M1's source, low gain)
   * - ls2 held at 0.8 of ibias
     - strong, extracted core, read at the 1 dB point
     - 1.654 V (ls2)
     - -0.443 V (M1's source, low gain), -0.393 V (ls2)
   * - ls2 held at 0.73 of ibias (R6 at 75 kohm)
     - strong, extracted core, read at the 1 dB point
     - 1.625 V (ls2)
     - -0.422 V (ls2)
   * - Cex 1.0 pF in place of 0.72 pF
     - strong, schematic, tt
     - 1.614 V
     - -0.315 V (M1's source, low gain), at a cost of 2.8 dB of high-gain
       gain and 5 dB of S11
   * - input attenuator, as built
     - strong, extracted core
     - 1.624 V (ls2); 1.463 V at worst elsewhere
     - -0.374 V (ls2); low gain -0.206 V

At ff_cold ls2 spans more than the 1.8 V between the two bounds at the high-
gain 1 dB point, because the supply of 1.32 V leaves the drain the widest
swing before the cascode compresses, so no hold level meets both. A smaller
Cs or added capacitance on ls2 would load the tank in high gain by about
4 dB. A stack of two switches with the upper gate held near mid-supply in
high gain would share the swing, but needs a switched gate bias. The
stacked switch below replaced the single switch and this hold. Before the attenuator was drawn, en low at 0 dBm at ff_cold put 1.56 V
from M2's drain to its source, because M1 still conducted on the input's
positive peaks and pulled x below ground while drn stayed at vdd; with the
attenuator switched on by en low it reads 1.467 V there. The high-gain
figures at ff_cold stay listed misses.

Stacked gain switch (DR30, DR34, DR41)
--------------------------------------

The gain switch is a stack of two 100 um devices. M4, the lower one, takes
its gate from lgf as before. M11, the upper one, has its drain on ls2 and its
gate on tg, which takes its dc from lgf through R12 (20 kohm). tg therefore
sits at 0 V in high gain and at vdd in low gain with no switch of its own.
M11's gate overlaps form the divider, so tg follows about half of ls2's
swing. The schematic's devices alone give 0.505, and the extracted wiring
(10 fF on tg, 5 fF of it to vss) lowers it to about 0.48. The plan's MIM
divider (a third of the swing, tg's dc near 0.21 V from a tap) needed a
switch to take tg to vdd in low gain. With half the swing on the gate and
its dc at 0 V, M11 stays off at ls2's negative peak, where its gate sits
0.38 V below its source at ff_cold, and its gate-drain voltage peaks at the
hold level plus half the amplitude.

ls2 is held at 2/3 of vdd from vcgfeed by three 23 kohm rhigh units (R6 to
ls2, R10a to hold, R10b to vss), and mid is held at hold, 1/3 of vdd,
through R13 (50 kohm). At the high-gain 1 dB point ls2 swings by about
A = 1.02 V at ff_cold on the extracted core, so the junction bound needs ls2
at A - 0.3 V = 0.72 V or more. That is above the replica's gate voltage
(0.70 V at ff_cold), so the hold can no longer come from ibias. vcgfeed
powers down with en (M7 off, R3 to vcg at vss), so standby is unchanged
(0.422 uA at ss_hot on the schematic against 0.425 uA before). The hold draws
17 uA at tt, and M7 is 8 um wide so that its drop stays near 4 mV. With the
2 um M7 the drop was 15 mV, which lowered x by as much (gain bench, tt).
Without mid's hold, mid sat at 0.03 V and M11's drain-source voltage reached
ls2's peak less 0.2 V. R6 no longer loads ibias, so M1 no longer runs
1.4 % low in low gain. The hold's time constant with Cs is 0.12 us, against
0.32 us before.

The off branch now loads the drain with 0.16 to 0.17 mS over the four
corners of the sign-off and 0.15 mS at fs_wcs_lv_cold, against about
0.28 mS for the single switch, as printed by the gain bench (off_branch_ms,
signoff run of the sign-off configuration with R12 at 20 kohm, extracted
core). ls2 carries
39 fF of wiring, 3 fF less than before, and most of it is to mid rather
than vss. The stack's on-resistance (12 ohm at tt, 18 ohm at ss_hot) is
twice the single switch's, so Rs went from 100 to 96 ohm (1.58 um). The
tank units were tried at 20.2 um, which put the least step with a coil 5 %
off at 12.08 dB but took high-gain S11 at ss_hot to -12.17 dB and added a
miss at the crossings. They stay at 20.56 um. Rs at 91 ohm put the step at tt
at 14.16 dB, over its 14.0 dB budget, so it was raised in two steps.
``make tolerances`` on the design with R12 at 20 kohm reads a step of
13.90 dB at tt and 12.15 dB at ss_hot, and 11.23 dB at least (Ld 5 % high
at ss_hot) with every coil case, extracted core.

R12 was first 100 kohm, and the whole-circuit bench then read a step of
6.86 dB at ss_cold from the extracted core (signoff run of the sign-off
configuration), with three corners outside 10 to 16 dB. That bench reads low
gain from 20 ns after lg rises, and tg, with about 0.15 pF on it, had not yet
reached vdd, so M11 was still partly off. The schematic reads 8.64 dB there
(whole bench at ss_cold). With R12 at 20 kohm tg follows lgf within about
3 ns, and the same bench reads 12.91 dB on the schematic and 12.33 dB on the
extracted core at ss_cold. 20 kohm is still 45 times tg's reactance at
2.44 GHz, so the divider is unchanged.

The specification words the switch drain as held at ground by an rhigh. The
design holds it at 2/3 of vdd instead. Held at ground, ls2 swings to -A and
M4's drain junction conducts from a drain amplitude of about 0.3 V, far
below the 1 dB point at every corner. The datasheet records the departure.

The strong bench was run once at tt on a copy of the schematic netlist with
R6 taken from vcgfeed to vss, so that ls2, hold and mid sit at ground in
high gain (``signoff sim signoff/amethyst_gate_strong.toml strong
--schematic --corner tt``). The bench stopped on its drift check, because
the preset high-gain hold still drifted 21 mV on ls2 and 19 mV on mid: the
junction conducts on each negative peak and pumps ls2 upwards, so the hold
never reaches a steady state within the bench. Its staircase, read in each
hold's last 10 ns, put ls2 at -0.11 V at -30 dBm, -0.35 V at -20 dBm
(drain amplitude 0.36 V), -0.79 V at -11 dBm and -0.85 V at -3 dBm, where
the rectified mean had lifted ls2 to 0.43 V. The junction bound is missed
from about -21 dBm, 8 dB below the 1 dB point.

Mode change and switch-back level (DR33)
----------------------------------------

In low gain the stack holds ls2 at vss. When lg falls, the stack opens
within a few nanoseconds and the drain's high-gain swing reaches ls2
through Cs at once, while the hold recharges Cs from vss with its 0.12 us
time constant. The lowest junction voltage therefore comes 10 to 20 ns
after the fall, with ls2's mean still near 0.1 V. The strong bench runs
this change under a steady tone (lg falls 10 ns into the run, and the run
follows the fall for 0.5 us) at the switch-back level, the largest input
at which the datasheet lets lg fall. ``make switchback`` finds that level by
running the same change in 1 dB steps at each corner of the strong
configuration (doc/switchback.rst). A first search at tt and three
provisional corners gave -21 dBm, limited by tt (-0.266 V at -22 dBm,
-0.297 V at -21 dBm and -0.331 V at -20 dBm). The strong grid then found
-0.331 V at -21 dBm at ss, 1.32 V, -40 C with Ld 5 % high, whose 1 dB
point is 1.7 dB lower than with the nominal coil, and the search at the corners of the strong configuration put the level at
-22 dBm (-0.296 V there), extracted core. Every other corner holds at -21 dBm as well (doc/switchback.rst,
from a search that runs every corner at one level a round).

A faster recovery would raise the level only if ls2 came up within about
10 ns, which needs the hold's resistors about ten times smaller. Those
resistors load the drain through Rs in high gain, and at a tenth of their
value they would add about 0.6 mS to the off branch's 0.15 mS, which by
the load estimate of the design review (DR41) costs about 1 dB of step and
takes the least step with a coil 5 % off under 11 dB. The level is left at
-22 dBm, 9 dB below the high-gain 1 dB point at tt, which a receiver's gain
control can keep by switching back to high gain only below it.

The bench first followed the change for 500 ns. In the strong
configuration's release run of the first bias drawing the lowest junction
came 7 to 12 ns after lg fell at every corner, and from 160 ns on ls2 stayed
above +0.15 V and kept rising, so the bench now follows the change for
200 ns. The mode-change thread at tt took 136 s of processor time in the
release run, against 319 s for 500 ns in the first one, which ran beside
other runs; the shorter window helps keep CI under its 30 minutes with the
bias cell drawn. The switch-back search uses the same 200 ns.

Strong grid and the strong configuration (DR30, DR40)
-----------------------------------------------------

``make strong-grid`` ran the strong bench on the extracted core at the five
processes, 1.08 and 1.32 V, -40 and 85 C, with bcs passives, which widen
the swing at ls2 (at tt, 1.32 V, -40 C the device figure read 1.674 V with
bcs against 1.515 V with wcs), and then each coil 5 % above and below its
value at the three worst high-gain points (doc/strong_grid.rst, 39 runs in
91 minutes at two points at a time). The stacked switch holds at every
point: in high gain the switch reads at most 1.370 V, every device but the
cascode at most 1.375 V and the junction at least -0.227 V; in low gain and
with en low every device reads at most 1.472 V and the junction at least
-0.215 V. The cascode misses 1.5 V in high gain at every 1.32 V point (at
most 1.747 V at ss, 1.32 V, -40 C with Ld 5 % low) and holds at every
1.08 V point. The mode change at -21 dBm missed once, -0.331 V at ss,
1.32 V, -40 C with Ld 5 % high, which lowered the switch-back level (next
section).

The strong configuration holds the four strong rows at tt and at the eight
worst points of the grid, copied from sweep/strong_worst.toml. A check run
(``make strong-check``) repeated the binding high-gain hold for 1.5 us from
the operating point and the mode change with 1 us of recovery at the
grid's worst point. The long runs agree with the bench within 0.4 mV on the
largest device voltage, the high-gain junction and the junction through the
change, and ls2 drifted 0.06 mV over the long hold's last 0.5 us
(doc/strong_check.rst). The same check at ss, 1.32 V, -40 C with nominal
coils agreed within 0.3 mV.

Cascode under a strong tone (DR31)
----------------------------------

At the drain's positive peak M1 is cut off, so M2 carries almost no current
and x sits one threshold below vcg, 0.83 V at ff_cold. The drain peaks near
vdd + 1.07 V at the high-gain 1 dB point. M2 stays within 1.5 V only if x
follows about 0.15 V of the drain swing, or if the drain swings less before
the amplifier compresses. vcg is held at vdd by R3 and C4, and no node on
the core is higher. Three attempts were run at ff_cold on the extracted core
of the stacked switch as first drawn (commit 581b39b, tank units 20.2 um, Rs
91 ohm), each with its change added to the extracted
netlist (a steady tone for 50 ns, read in its last 20 ns, and the gain bench
with the changed netlist). With no change M2 reads 1.641 V at the steady
1 dB point (-9.6 dBm) and 1.553 V at -11 dBm.

.. list-table::
   :header-rows: 1

   * - Attempt
     - M2 at ff_cold
     - Cost
   * - 0.3 pF from drn to vcg
     - 1.428 V at the 1 dB point (-12.1 dBm), 1.494 V at -11 dBm
     - high-gain gain 16.98 dB and step 9.17 dB at ss_hot, because the
       coupling adds about 0.3 pF to the tank (0.6 pF: 13.35 dB)
   * - 0.3 pF from drn to vcg with the tank units at 17.8 um
     - 1.549 V at the 1 dB point (-9.7 dBm), 1.469 V at -11 dBm
     - S11 -11.51 dB at ss_hot against the -12 dB budget, NF 2.201 dB at
       tt against 2.2 dB
   * - M2 and M3c twice as wide
     - 1.491 V at the 1 dB point (-12.1 dBm), 1.567 V at -11 dBm
     - the drain capacitance detunes the tank: 19.68 dB and a step of
       11.19 dB at ss_hot, 1.5 dB more gain at ff_cold, which is why that
       corner compresses earlier

None relieves M2 at a given input without breaking a budget, and the one
that meets 1.5 V at its 1 dB point does so by compressing earlier, not by
lowering the stress. The row device_voltage_cascode of the strong
configuration is therefore out of reach with these records, and M2's
figure is printed on its own so that it hides no other device.

Step control and the power-down bench
-------------------------------------

A PULSE source sets no breakpoints in ngspice 45 even with a non-zero
amplitude: an RC with a 2.44 GHz sine ran 54,740 points with a 20 ps PULSE
and 898,720 with the repeating PWL. The repeating PWL cannot be stopped, so
the whole bench, whose breakpoints run from 10.96 us to its end, could not
go on for the 25 us of the power-down cycles. Those run in their own bench,
powerdown, from the supply ramp: en falls in high gain, lg rises while en is
low, en rises into low gain, en falls again, lg falls, and en rises into
high gain. Both gain windows (before the first power-down and after the last
wake-up) run with no breakpoint train, so they see the same step control.

Power-down (DR24, DR26, DR28)
-----------------------------

The standby current is read 3.3 us after each edge, because ls2 falls
through its hold (0.12 us with Cs) and charges Cs from the supply. Read
1.3 us after the edge it showed 0.36 uA at tt, read 3.3 us after 0.04 uA
(``signoff sim`` powerdown, schematic).

The first wake-up runs (``signoff sim`` powerdown, extracted core) read
1.41 us to 1 % at ss_cold with Rb at 20 kohm and
1.31 us with 12 kohm. The waveform showed the multiplier running 0.5 us
after en rose and M1's current overshooting until vcg had climbed through R3
(50 kohm) into its 5 pF, about 0.29 us at ss_cold. M6, the start-up
injector's source, at four times its width read 1.35 us while R3 set the
tail, and R3 at 25 kohm with that M6 read 0.84 us. M6 was then put back to
0.15 um on the reading that it had not helped, and the signoff run that
followed read 1.11 us at ss_cold, with 0.5 us of dead time before the
multiplier started; R3 at 20 kohm read 1.14 us. M6 at 0.6 um starts the
cell within 0.3 us and reads 0.81 us at ss_cold. Its source is
cut with en low, so it adds nothing to the standby current, and the
ringdown and idle ripple rows did not move with R3.

Gain step, tank and replica (DR19, DR20, DR22, DR27)
----------------------------------------------------

The model bench's tank fit on the first extraction of this round put the
drain tank at 2.374 GHz (tt), 2.286 GHz (ss) and 2.473 GHz (ff_cold), 2.6 %
low at its centre. The tank units went from 21.24 to 20.56 um, which puts
2.44 GHz between the MIM corners. The step then read 13.81 dB at tt and
12.24 dB at ss_hot with Rs at 56 ohm (``signoff sim`` gain, extracted core). The input attenuator took about 4 dB
from the low-gain mode, and Rs at 100 ohm restores the step.

The replica has four fingers (M1 / 8), its cascode M3c four 6 um fingers
(M2 / 8) and its source rppd 11 ohm. The mirror's ibias output is 13 units
of its reference, which puts M1 at 6.16 mA at tt and 4.57 mA at the grid's
worst point in the signoff run before the larger multiplier, and the supply
power at 8.45 mW at tt.

On the schematic with M2 at 96 um, M1 kept 29 mV of saturation margin at
ss_hot. M2 at 192 um lowers its gate-source voltage and lifts x, which gives
M1 118 mV there. M3c sits between the replica's gate and x3, so its
drain-source voltage is Vgs(M3) minus Vds(M3), about Vgs(M1) minus Vds(M1):
whatever margin M1 gains, M3c loses. It keeps 20 mV at tt and runs in triode
at ff_cold and at most 1.32 V points (*Replica cascode in triode at high
supply*). What it must hold is M3's drain voltage near x, and the replica
ratio stays within 1.1 % of 1 at every corner of the sign-off.

Bias floor at the grid's worst point (DR20, DR27, DR35)
-------------------------------------------------------

The crossings grid put the least M1 current at fast NMOS and slow PMOS with
wcs passives, 1.08 V and -40 C (fs_wcs_lv_cold), which is a corner of the
project's configuration. The bias_current_mismatch row holds 4.3 mA there
over 16 samples.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Run
     - Least sample at fs_wcs_lv_cold
     - Power at tt
   * - Two-finger replica, six mirror units (the released design)
     - ``make crossings``, extracted core, before the four-finger replica
     - 4.016 mA
     - 7.43 mW
   * - Four-finger replica, 13 mirror units
     - signoff run, extracted core, before this round
     - 4.268 mA, 1 of 16 under 4.3 mA
     - 8.45 mW
   * - Four-finger replica, 14 mirror units
     - ``signoff sim`` gain and power, extracted core
     - 4.539 mA
     - 9.07 mW
   * - 13 mirror units, multiplier diode as four 6 um fingers and units four
       times as wide (as built)
     - ``signoff sim`` gain and power with 16 samples, extracted core, Lg at
       4.8 nH
     - 4.429 mA
     - 8.45 mW

The least sample of the second attempt sat about 7 % under the nominal
4.58 mA, more than the plan had expected. Runs with mismatch on one group at
a time put the short multiplier diode (6 um by 0.5 um) at 2.2 % of M1's
current, as much as the replica against M1, because the kit's per-instance
dl and dw do not shrink with area. The diode is now four 6 um by 0.5 um
fingers (24 um, ng = 4) and each of the three units 96 um by 2 um in 16
fingers, so every W/L is kept. The wider devices run at a lower overdrive,
the short diode most of all since it carries three times the units' current
density, so the drop across R1 fell to about 105 mV and R1 was shortened
from 17 um to 13.45 um (about 1.77 kohm) to restore the current. Swept at tt,
M1 read 6.384, 6.185, 6.161 and 6.137 mA at 13.0, 13.4, 13.45 and 13.5 um,
about R to the power -1.1.

Over 16 samples at fs_wcs_lv_cold the spread of M1's current fell from
0.165 to 0.111 mA (3.6 % to 2.4 % of the mean), and what is left is mostly
the replica against M1. Power at tt stays at 8.45 mW and reads 8.19 to
8.70 mW over the samples. The larger cell starts about 0.1 us sooner after
en rises. Its gate lines settle cleanly by 0.45 us, but M1's current then
runs ahead of the cascode-gate filter (R3 with 5 pF), overshoots by 1 to
2.2 % and decays at that filter's rate, so the wake-up time over 16 samples
at ss_cold falls into two groups, 0.59 to 0.65 us and 0.80 to 0.90 us (worst
0.901 us against 0.872 us before, nominal 0.784 us against 0.812 us). The
stretch row wakeup_time stays inside its 1 us budget, and the filter in
lna_core was left as it is. With en low the larger devices leak more, and
standby at ss_hot rose from 0.12 to 0.43 uA, inside the 10 uA bound.

With the diode, the units and R1 changed, the double-length rppd fault now
draws R1 at 26.9 um. It leaves M1 at 2.24 to 3.15 mA over the five corners
and fails bias_current at each. The start-up sense fault moves the settling
error to 5.51 % at tt and 11.41 % at fs_wcs_lv_cold (``signoff sim``
startup on a patched copy, schematic bias).

With the coils of this round the grid's least nominal current moved to
ff_wcs_lv_cold, 15 uA under fs_wcs_lv_cold, and its least sample over 16
reads 4.400 mA (*Crossings*). The configuration keeps fs_wcs_lv_cold as its
added corner, since the two points differ by 0.3 %.

The attenuator's switches add about 80 fF behind R11 at rf in high gain,
which detunes the input most at ss_hot: S11 there went from -13.79 to
-11.66 dB, the noise figure from 2.91 to 3.13 dB and the gain from 20.69 to
20.13 dB. A wider, shorter R11 (60 ohm) gave nothing back on the
schematic (0.01 dB of gain), so the capacitance, not R11's loss, is the
cost. Narrower switches would return part of it at the price of a weaker
attenuator.

Noise and match with the attenuator (DR36)
------------------------------------------

With Lg at 4.8 nH the attenuator's off switches detuned the input, and the
noise figure read 2.246 dB at tt and 3.126 dB at ss_hot, and S11 -11.66 dB at
ss_hot, each outside its budget of 2.2 dB, 3.1 dB and -12 dB. Lg was scaled
by 0.92, 0.94 and 0.96 on the design of that signoff run (``signoff sim``
gain, noise and s11 with ``--at tol_lg=...``, extracted core, five corners).

.. list-table::
   :header-rows: 1

   * - Lg scale
     - NF tt
     - NF ss_hot
     - S11 tt
     - S11 ss_hot
     - S11 ff_cold
     - Gain ss_hot
   * - 0.92
     - 2.181 dB
     - 3.020 dB
     - -13.29 dB
     - -12.11 dB
     - -12.49 dB
     - 20.25 dB
   * - 0.94
     - 2.196 dB
     - 3.044 dB
     - -13.55 dB
     - -12.11 dB
     - -12.97 dB
     - 20.22 dB
   * - 0.96
     - 2.211 dB
     - 3.070 dB
     - -13.78 dB
     - -12.06 dB
     - -13.46 dB
     - 20.19 dB

A smaller Lg lowers the noise figure and moves the input resonance up, so
the worst S11 moves to 2.40 GHz at every corner. At ss_hot the two band
edges are almost equal and S11 stays near -12.1 dB whatever the scale, while
ff_cold loses margin as Lg falls.

Lg at 4.5 nH met both budgets at the five corners, but the crossings record
then read S11 of -11.27 dB at ss_bcs_hot (ss, bcs, 1.08 V, 85 C), -11.93 dB
at ff_hot_lv and -12.07 dB at ss_bcs_cold on the extracted core, against
-12.32 dB at ss_bcs_hot with the old Lg. The bcs MIM corner puts the input's
resonance above the band, and a smaller Lg moves it further up. A larger Ls
raises the input's real part and lowers its resonance, at a small cost in
noise, so Lg and Ls were scaled together (``signoff sim sweep/crossings.toml``
gain, noise and s11 with ``--at tol_lg=... --at tol_ls=...``, extracted core,
bias cell of this round).

.. list-table::
   :header-rows: 1

   * - Lg, Ls
     - NF tt
     - NF ss_hot
     - S11 ss_hot
     - S11 ff_cold
     - S11 ss_bcs_hot
     - S11 ff_hot_lv
     - S11 ss_bcs_cold
   * - 4.5 nH, 0.9 nH
     - 2.193 dB
     - 3.037 dB
     - -12.14 dB
     - -12.85 dB
     - -11.27 dB
     - -11.93 dB
     - -12.07 dB
   * - 4.5 nH, 0.99 nH
     - 2.217 dB
     - 3.062 dB
     - -13.48 dB
     - -13.85 dB
     - -12.28 dB
     - -12.95 dB
     - -13.10 dB
   * - 4.32 nH, 1.035 nH
     - 2.202 dB
     - 3.029 dB
     - -14.18 dB
     - -13.15 dB
     - -11.91 dB
     - -12.48 dB
     - -12.59 dB
   * - 4.4 nH, 0.95 nH (as built)
     - 2.191 dB
     - 3.025 dB
     - -12.87 dB
     - -12.89 dB
     - -11.43 dB
     - -12.05 dB
     - -12.18 dB

Every pair tried that brings ss_bcs_hot under -12 dB takes the noise figure at tt
over 2.2 dB, because the coils' own loss grows with their inductance. Lg is
4.4 nH and Ls 0.95 nH, which is better than 4.5 nH and 0.9 nH on every figure
above and costs 0.15 dB of high-gain gain at tt. ss_bcs_hot stays 0.57 dB
outside the S11 budget, a listed miss of the crossings, and inside the
specification's -9 dB. The project's rows nf_budget_tt, nf_budget and
s11_budget hold the budgets at the corners of the sign-off. The coil
tolerances and the crossings were run again with these coils (*Tolerances*,
*Crossings*).

Low-gain input (DR37)
---------------------

The s11 bench reads the low-gain input across the band after its high-gain
sweep, and the noise bench prints the low-gain noise figure (nf_lg_db). With
Lg at 4.8 nH the low-gain S11 read -10.25 dB (tt) to -9.90 dB
(fs_wcs_lv_cold), worst at 2.48 GHz, because the attenuator's 120 ohm and the
switches' on-capacitance lower the input's resonance. The smaller Lg moves it
up. The project's row s11_lg holds it at -9 dB at every corner.

The ground return was run once at 0 and 0.4 nH beside the nominal 0.2 nH on
the design of this round (``signoff sim`` gain, noise and s11 with ``--at
l_return=0,0.2n,0.4n``, extracted core, five corners).

.. list-table::
   :header-rows: 1

   * - Return
     - S11 low gain, worst corner
     - S11 high gain, worst corner
     - NF tt
     - NF ss_hot
     - Step, least
   * - 0 nH
     - -12.06 dB (ff_cold)
     - -13.07 dB (ff_cold)
     - 2.205 dB
     - 3.026 dB
     - 11.57 dB (ss_hot)
   * - 0.2 nH
     - -11.36 dB (ff_cold)
     - -12.87 dB (ss_hot)
     - 2.191 dB
     - 3.025 dB
     - 11.68 dB (ss_hot)
   * - 0.4 nH
     - -10.84 dB (fs_wcs_lv_cold)
     - -12.22 dB (ss_hot)
     - 2.195 dB
     - 3.037 dB
     - 11.74 dB (ss_hot)

The low-gain S11 holds -9 dB and the high-gain S11 holds its -12 dB budget
over the whole return range. With no return inductance the noise figure at
tt reads 2.205 dB, 0.005 dB over its budget, which holds at the nominal
0.2 nH only, and well inside the specification's 4 dB.

Non-physical operating points (DR38)
------------------------------------

One mismatch sample of the gain bench at ss_hot with Ld 5 % high (``signoff
sim signoff/amethyst_gate.toml gain --corner ss_hot --at tol_ld=1.05
--samples 16``, sample 13, extracted core, Lg at 4.8 nH) reported a
converged low-gain operating point with g1 at -2.72e12 V, ibias at -1.36 V
and 38.5 mA through M1, and the bench printed a gain step of 20.23 dB from
it. The high-gain point of the same sample was physical (g1 at 0.791 V,
6.10 mA). The low-gain check read M1's current against 1 mA only, so the run
passed.

The point is a stalled Newton iterate, not a solution. After ``reset`` the
low-gain operating point ran plain Newton from zero, with no gmin or source
stepping, and stopped after 83 iterations. ngspice accepts a node when its
change is under reltol times its voltage plus vntol, which at -2.7e12 V is
2.7e8 V a step, and the OSDI devices (PSP and r3_cmc) add no convergence
test of their own, so no current balance is checked. Rb is g1's only dc
path, and the rhigh model's current levels off far above its rating (a lone
0.5 um by 3.7 um rhigh at ss_hot carries 6.8 mA at 100 V, 190 mA at 10 kV
and 0.20 A from 100 kV to 1e13 V), so once an iterate throws g1 there only
gmin pulls it back. reltol from 1e-3 to 1e-6 gave the same point. At 1e-7
Newton failed, ngspice fell back to gmin stepping and reached g1 at 0.788 V
and 6.02 mA. A nodeset on g1 or ibias, or ``.options noopiter``, also removed
it, while a larger gmin or a looser reltol did not.

A run of the gain bench's two operating points alone at the five corners
and at ss_hot with Ld 5 % high, for seeds 1 to 300 (3,600 points), found
three more, all in high gain: g1 at -5.3e12 V and 39.1 mA (ss_cold, seed
209) and g1 near +1e13 V with M1 at 8.7 to 8.8 uA (ff_cold, seeds 106 and
207). ``make crossings`` met a fifth at ff_wcs_lv_cold (sample 16, M1 at
9.3 uA), where the bench's check voided the run. These were the only points
with any node beyond 1.5 V.

Every operating point now starts from gmin stepping (``.options noopiter``
in the fixture and in the model bench's parts), which left no non-physical
point in the 3,600 and cut the runs that print the rhigh model's vmax
warning from 310 to 24. Each point of every bench is checked both ways, 1 to
10 mA, in each mode it runs, by one include (benches/bias_check.inc), and a
point outside that range voids the run. With the fix, sample 13 reads
6.02 mA in low gain and a step of 10.70 dB, and at ff_wcs_lv_cold every one
of the 16 samples carries 4.40 mA or more. Nominal figures at tt did not move
(gain 22.345 dB, noise figure 2.246 dB, S11 -14.06 dB, on Lg at 4.8 nH).
The vmax warning is not treated as an error, because it comes from about
23 r3_cmc resistors on intermediate iterates and legitimate runs print it,
the nominal tt model bench among them.

Replica cascode in triode at high supply (DR39)
-----------------------------------------------

vcg follows vdd through R3, since it carries only gate current, so x3 sits
one gate-source voltage of M3c below vdd and M3c's drain-source voltage is
Vgs(M3) + Vgs(M3c) - vdd. M3c stays in saturation only while vdd is below
Vgs(M3) + Vth(M3c), about 1.15 to 1.25 V over process and temperature. At
1.32 V it leaves saturation wherever the NMOS threshold is low. The gain
bench at the 30 points of 1.32 V in the crossings grid (``signoff sim
sweep/grid.toml gain``, extracted core, the present design) reads M3c's
vds - vdsat from -225 mV (ff, wcs, 85 C) to +87 mV (ss, bcs, -40 C). It is in triode at 23 of the 30 points: every tt, ff and
fs point, the three hot sf points, sf with wcs passives at -40 C (by 3 mV)
and ss with wcs passives at 85 C. It stays in saturation at the other five ss
points and at sf with typ or bcs passives at -40 C. Heat and fast NMOS lower
the threshold, and so the margin.

In triode M3c needs more gate drive than M2 at the same current density,
so x3 sits below x and M3 sees less drain voltage than M1. M1 then runs a
little above eight times the replica: the replica ratio reads 0.995 to
1.042 over the 30 points, the highest at ff, wcs, 85 C. The error raises M1's
current, which the bias floor does not mind, and the power row is judged at
tt and 1.2 V, where M3c keeps 20 mV of margin. The design keeps M3c as it
is.

Release run
-----------

The release runs of the design with both blocks drawn were made on
2026-12-25, each with ``signoff run CONFIG --release`` from a clean clone.

- lna_bias and lna_core (commit 8a4ca32): SIGNOFF PASS. The lock matches,
  DRC, LVS and extraction of each drawn block pass, bias_startup holds at
  the four corners of its lock (at most 0.00006 %) and core_gain at the
  four corners, and each block's layout fault is caught by LVS. The bias
  cell's area row reads 8179 um2.
- amethyst_gate (commit 8a4ca32): SIGNOFF PASS in 1,928 s of wall time and
  4,860 s of user processor time, beside the strong configuration and the
  records. The lock matches, the 26 spec items hold at the four corners of
  the lock and at fs_wcs_lv_cold with both blocks extracted and mixer_gm as
  a schematic, and the three planted faults (R1 at half width, the start-up
  sense on enb, the model's input Q doubled) are caught. The stretch rows
  read iip3_lg 7.31 dBm at worst (ss_cold), a Rollett factor of 6.31
  (ff_cold) and a wake-up time of 0.63 us (ss_cold). Its gain bench still
  had the mirror probe of the first drawing and printed a replica ratio of
  0.43, which no row holds (see Drawing the bias cell).
- amethyst_gate_strong (commit bd9996c, the same circuits with the mode
  change followed for 200 ns): SIGNOFF OPEN in 974 s of wall time and
  6,115 s of user processor time on its own. device_voltage (at most
  1.407 V), junction_voltage (at least -0.227 V) and
  junction_voltage_change (at least -0.298 V) hold at its nine corners,
  and device_voltage_cascode is open at 1.748 V (ss_bcs_hv_cold_ld_low),
  out of reach with its three records, the one kind of open item that a
  release allows.

Antenna and density rules are not run, and the Liberty, arcs and logic
checks do not apply to this RF block. The first drawing of the bias cell
had its own release runs on commit 9af1365 (lna_bias, lna_core and
amethyst_gate SIGNOFF PASS, the strong configuration SIGNOFF OPEN with the
same one row), which the redraw replaced.
