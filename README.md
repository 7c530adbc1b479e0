# Amethyst-Gate

Amethyst-Gate is a 2.44 GHz low-noise amplifier for the receive path of an ISM-band transceiver on IHP SG13G2. It is a single-ended cascode with inductive source degeneration in sg13_lv NMOS, matched to a 50 ohm port through an on-core MIM DC block, with a pin-selected low-gain mode that keeps strong nearby transmitters from compressing the chain and an enable pin that powers it down. It runs from 1.08 to 1.32 V over -40 to 85 C and drives the gate of the mixer's transconductor pair.

```
 rfin --Lg-- rf --Cdc--+-- M1 (32 single fingers) --x-- M2 --+-- drn --Ld || Rload-- vdd
              |        |   |                                 |
        Ratt -+   Cex  +-- src --Ls-- vss                    +-- Cc --50 ohm-- out --> mixer gate
   (lg or en low)      |                                     |
                  Rb from the replica (M3, M3c)              +-- Cs -- Rs -- ls2 -- M11 -- mid -- M4 (lg) -- vss
                       |                                                 ls2 at 2/3 vdd, mid at 1/3 vdd
                  lna_bias: beta multiplier, start-up, PMOS mirror (ibias, ibias2, imix), en
```

The three coils (Lg 4.4 nH, Ls 0.95 nH, Ld 2.5 nH, each a lumped L with the series loss of Q = 10 at 2.44 GHz) sit outside the core. A beta multiplier and its mirror source 0.76 mA into a diode-connected replica of M1 (M1 / 8 under its own cascode), which biases M1 through a 12 kohm rhigh. The low-gain mode switches an rppd and MIM branch across the drain load through a stack of two 100 um switches, and a 120 ohm attenuator across the input. With en low the bias cell's mirror, gate line, start-up branch and outputs are switched off, the cascode gate goes to vss and the input attenuator is switched on, and the amplifier draws well under 1 uA at tt (standby_tt in the table below). Every operating point of every bench starts from gmin stepping and is checked for M1 between 1 and 10 mA in each mode, because ngspice can pass a stalled iterate as converged (doc/design_notes.rst, Non-physical operating points). The datasheet (doc/datasheet.rst) gives the pins, operating conditions, modes, curves and limits of use.

## Views

| View | Source | Content |
|---|---|---|
| lna_core schematic | xschem/lna_core.sch | M1, cascode M2, replica M3 and M3c, Rb, Cdc, Cex, load, tank and decoupling, cascode-gate filter with its power-down switches, gain step with its switch-node hold and gate filter, input attenuator, output coupling |
| lna_core layout | layout/lna_core.tcl | Magic Tcl script with the kit's device generators; `make layout` writes and mends build/layout/lna_core.gds |
| lna_bias schematic | xschem/lna_bias.sch | threshold-difference beta multiplier with an rppd, start-up branch, PMOS output mirror with three outputs (ibias, ibias2, imix), power-down switches and the enable inverter |
| lna_bias layout | layout/lna_bias.tcl | Magic Tcl script in the style of the core's; `make layout` writes and mends build/layout/lna_bias.gds |
| mixer_gm schematic | xschem/mixer_gm.sch | the mixer's transconductor pair with its own bias, used as the load |
| coil | ip/coil.sp | lumped coil with Q = 10 at 2.44 GHz, hand-written SPICE |
| amethyst_gate | ip/amethyst_gate.sp | the assembled amplifier, hand-written SPICE |
| model | model/amethyst_gate.va | Verilog-A model, compiled by OpenVAF; its parameters are fitted at each corner by the model bench |
| testbenches | benches/ | ngspice decks with Tcl post scripts, and the model bench (benches/model.tcl) |

![lna_core layout](doc/lna_core_layout.png)

The drawn core measures 300 um by 210 um (63000 um2, its bounding box in `signoff run signoff/lna_core.toml --release` of 2026-12-25). M1's 32 single fingers and the replica's four sit in one common-centroid row (D, 4, R, 8, R, 8, R, 8, R, 4, D), and the MIM units fill a 30 um grid around it.

![lna_bias layout](doc/lna_bias_layout.png)

The drawn bias cell measures 136 um by 60 um (8179 um2, in `signoff run signoff/lna_bias.toml --release` of 2026-12-25). The mirror's reference M4 sits beside the centre of one row of 30 fingers and two dummies, with the output legs interleaved about it, and the beta multiplier's diode sits between the mirrored fingers of its three units in two rows.

## Results

The table below comes from the release run `signoff run signoff/amethyst_gate.toml --release` of 2026-12-25 on commit 8a4ca32, with lna_core and lna_bias extracted from their drawn layouts (capacitance only) and mixer_gm as a schematic, at the four corners of the sign-off and at the crossings grid's point of least M1 current (fs_wcs_lv_cold). The run ends in SIGNOFF PASS: every row of the specification and of the project in that configuration is met, the lock matches, and the three planted faults are caught. Later commits resize the gain bench's mirror probe (a printed figure that no row holds), shorten the strong bench's mode change, and change records and documents; the circuits are those of that commit. The strong-input rows run in signoff/amethyst_gate_strong.toml, whose figures follow the table. signoff labels these figures "schematic" because mixer_gm is a schematic. A mismatch row shows its worst sample at each corner. The table is written by `make results-table` from that run.

<!-- results table, written by sweep/results_table.tcl -->

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | fs_wcs_lv_cold | State |
|---|---|---|---|---|---|---|---|
| Voltage gain to the mixer gate, high-gain mode, 2.44 GHz | at least 15 dB | 22.51 | 20.83 | 21.48 | 21.81 | 21.41 | met |
| Noise figure from .noise, high-gain mode, 2.44 GHz | at most 4 dB | 2.179 | 3.006 | 1.984 | 1.585 | 1.967 | met |
| S11 across 2.40 to 2.48 GHz, high-gain mode | at most -9 dB | -13.71 | -12.47 | -13.48 | -12.68 | -13.32 | met |
| Gain at -22 dBm input against its small-signal value, single-tone transient, high-gain mode | at least -1, at most 1 dB | -0.0047 | 0.0004 | 0.0125 | -0.0035 | 0.015 | met |
| Gain step between modes at 2.44 GHz | at least 10, at most 16 dB | 13.90 | 12.16 | 12.54 | 13.71 | 12.64 | met |
| Supply power of amplifier and bias, excluding the mixer pair | at most 9.6 mW | 8.469 |  |  |  |  | met |
| Input-device drain current against its final value, from 2 us after the end of a 10 us supply ramp | at most 1 % | 0.0001 | 0.0001 | 0.0002 | 0.0001 | 0.0002 | met |
| Low-gain-mode IIP3 from the model | at least 0 dBm | 9.916 | 7.319 | 7.310 | 11.48 | 9.337 | met (stretch) |
| Rollett K from 0.5 to 10 GHz, on transistors | at least 1 | 7.101 | 7.993 | 7.777 | 6.310 | 7.768 | met (stretch) |
| Whole circuit from a supply ramp, high-gain transient gain to the mixer gate | at least 15 dB | 22.46 |  |  |  |  | met |
| Whole circuit from a supply ramp, transient gain step after the mode pin changes | at least 10, at most 16 dB | 13.84 | 12.05 | 12.33 | 13.69 | 12.48 | met |
| Whole circuit with no input after start-up, peak-to-peak ripple at the mixer gate | at most 1 mV | 0.00432 | 0.00175 | 0.00182 | 0.00564 | 0.00181 | met |
| Voltage gain to the mixer gate, high-gain mode, 2.44 GHz, with mismatch | at least 15 dB | 22.43 (worst of 16) | 20.78 (worst of 16) | 21.40 (worst of 16) |  |  | met |
| Supply power of amplifier and bias, with mismatch | at most 9.6 mW | 8.802 (worst of 16) |  |  |  |  | met |
| Input-device drain current after the supply ramp, with mismatch | at most 1 % |  |  | 0.0003 (worst of 16) |  |  | met |
| Verilog-A model against transistors, high-gain voltage gain at 2.44 GHz | at most 1 dB | 0.24 | 0.0813 | 0.0879 | 0.39 | 0.0651 | met |
| Drawn core area | no limit um2 | 63000 |  |  |  |  | measured (stretch) |
| Whole circuit, slowest decay time constant at the mixer gate after a supply step pair, a kick into rfin and a kick into the drain | at most 1.5 ns | 0.851 | 0.891 | 0.905 | 0.83 | 0.906 | met |
| Input-device drain current from the bias, at least 0.75 of the first design's 5.72 mA at tt, so that the input match keeps its margin | at least 4.3 mA | 6.159 | 5.929 | 5.044 | 6.251 | 4.701 | met |
| Input-device drain current from the bias, with mismatch | at least 4.3 mA | 5.966 (worst of 16) | 5.780 (worst of 16) | 4.870 (worst of 16) | 6.025 (worst of 16) | 4.515 (worst of 16) | met |
| Noise figure from .noise, high-gain mode, 2.44 GHz, against its budget at the typical corner | at most 2.2 dB | 2.179 |  |  |  |  | met |
| Noise figure from .noise, high-gain mode, 2.44 GHz, against its budget at every corner | at most 3.1 dB | 2.179 | 3.006 | 1.984 | 1.585 | 1.967 | met |
| S11 across 2.40 to 2.48 GHz, high-gain mode, against its budget | at most -12 dB | -13.71 | -12.47 | -13.48 | -12.68 | -13.32 | met |
| S11 across 2.40 to 2.48 GHz, low-gain mode, so that one port match serves both modes | at most -9 dB | -11.72 | -11.82 | -11.56 | -11.34 | -11.39 | met |
| Supply current of amplifier and bias with en low, lg high and low, from a transient after settling | at most 1 uA | 0.341 |  |  |  |  | met |
| Supply current of amplifier and bias with en low, at every corner | at most 10 uA | 0.341 | 0.954 | 0.00297 | 0.0546 | 0.0233 | met |
| M1's drain current 2 us after en rises against its final value, waking into either mode | at most 1 % | 0.0001 | 0.0005 | 0.0067 | 0.0002 | 0.0062 | met |
| M1's drain current 2 us after en rises, with mismatch | at most 1 % |  |  | 0.0111 (worst of 16) |  |  | met |
| Time from en rising until M1's current stays within 1 % of its final value, against the 1 us budget | at most 1 us | 0.41 | 0.529 | 0.627 | 0.309 | 0.584 | met (stretch) |
| High-gain gain after the last wake-up against the gain before the first power-down | at least -0.1, at most 0.1 dB | -0.001 | 0.002 | 0.0023 | 0 | -0.0019 | met |

<!-- end of results table -->

The release run `signoff run signoff/amethyst_gate_strong.toml --release` of 2026-12-25 (commit bd9996c) runs the strong bench with both blocks extracted at tt and at the eight worst points of the strong grid (doc/strong_grid.rst) and ends in SIGNOFF OPEN. Every device but the cascode holds 1.5 V (at most 1.41 V) and every n-diffusion junction -0.3 V (at least -0.23 V) in high gain up to its 1 dB point and in low gain and with en low up to 0 dBm, and the junction holds -0.3 V (at least -0.298 V) through a change to high gain at the switch-back level of -22 dBm (doc/switchback.rst). The cascode M2 reaches 1.75 V in high gain at 1.32 V, and its row stands out of reach with three recorded attempts (doc/attempts). The datasheet's Strong inputs section gives the largest input of each mode at each corner.

The release runs `signoff run signoff/lna_core.toml --release` and `signoff run signoff/lna_bias.toml --release` of the same day check each drawn block alone and end in SIGNOFF PASS: DRC, LVS, extraction, the block's row (core_gain at the four corners, bias_startup at the four corners of its lock) and the planted layout fault. The strong configuration's release run ends in SIGNOFF OPEN, its one open item being the cascode row that stands out of reach with its three records.

Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is on the pending list (signoff/pending), which `make test` prints.

## Use

    make                # netlists, the layout, the model, then every bench at the typical corner through signoff sim
    make test           # netlists, the model, the tcltest and kit-rule suites, the layout, the kit-rule measurement, signoff run on each configuration with its wall and processor time, the pending list
    make model          # the Verilog-A model, compiled into build/model
    make layout         # the GDS of lna_core and lna_bias in build/layout, mended with the resistor marks
    make kitrules       # the project's own measurement of LU.b and the wide-metal spacing on both blocks' GDS
    make sweep          # the finger-count sweep, written to doc/finger_sweep.rst
    make crossings      # the crossings and the PVT grid, written to doc/crossings.rst
    make tolerances     # each coil at plus and minus 5 % at the four corners, written to doc/tolerances.rst
    make strong-grid    # the strong bench over a PVT grid and the coils, written to doc/strong_grid.rst, with its worst points in sweep/strong_worst.toml
    make switchback     # the largest input at which lg may fall, at every corner of the strong configuration, written to doc/switchback.rst
    make strong-check   # the strong bench's binding high-gain hold and mode change against 1.5 us and 1 us runs at CORNER, written to doc/strong_check.rst
    make extraction     # the schematics against the extracted blocks, written to doc/extraction.rst
    make model-sweeps   # the model's power and frequency sweeps beside transistor points, written to doc/model_sweeps.rst
    make plots          # the datasheet's curves, doc/sweep_*.png, by doc/plots.py
    make picture        # the layout pictures, doc/lna_core_layout.png and doc/lna_bias_layout.png
    make results-table  # the results tables of the datasheet and this file, from RUN=build/signoff/amethyst_gate

`make crossings` and `make tolerances` run six simulations at a time, or JOBS at a time where it is given (`make tolerances JOBS=2`). `make crossings` ends with 16 mismatch samples of the gain bench at the grid's point of least M1 current, which `SAMPLES=0` leaves out. `make strong-grid` runs two points at a time by default, because each point's strong bench runs several ngspice threads of its own, and POINTS and COILS narrow a trial run (`make strong-grid JOBS=1 POINTS="ff_hv_cold" COILS="ld_low"`). The strong rows run in a configuration of their own, signoff/amethyst_gate_strong.toml, at tt and at the grid's worst points, whose corners are copied by hand from sweep/strong_worst.toml.

The project needs `signoff`, the project's sign-off command, on the PATH. It also needs ngspice 45, xschem, Magic, OpenVAF, Tcl 8.6 with tcltest, Python 3 with KLayout's module (klayout.db, installed from PyPI by .ci/run where missing), GNU make and patch, and the IHP SG13G2 kit under `$PDK_ROOT`. Debian serves ngspice only as 44.2, so the ngspice 45 that the machine carries is used, and .ci/run refuses to run without it or without OpenVAF. `make plots` also needs matplotlib (from PyPI), which CI does not use.

## Documents

- doc/datasheet.rst: the datasheet
- doc/design_review.rst: the review of the plan, with the test or run covering each finding
- doc/error_budget.rst: the budgets with measured values, noise and gain terms, and the finger count
- doc/design_notes.rst: design failures with cause and fix, once-off runs, the recorded attempts at the listed misses, and the release run of the present design
- doc/finger_sweep.rst, doc/crossings.rst, doc/tolerances.rst, doc/strong_grid.rst, doc/switchback.rst, doc/strong_check.rst, doc/extraction.rst, doc/model_sweeps.rst: records generated by `make sweep`, `make crossings`, `make tolerances`, `make strong-grid`, `make switchback`, `make strong-check`, `make extraction` and `make model-sweeps`
