Crossings
=========

Written by ``make crossings`` (sweep/crossings.tcl) on 2026-12-24, outside CI,
from ``signoff sim sweep/crossings.toml BENCH --corner CORNER --samples 0`` and the
gain bench on sweep/grid.toml. The design is commit 98f8229 with lna_core
extracted from its drawn layout and nominal coils, at six crossings of the
specification's ranges that the sign-off corners leave out and over a grid of every
process, passive corner, supply end and temperature end.

===========  =======  ========  ======  ========  =======  ========  =======  ======  =======  =================  ==========
Crossing     Process  Supply V  Temp C  Passives  M1 mA    Gain dB   Step dB  NF dB   S11 dB   S11 dB, schematic  Settling %
===========  =======  ========  ======  ========  =======  ========  =======  ======  =======  =================  ==========
ss_cold_hv   ss       1.32      -40     wcs       5.4618   21.21869  12.3352  1.8968  -15.154  -16.443            0.0053
ff_hot_lv    ff       1.08      85      bcs       6.95618  21.29602  13.5852  2.4712  -12.054  -12.192            0.0001
ss_bcs_cold  ss       1.08      -40     bcs       6.01171  21.48193  13.7142  1.7209  -12.184  -12.345            0.0001
ss_bcs_hot   ss       1.08      85      bcs       7.16654  20.83299  13.4474  2.6643  -11.432  -11.762            0.0001
ff_wcs_cold  ff       1.32      -40     wcs       5.09526  21.0749   12.2775  1.9036  -14.866  -16.023            0.0054
ff_wcs_hot   ff       1.08      85      wcs       5.71737  20.35736  11.7383  2.8772  -13.514  -14.421            0.0013
===========  =======  ========  ======  ========  =======  ========  =======  ======  =======  =================  ==========

Grid
----

==============  =======  ========  ========  ======  =======  ========  =======
Point           Process  Passives  Supply V  Temp C  M1 mA    Gain dB   Step dB
==============  =======  ========  ========  ======  =======  ========  =======
tt_typ_lv_cold  tt       typ       1.08      -40     5.2537   22.07344  13.7507
tt_typ_lv_hot   tt       typ       1.08      85      6.41455  21.65448  13.4385
tt_typ_hv_cold  tt       typ       1.32      -40     5.77664  22.57471  14.0874
tt_typ_hv_hot   tt       typ       1.32      85      7.07241  22.21998  13.7817
tt_bcs_lv_cold  tt       bcs       1.08      -40     5.83343  21.5602   13.8024
tt_bcs_lv_hot   tt       bcs       1.08      85      7.09954  21.13228  13.5434
tt_bcs_hv_cold  tt       bcs       1.32      -40     6.42406  22.07503  14.1579
tt_bcs_hv_hot   tt       bcs       1.32      85      7.83848  21.72651  13.9044
tt_wcs_lv_cold  tt       wcs       1.08      -40     4.77748  20.64216  12.0246
tt_wcs_lv_hot   tt       wcs       1.08      85      5.8468   20.2827   11.7279
tt_wcs_hv_cold  tt       wcs       1.32      -40     5.24844  21.11659  12.3182
tt_wcs_hv_hot   tt       wcs       1.32      85      6.44918  20.81029  12.0254
ss_typ_lv_cold  ss       typ       1.08      -40     5.42719  22.06369  13.6876
ss_typ_lv_hot   ss       typ       1.08      85      6.52144  21.44206  13.3692
ss_typ_hv_cold  ss       typ       1.32      -40     6.0119   22.63632  14.0899
ss_typ_hv_hot   ss       typ       1.32      85      7.25117  22.09799  13.7839
ss_bcs_lv_cold  ss       bcs       1.08      -40     6.01171  21.48193  13.7142
ss_bcs_lv_hot   ss       bcs       1.08      85      7.16654  20.83299  13.4474
ss_bcs_hv_cold  ss       bcs       1.32      -40     6.68466  22.08517  14.1374
ss_bcs_hv_hot   ss       bcs       1.32      85      8.048    21.54742  13.8802
ss_wcs_lv_cold  ss       wcs       1.08      -40     4.94312  20.68863  11.9829
ss_wcs_lv_hot   ss       wcs       1.08      85      5.96644  20.1366   11.6785
ss_wcs_hv_cold  ss       wcs       1.32      -40     5.4618   21.21869  12.3352
ss_wcs_hv_hot   ss       wcs       1.32      85      6.59866  20.7238   12.0383
ff_typ_lv_cold  ff       typ       1.08      -40     5.04384  22.06236  13.791
ff_typ_lv_hot   ff       typ       1.08      85      6.27524  21.76801  13.4633
ff_typ_hv_cold  ff       typ       1.32      -40     5.58486  22.54629  14.0577
ff_typ_hv_hot   ff       typ       1.32      85      7.02606  22.32483  13.7394
ff_bcs_lv_cold  ff       bcs       1.08      -40     5.60711  21.5948   13.8621
ff_bcs_lv_hot   ff       bcs       1.08      85      6.95618  21.29602  13.5852
ff_bcs_hv_cold  ff       bcs       1.32      -40     6.18846  22.0686   14.1442
ff_bcs_hv_hot   ff       bcs       1.32      85      7.74642  21.8496   13.8755
ff_wcs_lv_cold  ff       wcs       1.08      -40     4.58284  20.59091  12.0452
ff_wcs_lv_hot   ff       wcs       1.08      85      5.71737  20.35736  11.7383
ff_wcs_hv_cold  ff       wcs       1.32      -40     5.09526  21.0749   12.2775
ff_wcs_hv_hot   ff       wcs       1.32      85      6.44114  20.91093  11.9796
sf_typ_lv_cold  sf       typ       1.08      -40     5.44165  22.12983  13.7196
sf_typ_lv_hot   sf       typ       1.08      85      6.60099  21.60474  13.4031
sf_typ_hv_cold  sf       typ       1.32      -40     5.98338  22.65891  14.0895
sf_typ_hv_hot   sf       typ       1.32      85      7.28063  22.21272  13.7833
sf_bcs_lv_cold  sf       bcs       1.08      -40     6.03558  21.57706  13.7572
sf_bcs_lv_hot   sf       bcs       1.08      85      7.28694  21.03186  13.4924
sf_bcs_hv_cold  sf       bcs       1.32      -40     6.6535   22.1295   14.1469
sf_bcs_hv_hot   sf       bcs       1.32      85      8.0728   21.6849   13.891
sf_wcs_lv_cold  sf       wcs       1.08      -40     4.95211  20.73268  12.0068
sf_wcs_lv_hot   sf       wcs       1.08      85      6.02479  20.2739   11.7062
sf_wcs_hv_cold  sf       wcs       1.32      -40     5.43612  21.22551  12.3295
sf_wcs_hv_hot   sf       wcs       1.32      85      6.63488  20.82751  12.0349
fs_typ_lv_cold  fs       typ       1.08      -40     5.05893  22.02581  13.7773
fs_typ_lv_hot   fs       typ       1.08      85      6.22775  21.67787  13.459
fs_typ_hv_cold  fs       typ       1.32      -40     5.5756   22.50908  14.0752
fs_typ_hv_hot   fs       typ       1.32      85      6.89493  22.22019  13.7643
fs_bcs_lv_cold  fs       bcs       1.08      -40     5.62128  21.54068  13.839
fs_bcs_lv_hot   fs       bcs       1.08      85      6.90114  21.18859  13.5729
fs_bcs_hv_cold  fs       bcs       1.32      -40     6.19685  22.02739  14.1538
fs_bcs_hv_hot   fs       bcs       1.32      85      7.63289  21.74479  13.8942
fs_wcs_lv_cold  fs       wcs       1.08      -40     4.59801  20.56821  12.0393
fs_wcs_lv_hot   fs       wcs       1.08      85      5.67314  20.27739  11.7383
fs_wcs_hv_cold  fs       wcs       1.32      -40     5.06972  21.03556  12.2991
fs_wcs_hv_hot   fs       wcs       1.32      85      6.29496  20.79744  12.004
==============  =======  ========  ========  ======  =======  ========  =======

Worst points
------------

==============================================  ==============  =======
Figure                                          Point           Value
==============================================  ==============  =======
M1 current, mA                                  ff_wcs_lv_cold  4.58284
Gain step, dB                                   ss_wcs_lv_hot   11.6785
M1 current, mA, least of 16 samples (sample 7)  ff_wcs_lv_cold  4.40023
==============================================  ==============  =======

Misses:

- S11 at ss_bcs_hot reads -11.432 dB, over -12 dB
- S11 on the schematic at ss_bcs_hot reads -11.762 dB, over -12 dB
