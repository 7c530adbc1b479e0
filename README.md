# Amethyst-Gate

Amethyst-Gate is a 2.44 GHz low-noise amplifier for the receive path of an ISM-band transceiver on IHP SG13G2. It is a single-ended cascode with inductive source degeneration in sg13_lv NMOS, matched to a 50 ohm port through an on-core MIM DC block, with a pin-selected low-gain mode that keeps strong nearby transmitters from compressing the chain. It runs from 1.08 to 1.32 V over -40 to 85 C.

```
 rfin --Lg-- rf --Cdc--+-- M1 (32 single fingers) --x-- M2 --+-- drn --Ld || Rload-- vdd
                       |   |                                 |
                  Cex  +-- src --Ls-- vss                    +-- Cc --50 ohm-- out --> mixer gate
                       |                                     |
                  Rb from the replica (M3, M3c)              +-- Cs -- Rs -- switch (lg) -- vss
                       |
                  lna_bias: beta multiplier, start-up, PMOS mirror
```

The three coils (Lg 4.8 nH, Ls 0.9 nH, Ld 2.5 nH, each a lumped L with the series loss of Q = 10 at 2.44 GHz) sit outside the core. A beta multiplier sources 0.35 mA into a diode-connected replica of M1 (M1 / 16 under its own cascode), which biases M1 through a 20 kohm rhigh. The low-gain mode switches an rppd and MIM branch across the drain load.

## Blocks

| Block | Source | Content |
|---|---|---|
| lna_core | xschem/lna_core.sch, layout/lna_core.tcl | M1, cascode M2, replica M3 and M3c, Rb, Cdc, Cex, load, tank and decoupling, cascode-gate filter, gain step, output coupling; drawn in Magic |
| lna_bias | xschem/lna_bias.sch | threshold-difference beta multiplier with an rppd, start-up branch, PMOS output mirror |
| mixer_gm | xschem/mixer_gm.sch | the mixer's transconductor pair with its own bias, used as the bench load |
| coil | ip/coil.sp | lumped coil with Q = 10 at 2.44 GHz |
| amethyst_gate | ip/amethyst_gate.sp | the assembled amplifier, hand-written SPICE |

| Pin | Direction | Function |
|---|---|---|
| rfin | input | 50 ohm RF port |
| out | output | coupled output to the mixer gate |
| lg | input | gain mode, high selects the low-gain mode |
| vdd | supply | 1.08 to 1.32 V, through up to 1 nH of supply wire |
| vss | supply | ground; every bench returns it through 0.2 nH, and 0 to 0.4 nH kept S11 within its limit at ss_cold on the first schematic (design notes) |

The core is drawn by layout/lna_core.tcl with the kit's Magic generators and
measures 300 um by 210 um (63000 um2, from lvs of `signoff run
signoff/lna_core.toml`). M1's 32 single fingers and the replica's two sit in
one common-centroid row, and the 63 MIM units fill a 30 um grid around it.

![lna_core layout](doc/lna_core_layout.png)

## Results

The figures below come from `signoff run signoff/amethyst_gate.toml` of
2026-12-24, with lna_core extracted from its drawn layout (capacitance only)
and lna_bias and mixer_gm as schematics, at the four corners of the lock (tt,
ss_hot, ss_cold, ff_cold).

| Row | Limit | tt | Worst corner |
|---|---|---|---|
| Voltage gain to the mixer gate, high gain | at least 15 dB | 22.19 dB | 19.63 dB (ss_hot) |
| Noise figure, high gain | at most 4.0 dB | 2.14 dB | 3.08 dB (ss_hot) |
| S11, 2.40 to 2.48 GHz | at most -9 dB | -15.33 dB | -12.56 dB (ss_hot) |
| Gain change at -22 dBm | within 1 dB | -0.017 dB | -0.022 dB (ss_hot) |
| Gain step | 10 to 16 dB | 12.68 dB | 11.00 dB (ss_hot) |
| Supply power, amplifier and bias | at most 9.6 mW | 7.43 mW | 7.80 mW (16 mismatch samples) |
| M1 current after the supply ramp, from 2 us | within 1 % | 0.0007 % | 0.020 % (ss_cold), 0.025 % (16 samples) |
| Whole circuit, transient high gain | at least 15 dB | 22.13 dB | |
| Whole circuit, transient gain step | 10 to 16 dB | 12.64 dB | 10.96 dB (ss_hot) |
| Idle ripple at the mixer gate after the kicks | at most 1 mV | 0.0015 mV | 0.0057 mV (ff_cold) |
| Gain with mismatch, 16 samples at tt, ss_hot, ss_cold | at least 15 dB | | 19.55 dB (ss_hot) |
| Ring-down time constant after three kicks (own row) | at most 1.5 ns | 0.84 ns | 0.89 ns (ss_cold) |
| M1 drain current from the bias (own row) | at least 4.3 mA | 5.72 mA | 4.52 mA (ss_cold) |
| Rollett K, 0.5 to 10 GHz (stretch) | above 1 | 7.69 | 6.82 (ff_cold) |
| Low-gain IIP3 from the model (stretch) | at least 0 dBm | not built | |

`signoff run signoff/lna_core.toml` of the same day passes DRC with no error,
LVS, extraction and core_gain on the drawn core alone (22.19 dB at tt,
19.63 dB at ss_hot), and catches the planted layout fault. Both planted
circuit faults are caught in the models configuration. The crossings of the
ranges (doc/crossings.rst) and the comparison of the schematic with the
extracted core (doc/extraction.rst) are records made outside CI.

The Verilog-A model and the datasheet are not built yet. Every open item
stands in signoff/pending, which `make test` prints.

## Use

    make              # netlists, the layout, then every bench at the typical corner through signoff sim
    make test         # netlists, the tcltest and kit-rule suites, the layout, the kit-rule measurement, signoff run on each configuration, the pending list
    make layout       # the core's GDS in build/layout, mended with the resistor marks
    make kitrules     # the project's own measurement of LU.b and the wide-metal spacing on the core's GDS
    make sweep        # the finger-count sweep, written to doc/finger_sweep.rst
    make crossings    # the crossings record, written to doc/crossings.rst
    make extraction   # the schematic against the extracted core, written to doc/extraction.rst

The project needs `signoff`, the project's sign-off command, on the PATH;
only a last line of SIGNOFF PASS from `signoff run` is signed off, and SIGNOFF
OPEN means that every failing item is on the pending list. It also needs
ngspice 45, xschem, Magic, Tcl 8.6 with tcltest, Python 3 with KLayout's
module (klayout.db, installed from PyPI by .ci/run where missing), GNU make
and patch, and the IHP SG13G2 kit under `$PDK_ROOT`. Debian serves ngspice
only as 44.2, so the ngspice 45 that the machine carries is used, and
.ci/run refuses to run without it.

## Documents

- doc/design_review.rst: the review of the plan, with the test or run covering each finding
- doc/error_budget.rst: the budgets with measured values, noise and gain terms, and the finger count
- doc/design_notes.rst: design failures with cause and fix, and once-off runs
- doc/finger_sweep.rst, doc/crossings.rst, doc/extraction.rst: records generated by `make sweep`, `make crossings` and `make extraction`
