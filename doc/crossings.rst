Crossings
=========

Written by ``make crossings`` (sweep/crossings.tcl) on 2026-12-24, outside CI,
from ``signoff sim sweep/crossings.toml BENCH --corner CORNER --samples 0`` and the
gain bench on sweep/grid.toml. The design is commit 6a56a2a with lna_core
extracted from its drawn layout and nominal coils, at six crossings of the
specification's ranges that the sign-off corners leave out and over a grid of every
process, passive corner, supply end and temperature end.

===========  =======  ========  ======  ========  =======  ========  =======  ======  =======  =================  ==========
Crossing     Process  Supply V  Temp C  Passives  M1 mA    Gain dB   Step dB  NF dB   S11 dB   S11 dB, schematic  Settling %
===========  =======  ========  ======  ========  =======  ========  =======  ======  =======  =================  ==========
ss_cold_hv   ss       1.32      -40     wcs       5.47741  21.99475  13.0162  1.8761  -14.687  -16.444            0.0002
ff_hot_lv    ff       1.08      85      bcs       6.98582  21.05878  13.0657  2.4676  -11.864  -12.163            0.0001
ss_bcs_cold  ss       1.08      -40     bcs       6.03723  21.24185  13.2442  1.7201  -12.002  -12.31             0.0001
ss_bcs_hot   ss       1.08      85      bcs       7.19698  20.57969  12.9541  2.6701  -11.261  -11.72             0.0001
ff_wcs_cold  ff       1.32      -40     wcs       5.10703  21.87996  12.9875  1.8818  -14.376  -16.03             0.0001
ff_wcs_hot   ff       1.08      85      wcs       5.73473  21.11398  12.2688  2.8481  -13.091  -14.412            0.0001
===========  =======  ========  ======  ========  =======  ========  =======  ======  =======  =================  ==========

Grid
----

==============  =======  ========  ========  ======  =======  ========  =======
Point           Process  Passives  Supply V  Temp C  M1 mA    Gain dB   Step dB
==============  =======  ========  ========  ======  =======  ========  =======
tt_typ_lv_cold  tt       typ       1.08      -40     5.2718   22.3553   13.8211
tt_typ_lv_hot   tt       typ       1.08      85      6.43814  21.923    13.4514
tt_typ_hv_cold  tt       typ       1.32      -40     5.79456  22.86581  14.2564
tt_typ_hv_hot   tt       typ       1.32      85      7.09448  22.5028   13.8834
tt_bcs_lv_cold  tt       bcs       1.08      -40     5.85775  21.32374  13.331
tt_bcs_lv_hot   tt       bcs       1.08      85      7.13108  20.892    13.0364
tt_bcs_hv_cold  tt       bcs       1.32      -40     6.44837  21.83156  13.7623
tt_bcs_hv_hot   tt       bcs       1.32      85      7.86901  21.48485  13.4532
tt_wcs_lv_cold  tt       wcs       1.08      -40     4.79185  21.40718  12.6087
tt_wcs_lv_hot   tt       wcs       1.08      85      5.86552  21.01666  12.2343
tt_wcs_hv_cold  tt       wcs       1.32      -40     5.26253  21.90551  13.014
tt_wcs_hv_hot   tt       wcs       1.32      85      6.46623  21.57304  12.6388
ss_typ_lv_cold  ss       typ       1.08      -40     5.44639  22.33361  13.7397
ss_typ_lv_hot   ss       typ       1.08      85      6.54564  21.69113  13.368
ss_typ_hv_cold  ss       typ       1.32      -40     6.03161  22.91968  14.25
ss_typ_hv_hot   ss       typ       1.32      85      7.27684  22.37019  13.8717
ss_bcs_lv_cold  ss       bcs       1.08      -40     6.03723  21.24185  13.2442
ss_bcs_lv_hot   ss       bcs       1.08      85      7.19698  20.57969  12.9541
ss_bcs_hv_cold  ss       bcs       1.32      -40     6.71123  21.84329  13.7439
ss_bcs_hv_hot   ss       bcs       1.32      85      8.08293  21.30426  13.428
ss_wcs_lv_cold  ss       wcs       1.08      -40     4.95844  21.43633  12.5389
ss_wcs_lv_hot   ss       wcs       1.08      85      5.98615  20.84822  12.158
ss_wcs_hv_cold  ss       wcs       1.32      -40     5.47741  21.99475  13.0162
ss_wcs_hv_hot   ss       wcs       1.32      85      6.61879  21.47264  12.6328
ff_typ_lv_cold  ff       typ       1.08      -40     5.06041  22.35433  13.8791
ff_typ_lv_hot   ff       typ       1.08      85      6.29721  22.05071  13.4866
ff_typ_hv_cold  ff       typ       1.32      -40     5.59993  22.84481  14.2311
ff_typ_hv_hot   ff       typ       1.32      85      7.04473  22.61649  13.8441
ff_bcs_lv_cold  ff       bcs       1.08      -40     5.62947  21.35578  13.39
ff_bcs_lv_hot   ff       bcs       1.08      85      6.98582  21.05878  13.0657
ff_bcs_hv_cold  ff       bcs       1.32      -40     6.20913  21.81984  13.7391
ff_bcs_hv_hot   ff       bcs       1.32      85      7.77194  21.60517  13.4139
ff_wcs_lv_cold  ff       wcs       1.08      -40     4.59594  21.37591  12.6591
ff_wcs_lv_hot   ff       wcs       1.08      85      5.73473  21.11398  12.2688
ff_wcs_hv_cold  ff       wcs       1.32      -40     5.10703  21.87996  12.9875
ff_wcs_hv_hot   ff       wcs       1.32      85      6.45585  21.69014  12.6048
sf_typ_lv_cold  sf       typ       1.08      -40     5.46042  22.40652  13.7797
sf_typ_lv_hot   sf       typ       1.08      85      6.62525  21.86526  13.4053
sf_typ_hv_cold  sf       typ       1.32      -40     6.00238  22.94602  14.254
sf_typ_hv_hot   sf       typ       1.32      85      7.305    22.49015  13.8772
sf_bcs_lv_cold  sf       bcs       1.08      -40     6.06069  21.34098  13.2843
sf_bcs_lv_hot   sf       bcs       1.08      85      7.31879  20.78949  12.9859
sf_bcs_hv_cold  sf       bcs       1.32      -40     6.67916  21.88722  13.7526
sf_bcs_hv_hot   sf       bcs       1.32      85      8.10611  21.44338  13.4386
sf_wcs_lv_cold  sf       wcs       1.08      -40     4.96704  21.48899  12.576
sf_wcs_lv_hot   sf       wcs       1.08      85      6.0442   20.99694  12.1964
sf_wcs_hv_cold  sf       wcs       1.32      -40     5.45115  22.0076   13.0178
sf_wcs_hv_hot   sf       wcs       1.32      85      6.65391  21.58277  12.6381
fs_typ_lv_cold  fs       typ       1.08      -40     5.07622  22.31248  13.8567
fs_typ_lv_hot   fs       typ       1.08      85      6.25037  21.95298  13.4781
fs_typ_hv_cold  fs       typ       1.32      -40     5.59188  22.80358  14.2458
fs_typ_hv_hot   fs       typ       1.32      85      6.91418  22.50689  13.8678
fs_bcs_lv_cold  fs       bcs       1.08      -40     5.64457  21.30206  13.367
fs_bcs_lv_hot   fs       bcs       1.08      85      6.93163  20.94792  13.0604
fs_bcs_hv_cold  fs       bcs       1.32      -40     6.21918  21.78074  13.7526
fs_bcs_hv_hot   fs       bcs       1.32      85      7.65974  21.50048  13.4375
fs_wcs_lv_cold  fs       wcs       1.08      -40     4.61171  21.34378  12.6391
fs_wcs_lv_hot   fs       wcs       1.08      85      5.69101  21.02331  12.2581
fs_wcs_hv_cold  fs       wcs       1.32      -40     5.0824   21.83288  13.0021
fs_wcs_hv_hot   fs       wcs       1.32      85      6.30981  21.56874  12.6244
==============  =======  ========  ========  ======  =======  ========  =======

Worst points
------------

==============================================  ==============  =======
Figure                                          Point           Value
==============================================  ==============  =======
M1 current, mA                                  ff_wcs_lv_cold  4.59594
Gain step, dB                                   ss_wcs_lv_hot   12.158
M1 current, mA, least of 16 samples (sample 4)  ff_wcs_lv_cold  4.38827
==============================================  ==============  =======

Misses:

- S11 at ff_hot_lv reads -11.864 dB, over -12 dB
- S11 at ss_bcs_hot reads -11.261 dB, over -12 dB
- S11 on the schematic at ss_bcs_hot reads -11.72 dB, over -12 dB
