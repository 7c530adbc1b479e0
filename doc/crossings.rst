Crossings
=========

Written by ``make crossings`` (sweep/crossings.tcl) on 2026-12-24, outside CI,
from ``signoff sim sweep/crossings.toml BENCH --corner CORNER --samples 0`` and the
gain bench on sweep/grid.toml. The design is commit fa5fb52 with lna_core
extracted from its drawn layout and nominal coils, at six crossings of the
specification's ranges that the sign-off corners leave out and over a grid of every
process, passive corner, supply end and temperature end.

===========  =======  ========  ======  ========  =======  ========  =======  ======  =======  =================  ==========
Crossing     Process  Supply V  Temp C  Passives  M1 mA    Gain dB   Step dB  NF dB   S11 dB   S11 dB, schematic  Settling %
===========  =======  ========  ======  ========  =======  ========  =======  ======  =======  =================  ==========
ss_cold_hv   ss       1.32      -40     wcs       5.47741  22.00269  13.271   1.8757  -14.685  -16.443            0.0002
ff_hot_lv    ff       1.08      85      bcs       6.98582  21.06502  13.2794  2.4672  -11.862  -12.163            0.0001
ss_bcs_cold  ss       1.08      -40     bcs       6.03723  21.24834  13.4579  1.7198  -12.0    -12.309            0.0001
ss_bcs_hot   ss       1.08      85      bcs       7.19698  20.58646  13.1638  2.6696  -11.26   -11.72             0.0001
ff_wcs_cold  ff       1.32      -40     wcs       5.10703  21.88731  13.2412  1.8814  -14.374  -16.028            0.0001
ff_wcs_hot   ff       1.08      85      wcs       5.73473  21.12139  12.51    2.8476  -13.09   -14.411            0.0001
===========  =======  ========  ======  ========  =======  ========  =======  ======  =======  =================  ==========

Grid
----

==============  =======  ========  ========  ======  =======  ========  =======
Point           Process  Passives  Supply V  Temp C  M1 mA    Gain dB   Step dB
==============  =======  ========  ========  ======  =======  ========  =======
tt_typ_lv_cold  tt       typ       1.08      -40     5.2718   22.36409  14.0584
tt_typ_lv_hot   tt       typ       1.08      85      6.43814  21.93187  13.6849
tt_typ_hv_cold  tt       typ       1.32      -40     5.79456  22.87446  14.5043
tt_typ_hv_hot   tt       typ       1.32      85      7.09448  22.51155  14.1275
tt_bcs_lv_cold  tt       bcs       1.08      -40     5.85775  21.32998  13.5473
tt_bcs_lv_hot   tt       bcs       1.08      85      7.13108  20.89851  13.2489
tt_bcs_hv_cold  tt       bcs       1.32      -40     6.44837  21.83768  13.9895
tt_bcs_hv_hot   tt       bcs       1.32      85      7.86901  21.49123  13.6769
tt_wcs_lv_cold  tt       wcs       1.08      -40     4.79185  21.41494  12.8532
tt_wcs_lv_hot   tt       wcs       1.08      85      5.86552  21.02437  12.4747
tt_wcs_hv_cold  tt       wcs       1.32      -40     5.26253  21.91315  13.2686
tt_wcs_hv_hot   tt       wcs       1.32      85      6.46623  21.58063  12.8894
ss_typ_lv_cold  ss       typ       1.08      -40     5.44639  22.34274  13.9748
ss_typ_lv_hot   ss       typ       1.08      85      6.54564  21.70038  13.599
ss_typ_hv_cold  ss       typ       1.32      -40     6.03161  22.92869  14.4978
ss_typ_hv_hot   ss       typ       1.32      85      7.27684  22.37933  14.1156
ss_bcs_lv_cold  ss       bcs       1.08      -40     6.03723  21.24834  13.4579
ss_bcs_lv_hot   ss       bcs       1.08      85      7.19698  20.58646  13.1638
ss_bcs_hv_cold  ss       bcs       1.32      -40     6.71123  21.84965  13.9709
ss_bcs_hv_hot   ss       bcs       1.32      85      8.08293  21.31091  13.6511
ss_wcs_lv_cold  ss       wcs       1.08      -40     4.95844  21.44438  12.7815
ss_wcs_lv_hot   ss       wcs       1.08      85      5.98615  20.85623  12.3962
ss_wcs_hv_cold  ss       wcs       1.32      -40     5.47741  22.00269  13.271
ss_wcs_hv_hot   ss       wcs       1.32      85      6.61879  21.48056  12.8835
ff_typ_lv_cold  ff       typ       1.08      -40     5.06041  22.36277  14.1179
ff_typ_lv_hot   ff       typ       1.08      85      6.29721  22.05923  13.721
ff_typ_hv_cold  ff       typ       1.32      -40     5.59993  22.85311  14.4782
ff_typ_hv_hot   ff       typ       1.32      85      7.04473  22.62487  14.0871
ff_bcs_lv_cold  ff       bcs       1.08      -40     5.62947  21.36177  13.608
ff_bcs_lv_hot   ff       bcs       1.08      85      6.98582  21.06502  13.2794
ff_bcs_hv_cold  ff       bcs       1.32      -40     6.20913  21.82571  13.9658
ff_bcs_hv_hot   ff       bcs       1.32      85      7.77194  21.61129  13.6366
ff_wcs_lv_cold  ff       wcs       1.08      -40     4.59594  21.38338  12.905
ff_wcs_lv_hot   ff       wcs       1.08      85      5.73473  21.12139  12.51
ff_wcs_hv_cold  ff       wcs       1.32      -40     5.10703  21.88731  13.2412
ff_wcs_hv_hot   ff       wcs       1.32      85      6.45585  21.69743  12.8542
sf_typ_lv_cold  sf       typ       1.08      -40     5.46042  22.41548  14.016
sf_typ_lv_hot   sf       typ       1.08      85      6.62525  21.87431  13.6375
sf_typ_hv_cold  sf       typ       1.32      -40     6.00238  22.95485  14.5019
sf_typ_hv_hot   sf       typ       1.32      85      7.305    22.49909  14.1213
sf_bcs_lv_cold  sf       bcs       1.08      -40     6.06069  21.34735  13.4993
sf_bcs_lv_hot   sf       bcs       1.08      85      7.31879  20.79612  13.197
sf_bcs_hv_cold  sf       bcs       1.32      -40     6.67916  21.89346  13.9797
sf_bcs_hv_hot   sf       bcs       1.32      85      8.10611  21.4499   13.662
sf_wcs_lv_cold  sf       wcs       1.08      -40     4.96704  21.49689  12.8196
sf_wcs_lv_hot   sf       wcs       1.08      85      6.0442   21.0048   12.4359
sf_wcs_hv_cold  sf       wcs       1.32      -40     5.45115  22.0154   13.2725
sf_wcs_hv_hot   sf       wcs       1.32      85      6.65391  21.59052  12.8886
fs_typ_lv_cold  fs       typ       1.08      -40     5.07622  22.3211   14.0949
fs_typ_lv_hot   fs       typ       1.08      85      6.25037  21.96168  13.7121
fs_typ_hv_cold  fs       typ       1.32      -40     5.59188  22.81206  14.4934
fs_typ_hv_hot   fs       typ       1.32      85      6.91418  22.51546  14.1115
fs_bcs_lv_cold  fs       bcs       1.08      -40     5.64457  21.30818  13.5842
fs_bcs_lv_hot   fs       bcs       1.08      85      6.93163  20.9543   13.2738
fs_bcs_hv_cold  fs       bcs       1.32      -40     6.21918  21.78673  13.9796
fs_bcs_hv_hot   fs       bcs       1.32      85      7.65974  21.50673  13.6608
fs_wcs_lv_cold  fs       wcs       1.08      -40     4.61171  21.3514   12.8845
fs_wcs_lv_hot   fs       wcs       1.08      85      5.69101  21.03087  12.4991
fs_wcs_hv_cold  fs       wcs       1.32      -40     5.0824   21.84038  13.2563
fs_wcs_hv_hot   fs       wcs       1.32      85      6.30981  21.57618  12.8745
==============  =======  ========  ========  ======  =======  ========  =======

Worst points
------------

==============================================  ==============  =======
Figure                                          Point           Value
==============================================  ==============  =======
M1 current, mA                                  ff_wcs_lv_cold  4.59594
Gain step, dB                                   ss_wcs_lv_hot   12.3962
M1 current, mA, least of 16 samples (sample 4)  ff_wcs_lv_cold  4.38827
==============================================  ==============  =======

Misses:

- S11 at ff_hot_lv reads -11.862 dB, over -12 dB
- S11 at ss_bcs_hot reads -11.26 dB, over -12 dB
- S11 on the schematic at ss_bcs_hot reads -11.72 dB, over -12 dB
