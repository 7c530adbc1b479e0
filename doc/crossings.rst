Crossings
=========

Written by ``make crossings`` (sweep/crossings.tcl) on 2026-12-24, outside CI,
from ``signoff sim sweep/crossings.toml BENCH --corner CORNER --samples 0`` and the
gain bench on sweep/grid.toml. The design is commit dc8d5de with lna_core
extracted from its drawn layout and nominal coils, at six crossings of the
specification's ranges that the sign-off corners leave out and over a grid of every
process, passive corner, supply end and temperature end.

===========  =======  ========  ======  ========  =======  ========  =======  ======  =======  =================  ==========
Crossing     Process  Supply V  Temp C  Passives  M1 mA    Gain dB   Step dB  NF dB   S11 dB   S11 dB, schematic  Settling %
===========  =======  ========  ======  ========  =======  ========  =======  ======  =======  =================  ==========
ss_cold_hv   ss       1.32      -40     wcs       5.00304  20.93296  11.4516  1.8691  -15.373  -15.953            0.0147
ff_hot_lv    ff       1.08      85      bcs       6.64786  21.11811  11.8683  2.4278  -12.951  -13.519            0.0001
ss_bcs_cold  ss       1.08      -40     bcs       5.62908  21.15508  11.9467  1.7292  -12.912  -13.581            0.0001
ss_bcs_hot   ss       1.08      85      bcs       6.79049  20.25413  11.7356  2.7459  -11.615  -12.317            0.0001
ff_wcs_cold  ff       1.32      -40     wcs       4.70017  20.84383  11.4363  1.8743  -15.044  -15.414            0.002
ff_wcs_hot   ff       1.08      85      wcs       5.31082  20.0865   11.0807  2.8571  -13.544  -13.815            0.0025
===========  =======  ========  ======  ========  =======  ========  =======  ======  =======  =================  ==========

Grid
----

==============  =======  ========  ========  ======  =======  ========  =======
Point           Process  Passives  Supply V  Temp C  M1 mA    Gain dB   Step dB
==============  =======  ========  ========  ======  =======  ========  =======
tt_typ_lv_cold  tt       typ       1.08      -40     4.89032  21.92602  12.6219
tt_typ_lv_hot   tt       typ       1.08      85      6.01803  21.43746  12.3885
tt_typ_hv_cold  tt       typ       1.32      -40     5.39036  22.54836  12.8535
tt_typ_hv_hot   tt       typ       1.32      85      6.61073  22.19828  12.6513
tt_bcs_lv_cold  tt       bcs       1.08      -40     5.49995  21.37557  12.011
tt_bcs_lv_hot   tt       bcs       1.08      85      6.75825  20.81592  11.8229
tt_bcs_hv_cold  tt       bcs       1.32      -40     6.06863  22.05429  12.2608
tt_bcs_hv_hot   tt       bcs       1.32      85      7.43948  21.69465  12.11
tt_wcs_lv_cold  tt       wcs       1.08      -40     4.39794  20.31101  11.2664
tt_wcs_lv_hot   tt       wcs       1.08      85      5.41628  19.92707  11.0562
tt_wcs_hv_cold  tt       wcs       1.32      -40     4.84537  20.87324  11.45
tt_wcs_hv_hot   tt       wcs       1.32      85      5.94818  20.58211  11.2592
ss_typ_lv_cold  ss       typ       1.08      -40     5.01628  21.80129  12.5683
ss_typ_lv_hot   ss       typ       1.08      85      6.09744  21.02292  12.3174
ss_typ_hv_cold  ss       typ       1.32      -40     5.56632  22.57758  12.8558
ss_typ_hv_hot   ss       typ       1.32      85      6.76068  22.03825  12.6547
ss_bcs_lv_cold  ss       bcs       1.08      -40     5.62908  21.15508  11.9467
ss_bcs_lv_hot   ss       bcs       1.08      85      6.79049  20.25413  11.7356
ss_bcs_hv_cold  ss       bcs       1.32      -40     6.26676  22.04213  12.2566
ss_bcs_hv_hot   ss       bcs       1.32      85      7.61316  21.4803   12.1026
ss_wcs_lv_cold  ss       wcs       1.08      -40     4.5176   20.25997  11.2236
ss_wcs_lv_hot   ss       wcs       1.08      85      5.50906  19.62635  11.0031
ss_wcs_hv_cold  ss       wcs       1.32      -40     5.00304  20.93296  11.4516
ss_wcs_hv_hot   ss       wcs       1.32      85      6.07689  20.4548   11.2603
ff_typ_lv_cold  ff       typ       1.08      -40     4.7284   21.99245  12.6611
ff_typ_lv_hot   ff       typ       1.08      85      5.90665  21.65653  12.4232
ff_typ_hv_cold  ff       typ       1.32      -40     5.21834  22.53018  12.841
ff_typ_hv_hot   ff       typ       1.32      85      6.52279  22.29754  12.6275
ff_bcs_lv_cold  ff       bcs       1.08      -40     5.3244   21.50035  12.0578
ff_bcs_lv_hot   ff       bcs       1.08      85      6.64786  21.11811  11.8683
ff_bcs_hv_cold  ff       bcs       1.32      -40     5.86571  22.05545  12.2535
ff_bcs_hv_hot   ff       bcs       1.32      85      7.31901  21.81426  12.0923
ff_wcs_lv_cold  ff       wcs       1.08      -40     4.2486   20.3313   11.296
ff_wcs_lv_hot   ff       wcs       1.08      85      5.31082  20.0865   11.0807
ff_wcs_hv_cold  ff       wcs       1.32      -40     4.70017  20.84383  11.4363
ff_wcs_hv_hot   ff       wcs       1.32      85      5.88836  20.67664  11.2386
sf_typ_lv_cold  sf       typ       1.08      -40     5.04938  21.92497  12.5941
sf_typ_lv_hot   sf       typ       1.08      85      6.18002  21.28219  12.3498
sf_typ_hv_cold  sf       typ       1.32      -40     5.56479  22.61817  12.8546
sf_typ_hv_hot   sf       typ       1.32      85      6.78797  22.16857  12.6526
sf_bcs_lv_cold  sf       bcs       1.08      -40     5.67225  21.31997  11.978
sf_bcs_lv_hot   sf       bcs       1.08      85      6.91844  20.57486  11.7746
sf_bcs_hv_cold  sf       bcs       1.32      -40     6.26427  22.09897  12.2589
sf_bcs_hv_hot   sf       bcs       1.32      85      7.64208  21.63301  12.1058
sf_wcs_lv_cold  sf       wcs       1.08      -40     4.54463  20.35374  11.2448
sf_wcs_lv_hot   sf       wcs       1.08      85      5.57038  19.83836  11.029
sf_wcs_hv_cold  sf       wcs       1.32      -40     5.00228  20.96289  11.4509
sf_wcs_hv_hot   sf       wcs       1.32      85      6.10403  20.57383  11.2599
fs_typ_lv_cold  fs       typ       1.08      -40     4.72071  21.92176  12.6478
fs_typ_lv_hot   fs       typ       1.08      85      5.85201  21.53042  12.4158
fs_typ_hv_cold  fs       typ       1.32      -40     5.21449  22.49217  12.8491
fs_typ_hv_hot   fs       typ       1.32      85      6.45249  22.21006  12.6431
fs_bcs_lv_cold  fs       bcs       1.08      -40     5.31394  21.41098  12.0398
fs_bcs_lv_hot   fs       bcs       1.08      85      6.5821   20.96641  11.8554
fs_bcs_hv_cold  fs       bcs       1.32      -40     5.86916  22.01323  12.2577
fs_bcs_hv_hot   fs       bcs       1.32      85      7.25446  21.72325  12.1035
fs_wcs_lv_cold  fs       wcs       1.08      -40     4.24266  20.27358  11.2863
fs_wcs_lv_hot   fs       wcs       1.08      85      5.26277  19.97495  11.0753
fs_wcs_hv_cold  fs       wcs       1.32      -40     4.68934  20.80509  11.4455
fs_wcs_hv_hot   fs       wcs       1.32      85      5.81241  20.58374  11.2522
==============  =======  ========  ========  ======  =======  ========  =======

Worst points
------------

==============================================  ==============  =======
Figure                                          Point           Value
==============================================  ==============  =======
M1 current, mA                                  fs_wcs_lv_cold  4.24266
Gain step, dB                                   ss_wcs_lv_hot   11.0031
M1 current, mA, least of 16 samples (sample 1)  fs_wcs_lv_cold  4.01637
==============================================  ==============  =======

Misses:

- M1 current at ff_wcs_lv_cold reads 4.2486 mA, under 4.3 mA
- M1 current at fs_wcs_lv_cold reads 4.24266 mA, under 4.3 mA
- M1 current in sample 1 at fs_wcs_lv_cold reads 4.01637 mA, under 4.3 mA
