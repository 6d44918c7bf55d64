cupchop power_switch block testbench

* The rail's turn-on at 1.32 V and -20 C stops on 'timestep too small' at the whole-IP runs'
* tolerance, so this bench sets its own.
.option reltol=1e-4

* The switched domain is a load of kit cells clocked at 8 MHz with a pulsed sink for the rest of
* the controller. Currents are read in a transient that starts from 0 V with no operating point.

* supply ramp, and en and clock through 50 ohm into their pads
vdd vdd 0 pwl(0 0 1u {vdd})
* Wake, sleep, and a second wake 500 ns later while vdd_sw is still up
ven ensrc 0 pwl(0 0 3u 0 3.002u {vdd} 5u {vdd} 5.002u 0 5.5u 0 5.502u {vdd})
ren ensrc en 50
cen en 0 0.5p
vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n 61.5n 125n)
rclk clksrc clk 50
cclk clk 0 0.5p

xps vdd 0 en vdd_sw en_late en_lateb ready_sw t0_sw t1_sw t2_sw t3_sw t4_sw t5_sw
+ ready trim0 trim1 trim2 trim3 trim4 trim5 power_switch

* enable loads: flip-flop resets, isolation and driver last stages
cel en_late 0 250f
celb en_lateb 0 300f

* pin loads
cready ready 0 50f
ctrim0 trim0 0 50f
ctrim1 trim1 0 50f
ctrim2 trim2 0 50f
ctrim3 trim3 0 50f
ctrim4 trim4 0 50f
ctrim5 trim5 0 50f

* switched-domain load: toggling flip-flops, switch drivers and pin buffers
xclkbuf clkl clk vdd_sw 0 sg13g2_buf_4
xff0 q0 clkl qb0 en_late vdd_sw 0 sg13g2_dfrbpq_1
xff1 q1 clkl qb1 en_late vdd_sw 0 sg13g2_dfrbpq_1
xff2 q2 clkl qb2 en_late vdd_sw 0 sg13g2_dfrbpq_1
xff3 q3 clkl qb3 en_late vdd_sw 0 sg13g2_dfrbpq_1
xff4 q4 clkl qb4 en_late vdd_sw 0 sg13g2_dfrbpq_1
xff5 q5 clkl qb5 en_late vdd_sw 0 sg13g2_dfrbpq_1
xff6 q6 clkl qb6 en_late vdd_sw 0 sg13g2_dfrbpq_1
xff7 q7 clkl qb7 en_late vdd_sw 0 sg13g2_dfrbpq_1
xfb0 qb0 q0 vdd_sw 0 sg13g2_inv_1
xfb1 qb1 q1 vdd_sw 0 sg13g2_inv_1
xfb2 qb2 q2 vdd_sw 0 sg13g2_inv_1
xfb3 qb3 q3 vdd_sw 0 sg13g2_inv_1
xfb4 qb4 q4 vdd_sw 0 sg13g2_inv_1
xfb5 qb5 q5 vdd_sw 0 sg13g2_inv_1
xfb6 qb6 q6 vdd_sw 0 sg13g2_inv_1
xfb7 qb7 q7 vdd_sw 0 sg13g2_inv_1

* Every driver switches on every rising clock edge, which is harsher than the chopper's
* 500 kHz but puts the drivers' charge on the same edge as the logic's.
xdrv0 d0 q0 vdd_sw 0 sg13g2_inv_2
xdrv1 d1 q0 vdd_sw 0 sg13g2_inv_2
xdrv2 d2 q0 vdd_sw 0 sg13g2_inv_2
xdrv3 d3 q0 vdd_sw 0 sg13g2_inv_2
xdrv4 d4 q0 vdd_sw 0 sg13g2_inv_2
xdrv5 d5 q0 vdd_sw 0 sg13g2_inv_2
xdrv6 d6 q0 vdd_sw 0 sg13g2_inv_2
xdrv7 d7 q0 vdd_sw 0 sg13g2_inv_2
xdrv8 d8 q0 vdd_sw 0 sg13g2_inv_2
xdrv9 d9 q0 vdd_sw 0 sg13g2_inv_2
xdrv10 d10 q0 vdd_sw 0 sg13g2_inv_2
xdrv11 d11 q0 vdd_sw 0 sg13g2_inv_2
xdrv12 d12 q0 vdd_sw 0 sg13g2_inv_2
xdrv13 d13 q0 vdd_sw 0 sg13g2_inv_2
xdrv14 d14 q0 vdd_sw 0 sg13g2_inv_2
xdrv15 d15 q0 vdd_sw 0 sg13g2_inv_2
cdrv0 d0 0 8f
cdrv1 d1 0 8f
cdrv2 d2 0 8f
cdrv3 d3 0 8f
cdrv4 d4 0 8f
cdrv5 d5 0 8f
cdrv6 d6 0 8f
cdrv7 d7 0 8f
cdrv8 d8 0 8f
cdrv9 d9 0 8f
cdrv10 d10 0 8f
cdrv11 d11 0 8f
cdrv12 d12 0 8f
cdrv13 d13 0 8f
cdrv14 d14 0 8f
cdrv15 d15 0 8f

xbready ready_sw q1 vdd_sw 0 sg13g2_buf_2
xbt0 t0_sw q2 vdd_sw 0 sg13g2_buf_2
xbt1 t1_sw q3 vdd_sw 0 sg13g2_buf_2
xbt2 t2_sw q4 vdd_sw 0 sg13g2_buf_2
xbt3 t3_sw q5 vdd_sw 0 sg13g2_buf_2
xbt4 t4_sw q6 vdd_sw 0 sg13g2_buf_2
xbt5 t5_sw q7 vdd_sw 0 sg13g2_buf_2

* rest of the controller, 1 pC in 1 ns on each rising clock edge while enabled
isink vdd_sw 0 pulse(0 1.5m 3.5101u 0.3n 0.3n 0.4n 125n 12)

.control
save v(vdd) v(en) v(vdd_sw) v(en_late) v(en_lateb) v(ready) v(trim0) v(trim1) v(trim2) v(trim3)
+ v(trim4) v(trim5) i(vdd) @n.xps.xhdr.nsg13_lv_pmos[ids]
* A 0.5 ns step limit: with 1 ns the ss_cold run stopped on a too small timestep at a clock edge.
tran 0.2n 5.8u 0 0.5n uic

* standby current, before the first enable
let idd = -i(vdd)
meas tran idd_off avg idd from=2u to=3u
meas tran ihdr_off avg @n.xps.xhdr.nsg13_lv_pmos[ids] from=2u to=3u
let idd_off_ua = idd_off * 1e6
let ihdr_off_ua = abs(ihdr_off) * 1e6
let iaon_off_ua = idd_off_ua - ihdr_off_ua

* en_late edges
let half = 0.5 * v(vdd)
let en_x = v(en) - half
let late_x = v(en_late) - half
meas tran t_en_rise when en_x=0 rise=1
meas tran t_late_rise when late_x=0 rise=1
meas tran t_en_fall when en_x=0 fall=1
meas tran t_late_fall when late_x=0 fall=1
meas tran vsw_at_late find v(vdd_sw) when late_x=0 rise=1
meas tran vsw_at_fall find v(vdd_sw) when late_x=0 fall=1
meas tran t_en_rewake when en_x=0 rise=2
meas tran t_late_rewake when late_x=0 rise=2
meas tran vdd_on avg v(vdd) from=3u to=5u
let en_late_delay_ns = (t_late_rise - t_en_rise) * 1e9
let vdd_sw_at_en_late = vsw_at_late / vdd_on
let en_late_fall_ns = (t_late_fall - t_en_fall) * 1e9
let vdd_sw_at_en_late_fall = vsw_at_fall / vdd_on
let en_late_rewake_ns = (t_late_rewake - t_en_rewake) * 1e9

* rail drop under load, from 300 ns after en_late until en falls
let t_run = t_late_rise + 300n
meas tran vsw_min min v(vdd_sw) from=t_run to=5u
meas tran vsw_avg avg v(vdd_sw) from=t_run to=5u
let drop_mv = (vdd_on - vsw_min) * 1e3
let drop_avg_mv = (vdd_on - vsw_avg) * 1e3
meas tran iload avg idd from=t_run to=5u
let idd_on_ua = iload * 1e6
meas tran inrush max idd from=3u to=t_run
let inrush_ma = inrush * 1e3

* isolated pins, disabled before the first enable and after en falls
let pins_max = max(max(max(v(ready), v(trim0)), max(v(trim1), v(trim2))), max(max(v(trim3), v(trim4)), v(trim5)))
meas tran pins_off1 max pins_max from=1u to=t_en_rise
meas tran pins_off2 max pins_max from=5.05u to=5.5u
meas tran late_off max v(en_late) from=0 to=t_en_rise
let pins_low_mv = max(pins_off1, pins_off2) * 1e3
let en_late_off_mv = late_off * 1e3

* pin edges into 50 fF while enabled
let lo = 0.1 * vdd_on
let hi = 0.9 * vdd_on
meas tran t_r10 when v(ready)=lo rise=2
meas tran t_r90 when v(ready)=hi rise=2
meas tran t_f90 when v(ready)=hi fall=2
meas tran t_f10 when v(ready)=lo fall=2
let pin_rise_ns = (t_r90 - t_r10) * 1e9
let pin_fall_ns = (t_f10 - t_f90) * 1e9

echo "drop_mv = $&drop_mv"
echo "drop_avg_mv = $&drop_avg_mv"
echo "idd_off_ua = $&idd_off_ua"
echo "ihdr_off_ua = $&ihdr_off_ua"
echo "iaon_off_ua = $&iaon_off_ua"
echo "en_late_delay_ns = $&en_late_delay_ns"
echo "vdd_sw_at_en_late = $&vdd_sw_at_en_late"
echo "en_late_fall_ns = $&en_late_fall_ns"
echo "vdd_sw_at_en_late_fall = $&vdd_sw_at_en_late_fall"
echo "en_late_rewake_ns = $&en_late_rewake_ns"
echo "en_late_off_mv = $&en_late_off_mv"
echo "pins_low_mv = $&pins_low_mv"
echo "pin_rise_ns = $&pin_rise_ns"
echo "pin_fall_ns = $&pin_fall_ns"
echo "idd_on_ua = $&idd_on_ua"
echo "inrush_ma = $&inrush_ma"
.endc
.end
