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

=================  =======================  ========================  ========================  ========================
Figure             ss_cold_hv               ff_hot_lv                 ss_hot_bcs                ff_cold_wcs
=================  =======================  ========================  ========================  ========================
status             pass                     pass                      pass                      pass
o1_cm_mv           984.92                   524.54                    531.43                    981.29
vsg_ref_mv         970                      530                       530                       970
idd_ota_ua         39.997                   41.008                    40.3                      40.689
idd_cmfb_ua        6.2212                   6.0532                    5.8268                    6.4401
gm_us              341.53                   218.71                    225                       337.98
gain_db            67.641                   56.572                    58.164                    66.888
ugf_light          4.3902e+08               2.9222e+08                2.8647e+08                4.4877e+08
ugf_light_mhz      439.02                   292.22                    286.47                    448.77
ugf_heavy          7.864e+07                5.2276e+07                5.2602e+07                7.8932e+07
ugf_mhz            78.64                    52.276                    52.602                    78.932
fcross             3.214e+06 .. 3.7528e+07  3.0779e+06 .. 3.3904e+07  2.8419e+06 .. 3.1369e+07  3.4189e+06 .. 3.9789e+07
phcross            -104.08 .. -91.157       -98.313 .. -90.073        -98.062 .. -89.066        -103.48 .. -91.163
pm_cmfb_deg        88.843                   89.927                    90.934                    88.837
fc_cmfb_mhz        3.214                    3.0779                    2.8419                    3.4189
pm_cmfb_light_deg  75.921                   81.687                    81.938                    76.515
fc_cmfb_light_mhz  37.528                   33.904                    31.369                    39.789
dac_step_uv        105.08                   203.67                    174.51                    111.87
dac_step_low_uv    103.22                   197                       164.44                    110.49
dac_range_up_mv    3.3621                   6.5152                    5.5733                    3.5811
dac_range_down_mv  -3.2589                  -6.3182                   -5.4089                   -3.4706
vos_code32_uv      -51.609                  -98.499                   -82.222                   -55.243
=================  =======================  ========================  ========================  ========================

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

===============  ===========  ==========  ==========  ===========
Figure           ss_cold_hv   ff_hot_lv   ss_hot_bcs  ff_cold_wcs
===============  ===========  ==========  ==========  ===========
status           pass         pass        pass        pass
dab              2.6256e-09   3.8514e-09  4.9236e-09  2.0971e-09
dba              2.4686e-09   3.7229e-09  4.5002e-09  2.2583e-09
dead_ns          2.4686       3.7229      4.5002      2.0971
dead_max_ns      2.6256       3.8514      4.9236      2.2583
hfirst           3.4162e-09   4.8255e-09  6.4681e-09  2.6556e-09
hold_first_ns    3.4162       4.8255      6.4681      2.6556
hlast            6.1286e-09   8.6883e-09  1.0902e-08  5.3766e-09
hold_after_ns    6.1286       8.6883      10.902      5.3766
hab              6.0418e-09   8.6769e-09  1.1392e-08  4.7527e-09
hba              5.225e-09    7.7046e-09  9.5053e-09  4.6907e-09
hold_lead_ns     5.2249       7.7046      9.5053      4.6907
hcal             1.32         1.08        1.08        1.32
hold_closed_cal  1            0.99998     1           1
ci4off           3.0102e-07   3.0099e-07  3.0129e-07  3.0085e-07
ci1on            3.0324e-07   3.0438e-07  3.0535e-07  3.029e-07
cal_bbm_ns       2.2233       3.385       4.0602      2.0435
ci_rise          1.538e-10    1.6722e-10  2.3639e-10  1.2048e-10
ci_rise_ns       0.1538       0.16722     0.23639     0.12048
skew_open        -1.9656e-12  -8.174e-12  5.0895e-12  -3.602e-12
skew_close       3.1038e-11   1.5204e-10  1.3462e-10  5.93e-11
hold_skew_ps     31.038       152.04      134.62      59.3
hd_fall          1.7143e-10   2.1065e-10  2.7912e-10  1.3499e-10
hd_fall_ns       0.17143      0.21065     0.27912     0.13499
hd_rise          1.279e-09    1.4388e-09  2.0513e-09  9.8455e-10
hd_rise_ns       1.279        1.4388      2.0513      0.98455
===============  ===========  ==========  ==========  ===========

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
status                  pass        pass        pass        pass
idd_off                 6.21e-10    1.141e-07   1.23e-08    2.9806e-09
ihdr_off                2.251e-12   6.4692e-08  5.7976e-09  9.3867e-11
t_en_rise               3.001e-06   3.001e-06   3.001e-06   3.001e-06
t_late_rise             3.0688e-06  3.0814e-06  3.1036e-06  3.0583e-06
t_en_fall               5.001e-06   5.001e-06   5.001e-06   5.001e-06
t_late_fall             5.0018e-06  5.0017e-06  5.0021e-06  5.0015e-06
vsw_at_late             1.3095      1.0313      1.0363      1.307
vsw_at_fall             1.3202      1.0801      1.0802      1.3201
t_en_rewake             5.501e-06   5.501e-06   5.501e-06   5.501e-06
t_late_rewake           5.5375e-06  5.52e-06    5.5282e-06  5.5344e-06
vdd_on                  1.32        1.08        1.08        1.32
vsw_min                 1.3026      1.0586      1.0607      1.301
vsw_avg                 1.3192      1.0787      1.0787      1.3192
iload                   1.5541e-05  1.6435e-05  1.3983e-05  1.6645e-05
inrush                  0.0037383   0.0017821   0.0014522   0.0042936
pins_off1               1.8991e-06  7.5769e-06  3.1226e-06  1.8811e-06
pins_off2               1.2896e-06  5.699e-06   2.4084e-06  1.4184e-06
late_off                0.019213    0.010242    0.013165    0.013966
t_r10                   3.3862e-06  3.3862e-06  3.3865e-06  3.386e-06
t_r90                   3.3869e-06  3.3869e-06  3.3876e-06  3.3865e-06
t_f90                   3.5112e-06  3.5112e-06  3.5115e-06  3.511e-06
t_f10                   3.5115e-06  3.5115e-06  3.5121e-06  3.5112e-06
drop_mv                 17.353      21.444      19.296      19.038
drop_avg_mv             0.807       1.259       1.269       0.82
idd_off_ua              0.000621    0.1141      0.0123      0.0029806
ihdr_off_ua             2.251e-06   0.064692    0.0057976   9.3867e-05
iaon_off_ua             0.00061875  0.049411    0.0065023   0.0028867
en_late_delay_ns        67.788      80.423      102.53      57.263
vdd_sw_at_en_late       0.99206     0.95493     0.9595      0.99014
en_late_fall_ns         0.766       0.68        1.051       0.522
vdd_sw_at_en_late_fall  1.0001      1.0001      1.0002      1.0001
en_late_rewake_ns       36.434      18.928      27.139      33.381
en_late_off_mv          19.213      10.242      13.165      13.966
pins_low_mv             0.0018991   0.0075769   0.0031226   0.0018811
pin_rise_ns             0.684       0.661       1.076       0.45
pin_fall_ns             0.335       0.384       0.564       0.239
idd_on_ua               15.541      16.435      13.983      16.645
inrush_ma               3.7383      1.7821      1.4522      4.2936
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
off_sum_v           1.6233e-07   0.00010213  2.9972e-06  1.8637e-06
c0                  1.32         1.08        1.08        1.32
c1                  5.7018e-09   1.1217e-05  3.166e-07   1.1555e-07
c2                  1.32         1.08        1.08        1.32
c3                  5.7018e-09   1.1217e-05  3.166e-07   1.1555e-07
c4                  1.32         1.08        1.08        1.32
c5                  5.7018e-09   1.1217e-05  3.166e-07   1.1555e-07
sar_code            21           21          21          21
code_error          -1.7255e-08  0.00034713  9.0834e-06  2.2098e-06
dead_ab             2.6279e-09   3.837e-09   4.8894e-09  2.1115e-09
dead_ba             2.4607e-09   3.7265e-09  4.49e-09    2.2492e-09
dead_ns             2.4607       3.7265      4.49        2.1115
chop_period         2e-06        2e-06       2e-06       2e-06
chop_khz            500          500         500         500
ci_rise             1.3893e-10   1.4341e-10  2.1706e-10  9.9333e-11
ci_rise_ns          0.13893      0.14341     0.21706     0.099333
blank_first         2.4999e-07   2.4997e-07  2.4998e-07  2.4998e-07
blank_ns            249.99       249.97      249.98      249.98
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

chopper_fb_ron
--------------

=======  ==========  =========  ==========  ===========
Figure   ss_cold_hv  ff_hot_lv  ss_hot_bcs  ff_cold_wcs
=======  ==========  =========  ==========  ===========
status   pass        pass       pass        pass
ron_ohm  2512.4      1214.2     4369.8      840.67
tau_ns   1.2562      0.6071     2.1849      0.42033
=======  ==========  =========  ==========  ===========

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

cmfb_gm
-------

=========  ==========  =========  ==========  ===========
Figure     ss_cold_hv  ff_hot_lv  ss_hot_bcs  ff_cold_wcs
=========  ==========  =========  ==========  ===========
status     pass        pass       pass        pass
vcmc_mv    840.97      788.64     682.95      943.48
source_ua  0.9525      1.0059     0.92464     1.0266
gm_cm_us   13.015      11.414     10.969      13.41
=========  ==========  =========  ==========  ===========

ota_o1_cap
----------

============  ==========  ==========  ==========  ===========
Figure        ss_cold_hv  ff_hot_lv   ss_hot_bcs  ff_cold_wcs
============  ==========  ==========  ==========  ===========
status        pass        pass        pass        pass
o1_offset_mv  0.00051609  0.00098499  0.00082221  0.00055243
o1_cm_mv      984.92      524.54      531.43      981.29
c_o1p_ff      14.667      17.886      19.362      14.277
c_o1n_ff      14.705      17.977      19.433      14.312
c_o1_ff       14.705      17.977      19.433      14.312
============  ==========  ==========  ==========  ===========
