cupchop powerup_en_high bench: power-up with en tied high and the controller forced into harmful states
* The circuit of the power-up bench, with vdd, the reference's supply and the supply of the
* clock and en drivers ramped together from 0 V with no operating point. en comes from a kit
* buffer whose input is its own supply, so it is high throughout. Bench resistors hold the step
* counter at READY_AT (186) and the reset synchroniser at 11 until vdd_sw reaches 0.5 V, and
* then let go. Each row sets the ramp time (parameter ramp).
* The gate-level controller as transistors costs about 150 s of CPU a simulated us, so the record
* stops 0.6 us after the ramp, once the controller calibrates from its reset state. From that
* state the wake benches read ready against the end of calibration at every corner, and
* powerup_gates reads it from the same forced start at gate level.
.param vcm=0.6
.param vin=25m
.csparam half={vdd/2}
.csparam tstop={ramp+0.6u}
.csparam tmax={ramp/1000}
* Steps of at most 1 ns: with 2 ns the ss_cold and ff_hot runs stopped on a NaN as the forcing
* let go.

* power switch, controller, core and forcing resistors
.include benches/powerup_circuit.spice

* supplies
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vrefsup refsup 0 pwl(0 0 {ramp} {vdd})
vtb tbsup 0 pwl(0 0 {ramp} {vdd})

* en from a buffer tied to its own supply
xben en tbsup tbsup 0 sg13g2_buf_1

* 8 MHz clock with 1 ns edges into a buffer on the ramping supply
* The corners along each edge are breakpoints, so ngspice never crosses an edge in one step.
vclk clkin 0 pwl(0 0 0.25n {0.25*vdd} 0.5n {0.5*vdd} 0.75n {0.75*vdd} 1n {vdd} 1.5n {vdd}
+ 2.5n {vdd} 60.5n {vdd} 62.3n {vdd} 62.5n {vdd} 62.75n {0.75*vdd} 63n {0.5*vdd} 63.25n {0.25*vdd}
+ 63.5n 0 123n 0 124.8n 0 125n 0) r=0
xbclk clk clkin tbsup 0 sg13g2_buf_2

* forced states while the rail comes up
* armed charges at 20 mV/ns once vdd_sw first passes 0.5 V and then stays, so force falls once,
* over about 10 ns, and does not come back as the rail settles.
barm 0 armed i=20u*0.5*(1+tanh((v(vdd_sw)-0.5)/0.005))*0.5*(1-tanh((v(armed)-1)/0.01))
carm armed 0 1p
bforce force 0 v=0.5-0.5*tanh((v(armed)-0.5)/0.03)

.control
save v(vdd) v(vdd_sw) v(en) v(en_late) v(cal) v(ready) v(force)
save v(xctrl.bit_cycle_0_) v(xctrl.bit_cycle_1_) v(xctrl.bit_cycle_2_) v(xctrl.step_3_)
save v(xctrl.step_4_) v(xctrl.step_5_) v(xctrl.step_6_) v(xctrl.step_7_)
save v(xctrl.release_sync_0_) v(xctrl.release_sync_1_)
save v(xctrl.x103.net5) v(xctrl.x104.net5) v(xctrl.x105.net5) v(xctrl.x106.net5)
save v(xctrl.x107.net5) v(xctrl.x108.net5) v(xctrl.x109.net5) v(xctrl.x110.net5)
save v(xctrl.x111.net5) v(xctrl.x112.net5)
tran 1n $&tstop 0 $&tmax uic

* en_late rises: it reaches 80 % of vdd once vdd is past 0.2 V
let late_x = v(en_late) - 0.8 * v(vdd)
meas tran t_vdd_low when v(vdd)=0.2 rise=1
meas tran t_late when late_x=0 rise=1 td=$&t_vdd_low
meas tran vdd_late find v(vdd) at=$&t_late
meas tran vsw_late find v(vdd_sw) at=$&t_late
meas tran t_release when v(force)=0.5 fall=1
let vdd_at_en_late = vdd_late
let vdd_sw_at_en_late = vsw_late / vdd_late

* forced storage nodes, 1 ns before force falls through half
* The nodes themselves are read, since below about 0.6 V at ss_cold the flip-flops' outputs sit
* near mid-rail whatever they store.
let t_probe = t_release - 1e-9
let level = 0.25
meas tran q0 find v(xctrl.x103.net5) at=$&t_probe
meas tran q1 find v(xctrl.x104.net5) at=$&t_probe
meas tran q2 find v(xctrl.x105.net5) at=$&t_probe
meas tran q3 find v(xctrl.x106.net5) at=$&t_probe
meas tran q4 find v(xctrl.x107.net5) at=$&t_probe
meas tran q5 find v(xctrl.x108.net5) at=$&t_probe
meas tran q6 find v(xctrl.x109.net5) at=$&t_probe
meas tran q7 find v(xctrl.x110.net5) at=$&t_probe
meas tran s0 find v(xctrl.x111.net5) at=$&t_probe
meas tran s1 find v(xctrl.x112.net5) at=$&t_probe
let step_low = (q0 gt level) + 2 * (q1 gt level) + 4 * (q2 gt level) + 8 * (q3 gt level)
let step_high = 16 * (q4 gt level) + 32 * (q5 gt level) + 64 * (q6 gt level) + 128 * (q7 gt level)
let step_forced = step_low + step_high
let sync_forced = (s0 gt level) * (s1 gt level)
let forced_ok = (step_forced eq 186) * sync_forced * (t_release lt t_late)

* states left as en_late rises
let t_check = t_late - 0.1e-9
let level = 0.5 * vdd_late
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
let left_step = (c0 gt level) + (c1 gt level) + (c2 gt level) + (c3 gt level) + (c4 gt level)
let left_rest = (c5 gt level) + (c6 gt level) + (c7 gt level) + (c8 gt level) + (c9 gt level)
let reset_cleared = (left_step + left_rest) eq 0

* ready and cal at the end of the record
let t_end = tstop - 1e-9
meas tran ready_max max v(ready) from=$&t_vdd_low to=$&t_end
meas tran cal_end find v(cal) at=$&t_end
let ready_early = ready_max gt half
let cal_started = cal_end gt half

echo "vdd_at_en_late = $&vdd_at_en_late"
echo "vdd_sw_at_en_late = $&vdd_sw_at_en_late"
echo "forced_ok = $&forced_ok"
echo "reset_cleared = $&reset_cleared"
echo "ready_early = $&ready_early"
echo "cal_started = $&cal_started"
.endc
.end
