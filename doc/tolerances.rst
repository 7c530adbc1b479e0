Coil tolerances
===============

Written by ``make tolerances`` (sweep/tolerances.tcl) on 2026-12-24,
outside CI, from ``signoff sim signoff/amethyst_gate.toml BENCH --corner CORNER --samples 0 --at tol_COIL=SCALE``.
The design is commit 15fe1de with lna_core extracted from its drawn layout, at the
four corners of the sign-off, with one coil at a time 5 % above or below its value.

=======  =======  ========  =======  ============  ======
Coils    Corner   Gain dB   Step dB  Worst S11 dB  NF dB
=======  =======  ========  =======  ============  ======
nominal  tt       22.53392  13.9214  -13.696       2.1777
nominal  ss_hot   20.84822  12.158   -12.494       3.0012
nominal  ss_cold  21.43633  12.5389  -13.381       1.9918
nominal  ff_cold  21.81984  13.7391  -12.646       1.5878
Lg +5 %  tt       22.5071   13.9908  -14.427       2.2124
Lg +5 %  ss_hot   20.7877   12.1985  -12.46        3.0589
Lg +5 %  ss_cold  21.37863  12.5834  -13.344       2.0346
Lg +5 %  ff_cold  21.83062  13.8433  -13.869       1.6063
Lg -5 %  tt       22.54689  13.8449  -12.813       2.1499
Lg -5 %  ss_hot   20.89451  12.1109  -12.285       2.9527
Lg -5 %  ss_cold  21.48026  12.488   -13.128       1.9557
Lg -5 %  ff_cold  21.79636  13.6284  -11.537       1.5741
Ls +5 %  tt       22.37877  13.91    -14.462       2.1896
Ls +5 %  ss_hot   20.72259  12.1526  -13.206       3.0132
Ls +5 %  ss_cold  21.30014  12.5332  -14.197       2.0027
Ls +5 %  ff_cold  21.64088  13.7188  -13.045       1.5987
Ls -5 %  tt       22.69191  13.9346  -12.942       2.1662
Ls -5 %  ss_hot   20.97566  12.1647  -11.816       2.9896
Ls -5 %  ss_cold  21.57471  12.5459  -12.609       1.9812
Ls -5 %  ff_cold  22.0025   13.7617  -12.189       1.5772
Ld +5 %  tt       22.70943  13.9797  -14.338       2.1608
Ld +5 %  ss_hot   19.9013   11.2299  -13.137       3.0029
Ld +5 %  ss_cold  20.46669  11.5849  -14.073       1.9927
Ld +5 %  ff_cold  23.10314  14.8106  -12.897       1.5627
Ld -5 %  tt       21.47746  13.0881  -13.492       2.2097
Ld -5 %  ss_hot   21.15117  12.5543  -12.044       3.0172
Ld -5 %  ss_cold  21.7261   12.9229  -12.91        2.0046
Ld -5 %  ff_cold  20.19702  12.4214  -12.6         1.625
=======  =======  ========  =======  ============  ======

Every figure meets its bar with every coil case at every corner.
