cupchop powerup bench: wake with the controller's flip-flops started in harmful states
* Gate-level controller (scripts/synth_ctrl.sh) and core as transistors at the corner under test.
* The supply ramps from 0 V with en low and no operating point. While vdd_sw comes up after en
* rises, bench switches hold the step counter at READY_AT (234) and the reset synchroniser at 11,
* and let go before en_late rises; en_late must then clear both, so ready waits for calibration.
.param vcm=0.6
.param vin=25m
.csparam half={vdd/2}
.include circuits/core.spice
* no step over 4 ns while vdd_sw ramps (benches/gen_rail_steps.py)
.include benches/rail_steps_wake.spice
.include build/rtl/cupchop_ctrl_gates.spice

* supplies; the reference has its own bench supply
vdd vdd 0 pwl(0 0 1u {vdd})
vrefsup refsup 0 pwl(0 0 1u {vdd})
iiref refsup iref dc 5u

* +25 mV through 50 ohm a side
vsrcp srcp 0 {vcm+vin/2}
vsrcn srcn 0 {vcm-vin/2}
rsrcp srcp inp 50
rsrcn srcn inn 50

* 8 MHz clock as a sine through 50 ohm; the controller's own clock gate squares it
vclk clksrc 0 sin({vdd/2} {vdd/2} 8meg 0 0 -90)
rclk clksrc clk 50
ven ensrc 0 pwl(0 0 2u 0 2.001u {vdd})
ren ensrc en 50

* power switch and isolation
xpsw vdd 0 en vdd_sw en_late en_lateb ready_sw t0 t1 t2 t3 t4 t5 ready trim0 trim1 trim2 trim3
+ trim4 trim5 power_switch

* controller on the switched rail, reset by en_late
xctrl vdd_sw 0 clk en_late_b cmp bias_en_a cal_a vg_rst_a o1_rst_a out_rst_a cmp_clk_a chop_a blank_a
+ tr0_a tr1_a tr2_a tr3_a tr4_a tr5_a ready_a cupchop_ctrl

* pin and control buffers
xien en_late_b en_late vdd_sw 0 sg13g2_buf_1
xoready ready_sw ready_a vdd_sw 0 sg13g2_buf_2
xot0 t0 tr0_a vdd_sw 0 sg13g2_buf_2
xot1 t1 tr1_a vdd_sw 0 sg13g2_buf_2
xot2 t2 tr2_a vdd_sw 0 sg13g2_buf_2
xot3 t3 tr3_a vdd_sw 0 sg13g2_buf_2
xot4 t4 tr4_a vdd_sw 0 sg13g2_buf_2
xot5 t5 tr5_a vdd_sw 0 sg13g2_buf_2
xochop chop chop_a vdd_sw 0 sg13g2_buf_2
xoblank blank blank_a vdd_sw 0 sg13g2_buf_2
xocal cal cal_a vdd_sw 0 sg13g2_buf_2
xovgr vg_rst vg_rst_a vdd_sw 0 sg13g2_buf_2
xoo1r o1_rst o1_rst_a vdd_sw 0 sg13g2_buf_2
xoout out_rst out_rst_a vdd_sw 0 sg13g2_buf_2
xoben bias_en bias_en_a vdd_sw 0 sg13g2_buf_2
xocclk cmp_clk cmp_clk_a vdd_sw 0 sg13g2_buf_2

xcore vdd 0 vdd_sw en_late en_lateb inp inn outp outn iref chop blank cal vg_rst o1_rst out_rst
+ bias_en cmp_clk t0 t1 t2 t3 t4 t5 cmp core
cloadp outp 0 2p
cloadn outn 0 2p

* harmful start states
* Each switch ties a flop's slave storage node (net5 of sg13g2_dfrbpq_1, which Q follows) to
* vdd_sw or ground. They open at 2.065 us, about 13 ns before en_late rises at tt.
* step[2:0] is bit_cycle[2:0] in the netlist, since SAR_START is a multiple of 8.
vforce force 0 pwl(0 0 2u 0 2.001u 1 2.065u 1 2.066u 0)
.model force_sw sw vt=0.5 vh=0 ron=500 roff=1e12
sstep0 xctrl.x89.net5 0 force 0 force_sw
sstep1 xctrl.x90.net5 vdd_sw force 0 force_sw
sstep2 xctrl.x91.net5 0 force 0 force_sw
sstep3 xctrl.x92.net5 vdd_sw force 0 force_sw
sstep4 xctrl.x93.net5 0 force 0 force_sw
sstep5 xctrl.x94.net5 vdd_sw force 0 force_sw
sstep6 xctrl.x95.net5 vdd_sw force 0 force_sw
sstep7 xctrl.x96.net5 vdd_sw force 0 force_sw
ssync0 xctrl.x97.net5 vdd_sw force 0 force_sw
ssync1 xctrl.x98.net5 vdd_sw force 0 force_sw

.control
save v(en) v(en_late) v(force) v(cal) v(ready) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
save v(xctrl.bit_cycle_0_) v(xctrl.bit_cycle_1_) v(xctrl.bit_cycle_2_) v(xctrl.step_3_)
save v(xctrl.step_4_) v(xctrl.step_5_) v(xctrl.step_6_) v(xctrl.step_7_)
save v(xctrl.release_sync_0_) v(xctrl.release_sync_1_)
tran 5n 33u 0 20n uic

* events
meas tran t_en when v(en)=$&half rise=1
meas tran t_late when v(en_late)=$&half rise=1
meas tran t_release when v(force)=0.5 fall=1
meas tran t_cal_up when v(cal)=$&half rise=1 td=$&t_late
meas tran t_cal_down when v(cal)=$&half fall=1 td=$&t_cal_up
meas tran t_ready when v(ready)=$&half rise=1

* forced states, 1 ns before the switches open
let t_probe = t_release - 1e-9
meas tran q0 find v(xctrl.bit_cycle_0_) at=$&t_probe
meas tran q1 find v(xctrl.bit_cycle_1_) at=$&t_probe
meas tran q2 find v(xctrl.bit_cycle_2_) at=$&t_probe
meas tran q3 find v(xctrl.step_3_) at=$&t_probe
meas tran q4 find v(xctrl.step_4_) at=$&t_probe
meas tran q5 find v(xctrl.step_5_) at=$&t_probe
meas tran q6 find v(xctrl.step_6_) at=$&t_probe
meas tran q7 find v(xctrl.step_7_) at=$&t_probe
meas tran s0 find v(xctrl.release_sync_0_) at=$&t_probe
meas tran s1 find v(xctrl.release_sync_1_) at=$&t_probe
let step_low = (q0 gt half) + 2 * (q1 gt half) + 4 * (q2 gt half) + 8 * (q3 gt half)
let step_high = 16 * (q4 gt half) + 32 * (q5 gt half) + 64 * (q6 gt half) + 128 * (q7 gt half)
let step_forced = step_low + step_high
let sync_forced = (s0 gt half) * (s1 gt half)
let forced_ok = (step_forced eq 234) * sync_forced * (t_release lt t_late)

* states left as en_late rises
let t_check = t_late - 0.1e-9
meas tran c0 find v(xctrl.bit_cycle_0_) at=$&t_check
meas tran c1 find v(xctrl.bit_cycle_1_) at=$&t_check
meas tran c2 find v(xctrl.bit_cycle_2_) at=$&t_check
meas tran c3 find v(xctrl.step_3_) at=$&t_check
meas tran c4 find v(xctrl.step_4_) at=$&t_check
meas tran c5 find v(xctrl.step_5_) at=$&t_check
meas tran c6 find v(xctrl.step_6_) at=$&t_check
meas tran c7 find v(xctrl.step_7_) at=$&t_check
meas tran c8 find v(xctrl.release_sync_0_) at=$&t_check
meas tran c9 find v(xctrl.release_sync_1_) at=$&t_check
let left_step = (c0 gt half) + (c1 gt half) + (c2 gt half) + (c3 gt half) + (c4 gt half)
let left_rest = (c5 gt half) + (c6 gt half) + (c7 gt half) + (c8 gt half) + (c9 gt half)
let reset_cleared = (left_step + left_rest) eq 0

* ready against calibration
meas tran ready_early_max max v(ready) from=$&t_en to=$&t_cal_down
let ready_high_early = ready_early_max gt half
let ready_after_cal_us = 1e6 * (t_ready - t_cal_down)
let ready_us = 1e6 * (t_ready - t_en)

* trim code as ready rises
meas tran b0 find v(trim0) at=$&t_ready
meas tran b1 find v(trim1) at=$&t_ready
meas tran b2 find v(trim2) at=$&t_ready
meas tran b3 find v(trim3) at=$&t_ready
meas tran b4 find v(trim4) at=$&t_ready
meas tran b5 find v(trim5) at=$&t_ready
let trim_low = (b0 gt half) + 2 * (b1 gt half) + 4 * (b2 gt half)
let trim_code = trim_low + 8 * (b3 gt half) + 16 * (b4 gt half) + 32 * (b5 gt half)

let release_before_late_ns = 1e9 * (t_late - t_release)
echo "step_forced = $&step_forced"
echo "release_before_late_ns = $&release_before_late_ns"
echo "forced_ok = $&forced_ok"
echo "reset_cleared = $&reset_cleared"
echo "ready_high_early = $&ready_high_early"
echo "ready_after_cal_us = $&ready_after_cal_us"
echo "ready_us = $&ready_us"
echo "trim_code = $&trim_code"
.endc
.end
