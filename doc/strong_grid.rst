Strong-input grid
=================

Written by ``make strong-grid`` (sweep/strong_grid.tcl) on 2026-12-24, outside CI, as
``tclsh sweep/strong_grid.tcl doc/strong_grid.rst sweep/strong_worst.toml 2 "" ""``, from
``signoff sim sweep/strong_grid.toml strong --corner POINT --samples 0`` with ``--at
tol_COIL=SCALE`` for the coils. lna_core is extracted from its drawn layout, and the
design is commit 8108bae. The strong bench runs at every process, supply end and
temperature end with the passive corner that widens the swing at the gain switch's drain,
then with each coil 5 % above and below its value at the worst high-gain points. A figure
beyond 1.5 V between device terminals or under -0.3 V at a junction is marked as a miss.

Passive corner
--------------

========  ===========  =============
Passives  HG device V  HG junction V
========  ===========  =============
bcs       1.6740       -0.1768
wcs       1.5147       -0.1297
========  ===========  =============

The grid runs with bcs passives.

Points
------

======================  =======  ========  ========  ======  =======  ===========  ===============  =================
Point                   Process  Passives  Supply V  Temp C  Coils    HG P1dB dBm  Switch-back dBm  Change junction V
======================  =======  ========  ========  ======  =======  ===========  ===============  =================
tt_bcs_hv_cold          tt       bcs       1.32      -40     nominal  -10.404      -21              -0.2792
tt_bcs_hv_hot           tt       bcs       1.32      85      nominal  -10.608      -21              -0.2600
tt_bcs_lv_cold          tt       bcs       1.08      -40     nominal  -12.350      -21              -0.2723
tt_bcs_lv_hot           tt       bcs       1.08      85      nominal  -12.554      -21              -0.2504
ss_bcs_hv_cold          ss       bcs       1.32      -40     nominal  -10.368      -21              -0.2892
ss_bcs_hv_hot           ss       bcs       1.32      85      nominal  -10.344      -21              -0.2647
ss_bcs_lv_cold          ss       bcs       1.08      -40     nominal  -12.346      -21              -0.2768
ss_bcs_lv_hot           ss       bcs       1.08      85      nominal  -12.213      -21              -0.2489
ff_bcs_hv_cold          ff       bcs       1.32      -40     nominal  -10.447      -21              -0.2687
ff_bcs_hv_hot           ff       bcs       1.32      85      nominal  -10.834      -21              -0.2537
ff_bcs_lv_cold          ff       bcs       1.08      -40     nominal  -12.315      -21              -0.2644
ff_bcs_lv_hot           ff       bcs       1.08      85      nominal  -12.748      -21              -0.2466
sf_bcs_hv_cold          sf       bcs       1.32      -40     nominal  -10.441      -21              -0.2856
sf_bcs_hv_hot           sf       bcs       1.32      85      nominal  -10.537      -21              -0.2643
sf_bcs_lv_cold          sf       bcs       1.08      -40     nominal  -12.426      -21              -0.2767
sf_bcs_lv_hot           sf       bcs       1.08      85      nominal  -12.472      -21              -0.2522
fs_bcs_hv_cold          fs       bcs       1.32      -40     nominal  -10.371      -21              -0.2731
fs_bcs_hv_hot           fs       bcs       1.32      85      nominal  -10.660      -21              -0.2556
fs_bcs_lv_cold          fs       bcs       1.08      -40     nominal  -12.267      -21              -0.2676
fs_bcs_lv_hot           fs       bcs       1.08      85      nominal  -12.589      -21              -0.2483
ss_bcs_hv_cold_lg_high  ss       bcs       1.32      -40     Lg +5 %  -10.390      -21              -0.2898
ss_bcs_hv_cold_lg_low   ss       bcs       1.32      -40     Lg -5 %  -10.335      -21              -0.2887
ss_bcs_hv_cold_ls_high  ss       bcs       1.32      -40     Ls +5 %  -10.176      -21              -0.2837
ss_bcs_hv_cold_ls_low   ss       bcs       1.32      -40     Ls -5 %  -10.554      -21              -0.2948
ss_bcs_hv_cold_ld_high  ss       bcs       1.32      -40     Ld +5 %  -12.075      -21              -0.3313 (miss)
ss_bcs_hv_cold_ld_low   ss       bcs       1.32      -40     Ld -5 %  -8.622       -21              -0.2405
ff_bcs_hv_hot_lg_high   ff       bcs       1.32      85      Lg +5 %  -10.863      -21              -0.2540
ff_bcs_hv_hot_lg_low    ff       bcs       1.32      85      Lg -5 %  -10.797      -21              -0.2531
ff_bcs_hv_hot_ls_high   ff       bcs       1.32      85      Ls +5 %  -10.656      -21              -0.2487
ff_bcs_hv_hot_ls_low    ff       bcs       1.32      85      Ls -5 %  -11.011      -21              -0.2587
ff_bcs_hv_hot_ld_high   ff       bcs       1.32      85      Ld +5 %  -12.885      -21              -0.2893
ff_bcs_hv_hot_ld_low    ff       bcs       1.32      85      Ld -5 %  -8.934       -21              -0.2107
ss_bcs_hv_hot_lg_high   ss       bcs       1.32      85      Lg +5 %  -10.367      -21              -0.2649
ss_bcs_hv_hot_lg_low    ss       bcs       1.32      85      Lg -5 %  -10.315      -21              -0.2642
ss_bcs_hv_hot_ls_high   ss       bcs       1.32      85      Ls +5 %  -10.159      -21              -0.2596
ss_bcs_hv_hot_ls_low    ss       bcs       1.32      85      Ls -5 %  -10.527      -21              -0.2697
ss_bcs_hv_hot_ld_high   ss       bcs       1.32      85      Ld +5 %  -12.014      -21              -0.3000
ss_bcs_hv_hot_ld_low    ss       bcs       1.32      85      Ld -5 %  -8.598       -21              -0.2216
======================  =======  ========  ========  ======  =======  ===========  ===============  =================

High gain
---------

======================  =============  ========  =============  =======  =======  ==========
Point                   Device V       Switch V  Cascode V      Input V  Other V  Junction V
======================  =============  ========  =============  =======  =======  ==========
tt_bcs_hv_cold          1.6740 (miss)  1.3567    1.6740 (miss)  1.3409   1.3609   -0.1768
tt_bcs_hv_hot           1.5623 (miss)  1.3253    1.5623 (miss)  1.3365   1.3614   -0.1797
tt_bcs_lv_cold          1.4050         1.0753    1.4050         1.0931   1.1162   -0.1462
tt_bcs_lv_hot           1.3042         1.0483    1.3042         1.0890   1.1147   -0.1486
ss_bcs_hv_cold          1.7316 (miss)  1.3580    1.7316 (miss)  1.3394   1.3604   -0.1831
ss_bcs_hv_hot           1.6282 (miss)  1.3293    1.6282 (miss)  1.3348   1.3616   -0.1881
ss_bcs_lv_cold          1.4469         1.0705    1.4469         1.0912   1.1164   -0.1477
ss_bcs_lv_hot           1.3576         1.0483    1.3576         1.0872   1.1155   -0.1566
ff_bcs_hv_cold          1.6142 (miss)  1.3538    1.6142 (miss)  1.3428   1.3623   -0.1748
ff_bcs_hv_hot           1.4986         1.3186    1.4986         1.3383   1.3626   -0.1730
ff_bcs_lv_cold          1.3585         1.0791    1.3585         1.0952   1.1166   -0.1456
ff_bcs_lv_hot           1.2507         1.0471    1.2507         1.0911   1.1151   -0.1437
sf_bcs_hv_cold          1.7036 (miss)  1.3570    1.7036 (miss)  1.3406   1.3611   -0.1778
sf_bcs_hv_hot           1.5951 (miss)  1.3272    1.5951 (miss)  1.3366   1.3624   -0.1828
sf_bcs_lv_cold          1.4262         1.0725    1.4262         1.0928   1.1169   -0.1458
sf_bcs_lv_hot           1.3303         1.0478    1.3303         1.0891   1.1160   -0.1513
fs_bcs_hv_cold          1.6438 (miss)  1.3557    1.6438 (miss)  1.3413   1.3610   -0.1770
fs_bcs_hv_hot           1.5307 (miss)  1.3227    1.5307 (miss)  1.3366   1.3610   -0.1773
fs_bcs_lv_cold          1.3830         1.0778    1.3830         1.0935   1.1157   -0.1468
fs_bcs_lv_hot           1.2790         1.0486    1.2790         1.0891   1.1138   -0.1470
ss_bcs_hv_cold_lg_high  1.7296 (miss)  1.3570    1.7296 (miss)  1.3393   1.3604   -0.1813
ss_bcs_hv_cold_lg_low   1.7327 (miss)  1.3583    1.7327 (miss)  1.3394   1.3603   -0.1838
ss_bcs_hv_cold_ls_high  1.7326 (miss)  1.3590    1.7326 (miss)  1.3395   1.3615   -0.1854
ss_bcs_hv_cold_ls_low   1.7307 (miss)  1.3568    1.7307 (miss)  1.3392   1.3595   -0.1811
ss_bcs_hv_cold_ld_high  1.6875 (miss)  1.3320    1.6875 (miss)  1.3375   1.3507   -0.1479
ss_bcs_hv_cold_ld_low   1.7467 (miss)  1.3703    1.7467 (miss)  1.3405   1.3711   -0.2154
ff_bcs_hv_hot_lg_high   1.4964         1.3173    1.4964         1.3382   1.3624   -0.1723
ff_bcs_hv_hot_lg_low    1.5008 (miss)  1.3196    1.5008 (miss)  1.3383   1.3626   -0.1735
ff_bcs_hv_hot_ls_high   1.4997         1.3196    1.4997         1.3384   1.3635   -0.1738
ff_bcs_hv_hot_ls_low    1.4978         1.3177    1.4978         1.3382   1.3618   -0.1724
ff_bcs_hv_hot_ld_high   1.4216         1.2753    1.4216         1.3350   1.3508   -0.1370
ff_bcs_hv_hot_ld_low    1.5339 (miss)  1.3419    1.5339 (miss)  1.3401   1.3748   -0.2117
ss_bcs_hv_hot_lg_high   1.6263 (miss)  1.3285    1.6263 (miss)  1.3348   1.3615   -0.1876
ss_bcs_hv_hot_lg_low    1.6294 (miss)  1.3300    1.6294 (miss)  1.3349   1.3615   -0.1885
ss_bcs_hv_hot_ls_high   1.6299 (miss)  1.3308    1.6299 (miss)  1.3349   1.3623   -0.1894
ss_bcs_hv_hot_ls_low    1.6266 (miss)  1.3280    1.6266 (miss)  1.3347   1.3611   -0.1870
ss_bcs_hv_hot_ld_high   1.5866 (miss)  1.3043    1.5866 (miss)  1.3329   1.3518   -0.1551
ss_bcs_hv_hot_ld_low    1.6448 (miss)  1.3427    1.6448 (miss)  1.3358   1.3720   -0.2266
======================  =============  ========  =============  =======  =======  ==========

Low gain
--------

======================  ========  ========  =========  =======  =======  ==========
Point                   Device V  Switch V  Cascode V  Input V  Other V  Junction V
======================  ========  ========  =========  =======  =======  ==========
tt_bcs_hv_cold          1.3849    1.3765    1.3256     1.3256   1.3849   -0.2099
tt_bcs_hv_hot           1.4014    1.3888    1.3192     1.3192   1.4014   -0.1929
tt_bcs_lv_cold          1.1653    1.1479    1.1351     1.1138   1.1653   -0.2084
tt_bcs_lv_hot           1.1809    1.1581    1.0778     1.0960   1.1809   -0.1879
ss_bcs_hv_cold          1.3858    1.3770    1.3235     1.3235   1.3858   -0.2039
ss_bcs_hv_hot           1.4038    1.3889    1.3157     1.3157   1.4038   -0.1840
ss_bcs_lv_cold          1.1759    1.1503    1.1670     1.1759   1.1703   -0.2030
ss_bcs_lv_hot           1.1870    1.1600    1.1083     1.1702   1.1870   -0.1787
ff_bcs_hv_cold          1.3862    1.3774    1.3284     1.3284   1.3862   -0.2148
ff_bcs_hv_hot           1.4025    1.3908    1.3234     1.3234   1.4025   -0.1994
ff_bcs_lv_cold          1.1628    1.1463    1.0957     1.0870   1.1628   -0.2132
ff_bcs_lv_hot           1.1790    1.1577    1.0822     1.0822   1.1790   -0.1947
sf_bcs_hv_cold          1.3852    1.3770    1.3264     1.3264   1.3852   -0.2073
sf_bcs_hv_hot           1.4025    1.3892    1.3206     1.3206   1.4025   -0.1887
sf_bcs_lv_cold          1.1674    1.1495    1.1541     1.1471   1.1674   -0.2062
sf_bcs_lv_hot           1.1835    1.1595    1.0953     1.1360   1.1835   -0.1835
fs_bcs_hv_cold          1.3856    1.3767    1.3251     1.3251   1.3856   -0.2122
fs_bcs_hv_hot           1.4020    1.3895    1.3183     1.3183   1.4020   -0.1960
fs_bcs_lv_cold          1.1641    1.1467    1.1145     1.0833   1.1641   -0.2108
fs_bcs_lv_hot           1.1799    1.1575    1.0765     1.0765   1.1799   -0.1912
ss_bcs_hv_cold_lg_high  1.3850    1.3765    1.3232     1.3232   1.3850   -0.2018
ss_bcs_hv_cold_lg_low   1.3865    1.3774    1.3236     1.3236   1.3865   -0.2059
ss_bcs_hv_cold_ls_high  1.3841    1.3761    1.3232     1.3232   1.3841   -0.2089
ss_bcs_hv_cold_ls_low   1.3876    1.3779    1.3236     1.3236   1.3876   -0.1987
ss_bcs_hv_cold_ld_high  1.3860    1.3776    1.3236     1.3236   1.3860   -0.2037
ss_bcs_hv_cold_ld_low   1.3854    1.3758    1.3231     1.3231   1.3854   -0.2042
ff_bcs_hv_hot_lg_high   1.4016    1.3902    1.3232     1.3232   1.4016   -0.1973
ff_bcs_hv_hot_lg_low    1.4034    1.3913    1.3235     1.3235   1.4034   -0.2015
ff_bcs_hv_hot_ls_high   1.4009    1.3898    1.3231     1.3231   1.4009   -0.2042
ff_bcs_hv_hot_ls_low    1.4044    1.3917    1.3236     1.3236   1.4044   -0.1944
ff_bcs_hv_hot_ld_high   1.4026    1.3915    1.3236     1.3236   1.4026   -0.1984
ff_bcs_hv_hot_ld_low    1.4022    1.3894    1.3229     1.3229   1.4022   -0.1999
ss_bcs_hv_hot_lg_high   1.4029    1.3883    1.3156     1.3156   1.4029   -0.1820
ss_bcs_hv_hot_lg_low    1.4046    1.3894    1.3158     1.3158   1.4046   -0.1858
ss_bcs_hv_hot_ls_high   1.4025    1.3880    1.3155     1.3155   1.4025   -0.1890
ss_bcs_hv_hot_ls_low    1.4053    1.3898    1.3159     1.3159   1.4053   -0.1787
ss_bcs_hv_hot_ld_high   1.4038    1.3899    1.3160     1.3160   1.4038   -0.1836
ss_bcs_hv_hot_ld_low    1.4036    1.3873    1.3153     1.3153   1.4036   -0.1843
======================  ========  ========  =========  =======  =======  ==========

En low
------

======================  ========  ========  =========  =======  =======  ==========
Point                   Device V  Switch V  Cascode V  Input V  Other V  Junction V
======================  ========  ========  =========  =======  =======  ==========
tt_bcs_hv_cold          1.4687    0.0112    1.4687     0.4485   1.3866   -0.1393
tt_bcs_hv_hot           1.4631    0.0113    1.4631     0.4541   1.4015   -0.1341
tt_bcs_lv_cold          1.2336    0.0117    1.2336     0.4630   1.1621   -0.1438
tt_bcs_lv_hot           1.2285    0.0118    1.2285     0.4686   1.1770   -0.1391
ss_bcs_hv_cold          1.4379    0.0111    1.4379     0.4497   1.3864   -0.1087
ss_bcs_hv_hot           1.4629    0.0111    1.4629     0.4562   1.4020   -0.1339
ss_bcs_lv_cold          1.2294    0.0115    1.2294     0.4679   1.1657   -0.1398
ss_bcs_lv_hot           1.2290    0.0116    1.2290     0.4744   1.1817   -0.1413
ff_bcs_hv_cold          1.4723    0.0115    1.4723     0.4489   1.3908   -0.1426
ff_bcs_hv_hot           1.4615    0.0117    1.4615     0.4546   1.4066   -0.1333
ff_bcs_lv_cold          1.2364    0.0119    1.2364     0.4601   1.1624   -0.1463
ff_bcs_lv_hot           1.2261    0.0120    1.2261     0.4661   1.1785   -0.1375
sf_bcs_hv_cold          1.4672    0.0111    1.4672     0.4491   1.3892   -0.1380
sf_bcs_hv_hot           1.4632    0.0112    1.4632     0.4550   1.4048   -0.1342
sf_bcs_lv_cold          1.2327    0.0116    1.2327     0.4653   1.1669   -0.1430
sf_bcs_lv_hot           1.2290    0.0116    1.2290     0.4713   1.1825   -0.1395
fs_bcs_hv_cold          1.4704    0.0114    1.4704     0.4486   1.3858   -0.1409
fs_bcs_hv_hot           1.4631    0.0116    1.4631     0.4543   1.4006   -0.1343
fs_bcs_lv_cold          1.2349    0.0118    1.2349     0.4613   1.1588   -0.1449
fs_bcs_lv_hot           1.2281    0.0120    1.2281     0.4672   1.1739   -0.1390
ss_bcs_hv_cold_lg_high  1.4302    0.0110    1.4302     0.4462   1.3859   -0.1011
ss_bcs_hv_cold_lg_low   1.4445    0.0111    1.4445     0.4527   1.3869   -0.1152
ss_bcs_hv_cold_ls_high  1.4450    0.0110    1.4450     0.4526   1.3863   -0.1159
ss_bcs_hv_cold_ls_low   1.4312    0.0112    1.4312     0.4469   1.3865   -0.1019
ss_bcs_hv_cold_ld_high  1.4361    0.0117    1.4361     0.4497   1.3864   -0.1095
ss_bcs_hv_cold_ld_low   1.4384    0.0100    1.4384     0.4498   1.3864   -0.1084
ff_bcs_hv_hot_lg_high   1.4604    0.0116    1.4604     0.4510   1.4060   -0.1323
ff_bcs_hv_hot_lg_low    1.4624    0.0117    1.4624     0.4576   1.4072   -0.1342
ff_bcs_hv_hot_ls_high   1.4634    0.0116    1.4634     0.4574   1.4065   -0.1353
ff_bcs_hv_hot_ls_low    1.4596    0.0117    1.4596     0.4518   1.4068   -0.1313
ff_bcs_hv_hot_ld_high   1.4594    0.0124    1.4594     0.4546   1.4067   -0.1343
ff_bcs_hv_hot_ld_low    1.4624    0.0106    1.4624     0.4546   1.4066   -0.1329
ss_bcs_hv_hot_lg_high   1.4617    0.0110    1.4617     0.4529   1.4013   -0.1328
ss_bcs_hv_hot_lg_low    1.4639    0.0112    1.4639     0.4591   1.4025   -0.1348
ss_bcs_hv_hot_ls_high   1.4654    0.0110    1.4654     0.4590   1.4018   -0.1364
ss_bcs_hv_hot_ls_low    1.4604    0.0112    1.4604     0.4534   1.4021   -0.1314
ss_bcs_hv_hot_ld_high   1.4614    0.0116    1.4614     0.4562   1.4020   -0.1350
ss_bcs_hv_hot_ld_low    1.4633    0.0101    1.4633     0.4562   1.4019   -0.1334
======================  ========  ========  =========  =======  =======  ==========

Worst points
------------

==============================  ======================  =======
Figure                          Point                   Value
==============================  ======================  =======
high gain, every device         ss_bcs_hv_cold_ld_low   1.7467
high gain, switch               ss_bcs_hv_cold_ld_low   1.3703
high gain, cascode              ss_bcs_hv_cold_ld_low   1.7467
high gain, input                ff_bcs_hv_cold          1.3428
high gain, other                ff_bcs_hv_hot_ld_low    1.3748
high gain, all but the cascode  ff_bcs_hv_hot_ld_low    1.3748
high gain, junction             ss_bcs_hv_hot_ld_low    -0.2266
low gain, every device          ss_bcs_hv_hot_ls_low    1.4053
low gain, switch                ff_bcs_hv_hot_ls_low    1.3917
low gain, cascode               ff_bcs_hv_cold          1.3284
low gain, input                 ff_bcs_hv_cold          1.3284
low gain, other                 ss_bcs_hv_hot_ls_low    1.4053
low gain, all but the cascode   ss_bcs_hv_hot_ls_low    1.4053
low gain, junction              ff_bcs_hv_cold          -0.2148
en low, every device            ff_bcs_hv_cold          1.4723
en low, switch                  ff_bcs_hv_hot_ld_high   0.0124
en low, cascode                 ff_bcs_hv_cold          1.4723
en low, input                   ss_bcs_lv_hot           0.4744
en low, other                   ff_bcs_hv_hot_lg_low    1.4072
en low, all but the cascode     ff_bcs_hv_hot_lg_low    1.4072
en low, junction                ff_bcs_lv_cold          -0.1463
change to high gain, junction   ss_bcs_hv_cold_ld_high  -0.3313
==============================  ======================  =======

Misses:

- max_device_hg_v reads 1.6740 V at tt_bcs_hv_cold
- max_device_hg_cascode_v reads 1.6740 V at tt_bcs_hv_cold
- max_device_hg_v reads 1.5623 V at tt_bcs_hv_hot
- max_device_hg_cascode_v reads 1.5623 V at tt_bcs_hv_hot
- max_device_hg_v reads 1.7316 V at ss_bcs_hv_cold
- max_device_hg_cascode_v reads 1.7316 V at ss_bcs_hv_cold
- max_device_hg_v reads 1.6282 V at ss_bcs_hv_hot
- max_device_hg_cascode_v reads 1.6282 V at ss_bcs_hv_hot
- max_device_hg_v reads 1.6142 V at ff_bcs_hv_cold
- max_device_hg_cascode_v reads 1.6142 V at ff_bcs_hv_cold
- max_device_hg_v reads 1.7036 V at sf_bcs_hv_cold
- max_device_hg_cascode_v reads 1.7036 V at sf_bcs_hv_cold
- max_device_hg_v reads 1.5951 V at sf_bcs_hv_hot
- max_device_hg_cascode_v reads 1.5951 V at sf_bcs_hv_hot
- max_device_hg_v reads 1.6438 V at fs_bcs_hv_cold
- max_device_hg_cascode_v reads 1.6438 V at fs_bcs_hv_cold
- max_device_hg_v reads 1.5307 V at fs_bcs_hv_hot
- max_device_hg_cascode_v reads 1.5307 V at fs_bcs_hv_hot
- max_device_hg_v reads 1.7296 V at ss_bcs_hv_cold_lg_high
- max_device_hg_cascode_v reads 1.7296 V at ss_bcs_hv_cold_lg_high
- max_device_hg_v reads 1.7327 V at ss_bcs_hv_cold_lg_low
- max_device_hg_cascode_v reads 1.7327 V at ss_bcs_hv_cold_lg_low
- max_device_hg_v reads 1.7326 V at ss_bcs_hv_cold_ls_high
- max_device_hg_cascode_v reads 1.7326 V at ss_bcs_hv_cold_ls_high
- max_device_hg_v reads 1.7307 V at ss_bcs_hv_cold_ls_low
- max_device_hg_cascode_v reads 1.7307 V at ss_bcs_hv_cold_ls_low
- min_junction_change_v reads -0.3313 V at ss_bcs_hv_cold_ld_high
- max_device_hg_v reads 1.6875 V at ss_bcs_hv_cold_ld_high
- max_device_hg_cascode_v reads 1.6875 V at ss_bcs_hv_cold_ld_high
- max_device_hg_v reads 1.7467 V at ss_bcs_hv_cold_ld_low
- max_device_hg_cascode_v reads 1.7467 V at ss_bcs_hv_cold_ld_low
- max_device_hg_v reads 1.5008 V at ff_bcs_hv_hot_lg_low
- max_device_hg_cascode_v reads 1.5008 V at ff_bcs_hv_hot_lg_low
- max_device_hg_v reads 1.5339 V at ff_bcs_hv_hot_ld_low
- max_device_hg_cascode_v reads 1.5339 V at ff_bcs_hv_hot_ld_low
- max_device_hg_v reads 1.6263 V at ss_bcs_hv_hot_lg_high
- max_device_hg_cascode_v reads 1.6263 V at ss_bcs_hv_hot_lg_high
- max_device_hg_v reads 1.6294 V at ss_bcs_hv_hot_lg_low
- max_device_hg_cascode_v reads 1.6294 V at ss_bcs_hv_hot_lg_low
- max_device_hg_v reads 1.6299 V at ss_bcs_hv_hot_ls_high
- max_device_hg_cascode_v reads 1.6299 V at ss_bcs_hv_hot_ls_high
- max_device_hg_v reads 1.6266 V at ss_bcs_hv_hot_ls_low
- max_device_hg_cascode_v reads 1.6266 V at ss_bcs_hv_hot_ls_low
- max_device_hg_v reads 1.5866 V at ss_bcs_hv_hot_ld_high
- max_device_hg_cascode_v reads 1.5866 V at ss_bcs_hv_hot_ld_high
- max_device_hg_v reads 1.6448 V at ss_bcs_hv_hot_ld_low
- max_device_hg_cascode_v reads 1.6448 V at ss_bcs_hv_hot_ld_low
