Coil tolerances
===============

Written by ``make tolerances`` (sweep/tolerances.tcl) on 2026-12-24,
outside CI, from ``signoff sim signoff/amethyst_gate.toml BENCH --corner CORNER --samples 0 --at tol_COIL=SCALE``.
The design is commit fa5fb52 with lna_core extracted from its drawn layout, at the
four corners of the sign-off, with one coil at a time 5 % above or below its value.

=======  =======  ========  =======  ============  ======
Coils    Corner   Gain dB   Step dB  Worst S11 dB  NF dB
=======  =======  ========  =======  ============  ======
nominal  tt       22.54268  14.1638  -13.693       2.1773
nominal  ss_hot   20.85623  12.3962  -12.493       3.0006
nominal  ss_cold  21.44438  12.7815  -13.379       1.9914
nominal  ff_cold  21.82571  13.9658  -12.644       1.5876
Lg +5 %  tt       22.51584  14.2331  -14.424       2.212
Lg +5 %  ss_hot   20.79569  12.4367  -12.459       3.0583
Lg +5 %  ss_cold  21.38666  12.826   -13.342       2.0342
Lg +5 %  ff_cold  21.83649  14.0699  -13.867       1.6061
Lg -5 %  tt       22.55566  14.0873  -12.81        2.1495
Lg -5 %  ss_hot   20.90255  12.3493  -12.284       2.9522
Lg -5 %  ss_cold  21.48833  12.7307  -13.126       1.9552
Lg -5 %  ff_cold  21.80221  13.855   -11.536       1.5739
Ls +5 %  tt       22.38753  14.1523  -14.459       2.1892
Ls +5 %  ss_hot   20.73061  12.391   -13.204       3.0126
Ls +5 %  ss_cold  21.30819  12.7759  -14.196       2.0023
Ls +5 %  ff_cold  21.64674  13.9454  -13.043       1.5985
Ls -5 %  tt       22.70067  14.1769  -12.939       2.1658
Ls -5 %  ss_hot   20.98367  12.4029  -11.815       2.989
Ls -5 %  ss_cold  21.58276  12.7885  -12.608       1.9808
Ls -5 %  ff_cold  22.00837  13.9884  -12.187       1.577
Ld +5 %  tt       22.7176   14.2284  -14.336       2.1604
Ld +5 %  ss_hot   19.90693  11.465   -13.137       3.0023
Ld +5 %  ss_cold  20.47237  11.8246  -14.072       1.9923
Ld +5 %  ff_cold  23.11031  15.0504  -12.895       1.5625
Ld -5 %  tt       21.48513  13.3173  -13.49        2.2093
Ld -5 %  ss_hot   21.16099  12.7895  -12.042       3.0165
Ld -5 %  ss_cold  21.73584  13.1622  -12.907       2.0041
Ld -5 %  ff_cold  20.20146  12.631   -12.599       1.6248
=======  =======  ========  =======  ============  ======

Every figure meets its bar with every coil case at every corner.
