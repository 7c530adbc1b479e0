Crossings
=========

Written by ``make crossings`` (sweep/crossings.tcl) on 2026-12-24, outside CI,
from ``signoff sim sweep/crossings.toml BENCH --corner CORNER --samples 0`` and the
gain bench on sweep/grid.toml. The design is commit 6bccb23 with lna_core
extracted from its drawn layout and nominal coils, at six crossings of the
specification's ranges that the sign-off corners leave out and over a grid of every
process, passive corner, supply end and temperature end.

===========  =======  ========  ======  ========  =======  ========  =======  ======  =======  =================  ==========
Crossing     Process  Supply V  Temp C  Passives  M1 mA    Gain dB   Step dB  NF dB   S11 dB   S11 dB, schematic  Settling %
===========  =======  ========  ======  ========  =======  ========  =======  ======  =======  =================  ==========
ss_cold_hv   ss       1.32      -40     wcs       5.39702  21.21887  12.4264  1.9711  -13.367  -14.88             0.0054
ff_hot_lv    ff       1.08      85      bcs       7.14049  21.51058  13.7584  2.4969  -13.18   -14.062            0.0001
ss_bcs_cold  ss       1.08      -40     bcs       6.04828  21.65814  13.8979  1.7472  -13.33   -14.271            0.0001
ss_bcs_hot   ss       1.08      85      bcs       7.28269  20.9993   13.6178  2.701   -12.324  -13.381            0.0001
ff_wcs_cold  ff       1.32      -40     wcs       5.08826  21.09962  12.3653  1.9725  -13.163  -14.377            0.0054
ff_wcs_hot   ff       1.08      85      wcs       5.72057  20.3689   11.8131  2.9708  -12.179  -13.143            0.0013
===========  =======  ========  ======  ========  =======  ========  =======  ======  =======  =================  ==========

Grid
----

==============  =======  ========  ========  ======  =======  ========  =======
Point           Process  Passives  Supply V  Temp C  M1 mA    Gain dB   Step dB
==============  =======  ========  ========  ======  =======  ========  =======
tt_typ_lv_cold  tt       typ       1.08      -40     5.26683  22.15852  13.8707
tt_typ_lv_hot   tt       typ       1.08      85      6.47319  21.74388  13.5494
tt_typ_hv_cold  tt       typ       1.32      -40     5.81217  22.68896  14.2194
tt_typ_hv_hot   tt       typ       1.32      85      7.12636  22.32771  13.9061
tt_bcs_lv_cold  tt       bcs       1.08      -40     5.91512  21.75947  13.9863
tt_bcs_lv_hot   tt       bcs       1.08      85      7.25644  21.32657  13.716
tt_bcs_hv_cold  tt       bcs       1.32      -40     6.53619  22.30623  14.3565
tt_bcs_hv_hot   tt       bcs       1.32      85      8.00629  21.9499   14.0937
tt_wcs_lv_cold  tt       wcs       1.08      -40     4.74112  20.63326  12.1048
tt_wcs_lv_hot   tt       wcs       1.08      85      5.83325  20.28491  11.8026
tt_wcs_hv_cold  tt       wcs       1.32      -40     5.22896  21.13621  12.4077
tt_wcs_hv_hot   tt       wcs       1.32      85      6.42163  20.82381  12.1099
ss_typ_lv_cold  ss       typ       1.08      -40     5.39826  22.13075  13.8087
ss_typ_lv_hot   ss       typ       1.08      85      6.55147  21.51385  13.4792
ss_typ_hv_cold  ss       typ       1.32      -40     6.00016  22.73011  14.2241
ss_typ_hv_hot   ss       typ       1.32      85      7.28182  22.1922   13.9093
ss_bcs_lv_cold  ss       bcs       1.08      -40     6.04828  21.65814  13.8979
ss_bcs_lv_hot   ss       bcs       1.08      85      7.28269  20.9993   13.6178
ss_bcs_hv_cold  ss       bcs       1.32      -40     6.7479   22.2929   14.3375
ss_bcs_hv_hot   ss       bcs       1.32      85      8.18877  21.75011  14.0694
ss_wcs_lv_cold  ss       wcs       1.08      -40     4.8669   20.66356  12.0641
ss_wcs_lv_hot   ss       wcs       1.08      85      5.92799  20.12723  11.7523
ss_wcs_hv_cold  ss       wcs       1.32      -40     5.39702  21.21887  12.4264
ss_wcs_hv_hot   ss       wcs       1.32      85      6.55167  20.72888  12.1234
ff_typ_lv_cold  ff       typ       1.08      -40     5.09482  22.16868  13.9099
ff_typ_lv_hot   ff       typ       1.08      85      6.35474  21.87083  13.574
ff_typ_hv_cold  ff       typ       1.32      -40     5.63861  22.66931  14.1871
ff_typ_hv_hot   ff       typ       1.32      85      7.06241  22.42869  13.8621
ff_bcs_lv_cold  ff       bcs       1.08      -40     5.72993  21.81839  14.0457
ff_bcs_lv_hot   ff       bcs       1.08      85      7.14049  21.51058  13.7584
ff_bcs_hv_cold  ff       bcs       1.32      -40     6.32587  22.31362  14.3405
ff_bcs_hv_hot   ff       bcs       1.32      85      7.89862  22.07455  14.0637
ff_wcs_lv_cold  ff       wcs       1.08      -40     4.58176  20.60254  12.1249
ff_wcs_lv_hot   ff       wcs       1.08      85      5.72057  20.3689   11.8131
ff_wcs_hv_cold  ff       wcs       1.32      -40     5.08826  21.09962  12.3653
ff_wcs_hv_hot   ff       wcs       1.32      85      6.39587  20.91773  12.0628
sf_typ_lv_cold  sf       typ       1.08      -40     5.43596  22.20821  13.8403
sf_typ_lv_hot   sf       typ       1.08      85      6.64362  21.68541  13.5138
sf_typ_hv_cold  sf       typ       1.32      -40     5.99909  22.76584  14.2227
sf_typ_hv_hot   sf       typ       1.32      85      7.31305  22.31145  13.9086
sf_bcs_lv_cold  sf       bcs       1.08      -40     6.09749  21.76608  13.9412
sf_bcs_lv_hot   sf       bcs       1.08      85      7.42367  21.21122  13.664
sf_bcs_hv_cold  sf       bcs       1.32      -40     6.74594  22.35126  14.3465
sf_bcs_hv_hot   sf       bcs       1.32      85      8.22097  21.89644  14.0806
sf_wcs_lv_cold  sf       wcs       1.08      -40     4.89759  20.71902  12.0876
sf_wcs_lv_hot   sf       wcs       1.08      85      5.99635  20.27117  11.7807
sf_wcs_hv_cold  sf       wcs       1.32      -40     5.39676  21.23875  12.4201
sf_wcs_hv_hot   sf       wcs       1.32      85      6.5844   20.83333  12.1199
fs_typ_lv_cold  fs       typ       1.08      -40     5.08575  22.11687  13.8969
fs_typ_lv_hot   fs       typ       1.08      85      6.29668  21.7737   13.5699
fs_typ_hv_cold  fs       typ       1.32      -40     5.6257   22.62945  14.2056
fs_typ_hv_hot   fs       typ       1.32      85      6.96354  22.33443  13.8875
fs_bcs_lv_cold  fs       bcs       1.08      -40     5.71736  21.7488   14.0228
fs_bcs_lv_hot   fs       bcs       1.08      85      7.07034  21.39391  13.746
fs_bcs_hv_cold  fs       bcs       1.32      -40     6.32347  22.26601  14.351
fs_bcs_hv_hot   fs       bcs       1.32      85      7.81327  21.97601  14.0824
fs_wcs_lv_cold  fs       wcs       1.08      -40     4.57486  20.56369  12.1192
fs_wcs_lv_hot   fs       wcs       1.08      85      5.66936  20.28326  11.8131
fs_wcs_hv_cold  fs       wcs       1.32      -40     5.06491  21.06095  12.3875
fs_wcs_hv_hot   fs       wcs       1.32      85      6.28366  20.81741  12.0879
==============  =======  ========  ========  ======  =======  ========  =======

Worst points
------------

==============================================  ==============  =======
Figure                                          Point           Value
==============================================  ==============  =======
M1 current, mA                                  fs_wcs_lv_cold  4.57486
Gain step, dB                                   ss_wcs_lv_hot   11.7523
M1 current, mA, least of 16 samples (sample 7)  fs_wcs_lv_cold  4.26831
==============================================  ==============  =======

Misses:

- M1 current in sample 7 at fs_wcs_lv_cold reads 4.26831 mA, under 4.3 mA
