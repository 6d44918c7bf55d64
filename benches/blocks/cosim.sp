cupchop calibration logic in d_cosim with the switch drivers

.model cupchop_ctrl_cosim d_cosim simulation="$ROOT/build/rtl/cupchop_cosim.so" delay=0.3n
.include "$ROOT/circuits/cupchop_logic.spice"

* The bench comparator is set so that the SAR must end exactly on code_expected.
.param code_expected=21
.param lsb=1m
.param t_end=32u

* The kit cells' operating point fails at ss, -20 C without a shunt conductance.
.option rshunt=1e12

vdd vdd 0 {vdd}

* clock and enable, 1 ns edges through a source resistance
vclk clk_s 0 pulse(0 {vdd} 50n 1n 1n 61.5n 125n)
rclk clk_s clk 100
ven en_s 0 pulse(0 {vdd} 1u 1n 1n 100u 200u)
ren en_s en 1k

xlogic vdd 0 clk en cmp ready t0 t1 t2 t3 t4 t5 chop blank cal vg_rst o1_rst out_rst
+ bias_en cmp_clk cupchop_logic
ven_lateb en_lateb 0 0
xdrv vdd 0 vdd en en_lateb chop blank cal vg_rst o1_rst out_rst bias_en cmp_clk t0 t1 t2 t3 t4 t5
+ ci1 ci1b ci2 ci2b ci3 ci3b ci4 ci4b cfa cfab cfb cfbb coa coab cob cobb hd hdb
+ vgr o1r o1rb outr outrb ben benb cclk dt0 dt1 dt2 dt3 dt4 dt5 dt0b dt1b dt2b dt3b dt4b dt5b
+ clock_driver

* switch gate loads
cl1 ci1 0 20f
cl2 ci1b 0 20f
cl3 ci2 0 20f
cl4 ci2b 0 20f
cl5 ci3 0 20f
cl6 ci3b 0 20f
cl7 ci4 0 20f
cl8 ci4b 0 20f
cl9 cfa 0 20f
cl10 cfab 0 20f
cl11 cfb 0 20f
cl12 cfbb 0 20f
cl13 coa 0 3f
cl14 coab 0 3f
cl15 cob 0 3f
cl16 cobb 0 3f
cl17 vgr 0 5f
cl18 hd 0 230f
cl38 hdb 0 200f
cl19 o1r 0 5f
cl20 o1rb 0 5f
cl21 outr 0 10f
cl22 outrb 0 10f
cl23 ben 0 10f
cl24 benb 0 10f
cl25 cclk 0 20f
cl26 dt0 0 5f
cl27 dt1 0 5f
cl28 dt2 0 5f
cl29 dt3 0 5f
cl30 dt4 0 5f
cl31 dt5 0 5f
cl32 dt0b 0 5f
cl33 dt1b 0 5f
cl34 dt2b 0 5f
cl35 dt3b 0 5f
cl36 dt4b 0 5f
cl37 dt5b 0 5f

* pin loads
cp0 ready 0 100f
cp1 t0 0 100f
cp2 t1 0 100f
cp3 t2 0 100f
cp4 t3 0 100f
cp5 t4 0 100f
cp6 t5 0 100f

* bench comparator: offset against the DAC code read from the trim drivers, latched on cclk
bdac dac 0 v = {lsb}*(v(dt0) + 2*v(dt1) + 4*v(dt2) + 8*v(dt3) + 16*v(dt4) + 32*v(dt5))/{vdd}
bdiff diff 0 v = {lsb*(code_expected + 0.5)} - v(dac)
acmpd [%v(diff) cclk] [ddiff dcclk] bench_cmp_in
aff ddiff dcclk NULL NULL dq NULL bench_cmp_ff
acmpo [dq] [cmp_s] bench_cmp_out
rcmp cmp_s cmp 1k
boff off_sum 0 v = v(ready) + v(chop) + v(blank) + v(cal) + v(vg_rst) + v(o1_rst) + v(out_rst)
+ + v(bias_en) + v(cmp_clk)
.model bench_cmp_in adc_bridge in_low=0 in_high=0 rise_delay=0.1n fall_delay=0.1n
.model bench_cmp_ff d_dff clk_delay=0.5n set_delay=0.5n reset_delay=0.5n ic=0
+ rise_delay=0.5n fall_delay=0.5n
.model bench_cmp_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=1n t_fall=1n

.tran 5n {t_end}

* wake timing
.meas tran t_en when v(en)={vdd/2} rise=1
.meas tran t_cal when v(cal)={vdd/2} fall=1
.meas tran t_ready when v(ready)={vdd/2} rise=1
.meas tran cal_end_us param='(t_cal - t_en)*1e6'
.meas tran ready_us param='(t_ready - t_en)*1e6'
.meas tran ready_after_cal_us param='(t_ready - t_cal)*1e6'

* disabled state, before en rises
.meas tran off0 find v(t0) at=0.9u
.meas tran off1 find v(t1) at=0.9u
.meas tran off2 find v(t2) at=0.9u
.meas tran off3 find v(t3) at=0.9u
.meas tran off4 find v(t4) at=0.9u
.meas tran off5 find v(t5) at=0.9u
.meas tran off_code param='off0/vdd + 2*off1/vdd + 4*off2/vdd + 8*off3/vdd + 16*off4/vdd + 32*off5/vdd'
.meas tran off_sum_v find v(off_sum) at=0.9u

* final code at the pins
.meas tran c0 find v(t0) at={t_end - 0.1u}
.meas tran c1 find v(t1) at={t_end - 0.1u}
.meas tran c2 find v(t2) at={t_end - 0.1u}
.meas tran c3 find v(t3) at={t_end - 0.1u}
.meas tran c4 find v(t4) at={t_end - 0.1u}
.meas tran c5 find v(t5) at={t_end - 0.1u}
.meas tran sar_code param='c0/vdd + 2*c1/vdd + 4*c2/vdd + 8*c3/vdd + 16*c4/vdd + 32*c5/vdd'
.meas tran code_error param='sar_code - code_expected'

* chopper edges after the release
.meas tran dead_ab trig v(cfa) val={vdd/2} fall=1 targ v(cfb) val={vdd/2} rise=1
.meas tran dead_ba trig v(cfb) val={vdd/2} fall=1 targ v(cfa) val={vdd/2} rise=1
.meas tran dead_ns param='min(dead_ab, dead_ba)*1e9'
.meas tran chop_period trig v(chop) val={vdd/2} rise=1 targ v(chop) val={vdd/2} rise=2
.meas tran chop_khz param='1e-3/chop_period'
.meas tran ci_rise trig v(ci3) val={0.1*vdd} rise=1 targ v(ci3) val={0.9*vdd} rise=1
.meas tran ci_rise_ns param='ci_rise*1e9'
.meas tran blank_first trig v(chop) val={vdd/2} rise=1 targ v(blank) val={vdd/2} fall=2
.meas tran blank_ns param='blank_first*1e9'

.end
