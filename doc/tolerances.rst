Coil tolerances
===============

Written by ``make tolerances`` (sweep/tolerances.tcl) on 2026-12-24,
outside CI, from ``signoff sim signoff/amethyst_gate.toml BENCH --corner CORNER --samples 0 --at tol_COIL=SCALE``.
The design is commit 581b39b with lna_core extracted from its drawn layout, at the
four corners of the sign-off, with one coil at a time 5 % above or below its value.

=======  =======  ========  =======  ============  ======
Coils    Corner   Gain dB   Step dB  Worst S11 dB  NF dB
=======  =======  ========  =======  ============  ======
nominal  tt       22.23949  13.9099  -13.506       2.185
nominal  ss_hot   21.30336  12.8238  -12.171       2.9975
nominal  ss_cold  21.89464  13.2134  -13.038       1.9894
nominal  ff_cold  21.1835   13.4093  -12.583       1.5988
Lg +5 %  tt       22.21571  13.9824  -14.279       2.2197
Lg +5 %  ss_hot   21.2427   12.8641  -12.175       3.0552
Lg +5 %  ss_cold  21.83688  13.2579  -12.992       2.0322
Lg +5 %  ff_cold  21.19649  13.5157  -13.812       1.6172
Lg -5 %  tt       22.24928  13.8303  -12.606       2.1573
Lg -5 %  ss_hot   21.34953  12.7766  -11.939       2.949
Lg -5 %  ss_cold  21.93837  13.1624  -12.76        1.9532
Lg -5 %  ff_cold  21.15791  13.2965  -11.476       1.5853
Ls +5 %  tt       22.08297  13.8973  -14.241       2.1973
Ls +5 %  ss_hot   21.17737  12.8182  -12.861       3.0095
Ls +5 %  ss_cold  21.75778  13.2073  -13.829       2.0003
Ls +5 %  ff_cold  21.00417  13.3887  -12.963       1.6102
Ls -5 %  tt       22.39891  13.9244  -12.778       2.1732
Ls -5 %  ss_hot   21.4312   12.8307  -11.511       2.9859
Ls -5 %  ss_cold  22.03372  13.221   -12.289       1.9789
Ls -5 %  ff_cold  21.36654  13.4321  -12.144       1.5878
Ld +5 %  tt       22.88457  14.4005  -13.889       2.1619
Ld +5 %  ss_hot   20.67561  12.1577  -12.736       2.9901
Ld +5 %  ss_cold  21.2607   12.5396  -13.64        1.9833
Ld +5 %  ff_cold  22.62707  14.621   -12.707       1.5697
Ld -5 %  tt       20.86768  12.7943  -13.473       2.2239
Ld -5 %  ss_hot   21.07112  12.7422  -11.934       3.0237
Ld -5 %  ss_cold  21.62273  13.0914  -12.8         2.0101
Ld -5 %  ff_cold  19.53628  12.0822  -12.597       1.6405
=======  =======  ========  =======  ============  ======

Every figure meets its bar with every coil case at every corner.
