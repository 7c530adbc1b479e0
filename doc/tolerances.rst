Coil tolerances
===============

Written by ``make tolerances`` (sweep/tolerances.tcl) on 2026-12-25,
outside CI, from ``signoff sim signoff/amethyst_gate.toml BENCH --corner CORNER --samples 0 --at tol_COIL=SCALE``.
The design is commit 9af1365 with lna_core and lna_bias extracted from their drawn layouts, at the
four corners of the sign-off, with one coil at a time 5 % above or below its value.

=======  =======  ========  =======  ============  ======
Coils    Corner   Gain dB   Step dB  Worst S11 dB  NF dB
=======  =======  ========  =======  ============  ======
nominal  tt       22.51508  13.9029  -13.712       2.1786
nominal  ss_hot   20.84589  12.1557  -12.5         3.0021
nominal  ss_cold  21.43755  12.5402  -13.386       1.9923
nominal  ff_cold  21.79389  13.7135  -12.663       1.5887
Lg +5 %  tt       22.48841  13.9724  -14.448       2.2133
Lg +5 %  ss_hot   20.78546  12.1964  -12.468       3.0597
Lg +5 %  ss_cold  21.37994  12.5847  -13.352       2.0351
Lg +5 %  ff_cold  21.8047   13.8177  -13.891       1.6072
Lg -5 %  tt       22.52792  13.8262  -12.825       2.1508
Lg -5 %  ss_hot   20.89208  12.1086  -12.289       2.9536
Lg -5 %  ss_cold  21.4814   12.4891  -13.131       1.9561
Lg -5 %  ff_cold  21.7704   13.6028  -11.552       1.575
Ls +5 %  tt       22.35997  13.8915  -14.478       2.1906
Ls +5 %  ss_hot   20.72027  12.1504  -13.212       3.0141
Ls +5 %  ss_cold  21.30137  12.5345  -14.203       2.0032
Ls +5 %  ff_cold  21.61503  13.6932  -13.061       1.5996
Ls -5 %  tt       22.67304  13.916   -12.958       2.1671
Ls -5 %  ss_hot   20.97331  12.1624  -11.821       2.9904
Ls -5 %  ss_cold  21.57593  12.5471  -12.614       1.9817
Ls -5 %  ff_cold  21.97645  13.7359  -12.208       1.578
Ld +5 %  tt       22.69931  13.9699  -14.347       2.1616
Ld +5 %  ss_hot   19.90589  11.2343  -13.138       3.0036
Ld +5 %  ss_cold  20.47417  11.5922  -14.073       1.9931
Ld +5 %  ff_cold  23.077    14.7849  -12.913       1.5635
Ld -5 %  tt       21.45491  13.0658  -13.512       2.2107
Ld -5 %  ss_hot   21.13914  12.5425  -12.056       3.0182
Ld -5 %  ss_cold  21.71779  12.9148  -12.921       2.0051
Ld -5 %  ff_cold  20.1744   12.3989  -12.618       1.626
=======  =======  ========  =======  ============  ======

Every figure meets its bar with every coil case at every corner.
