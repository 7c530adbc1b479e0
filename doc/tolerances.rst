Coil tolerances
===============

Written by ``make tolerances`` (sweep/tolerances.tcl) on 2026-12-24,
outside CI, from ``signoff sim signoff/amethyst_gate.toml BENCH --corner CORNER --samples 0 --at tol_COIL=SCALE``.
The design is commit dc8d5de with lna_core extracted from its drawn layout, at the
four corners of the sign-off, with one coil at a time 5 % above or below its value.

=======  =======  ========  =======  ============  ======
Coils    Corner   Gain dB   Step dB  Worst S11 dB  NF dB
=======  =======  ========  =======  ============  ======
nominal  tt       22.18989  12.6778  -15.33        2.1413
nominal  ss_hot   19.62635  11.0031  -12.557       3.0765
nominal  ss_cold  20.25997  11.2236  -13.555       2.0291
nominal  ff_cold  22.05545  12.2535  -14.216       1.5325
Lg +5 %  tt       22.15073  12.6666  -16.012       2.1794
Lg +5 %  ss_hot   19.54935  10.9927  -11.941       3.1438
Lg +5 %  ss_cold  20.18648  11.2139  -12.808       2.0786
Lg +5 %  ff_cold  22.0571   12.2514  -15.877       1.5516
Lg -5 %  tt       22.21345  12.688   -14.31        2.1108
Lg -5 %  ss_hot   19.68691  11.0136  -12.621       3.0199
Lg -5 %  ss_cold  20.31768  11.2334  -13.712       1.9872
Lg -5 %  ff_cold  22.03945  12.2541  -12.771       1.5186
Ls +5 %  tt       22.03869  12.6787  -16.334       2.155
Ls +5 %  ss_hot   19.50775  11.0063  -13.182       3.0908
Ls +5 %  ss_cold  20.12949  11.2257  -14.271       2.042
Ls +5 %  ff_cold  21.87872  12.2492  -14.698       1.5443
Ls -5 %  tt       22.34386  12.6769  -14.381       2.1279
Ls -5 %  ss_hot   19.74663  10.9998  -11.951       3.0625
Ls -5 %  ss_cold  20.39253  11.2214  -12.862       2.0164
Ls -5 %  ff_cold  22.23589  12.2578  -13.66        1.521
Ld +5 %  tt       21.99643  12.4453  -16.039       2.1289
Ld +5 %  ss_hot   18.57823  9.98516  -12.828       3.0863
Ld +5 %  ss_cold  19.18597  10.1789  -13.838       2.0361
Ld +5 %  ff_cold  23.08751  13.1947  -14.624       1.5104
Ld -5 %  tt       21.53098  12.1131  -14.98        2.1682
Ld -5 %  ss_hot   20.27965  11.681   -12.166       3.0842
Ld -5 %  ss_cold  20.92148  11.91    -13.144       2.0354
Ld -5 %  ff_cold  20.5662   10.9087  -14.05        1.5662
=======  =======  ========  =======  ============  ======

Misses:

- gain step at ss_hot with Ld +5 % reads 9.98516 dB, under 10.5 dB
- gain step at ss_cold with Ld +5 % reads 10.1789 dB, under 10.5 dB
