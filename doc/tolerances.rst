Coil tolerances
===============

Written by ``make tolerances`` (sweep/tolerances.tcl) on 2026-12-24,
outside CI, from ``signoff sim signoff/amethyst_gate.toml BENCH --corner CORNER --samples 0 --at tol_COIL=SCALE``.
The design is commit 98f8229 with lna_core extracted from its drawn layout, at the
four corners of the sign-off, with one coil at a time 5 % above or below its value.

=======  =======  ========  =======  ============  ======
Coils    Corner   Gain dB   Step dB  Worst S11 dB  NF dB
=======  =======  ========  =======  ============  ======
nominal  tt       22.25043  13.8237  -14.081       2.1913
nominal  ss_hot   20.1366   11.6785  -12.873       3.0253
nominal  ss_cold  20.68863  11.9829  -13.777       2.0127
nominal  ff_cold  22.0686   14.1442  -12.886       1.5918
Lg +5 %  tt       22.22002  13.8896  -14.754       2.2261
Lg +5 %  ss_hot   20.07627  11.7192  -12.8         3.083
Lg +5 %  ss_cold  20.63092  12.0276  -13.643       2.0556
Lg +5 %  ff_cold  22.07452  14.2435  -14.11        1.6105
Lg -5 %  tt       22.26722  13.7509  -13.215       2.1634
Lg -5 %  ss_hot   20.18294  11.6314  -12.684       2.9769
Lg -5 %  ss_cold  20.73281  11.9322  -13.55        1.9764
Lg -5 %  ff_cold  22.04985  14.0382  -11.764       1.578
Ls +5 %  tt       22.09689  13.8129  -14.9         2.2035
Ls +5 %  ss_hot   20.01115  11.6734  -13.611       3.0381
Ls +5 %  ss_cold  20.55313  11.9774  -14.623       2.0241
Ls +5 %  ff_cold  21.89059  14.1234  -13.329       1.6028
Ls -5 %  tt       22.40675  13.8362  -13.283       2.1794
Ls -5 %  ss_hot   20.26385  11.6848  -12.172       3.013
Ls -5 %  ss_cold  20.8263   11.9898  -12.98        2.0015
Ls -5 %  ff_cold  22.2503   14.1672  -12.388       1.5812
Ld +5 %  tt       22.0814   13.5405  -14.966       2.1789
Ld +5 %  ss_hot   19.11261  10.6706  -13.516       3.033
Ld +5 %  ss_cold  19.64093  10.9488  -14.474       2.0182
Ld +5 %  ff_cold  23.07365  14.9422  -13.362       1.5701
Ld -5 %  tt       21.55714  13.3475  -13.639       2.2181
Ld -5 %  ss_hot   20.70578  12.3385  -12.282       3.0346
Ld -5 %  ss_cold  21.25987  12.6469  -13.143       2.0202
Ld -5 %  ff_cold  20.58052  12.9546  -12.706       1.6254
=======  =======  ========  =======  ============  ======

Every figure meets its bar with every coil case at every corner.
