Coil tolerances
===============

Written by ``make tolerances`` (sweep/tolerances.tcl) on 2026-12-24,
outside CI, from ``signoff sim signoff/amethyst_gate.toml BENCH --corner CORNER --samples 0 --at tol_COIL=SCALE``.
The design is commit 6bccb23 with lna_core extracted from its drawn layout, at the
four corners of the sign-off, with one coil at a time 5 % above or below its value.

=======  =======  ========  =======  ============  ======
Coils    Corner   Gain dB   Step dB  Worst S11 dB  NF dB
=======  =======  ========  =======  ============  ======
nominal  tt       22.34545  13.9482  -14.062       2.246
nominal  ss_hot   20.12723  11.7523  -11.665       3.1261
nominal  ss_cold  20.66356  12.0641  -12.284       2.0919
nominal  ff_cold  22.31362  14.3405  -14.445       1.6086
Lg +5 %  tt       22.28315  14.0035  -13.703       2.2967
Lg +5 %  ss_hot   20.03223  11.7818  -10.97        3.2059
Lg +5 %  ss_cold  20.57167  12.0976  -11.505       2.1512
Lg +5 %  ff_cold  22.29273  14.4327  -15.611       1.6381
Lg -5 %  tt       22.39173  13.8841  -13.672       2.2031
Lg -5 %  ss_hot   20.20644  11.7152  -12.089       3.0566
Lg -5 %  ss_cold  20.74008  12.023   -12.817       2.0402
Lg -5 %  ff_cold  22.3187   14.239   -13.209       1.5847
Ls +5 %  tt       22.19956  13.9389  -14.956       2.2583
Ls +5 %  ss_hot   20.00928  11.7488  -12.189       3.1393
Ls +5 %  ss_cold  20.53652  12.06    -12.86        2.1036
Ls +5 %  ff_cold  22.14138  14.3205  -15.16        1.6193
Ls -5 %  tt       22.49395  13.9592  -13.22        2.2339
Ls -5 %  ss_hot   20.24684  11.7571  -11.15        3.1133
Ls -5 %  ss_cold  20.79258  12.0693  -11.721       2.0804
Ls -5 %  ff_cold  22.48944  14.3627  -13.706       1.5981
Ld +5 %  tt       22.17058  13.6594  -14.734       2.2342
Ld +5 %  ss_hot   19.10737  10.7488  -12.023       3.1336
Ld +5 %  ss_cold  19.61919  11.0333  -12.66        2.0973
Ld +5 %  ff_cold  23.30296  15.1231  -14.84        1.5883
Ld -5 %  tt       21.66505  13.4847  -13.837       2.2716
Ld -5 %  ss_hot   20.6966   12.4123  -11.187       3.1351
Ld -5 %  ss_cold  21.23559  12.7286  -11.788       2.0993
Ld -5 %  ff_cold  20.83744  13.1625  -14.375       1.6399
=======  =======  ========  =======  ============  ======

Every figure meets its bar with every coil case at every corner.
