Block testbenches at the crossings
==================================

These are schematic runs of the block testbenches in ``benches/blocks``, made with ``make crossings``, which gives each deck the model header that ``signoff sim`` would write for the crossing and runs ngspice on it once.

Crossings
---------

===========  =======  =======  ===============  =============
Crossing     Process  VDD (V)  Temperature (C)  res, cap, hbt
===========  =======  =======  ===============  =============
ss_cold_hv   ss       1.32     -20              wcs
ff_hot_lv    ff       1.08     110              bcs
ss_hot_bcs   ss       1.08     110              bcs
ff_cold_wcs  ff       1.32     -20              wcs
===========  =======  =======  ===============  =============

g1
--

=================  ========================  ========================  ========================  ========================
Figure             ss_cold_hv                ff_hot_lv                 ss_hot_bcs                ff_cold_wcs
=================  ========================  ========================  ========================  ========================
status             pass                      pass                      pass                      pass
o1_cm_mv           984.92                    524.54                    531.43                    981.29
vsg_ref_mv         970                       530                       530                       970
idd_ota_ua         39.997                    41.008                    40.3                      40.689
idd_cmfb_ua        6.2212                    6.0532                    5.8268                    6.4401
gm_us              341.53                    218.71                    225                       337.98
gain_db            67.641                    56.572                    58.164                    66.888
ugf_light          3.8672e+08                2.6474e+08                2.5952e+08                3.9455e+08
ugf_light_mhz      386.72                    264.74                    259.52                    394.55
ugf_heavy          7.7169e+07                5.152e+07                 5.1815e+07                7.7502e+07
ugf_mhz            77.169                    51.52                     51.816                    77.502
fcross             3.1801e+06 .. 3.3026e+07  3.0532e+06 .. 3.0637e+07  2.8175e+06 .. 2.8338e+07  3.3851e+06 .. 3.5065e+07
phcross            -104.11 .. -91.344        -98.507 .. -90.238        -98.219 .. -89.242        -103.48 .. -91.344
pm_cmfb_deg        88.656                    89.762                    90.758                    88.656
fc_cmfb_mhz        3.1801                    3.0532                    2.8175                    3.3851
pm_cmfb_light_deg  75.889                    81.493                    81.781                    76.522
fc_cmfb_light_mhz  33.026                    30.637                    28.338                    35.065
dac_step_uv        105.08                    203.67                    174.51                    111.87
dac_step_low_uv    103.22                    197                       164.44                    110.49
dac_range_up_mv    3.3621                    6.5152                    5.5733                    3.5811
dac_range_down_mv  -3.2589                   -6.3182                   -5.4089                   -3.4706
vos_code32_uv      -51.609                   -98.499                   -82.222                   -55.243
=================  ========================  ========================  ========================  ========================

stage2
------

======  ==========  =========  ==========  ===========
Figure  ss_cold_hv  ff_hot_lv  ss_hot_bcs  ff_cold_wcs
======  ==========  =========  ==========  ===========
status  FAILED      FAILED     FAILED      FAILED
======  ==========  =========  ==========  ===========

Failed at ss_cold_hv: Too few parameters for subcircuit type "stage2" (instance: xx2).
Failed at ff_hot_lv: Too few parameters for subcircuit type "stage2" (instance: xx2).
Failed at ss_hot_bcs: Too few parameters for subcircuit type "stage2" (instance: xx2).
Failed at ff_cold_wcs: Too few parameters for subcircuit type "stage2" (instance: xx2).

bias
----

==========  ==================  ==================  ==================  ==================
Figure      ss_cold_hv          ff_hot_lv           ss_hot_bcs          ff_cold_wcs
==========  ==================  ==================  ==================  ==================
status      pass                pass                pass                pass
idd_off     3.6186e-11          5.0265e-08          5.1585e-09          4.5266e-10
idd_on      1.1705e-05          1.2289e-05          1.1546e-05          1.2598e-05
vcmi_v      0.39572 .. 0.39572  0.23119             0.19483 .. 0.19483  0.48991 .. 0.48991
vsg_ref_v   0.79015 .. 0.79015  0.70811 .. 0.70811  0.60923 .. 0.60923  0.88593 .. 0.88593
vocm_v      0.65983 .. 0.65984  0.54004 .. 0.54004  0.53974 .. 0.53974  0.65996 .. 0.65996
ib1         5.2026e-06          5.1759e-06          4.9083e-06          5.4955e-06
ib2         5.2026e-06          5.1759e-06          4.9083e-06          5.4955e-06
tlast       4.6548e-06          4.4533e-06          4.985e-06           4.2242e-06
ib_g1_ua    5.2026              5.1758              4.9083              5.4954
ib_g2_ua    5.2026              5.1758              4.9083              5.4954
idd_on_ua   11.705              12.289              11.546              12.598
idd_off_na  0.036186            50.265              5.1585              0.45266
startup_us  2.6548              2.4533              2.985               2.2242
==========  ==================  ==================  ==================  ==================

comparator
----------

=================  ========================  ========================  ========================  ========================
Figure             ss_cold_hv                ff_hot_lv                 ss_hot_bcs                ff_cold_wcs
=================  ========================  ========================  ========================  ========================
status             pass                      pass                      pass                      pass
d1                 3.4947e-09 .. 3.4947e-09  1.1181e-05                3.1298e-07                9.4395e-08
d2                 3.4947e-09                1.1181e-05                3.1298e-07                9.4395e-08
d3                 1.32                      1.08                      1.08                      1.32
d4                 1.32                      1.08                      1.08                      1.32
d5                 3.4947e-09                1.1181e-05                3.1298e-07                9.4395e-08
d6                 3.4947e-09                1.1181e-05                3.1298e-07                9.4395e-08
d7                 1.32                      1.08                      1.08                      1.32
d8                 1.32                      1.08                      1.08                      1.32
tc_up              8.5116e-07 .. 8.5144e-07  8.5114e-07 .. 8.5115e-07  8.5162e-07 .. 8.5168e-07  8.5092e-07 .. 8.5101e-07
tc_dn              1.6011e-06 .. 1.6014e-06  1.6011e-06 .. 1.6011e-06  1.6015e-06 .. 1.6015e-06  1.6009e-06 .. 1.601e-06
kmax               0.59442 .. 1.0523         0.61614 .. 1.0767         0.59954 .. 1.0548         0.61094 .. 1.0747
kmin               0.50779 .. 0.85717        0.48776 .. 0.8357         0.50233 .. 0.8542         0.49294 .. 0.83813
kdmax              0.00019413 .. 0.00088338  0.00019542 .. 0.00024977  0.00018486 .. 0.00025083  0.00017553 .. 0.000487
kdmin              -0.0089453 .. -0.0041281  -0.007668 .. -0.0041983   -0.0063302 .. -0.0028953  -0.010716 .. -0.0052985
err_count_cm55     0                         0                         0                         0
tres_ns_cm55       0.9377                    0.6523                    1.1804                    0.5074
kick_mv_cm55       86.629                    128.38                    97.206                    118.01
kick_diff_mv_cm55  8.9452                    7.668                     6.3302                    10.716
err_count_cm95     0                         0                         0                         0
tres_ns_cm95       0.6573                    0.6436                    1.1202                    0.4196
kick_mv_cm95       195.16                    241                       200.56                    236.56
kick_diff_mv_cm95  4.1281                    4.1983                    2.8953                    5.2985
err_count          0                         0                         0                         0
=================  ========================  ========================  ========================  ========================

clock_driver
------------

===============  ==========  ==========  ==========  ===========
Figure           ss_cold_hv  ff_hot_lv   ss_hot_bcs  ff_cold_wcs
===============  ==========  ==========  ==========  ===========
status           pass        pass        pass        pass
dab              2.4762e-09  3.6424e-09  4.6672e-09  1.9739e-09
dba              2.6656e-09  4.0009e-09  4.8617e-09  2.4289e-09
dead_ns          2.4762      3.6424      4.6672      1.9739
dead_max_ns      2.6656      4.0008      4.8617      2.4289
hab              2.5184e-09  3.6732e-09  4.7274e-09  1.9992e-09
hba              2.7179e-09  4.0192e-09  4.9355e-09  2.449e-09
hold_lead_ns     2.5184      3.6732      4.7274      1.9992
hcal             1.32        1.08        1.08        1.32
hold_closed_cal  1           0.99999     1           1
ci4off           3.0102e-07  3.0099e-07  3.0127e-07  3.0086e-07
ci1on            3.0358e-07  3.0488e-07  3.0593e-07  3.0321e-07
cal_bbm_ns       2.5576      3.8868      4.6514      2.3506
ci_rise          1.3649e-10  1.4658e-10  2.1111e-10  1.0348e-10
ci_rise_ns       0.1365      0.14658     0.21111     0.10348
hd_fall          1.8852e-10  2.3407e-10  3.0719e-10  1.5134e-10
hd_fall_ns       0.18852     0.23407     0.30719     0.15134
===============  ==========  ==========  ==========  ===========

chopper_fb
----------

=============  ==========  =========  ==========  ===========
Figure         ss_cold_hv  ff_hot_lv  ss_hot_bcs  ff_cold_wcs
=============  ==========  =========  ==========  ===========
status         pass        pass       pass        pass
ron_max        2511.6      1214.6     4373.3      840.64
ron_at         0.058       0.088      0.036       0.122
ron_kohm_max   2.5116      1.2146     4.3733      0.84064
tau_ns         1.2558      0.6073     2.1867      0.42032
ron_offset_mv  58          88         36          122
=============  ==========  =========  ==========  ===========

out_hold
--------

==================  ==========  ==========  ==========  ===========
Figure              ss_cold_hv  ff_hot_lv   ss_hot_bcs  ff_cold_wcs
==================  ==========  ==========  ==========  ===========
status              pass        pass        pass        pass
ron_ohm_max         220.24      115.27      380.4       80.34
pole_mhz            361.32      690.38      209.19      990.51
vd0                 0.5         0.5         0.5         0.5
vd1                 0.49995     0.49966     0.49988     0.49974
vc0                 0.66        0.54        0.54        0.66
vc1                 0.66028     0.54033     0.54027     0.66033
vd2                 0.49994     0.49941     0.49974     0.49966
vd3                 0.5         0.5         0.5         0.5
qo2                 5.6215e-17  1.7018e-15  7.9991e-16  7.5719e-16
vdl0                0.5         0.5         0.5         0.5
vdl1                0.49989     0.49968     0.49981     0.4999
vde0                0.5         0.5         0.5         0.5
vde1                0.50083     0.5002      0.50023     0.501
thd                 1.0018e-07  1.0019e-07  1.0024e-07  1.0015e-07
thdb                1.0017e-07  1.0018e-07  1.0023e-07  1.0014e-07
hd90                1.0014e-07  1.0014e-07  1.0018e-07  1.0012e-07
hd10                1.0023e-07  1.0025e-07  1.0032e-07  1.0019e-07
tdn                 1.0023e-07  1.0023e-07  1.0032e-07  1.0018e-07
tdp                 1.0022e-07  1.0022e-07  1.003e-07   1.0017e-07
injection_open_mv   -0.0525     -0.3394     -0.1165     -0.2568
injection_open_fc   -0.105      -0.6788     -0.233      -0.5136
injection_close_mv  -0.030193   0.26228     0.14056     0.042895
injection_close_fc  -0.060385   0.52457     0.28111     0.08579
injection_fc        0.105       0.6788      0.28111     0.5136
injection_mv        0.0525      0.3394      0.14056     0.2568
injection_cm_mv     0.2818      0.3263      0.269       0.3281
injection_skew_mv   0.829       0.3214      0.235       1.0024
hd_fall_ns          0.0887      0.1126      0.1445      0.0722
hdb_skew_ps         -9.7        -5.6        -11.3       -4.9
dummy_delay_ps      47.5        46.3        78.6        31.3
==================  ==========  ==========  ==========  ===========

power_switch
------------

======================  ==========  ==========  ==========  ===========
Figure                  ss_cold_hv  ff_hot_lv   ss_hot_bcs  ff_cold_wcs
======================  ==========  ==========  ==========  ===========
status                  pass        pass        pass        pass
idd_off                 6.209e-10   1.141e-07   1.23e-08    2.9806e-09
ihdr_off                2.251e-12   6.4692e-08  5.7976e-09  9.3867e-11
t_en_rise               3.001e-06   3.001e-06   3.001e-06   3.001e-06
t_late_rise             3.0688e-06  3.0814e-06  3.1035e-06  3.0583e-06
t_en_fall               5.001e-06   5.001e-06   5.001e-06   5.001e-06
t_late_fall             5.0018e-06  5.0017e-06  5.0021e-06  5.0015e-06
vsw_at_late             1.3095      1.0313      1.0362      1.307
vdd_on                  1.32        1.08        1.08        1.32
vsw_min                 1.3027      1.0586      1.0607      1.301
vsw_avg                 1.3192      1.0787      1.0787      1.3192
iload                   1.5486e-05  1.6385e-05  1.3958e-05  1.6573e-05
inrush                  0.0037387   0.0017817   0.0014522   0.0042935
pins_off1               1.8991e-06  7.5769e-06  3.1226e-06  1.8811e-06
pins_off2               1.3195e-06  5.6524e-06  2.3996e-06  1.3629e-06
late_off                0.019192    0.010241    0.013163    0.013963
t_r10                   3.3862e-06  3.3862e-06  3.3865e-06  3.386e-06
t_r90                   3.3869e-06  3.3869e-06  3.3876e-06  3.3865e-06
t_f90                   3.5112e-06  3.5112e-06  3.5115e-06  3.511e-06
t_f10                   3.5115e-06  3.5115e-06  3.5121e-06  3.5112e-06
drop_mv                 17.349      21.444      19.294      19.039
drop_avg_mv             0.803       1.254       1.267       0.816
idd_off_ua              0.00062089  0.1141      0.0123      0.0029806
ihdr_off_ua             2.251e-06   0.064692    0.0057976   9.3867e-05
iaon_off_ua             0.00061864  0.049411    0.0065023   0.0028867
en_late_delay_ns        67.752      80.422      102.51      57.225
vdd_sw_at_en_late       0.99208     0.95491     0.95946     0.99016
en_late_fall_ns         0.764       0.68        1.049       0.521
en_late_off_mv          19.192      10.241      13.163      13.963
pins_low_mv             0.0018991   0.0075769   0.0031226   0.0018811
pin_rise_ns             0.677       0.661       1.081       0.458
pin_fall_ns             0.335       0.384       0.564       0.239
idd_on_ua               15.486      16.384      13.958      16.573
inrush_ma               3.7387      1.7817      1.4522      4.2935
vsw_at_fall             none        1.0801      1.0802      1.3201
t_en_rewake             none        5.501e-06   5.501e-06   5.501e-06
t_late_rewake           none        5.52e-06    5.5282e-06  5.5344e-06
vdd_sw_at_en_late_fall  none        1.0001      1.0002      1.0001
en_late_rewake_ns       none        18.926      27.146      33.385
======================  ==========  ==========  ==========  ===========

cosim
-----

==================  ===========  ==========  ==========  ===========
Figure              ss_cold_hv   ff_hot_lv   ss_hot_bcs  ff_cold_wcs
==================  ===========  ==========  ==========  ===========
status              pass         pass        pass        pass
t_en                1.0006e-06   1.0006e-06  1.0006e-06  1.0006e-06
t_cal               1.2427e-05   1.2427e-05  1.2427e-05  1.2427e-05
t_ready             3.0552e-05   3.0552e-05  3.0552e-05  3.0552e-05
cal_end_us          11.427       11.427      11.427      11.427
ready_us            29.551       29.551      29.552      29.551
ready_after_cal_us  18.125       18.125      18.125      18.125
off0                5.7018e-09   1.1217e-05  3.166e-07   1.1555e-07
off1                5.7018e-09   1.1217e-05  3.166e-07   1.1555e-07
off2                5.7018e-09   1.1217e-05  3.166e-07   1.1555e-07
off3                5.7018e-09   1.1217e-05  3.166e-07   1.1555e-07
off4                5.7018e-09   1.1217e-05  3.166e-07   1.1555e-07
off5                1.32         1.08        1.08        1.32
off_code            32           32          32          32
off_sum_v           1.1863e-07   0.0001017   2.9408e-06  1.549e-06
c0                  1.32         1.08        1.08        1.32
c1                  5.7018e-09   1.1217e-05  3.166e-07   1.1555e-07
c2                  1.32         1.08        1.08        1.32
c3                  5.7018e-09   1.1217e-05  3.166e-07   1.1555e-07
c4                  1.32         1.08        1.08        1.32
c5                  5.7018e-09   1.1217e-05  3.166e-07   1.1555e-07
sar_code            21           21          21          21
code_error          -1.7255e-08  0.00034713  9.0834e-06  2.2098e-06
dead_ab             2.4847e-09   3.6565e-09  4.6829e-09  1.9838e-09
dead_ba             2.6765e-09   4.0152e-09  4.8768e-09  2.4391e-09
dead_ns             2.4847       3.6565      4.6829      1.9838
chop_period         2e-06        2e-06       2e-06       2e-06
chop_khz            500          500         500         500
ci_rise             1.3715e-10   1.413e-10   2.1328e-10  9.84e-11
ci_rise_ns          0.13715      0.1413      0.21328     0.0984
blank_first         2.4995e-07   2.4993e-07  2.4992e-07  2.4995e-07
blank_ns            249.95       249.93      249.92      249.95
==================  ===========  ==========  ==========  ===========

cap_array_ratio
---------------

===============  ==========  ==========  ==========  ===========
Figure           ss_cold_hv  ff_hot_lv   ss_hot_bcs  ff_cold_wcs
===============  ==========  ==========  ==========  ===========
status           pass        pass        pass        pass
cin_p_pf         10.987      9.0045      9.0045      10.987
cfb_p_pf         0.54937     0.45023     0.45023     0.54937
ratio_p          20          20          20          20
ratio_n          20          20          20          20
ratio_error_pct  2.2205e-14  5.5511e-14  5.5511e-14  2.2205e-14
mismatch_pct     0           0           0           0
===============  ==========  ==========  ==========  ===========

chopper_in_ron
--------------

==============  ==========  =========  ==========  ===========
Figure          ss_cold_hv  ff_hot_lv  ss_hot_bcs  ff_cold_wcs
==============  ==========  =========  ==========  ===========
status          pass        pass       pass        pass
ron_ohm         440.33      230.44     759.78      160.67
ron_spread_pct  4.4409e-14  9.992e-12  8.2823e-12  4.4409e-14
tau_ns          4.9033      2.8044     8.0978      2.1067
==============  ==========  =========  ==========  ===========
