Coil tolerances
===============

Written by ``make tolerances`` (sweep/tolerances.tcl) on 2026-12-25,
outside CI, from ``signoff sim signoff/amethyst_gate.toml BENCH --corner CORNER --samples 0 --at tol_COIL=SCALE``.
The design is commit 8a4ca32 with lna_core and lna_bias extracted from their drawn layouts, at the
four corners of the sign-off, with one coil at a time 5 % above or below its value.

=======  =======  ========  =======  ============  ======
Coils    Corner   Gain dB   Step dB  Worst S11 dB  NF dB
=======  =======  ========  =======  ============  ======
nominal  tt       22.5145   13.903   -13.713       2.1788
nominal  ss_hot   20.82686  12.1565  -12.467       3.0059
nominal  ss_cold  21.48242  12.54    -13.485       1.9843
nominal  ff_cold  21.81338  13.7135  -12.677       1.5855
Lg +5 %  tt       22.48783  13.9726  -14.449       2.2135
Lg +5 %  ss_hot   20.76628  12.197   -12.434       3.0636
Lg +5 %  ss_cold  21.42521  12.585   -13.453       2.027
Lg +5 %  ff_cold  21.82433  13.8178  -13.91        1.604
Lg -5 %  tt       22.52733  13.8263  -12.826       2.151
Lg -5 %  ss_hot   20.87318  12.1095  -12.258       2.9575
Lg -5 %  ss_cold  21.52591  12.4888  -13.222       1.9482
Lg -5 %  ff_cold  21.78977  13.6027  -11.563       1.5718
Ls +5 %  tt       22.35941  13.8916  -14.479       2.1908
Ls +5 %  ss_hot   20.70148  12.151   -13.176       3.018
Ls +5 %  ss_cold  21.34555  12.5347  -14.313       1.9952
Ls +5 %  ff_cold  21.63408  13.6934  -13.071       1.5964
Ls -5 %  tt       22.67243  13.9161  -12.959       2.1672
Ls -5 %  ss_hot   20.95402  12.1633  -11.792       2.9942
Ls -5 %  ss_cold  21.62151  12.5467  -12.703       1.9738
Ls -5 %  ff_cold  21.9964   13.7359  -12.225       1.5748
Ld +5 %  tt       22.69868  13.9701  -14.347       2.1618
Ld +5 %  ss_hot   19.88601  11.2343  -13.1         3.0075
Ld +5 %  ss_cold  20.51981  11.5929  -14.185       1.9851
Ld +5 %  ff_cold  23.09621  14.7847  -12.93        1.5604
Ld -5 %  tt       21.45436  13.066   -13.513       2.2108
Ld -5 %  ss_hot   21.12058  12.5437  -12.027       3.0221
Ld -5 %  ss_cold  21.76256  12.9147  -13.01        1.9971
Ld -5 %  ff_cold  20.19412  12.3991  -12.629       1.6226
=======  =======  ========  =======  ============  ======

Every figure meets its bar with every coil case at every corner.
