Strong-input grid
=================

Written by ``make strong-grid`` (sweep/strong_grid.tcl) on 2026-12-24, outside CI, as
``tclsh sweep/strong_grid.tcl doc/strong_grid.rst sweep/strong_worst.toml 1 ff_hv_cold
ld_low``, from ``signoff sim sweep/strong_grid.toml strong --corner POINT --samples 0``
with ``--at tol_COIL=SCALE`` for the coils. lna_core is extracted from its drawn layout,
and the design is commit f069996 with uncommitted changes to xschem/lna_core.sch. The
strong bench runs at every process, supply end and temperature end with the passive corner
that widens the swing at the gain switch's drain, then with each coil 5 % above and below
its value at the worst high-gain points. A figure beyond 1.5 V between device terminals or
under -0.3 V at a junction is marked as a miss.

This run was narrowed to the points ff_hv_cold, tt_hv_cold and the coil cases ld_low.

Passive corner
--------------

========  ===========  =============
Passives  HG device V  HG junction V
========  ===========  =============
bcs       1.6850       -0.3802
wcs       1.5401       -0.3460
========  ===========  =============

The grid runs with bcs passives.

Points
------

=====================  =======  ========  ========  ======  =======  ===========  ===============  =================
Point                  Process  Passives  Supply V  Temp C  Coils    HG P1dB dBm  Switch-back dBm  Change junction V
=====================  =======  ========  ========  ======  =======  ===========  ===============  =================
tt_bcs_hv_cold         tt       bcs       1.32      -40     nominal  -11.01       missing          missing
ff_bcs_hv_cold         ff       bcs       1.32      -40     nominal  -11.19       missing          missing
tt_bcs_hv_cold_ld_low  tt       bcs       1.32      -40     Ld -5 %  -9.23        missing          missing
ff_bcs_hv_cold_ld_low  ff       bcs       1.32      -40     Ld -5 %  -9.26        missing          missing
=====================  =======  ========  ========  ======  =======  ===========  ===============  =================

High gain
---------

=====================  =============  ========  =========  =======  =======  ==============
Point                  Device V       Switch V  Cascode V  Input V  Other V  Junction V
=====================  =============  ========  =========  =======  =======  ==============
tt_bcs_hv_cold         1.6850 (miss)  missing   missing    missing  missing  -0.3802 (miss)
ff_bcs_hv_cold         1.6436 (miss)  missing   missing    missing  missing  -0.3847 (miss)
tt_bcs_hv_cold_ld_low  1.7399 (miss)  missing   missing    missing  missing  -0.4017 (miss)
ff_bcs_hv_cold_ld_low  1.7169 (miss)  missing   missing    missing  missing  -0.4206 (miss)
=====================  =============  ========  =========  =======  =======  ==============

Low gain
--------

=====================  ========  ========  =========  =======  =======  ==========
Point                  Device V  Switch V  Cascode V  Input V  Other V  Junction V
=====================  ========  ========  =========  =======  =======  ==========
tt_bcs_hv_cold         1.3854    missing   missing    missing  missing  -0.2103
ff_bcs_hv_cold         1.3866    missing   missing    missing  missing  -0.2150
tt_bcs_hv_cold_ld_low  1.3849    missing   missing    missing  missing  -0.2105
ff_bcs_hv_cold_ld_low  1.3861    missing   missing    missing  missing  -0.2153
=====================  ========  ========  =========  =======  =======  ==========

En low
------

=====================  ========  ========  =========  =======  =======  ==========
Point                  Device V  Switch V  Cascode V  Input V  Other V  Junction V
=====================  ========  ========  =========  =======  =======  ==========
tt_bcs_hv_cold         1.4681    missing   missing    missing  missing  -0.1398
ff_bcs_hv_cold         1.4717    missing   missing    missing  missing  -0.1431
tt_bcs_hv_cold_ld_low  1.4688    missing   missing    missing  missing  -0.1390
ff_bcs_hv_cold_ld_low  1.4725    missing   missing    missing  missing  -0.1423
=====================  ========  ========  =========  =======  =======  ==========

Worst points
------------

==============================  =====================  =======
Figure                          Point                  Value
==============================  =====================  =======
high gain, every device         tt_bcs_hv_cold_ld_low  1.7399
high gain, switch               none                   missing
high gain, cascode              none                   missing
high gain, input                none                   missing
high gain, other                none                   missing
high gain, all but the cascode  none                   missing
high gain, junction             ff_bcs_hv_cold_ld_low  -0.4206
low gain, every device          ff_bcs_hv_cold         1.3866
low gain, switch                none                   missing
low gain, cascode               none                   missing
low gain, input                 none                   missing
low gain, other                 none                   missing
low gain, all but the cascode   none                   missing
low gain, junction              ff_bcs_hv_cold_ld_low  -0.2153
en low, every device            ff_bcs_hv_cold_ld_low  1.4725
en low, switch                  none                   missing
en low, cascode                 none                   missing
en low, input                   none                   missing
en low, other                   none                   missing
en low, all but the cascode     none                   missing
en low, junction                ff_bcs_hv_cold         -0.1431
change to high gain, junction   none                   missing
==============================  =====================  =======

Misses:

- tt_bcs_hv_cold: the bench printed no min_junction_change_v, switchback_dbm, max_device_hg_switch_v, max_device_hg_cascode_v, max_device_hg_input_v, max_device_hg_other_v, max_device_lg_switch_v, max_device_lg_cascode_v, max_device_lg_input_v, max_device_lg_other_v, max_device_off_switch_v, max_device_off_cascode_v, max_device_off_input_v, max_device_off_other_v
- tt_wcs_hv_cold: the bench printed no min_junction_change_v, switchback_dbm, max_device_hg_switch_v, max_device_hg_cascode_v, max_device_hg_input_v, max_device_hg_other_v, max_device_lg_switch_v, max_device_lg_cascode_v, max_device_lg_input_v, max_device_lg_other_v, max_device_off_switch_v, max_device_off_cascode_v, max_device_off_input_v, max_device_off_other_v
- ff_bcs_hv_cold: the bench printed no min_junction_change_v, switchback_dbm, max_device_hg_switch_v, max_device_hg_cascode_v, max_device_hg_input_v, max_device_hg_other_v, max_device_lg_switch_v, max_device_lg_cascode_v, max_device_lg_input_v, max_device_lg_other_v, max_device_off_switch_v, max_device_off_cascode_v, max_device_off_input_v, max_device_off_other_v
- tt_bcs_hv_cold_ld_low: the bench printed no min_junction_change_v, switchback_dbm, max_device_hg_switch_v, max_device_hg_cascode_v, max_device_hg_input_v, max_device_hg_other_v, max_device_lg_switch_v, max_device_lg_cascode_v, max_device_lg_input_v, max_device_lg_other_v, max_device_off_switch_v, max_device_off_cascode_v, max_device_off_input_v, max_device_off_other_v
- ff_bcs_hv_cold_ld_low: the bench printed no min_junction_change_v, switchback_dbm, max_device_hg_switch_v, max_device_hg_cascode_v, max_device_hg_input_v, max_device_hg_other_v, max_device_lg_switch_v, max_device_lg_cascode_v, max_device_lg_input_v, max_device_lg_other_v, max_device_off_switch_v, max_device_off_cascode_v, max_device_off_input_v, max_device_off_other_v
- max_device_hg_v reads 1.6850 V at tt_bcs_hv_cold
- min_junction_hg_v reads -0.3802 V at tt_bcs_hv_cold
- max_device_hg_v reads 1.6436 V at ff_bcs_hv_cold
- min_junction_hg_v reads -0.3847 V at ff_bcs_hv_cold
- max_device_hg_v reads 1.7399 V at tt_bcs_hv_cold_ld_low
- min_junction_hg_v reads -0.4017 V at tt_bcs_hv_cold_ld_low
- max_device_hg_v reads 1.7169 V at ff_bcs_hv_cold_ld_low
- min_junction_hg_v reads -0.4206 V at ff_bcs_hv_cold_ld_low
