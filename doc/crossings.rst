Crossings
=========

Written by ``make crossings`` (sweep/crossings.tcl) on 2026-12-24, outside CI,
from ``signoff sim sweep/crossings.toml BENCH --corner CORNER --samples 0`` and the
gain bench on sweep/grid.toml. The design is commit 724a31c with lna_core
extracted from its drawn layout and nominal coils, at six crossings of the
specification's ranges that the sign-off corners leave out and over a grid of every
process, passive corner, supply end and temperature end.

===========  =======  ========  ======  ========  =======  ========  =======  ======  =======  =================  ==========
Crossing     Process  Supply V  Temp C  Passives  M1 mA    Gain dB   Step dB  NF dB   S11 dB   S11 dB, schematic  Settling %
===========  =======  ========  ======  ========  =======  ========  =======  ======  =======  =================  ==========
ss_cold_hv   ss       1.32      -40     wcs       5.41283  21.76649  12.731   1.8205  -15.593  -16.591            0.0124
ff_hot_lv    ff       1.08      85      bcs       7.16963  21.92683  12.9355  2.3407  -13.238  -13.564            0.0001
ss_bcs_cold  ss       1.08      -40     bcs       6.07425  22.05836  12.9926  1.6291  -13.346  -13.735            0.0004
ss_bcs_hot   ss       1.08      85      bcs       7.3149   21.42306  12.8069  2.5318  -12.48   -13.029            0.0001
ff_wcs_cold  ff       1.32      -40     wcs       5.09699  21.64004  12.6692  1.8237  -15.273  -15.953            0.0128
ff_wcs_hot   ff       1.08      85      wcs       5.73702  20.92116  12.264   2.7642  -13.947  -14.383            0.0037
===========  =======  ========  ======  ========  =======  ========  =======  ======  =======  =================  ==========

Grid
----

==============  =======  ========  ========  ======  =======  ========  =======
Point           Process  Passives  Supply V  Temp C  M1 mA    Gain dB   Step dB
==============  =======  ========  ========  ======  =======  ========  =======
tt_typ_lv_cold  tt       typ       1.08      -40     5.28512  22.72427  13.7509
tt_typ_lv_hot   tt       typ       1.08      85      6.49683  22.31875  13.5146
tt_typ_hv_cold  tt       typ       1.32      -40     5.83072  23.24482  14.003
tt_typ_hv_hot   tt       typ       1.32      85      7.14969  22.89317  13.7906
tt_bcs_lv_cold  tt       bcs       1.08      -40     5.93974  22.16005  13.0629
tt_bcs_lv_hot   tt       bcs       1.08      85      7.28826  21.74519  12.889
tt_bcs_hv_cold  tt       bcs       1.32      -40     6.56128  22.68888  13.3232
tt_bcs_hv_hot   tt       bcs       1.32      85      8.03873  22.35137  13.1768
tt_wcs_lv_cold  tt       wcs       1.08      -40     4.75561  21.1877   12.4908
tt_wcs_lv_hot   tt       wcs       1.08      85      5.8519   20.84271  12.2611
tt_wcs_hv_cold  tt       wcs       1.32      -40     5.2436   21.68224  12.7052
tt_wcs_hv_hot   tt       wcs       1.32      85      6.43906  21.37283  12.4925
ss_typ_lv_cold  ss       typ       1.08      -40     5.4177   22.6966   13.7075
ss_typ_lv_hot   ss       typ       1.08      85      6.57639  22.09413  13.4671
ss_typ_hv_cold  ss       typ       1.32      -40     6.02015  23.28543  14.0133
ss_typ_hv_hot   ss       typ       1.32      85      7.30817  22.76326  13.8075
ss_bcs_lv_cold  ss       bcs       1.08      -40     6.07425  22.05836  12.9926
ss_bcs_lv_hot   ss       bcs       1.08      85      7.3149   21.42306  12.8069
ss_bcs_hv_cold  ss       bcs       1.32      -40     6.77487  22.67317  13.3077
ss_bcs_hv_hot   ss       bcs       1.32      85      8.22457  22.15503  13.1583
ss_wcs_lv_cold  ss       wcs       1.08      -40     4.88236  21.21965  12.4683
ss_wcs_lv_hot   ss       wcs       1.08      85      5.94803  20.69205  12.2383
ss_wcs_hv_cold  ss       wcs       1.32      -40     5.41283  21.76649  12.731
ss_wcs_hv_hot   ss       wcs       1.32      85      6.57237  21.28614  12.5259
ff_typ_lv_cold  ff       typ       1.08      -40     5.11163  22.73484  13.7844
ff_typ_lv_hot   ff       typ       1.08      85      6.37599  22.4424   13.5372
ff_typ_hv_cold  ff       typ       1.32      -40     5.65309  23.22402  13.9824
ff_typ_hv_hot   ff       typ       1.32      85      7.06703  22.98352  13.7564
ff_bcs_lv_cold  ff       bcs       1.08      -40     5.75265  22.22006  13.1175
ff_bcs_lv_hot   ff       bcs       1.08      85      7.16963  21.92683  12.9355
ff_bcs_hv_cold  ff       bcs       1.32      -40     6.34774  22.69805  13.323
ff_bcs_hv_hot   ff       bcs       1.32      85      7.91815  22.47114  13.1653
ff_wcs_lv_cold  ff       wcs       1.08      -40     4.59504  21.15536  12.5043
ff_wcs_lv_hot   ff       wcs       1.08      85      5.73702  20.92116  12.264
ff_wcs_hv_cold  ff       wcs       1.32      -40     5.09699  21.64004  12.6692
ff_wcs_hv_hot   ff       wcs       1.32      85      6.38778  21.44834  12.446
sf_typ_lv_cold  sf       typ       1.08      -40     5.45491  22.77207  13.7273
sf_typ_lv_hot   sf       typ       1.08      85      6.66816  22.26116  13.4875
sf_typ_hv_cold  sf       typ       1.32      -40     6.01842  23.31966  14.0075
sf_typ_hv_hot   sf       typ       1.32      85      7.33739  22.87788  13.7982
sf_bcs_lv_cold  sf       bcs       1.08      -40     6.12292  22.1643   13.0253
sf_bcs_lv_hot   sf       bcs       1.08      85      7.45621  21.63045  12.8426
sf_bcs_hv_cold  sf       bcs       1.32      -40     6.77206  22.73061  13.3141
sf_bcs_hv_hot   sf       bcs       1.32      85      8.25505  22.29766  13.1658
sf_wcs_lv_cold  sf       wcs       1.08      -40     4.91263  21.27254  12.4792
sf_wcs_lv_hot   sf       wcs       1.08      85      6.01586  20.83087  12.2493
sf_wcs_hv_cold  sf       wcs       1.32      -40     5.41203  21.78402  12.7183
sf_wcs_hv_hot   sf       wcs       1.32      85      6.6022   21.3845   12.5098
fs_typ_lv_cold  fs       typ       1.08      -40     5.10325  22.68438  13.7751
fs_typ_lv_hot   fs       typ       1.08      85      6.31917  22.3483   13.5355
fs_typ_hv_cold  fs       typ       1.32      -40     5.64331  23.18691  13.996
fs_typ_hv_hot   fs       typ       1.32      85      6.98566  22.89918  13.7778
fs_bcs_lv_cold  fs       bcs       1.08      -40     5.74098  22.15146  13.0968
fs_bcs_lv_hot   fs       bcs       1.08      85      7.10087  21.81246  12.9216
fs_bcs_hv_cold  fs       bcs       1.32      -40     6.34734  22.65139  13.3254
fs_bcs_hv_hot   fs       bcs       1.32      85      7.84392  22.37786  13.1746
fs_wcs_lv_cold  fs       wcs       1.08      -40     4.58871  21.11889  12.504
fs_wcs_lv_hot   fs       wcs       1.08      85      5.68702  20.83977  12.2701
fs_wcs_hv_cold  fs       wcs       1.32      -40     5.07878  21.60725  12.6906
fs_wcs_hv_hot   fs       wcs       1.32      85      6.30044  21.3646   12.4731
==============  =======  ========  ========  ======  =======  ========  =======

Worst points
------------

==============================================  ==============  =======
Figure                                          Point           Value
==============================================  ==============  =======
M1 current, mA                                  fs_wcs_lv_cold  4.58871
Gain step, dB                                   ss_wcs_lv_hot   12.2383
M1 current, mA, least of 16 samples (sample 1)  fs_wcs_lv_cold  4.31307
==============================================  ==============  =======

Every figure meets its bar at every crossing and grid point.
