Crossings
=========

Written by ``make crossings`` (sweep/crossings.tcl) on 2026-12-25, outside CI,
from ``signoff sim sweep/crossings.toml BENCH --corner CORNER --samples 0`` and the
gain bench on sweep/grid.toml. The design is commit 8a4ca32 with lna_core
and lna_bias extracted from their drawn layouts and nominal coils, at six crossings of the
specification's ranges that the sign-off corners leave out and over a grid of every
process, passive corner, supply end and temperature end.

===========  =======  ========  ======  ========  =======  ========  =======  ======  =======  =================  ==========
Crossing     Process  Supply V  Temp C  Passives  M1 mA    Gain dB   Step dB  NF dB   S11 dB   S11 dB, schematic  Settling %
===========  =======  ========  ======  ========  =======  ========  =======  ======  =======  =================  ==========
ss_cold_hv   ss       1.32      -40     wcs       5.54966  22.03401  13.0182  1.8693  -14.799  -16.563            0.0003
ff_hot_lv    ff       1.08      85      bcs       6.89497  20.99959  13.0367  2.4754  -11.867  -12.17             0.0001
ss_bcs_cold  ss       1.08      -40     bcs       6.11987  21.24332  13.219   1.7176  -12.033  -12.315            0.0001
ss_bcs_hot   ss       1.08      85      bcs       7.10251  20.535    12.9254  2.673   -11.281  -11.736            0.0001
ff_wcs_cold  ff       1.32      -40     wcs       5.13474  21.89911  12.9894  1.8786  -14.43   -16.091            0.0001
ff_wcs_hot   ff       1.08      85      wcs       5.66898  21.07866  12.2669  2.8576  -13.032  -14.353            0.0001
===========  =======  ========  ======  ========  =======  ========  =======  ======  =======  =================  ==========

Grid
----

==============  =======  ========  ========  ======  =======  ========  =======
Point           Process  Passives  Supply V  Temp C  M1 mA    Gain dB   Step dB
==============  =======  ========  ========  ======  =======  ========  =======
tt_typ_lv_cold  tt       typ       1.08      -40     5.35668  22.38265  13.8045
tt_typ_lv_hot   tt       typ       1.08      85      6.36838  21.87888  13.4325
tt_typ_hv_cold  tt       typ       1.32      -40     5.86117  22.8833   14.2404
tt_typ_hv_hot   tt       typ       1.32      85      6.9877   22.44224  13.8631
tt_bcs_lv_cold  tt       bcs       1.08      -40     5.94213  21.33367  13.3055
tt_bcs_lv_hot   tt       bcs       1.08      85      7.04331  20.83968  13.0077
tt_bcs_hv_cold  tt       bcs       1.32      -40     6.514    21.83396  13.7367
tt_bcs_hv_hot   tt       bcs       1.32      85      7.74717  21.41751  13.4235
tt_wcs_lv_cold  tt       wcs       1.08      -40     4.87561  21.46083  12.6103
tt_wcs_lv_hot   tt       wcs       1.08      85      5.80859  20.98936  12.2324
tt_wcs_hv_cold  tt       wcs       1.32      -40     5.32877  21.94669  13.0163
tt_wcs_hv_hot   tt       wcs       1.32      85      6.36956  21.52716  12.636
ss_typ_lv_cold  ss       typ       1.08      -40     5.53233  22.35292  13.7227
ss_typ_lv_hot   ss       typ       1.08      85      6.4736   21.6537   13.3496
ss_typ_hv_cold  ss       typ       1.32      -40     6.10426  22.93531  14.2338
ss_typ_hv_hot   ss       typ       1.32      85      7.18236  22.31991  13.8514
ss_bcs_lv_cold  ss       bcs       1.08      -40     6.11987  21.24332  13.219
ss_bcs_lv_hot   ss       bcs       1.08      85      7.10251  20.535    12.9254
ss_bcs_hv_cold  ss       bcs       1.32      -40     6.78307  21.84412  13.7183
ss_bcs_hv_hot   ss       bcs       1.32      85      7.96962  21.24582  13.3982
ss_wcs_lv_cold  ss       wcs       1.08      -40     5.04441  21.48242  12.54
ss_wcs_lv_hot   ss       wcs       1.08      85      5.92933  20.82686  12.1565
ss_wcs_hv_cold  ss       wcs       1.32      -40     5.54966  22.03401  13.0182
ss_wcs_hv_hot   ss       wcs       1.32      85      6.53857  21.43962  12.6303
ff_typ_lv_cold  ff       typ       1.08      -40     5.14462  22.38727  13.8627
ff_typ_lv_hot   ff       typ       1.08      85      6.22128  21.99946  13.4675
ff_typ_hv_cold  ff       typ       1.32      -40     5.63489  22.8476   14.2152
ff_typ_hv_hot   ff       typ       1.32      85      6.88314  22.53123  13.8242
ff_bcs_lv_cold  ff       bcs       1.08      -40     5.71448  21.37163  13.3642
ff_bcs_lv_hot   ff       bcs       1.08      85      6.89497  20.99959  13.0367
ff_bcs_hv_cold  ff       bcs       1.32      -40     6.25054  21.81338  13.7135
ff_bcs_hv_hot   ff       bcs       1.32      85      7.60103  21.51803  13.3846
ff_wcs_lv_cold  ff       wcs       1.08      -40     4.67835  21.43482  12.6612
ff_wcs_lv_hot   ff       wcs       1.08      85      5.66898  21.07866  12.2669
ff_wcs_hv_cold  ff       wcs       1.32      -40     5.13474  21.89911  12.9894
ff_wcs_hv_hot   ff       wcs       1.32      85      6.30032  21.61386  12.6019
sf_typ_lv_cold  sf       typ       1.08      -40     5.53882  22.42548  13.7629
sf_typ_lv_hot   sf       typ       1.08      85      6.54432  21.82256  13.387
sf_typ_hv_cold  sf       typ       1.32      -40     6.06282  22.95763  14.2378
sf_typ_hv_hot   sf       typ       1.32      85      7.18239  22.42852  13.8571
sf_bcs_lv_cold  sf       bcs       1.08      -40     6.13659  21.34283  13.2587
sf_bcs_lv_hot   sf       bcs       1.08      85      7.21645  20.73969  12.9576
sf_bcs_hv_cold  sf       bcs       1.32      -40     6.73817  21.88446  13.7269
sf_bcs_hv_hot   sf       bcs       1.32      85      7.96877  21.37616  13.409
sf_wcs_lv_cold  sf       wcs       1.08      -40     5.04544  21.53389  12.5773
sf_wcs_lv_hot   sf       wcs       1.08      85      5.97802  20.9699   12.1948
sf_wcs_hv_cold  sf       wcs       1.32      -40     5.51143  22.04211  13.0198
sf_wcs_hv_hot   sf       wcs       1.32      85      6.5411   21.53461  12.6352
fs_typ_lv_cold  fs       typ       1.08      -40     5.16798  22.34827  13.8402
fs_typ_lv_hot   fs       typ       1.08      85      6.18947  21.90879  13.4587
fs_typ_hv_cold  fs       typ       1.32      -40     5.66533  22.82712  14.2299
fs_typ_hv_hot   fs       typ       1.32      85      6.82094  22.44879  13.8476
fs_bcs_lv_cold  fs       bcs       1.08      -40     5.73737  21.32016  13.3414
fs_bcs_lv_hot   fs       bcs       1.08      85      6.85484  20.89468  13.0314
fs_bcs_hv_cold  fs       bcs       1.32      -40     6.29258  21.78874  13.7269
fs_bcs_hv_hot   fs       bcs       1.32      85      7.55142  21.43449  13.4079
fs_wcs_lv_cold  fs       wcs       1.08      -40     4.70136  21.40622  12.6411
fs_wcs_lv_hot   fs       wcs       1.08      85      5.64167  20.99689  12.2561
fs_wcs_hv_cold  fs       wcs       1.32      -40     5.15478  21.88058  13.0045
fs_wcs_hv_hot   fs       wcs       1.32      85      6.22675  21.52659  12.6218
==============  =======  ========  ========  ======  =======  ========  =======

Worst points
------------

===============================================  ==============  =======
Figure                                           Point           Value
===============================================  ==============  =======
M1 current, mA                                   ff_wcs_lv_cold  4.67835
Gain step, dB                                    ss_wcs_lv_hot   12.1565
M1 current, mA, least of 16 samples (sample 12)  ff_wcs_lv_cold  4.48935
===============================================  ==============  =======

Misses:

- S11 at ff_hot_lv reads -11.867 dB, over -12 dB
- S11 at ss_bcs_hot reads -11.281 dB, over -12 dB
- S11 on the schematic at ss_bcs_hot reads -11.736 dB, over -12 dB
