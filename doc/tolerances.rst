Coil tolerances
===============

Written by ``make tolerances`` (sweep/tolerances.tcl) on 2026-12-24,
outside CI, from ``signoff sim signoff/amethyst_gate.toml BENCH --corner CORNER --samples 0 --at tol_COIL=SCALE``.
The design is commit 6f44bc2 with lna_core extracted from its drawn layout, at the
four corners of the sign-off, with one coil at a time 5 % above or below its value.

=======  =======  ========  =======  ============  ======
Coils    Corner   Gain dB   Step dB  Worst S11 dB  NF dB
=======  =======  ========  =======  ============  ======
nominal  tt       22.51328  13.9016  -13.704       2.1787
nominal  ss_hot   20.84474  12.1548  -12.495       3.002
nominal  ss_cold  21.43642  12.5392  -13.38        1.9923
nominal  ff_cold  21.7919   13.7126  -12.656       1.5887
Lg +5 %  tt       22.48655  13.9711  -14.437       2.2133
Lg +5 %  ss_hot   20.78426  12.1954  -12.462       3.0597
Lg +5 %  ss_cold  21.37876  12.5838  -13.345       2.0351
Lg +5 %  ff_cold  21.80268  13.8168  -13.882       1.6073
Lg -5 %  tt       22.52617  13.8251  -12.819       2.1509
Lg -5 %  ss_hot   20.89098  12.1077  -12.285       2.9536
Lg -5 %  ss_cold  21.48032  12.4882  -13.126       1.9561
Lg -5 %  ff_cold  21.76843  13.6018  -11.546       1.5751
Ls +5 %  tt       22.35814  13.8902  -14.47        2.1906
Ls +5 %  ss_hot   20.71911  12.1494  -13.207       3.0141
Ls +5 %  ss_cold  21.30023  12.5335  -14.197       2.0032
Ls +5 %  ff_cold  21.61299  13.6923  -13.055       1.5997
Ls -5 %  tt       22.67127  13.9148  -12.95        2.1671
Ls -5 %  ss_hot   20.97218  12.1615  -11.817       2.9904
Ls -5 %  ss_cold  21.57481  12.5462  -12.609       1.9817
Ls -5 %  ff_cold  21.97451  13.7351  -12.2         1.5781
Ld +5 %  tt       22.69783  13.9687  -14.34        2.1616
Ld +5 %  ss_hot   19.90518  11.2337  -13.135       3.0036
Ld +5 %  ss_cold  20.47347  11.5916  -14.069       1.993
Ld +5 %  ff_cold  23.07505  14.7836  -12.907       1.5635
Ld -5 %  tt       21.45297  13.0648  -13.502       2.2107
Ld -5 %  ss_hot   21.13754  12.5414  -12.05        3.0182
Ld -5 %  ss_cold  21.71624  12.9136  -12.914       2.0052
Ld -5 %  ff_cold  20.17236  12.3984  -12.61        1.6261
=======  =======  ========  =======  ============  ======

Every figure meets its bar with every coil case at every corner.
