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

================  ===========  ==========  ==========  ===========
Figure            ss_cold_hv   ff_hot_lv   ss_hot_bcs  ff_cold_wcs
================  ===========  ==========  ==========  ===========
status            pass         pass        pass        pass
vcm_out_v         0.64545      0.5294      0.54222     0.64637
idd_ua            38.201       36.76       35.737      38.867
vos2_mv           -1.1102e-12  4.1078e-12  1.2324e-11  -3.3307e-13
vsg_ref_v         0.79015      0.70814     0.60923     0.88593
gmax              46.709       37.755      36.74       47.348
vid_hi            0.01098      0.013798    0.014212    0.010833
vid_lo            -0.01098     -0.013798   -0.014212   -0.010833
g_hi              43.21        32.597      31.434      43.791
g_lo              43.21        32.597      31.434      43.791
gain_db           33.388       31.54       31.303      33.506
swing_gain_pct    92.51        86.338      85.556      92.488
ugf               1.2513e+05   1.5212e+05  1.5205e+05  1.2515e+05
ph_ugf            -83.593      -86.334     -86.318     -83.565
pm_deg            96.407       93.666      93.682      96.435
ugf_khz           125.13       152.12      152.05      125.15
vcm0              0.64545      0.5294      0.54222     0.64637
vcmf              0.65033      0.53668     0.55129     0.65096
vcmpk             0.65071      0.53669     0.55133     0.65139
cm_overshoot_pct  7.9155       0.21719     0.42919     9.4288
cmfb_pm_deg       61.007       73.189      72.389      59.244
cm_step_mv        4.8828       7.2748      9.0635      4.587
================  ===========  ==========  ==========  ===========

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
tlast       4.6548e-06          4.4533e-06          4.985e-06           4.2243e-06
ib_g1_ua    5.2026              5.1758              4.9083              5.4954
ib_g2_ua    5.2026              5.1758              4.9083              5.4954
idd_on_ua   11.705              12.289              11.546              12.598
idd_off_na  0.036186            50.265              5.1585              0.45266
startup_us  2.6548              2.4533              2.985               2.2243
==========  ==================  ==================  ==================  ==================

comparator
----------

=================  =========================  ========================  ========================  ========================
Figure             ss_cold_hv                 ff_hot_lv                 ss_hot_bcs                ff_cold_wcs
=================  =========================  ========================  ========================  ========================
status             FAILED                     pass                      FAILED                    pass
d1                 3.4947e-09 .. 3.4947e-09   1.1181e-05                3.1298e-07 .. 1.08        9.4395e-08 .. 1.32
d2                 3.4947e-09                 1.1181e-05                3.1298e-07 .. 1.08        9.4395e-08
d3                 3.4947e-09 .. 1.32         1.08                      1.08                      9.4395e-08 .. 1.32
d4                 3.4947e-09 .. 1.32         1.08                      1.08                      1.32
d5                 3.4947e-09 .. 1.32         1.1181e-05                3.1298e-07                9.4395e-08
d6                 3.4947e-09 .. 1.32         1.1181e-05                3.1298e-07                9.4395e-08
d7                 1.32                       1.08                      3.1298e-07 .. 1.08        9.4395e-08 .. 1.32
d8                 1.32                       1.08                      3.1298e-07 .. 1.08        1.32
tc_up              8.5141e-07 .. 1.6012e-06   8.5127e-07 .. 8.5132e-07  8.5158e-07                8.5117e-07 .. 8.5123e-07
tc_dn              1.6013e-06                 1.6012e-06 .. 1.6012e-06  1.6013e-06 .. 1.6014e-06  1.6011e-06 .. 1.6012e-06
kmax               0.59435 .. 1.0521          0.61604 .. 1.0767         0.59951 .. 1.0552         0.61117 .. 1.0751
kmin               0.50779 .. 0.85735         0.48824 .. 0.83641        0.50228 .. 0.85439        0.49341 .. 0.83928
kdmax              0.00065282 .. 0.0039065    0.00048623 .. 0.00055726  0.00047456 .. 0.00055609  0.00044039 .. 0.0007359
kdmin              -0.0087823 .. -0.00038577  -0.0073468 .. -0.003448   -0.0055389 .. -0.0023391  -0.0099611 .. -0.0044979
err_count_cm55     0                          0                         0                         1
tres_ns_cm55       0.9108                     0.8194                    1.0836                    0.7277
kick_mv_cm55       86.561                     127.8                     97.231                    117.75
kick_diff_mv_cm55  8.7823                     7.3468                    5.5389                    9.9611
err_count_cm95     4                          0                         4                         2
kick_mv_cm95       194.76                     240.28                    200.8                     235.83
kick_diff_mv_cm95  3.9065                     3.448                     2.3391                    4.4979
err_count          4                          0                         4                         3
tres_ns_cm95       none                       0.7651                    none                      0.6719
=================  =========================  ========================  ========================  ========================

Failed at ss_cold_hv: Error: RHS "(max(tc_up - 850.5n, tc_dn - 1600.5n)) * 1e9" invalid.
Failed at ss_hot_bcs: Error: RHS "(max(tc_up - 850.5n, tc_dn - 1600.5n)) * 1e9" invalid.

clock_driver
------------

===============  ==========  ===========  ==========  ===========
Figure           ss_cold_hv  ff_hot_lv    ss_hot_bcs  ff_cold_wcs
===============  ==========  ===========  ==========  ===========
status           pass        pass         pass        pass
dab              2.4164e-09  3.5311e-09   4.5282e-09  1.9366e-09
dba              2.7726e-09  4.2387e-09   5.0913e-09  2.5487e-09
dead_ns          2.4164      3.5311       4.5282      1.9366
dead_max_ns      2.7726      4.2387       5.0912      2.5487
hfirst           2.9849e-09  4.281e-09    5.7128e-09  2.3316e-09
hold_first_ns    2.9849      4.281        5.7128      2.3316
hlast            5.8994e-09  8.7517e-09   1.0707e-08  5.3122e-09
hold_after_ns    5.8994      8.7517       10.707      5.3122
hab              5.4013e-09  7.812e-09    1.0241e-08  4.2682e-09
hba              5.8253e-09  8.6311e-09   1.0637e-08  5.2392e-09
hold_lead_ns     5.4013      7.812        10.241      4.2682
hcal             1.32        1.08         1.08        1.32
hold_closed_cal  1           0.99999      1           1
ci4off           3.0102e-07  3.0099e-07   3.0128e-07  3.0085e-07
ci1on            3.0357e-07  3.0487e-07   3.0593e-07  3.0319e-07
cal_bbm_ns       2.55        3.8807       4.6501      2.3385
ci_rise          1.5326e-10  1.7696e-10   2.3687e-10  1.178e-10
ci_rise_ns       0.15326     0.17696      0.23687     0.1178
skew_open        1.9701e-12  -5.0871e-12  1.2109e-11  -2.1237e-14
skew_close       1.4475e-11  3.3975e-11   2.991e-11   1.7737e-11
hold_skew_ps     14.475      33.975       29.91       17.737
hd_fall          1.9453e-10  2.3799e-10   3.2101e-10  1.5379e-10
hd_fall_ns       0.19453     0.23799      0.32101     0.15379
===============  ==========  ===========  ==========  ===========

chopper_fb
----------

=============  ==========  =========  ==========  ===========
Figure         ss_cold_hv  ff_hot_lv  ss_hot_bcs  ff_cold_wcs
=============  ==========  =========  ==========  ===========
status         pass        pass       pass        pass
ron_max        2512.3      1214.6     4374.8      840.64
ron_at         0.058       0.088      0.036       0.122
ron_kohm_max   2.5123      1.2146     4.3748      0.84064
tau_ns         1.2562      0.6073     2.1874      0.42032
ron_offset_mv  58          88         36          122
=============  ==========  =========  ==========  ===========

out_hold
--------

==================  ==========  ==========  ==========  ===========
Figure              ss_cold_hv  ff_hot_lv   ss_hot_bcs  ff_cold_wcs
==================  ==========  ==========  ==========  ===========
status              pass        pass        pass        pass
ron_ohm_max         220.3       115.27      380.52      80.34
pole_mhz            361.23      690.38      209.13      990.51
vd0                 0.5         0.5         0.5         0.5
vd1                 0.49995     0.49966     0.49988     0.49972
vc0                 0.66        0.54        0.54        0.66
vc1                 0.66028     0.54033     0.54027     0.66033
vd2                 0.49994     0.49941     0.49974     0.49964
vd3                 0.5         0.5         0.5         0.5
qo2                 3.0712e-17  1.718e-15   7.9895e-16  1.0338e-15
vdl0                0.5         0.5         0.5         0.5
vdl1                0.49989     0.49968     0.49981     0.49987
vde0                0.5         0.5         0.5         0.5
vde1                0.50084     0.5002      0.50024     0.50096
thd                 1.0018e-07  1.0019e-07  1.0024e-07  1.0015e-07
thdb                1.0017e-07  1.0018e-07  1.0023e-07  1.0015e-07
hd90                1.0014e-07  1.0014e-07  1.0018e-07  1.0012e-07
hd10                1.0023e-07  1.0025e-07  1.0033e-07  1.0019e-07
tdn                 1.0023e-07  1.0023e-07  1.0032e-07  1.0018e-07
tdp                 1.0022e-07  1.0022e-07  1.003e-07   1.0017e-07
injection_open_mv   -0.053      -0.3388     -0.1163     -0.2765
injection_open_fc   -0.106      -0.6776     -0.2326     -0.553
injection_close_mv  -0.043544   0.27112     0.14028     0.16161
injection_close_fc  -0.087088   0.54223     0.28055     0.32323
injection_fc        0.106       0.6776      0.28055     0.553
injection_mv        0.053       0.3388      0.14028     0.2765
injection_cm_mv     0.2812      0.3264      0.269       0.3318
injection_skew_mv   0.8408      0.3225      0.2361      0.9565
hd_fall_ns          0.0895      0.1127      0.1448      0.0733
hdb_skew_ps         -9.5        -5.5        -11.3       -4.8
dummy_delay_ps      47.4        46.3        78.6        31.3
==================  ==========  ==========  ==========  ===========

power_switch
------------

======================  ==========  ==========  ==========  ===========
Figure                  ss_cold_hv  ff_hot_lv   ss_hot_bcs  ff_cold_wcs
======================  ==========  ==========  ==========  ===========
status                  FAILED      pass        pass        pass
idd_off                 6.2094e-10  1.141e-07   1.23e-08    2.9807e-09
ihdr_off                2.251e-12   6.4692e-08  5.7976e-09  9.3867e-11
t_en_rise               3.001e-06   3.001e-06   3.001e-06   3.001e-06
t_late_rise             3.0688e-06  3.0814e-06  3.1035e-06  3.0583e-06
t_en_fall               5.001e-06   5.001e-06   5.001e-06   5.001e-06
t_late_fall             5.0017e-06  5.0016e-06  5.002e-06   5.0015e-06
vsw_at_late             1.3095      1.0312      1.0363      1.3069
vsw_at_fall             1.3201      1.08        1.0802      1.3201
t_en_rewake             5.501e-06   5.501e-06   5.501e-06   5.501e-06
vdd_on                  1.32        1.08        1.08        1.32
vsw_min                 1.3025      1.0583      1.0608      1.3005
vsw_avg                 1.3192      1.0787      1.0787      1.3192
iload                   1.5605e-05  1.6701e-05  1.3974e-05  1.6935e-05
inrush                  0.0037381   0.001782    0.0014522   0.0042931
pins_off1               1.8991e-06  7.5769e-06  3.1226e-06  1.881e-06
pins_off2               1.0034e-06  5.4808e-06  2.2417e-06  1.0229e-06
late_off                0.019218    0.010242    0.013164    0.01397
t_r10                   3.3862e-06  3.3861e-06  3.3865e-06  3.386e-06
t_r90                   3.3869e-06  3.3868e-06  3.3876e-06  3.3864e-06
t_f90                   3.5112e-06  3.5111e-06  3.5115e-06  3.5109e-06
t_f10                   3.5115e-06  3.5115e-06  3.5121e-06  3.5112e-06
drop_mv                 17.548      21.733      19.158      19.509
drop_avg_mv             0.816       1.288       1.273       0.843
idd_off_ua              0.00062094  0.1141      0.0123      0.0029807
ihdr_off_ua             2.251e-06   0.064692    0.0057976   9.3867e-05
iaon_off_ua             0.00061869  0.049411    0.006502    0.0028869
en_late_delay_ns        67.774      80.406      102.5       57.254
vdd_sw_at_en_late       0.99201     0.95485     0.95953     0.99008
en_late_fall_ns         0.704       0.613       0.989       0.514
vdd_sw_at_en_late_fall  1.0001      0.99999     1.0002      1.0001
en_late_off_mv          19.218      10.242      13.165      13.97
pins_low_mv             0.0018991   0.0075769   0.0031226   0.001881
pin_rise_ns             0.698       0.676       1.096       0.466
pin_fall_ns             0.346       0.398       0.592       0.247
idd_on_ua               15.605      16.701      13.974      16.936
inrush_ma               3.7381      1.782       1.4522      4.2931
t_late_rewake           none        5.52e-06    5.5282e-06  5.5344e-06
en_late_rewake_ns       none        18.939      27.14       33.366
======================  ==========  ==========  ==========  ===========

Failed at ss_cold_hv: doAnalyses: TRAN:  Timestep too small; time = 5.53728e-06, timestep = 6.25e-22: trouble with node "en".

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
off_sum_v           1.4339e-07   0.00010193  2.9719e-06  1.7183e-06
c0                  1.32         1.08        1.08        1.32
c1                  5.7018e-09   1.1217e-05  3.166e-07   1.1555e-07
c2                  1.32         1.08        1.08        1.32
c3                  5.7018e-09   1.1217e-05  3.166e-07   1.1555e-07
c4                  1.32         1.08        1.08        1.32
c5                  5.7018e-09   1.1217e-05  3.166e-07   1.1555e-07
sar_code            21           21          21          21
code_error          -1.7256e-08  0.00034713  9.0834e-06  2.2098e-06
dead_ab             2.4046e-09   3.5207e-09  4.4901e-09  1.932e-09
dead_ba             2.7829e-09   4.2136e-09  5.0872e-09  2.539e-09
dead_ns             2.4046       3.5207      4.4901      1.932
chop_period         2e-06        2e-06       2e-06       2e-06
chop_khz            500          500         500         500
ci_rise             1.3887e-10   1.4364e-10  2.1684e-10  9.9403e-11
ci_rise_ns          0.13887      0.14364     0.21685     0.099403
blank_first         2.4999e-07   2.4997e-07  2.4998e-07  2.4999e-07
blank_ns            249.99       249.97      249.98      249.99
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

==============  ==========  ==========  ==========  ===========
Figure          ss_cold_hv  ff_hot_lv   ss_hot_bcs  ff_cold_wcs
==============  ==========  ==========  ==========  ===========
status          pass        pass        pass        pass
ron_ohm         440.33      230.57      759.78      160.75
ron_spread_pct  4.4409e-14  1.0014e-11  8.2823e-12  1.3922e-11
tau_ns          4.9033      2.8057      8.0978      2.1075
==============  ==========  ==========  ==========  ===========
