Crossings
=========

Written by ``make crossings`` (sweep/crossings.tcl) on 2026-12-25, outside CI,
from ``signoff sim sweep/crossings.toml BENCH --corner CORNER --samples 0`` and the
gain bench on sweep/grid.toml. The design is commit 9af1365 with lna_core
and lna_bias extracted from their drawn layouts and nominal coils, at six crossings of the
specification's ranges that the sign-off corners leave out and over a grid of every
process, passive corner, supply end and temperature end.

===========  =======  ========  ======  ========  =======  ========  =======  ======  =======  =================  ==========
Crossing     Process  Supply V  Temp C  Passives  M1 mA    Gain dB   Step dB  NF dB   S11 dB   S11 dB, schematic  Settling %
===========  =======  ========  ======  ========  =======  ========  =======  ======  =======  =================  ==========
ss_cold_hv   ss       1.32      -40     wcs       5.47742  21.99591  13.0174  1.8765  -14.694  -16.454            0.0002
ff_hot_lv    ff       1.08      85      bcs       6.98597  21.02819  13.0356  2.4692  -11.884  -12.172            0.0001
ss_bcs_cold  ss       1.08      -40     bcs       6.03723  21.21647  13.2192  1.7211  -12.019  -12.317            0.0001
ss_bcs_hot   ss       1.08      85      bcs       7.19699  20.54948  12.9243  2.6718  -11.28   -11.729            0.0001
ff_wcs_cold  ff       1.32      -40     wcs       5.10708  21.88106  12.989   1.8822  -14.382  -16.039            0.0001
ff_wcs_hot   ff       1.08      85      wcs       5.73486  21.11148  12.2667  2.849   -13.098  -14.422            0.0001
===========  =======  ========  ======  ========  =======  ========  =======  ======  =======  =================  ==========

Grid
----

==============  =======  ========  ========  ======  =======  ========  =======
Point           Process  Passives  Supply V  Temp C  M1 mA    Gain dB   Step dB
==============  =======  ========  ========  ======  =======  ========  =======
tt_typ_lv_cold  tt       typ       1.08      -40     5.27182  22.33903  13.8051
tt_typ_lv_hot   tt       typ       1.08      85      6.43819  21.90211  13.4309
tt_typ_hv_cold  tt       typ       1.32      -40     5.79458  22.84927  14.2401
tt_typ_hv_hot   tt       typ       1.32      85      7.09452  22.48154  13.8625
tt_bcs_lv_cold  tt       bcs       1.08      -40     5.85777  21.29823  13.3058
tt_bcs_lv_hot   tt       bcs       1.08      85      7.13113  20.86172  13.0065
tt_bcs_hv_cold  tt       bcs       1.32      -40     6.44839  21.80576  13.7366
tt_bcs_hv_hot   tt       bcs       1.32      85      7.86905  21.4542   13.4227
tt_wcs_lv_cold  tt       wcs       1.08      -40     4.79186  21.40835  12.6098
tt_wcs_lv_hot   tt       wcs       1.08      85      5.86556  21.01427  12.232
tt_wcs_hv_cold  tt       wcs       1.32      -40     5.26255  21.90664  13.0152
tt_wcs_hv_hot   tt       wcs       1.32      85      6.46627  21.57059  12.6366
ss_typ_lv_cold  ss       typ       1.08      -40     5.44639  22.31743  13.7237
ss_typ_lv_hot   ss       typ       1.08      85      6.54565  21.67031  13.3476
ss_typ_hv_cold  ss       typ       1.32      -40     6.03161  22.90313  14.2336
ss_typ_hv_hot   ss       typ       1.32      85      7.27685  22.34893  13.8507
ss_bcs_lv_cold  ss       bcs       1.08      -40     6.03723  21.21647  13.2192
ss_bcs_lv_hot   ss       bcs       1.08      85      7.19699  20.54948  12.9243
ss_bcs_hv_cold  ss       bcs       1.32      -40     6.71124  21.81752  13.7182
ss_bcs_hv_hot   ss       bcs       1.32      85      8.08295  21.27374  13.3975
ss_wcs_lv_cold  ss       wcs       1.08      -40     4.95845  21.43755  12.5402
ss_wcs_lv_hot   ss       wcs       1.08      85      5.98616  20.84589  12.1557
ss_wcs_hv_cold  ss       wcs       1.32      -40     5.47742  21.99591  13.0174
ss_wcs_hv_hot   ss       wcs       1.32      85      6.61881  21.47024  12.6305
ff_typ_lv_cold  ff       typ       1.08      -40     5.06046  22.33786  13.8631
ff_typ_lv_hot   ff       typ       1.08      85      6.29735  22.02958  13.4661
ff_typ_hv_cold  ff       typ       1.32      -40     5.59998  22.82819  14.215
ff_typ_hv_hot   ff       typ       1.32      85      7.04485  22.5951   13.8235
ff_bcs_lv_cold  ff       bcs       1.08      -40     5.62953  21.33001  13.3646
ff_bcs_lv_hot   ff       bcs       1.08      85      6.98597  21.02819  13.0356
ff_bcs_hv_cold  ff       bcs       1.32      -40     6.20918  21.79389  13.7135
ff_bcs_hv_hot   ff       bcs       1.32      85      7.77208  21.57431  13.3836
ff_wcs_lv_cold  ff       wcs       1.08      -40     4.596    21.377    12.6605
ff_wcs_lv_hot   ff       wcs       1.08      85      5.73486  21.11148  12.2667
ff_wcs_hv_cold  ff       wcs       1.32      -40     5.10708  21.88106  12.989
ff_wcs_hv_hot   ff       wcs       1.32      85      6.45596  21.68762  12.603
sf_typ_lv_cold  sf       typ       1.08      -40     5.46045  22.39025  13.7637
sf_typ_lv_hot   sf       typ       1.08      85      6.62533  21.84438  13.3848
sf_typ_hv_cold  sf       typ       1.32      -40     6.00241  22.92943  14.2376
sf_typ_hv_hot   sf       typ       1.32      85      7.30508  22.46884  13.8562
sf_bcs_lv_cold  sf       bcs       1.08      -40     6.06073  21.31548  13.2591
sf_bcs_lv_hot   sf       bcs       1.08      85      7.31887  20.75922  12.956
sf_bcs_hv_cold  sf       bcs       1.32      -40     6.67919  21.86137  13.7269
sf_bcs_hv_hot   sf       bcs       1.32      85      8.1062   21.41274  13.4081
sf_wcs_lv_cold  sf       wcs       1.08      -40     4.96707  21.49015  12.5771
sf_wcs_lv_hot   sf       wcs       1.08      85      6.04427  20.99455  12.1941
sf_wcs_hv_cold  sf       wcs       1.32      -40     5.45118  22.00872  13.0189
sf_wcs_hv_hot   sf       wcs       1.32      85      6.65398  21.58032  12.6357
fs_typ_lv_cold  fs       typ       1.08      -40     5.07623  22.29614  13.8407
fs_typ_lv_hot   fs       typ       1.08      85      6.25039  21.93198  13.4576
fs_typ_hv_cold  fs       typ       1.32      -40     5.59189  22.78703  14.2296
fs_typ_hv_hot   fs       typ       1.32      85      6.9142   22.48559  13.8471
fs_bcs_lv_cold  fs       bcs       1.08      -40     5.64458  21.27646  13.3417
fs_bcs_lv_hot   fs       bcs       1.08      85      6.93165  20.91752  13.0304
fs_bcs_hv_cold  fs       bcs       1.32      -40     6.21919  21.75491  13.7269
fs_bcs_hv_hot   fs       bcs       1.32      85      7.65976  21.46977  13.4072
fs_wcs_lv_cold  fs       wcs       1.08      -40     4.61172  21.34492  12.6404
fs_wcs_lv_hot   fs       wcs       1.08      85      5.69104  21.02086  12.256
fs_wcs_hv_cold  fs       wcs       1.32      -40     5.08241  21.83401  13.0034
fs_wcs_hv_hot   fs       wcs       1.32      85      6.30983  21.56626  12.6224
==============  =======  ========  ========  ======  =======  ========  =======

Worst points
------------

==============================================  ==============  =======
Figure                                          Point           Value
==============================================  ==============  =======
M1 current, mA                                  ff_wcs_lv_cold  4.596
Gain step, dB                                   ss_wcs_lv_hot   12.1557
M1 current, mA, least of 16 samples (sample 4)  ff_wcs_lv_cold  4.44021
==============================================  ==============  =======

Misses:

- S11 at ff_hot_lv reads -11.884 dB, over -12 dB
- S11 at ss_bcs_hot reads -11.28 dB, over -12 dB
- S11 on the schematic at ss_bcs_hot reads -11.729 dB, over -12 dB
