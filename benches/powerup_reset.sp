cupchop powerup_reset bench: the controller's flip-flops forced into harmful states, then reset
* The circuit of the power-up bench (benches/powerup_circuit.spice) run until 60 ns after en_late
* rises. Bench resistors hold the step counter at READY_AT (186) and the reset synchroniser at 11
* while vdd_sw comes up, and let go 24 ns before en_late rises at tt. reset_cleared = 1 when all
* ten flip-flops read 0 just before en_late rises, so the controller leaves reset from its reset
* state; forced_ok = 1 when the states were held as planned and let go before en_late.
* The whole power-up wake (benches/powerup.sp) does not run to ready (doc/failures.rst).
.param vcm=0.6
.param vin=25m
.csparam half={vdd/2}
* power switch, controller, core and forcing resistors
.include benches/powerup_circuit.spice
* supplies, clock, en and force, with en raised after the ramp
.include benches/powerup_late_en.spice
* At reltol 1e-3 the run with the resized G1 stopped on 'timestep too small' 5 ns after en_late
* rose, on the reference node (doc/failures.rst, 'Stops on NaN'); at 1e-4 it runs through.
.option reltol=1e-4

.control
save v(en) v(en_late) v(force)
save v(xctrl.bit_cycle_0_) v(xctrl.bit_cycle_1_) v(xctrl.bit_cycle_2_) v(xctrl.step_3_)
save v(xctrl.step_4_) v(xctrl.step_5_) v(xctrl.step_6_) v(xctrl.step_7_)
save v(xctrl.release_sync_0_) v(xctrl.release_sync_1_)
tran 5n 2.15u 0 20n uic

* events
meas tran t_en when v(en)=$&half rise=1
meas tran t_late when v(en_late)=$&half rise=1
meas tran t_release when v(force)=0.5 fall=1

* forced states, 1 ns before force falls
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
let forced_ok = (step_forced eq 186) * sync_forced * (t_release lt t_late)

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

let release_before_late_ns = 1e9 * (t_late - t_release)
let late_after_en_ns = 1e9 * (t_late - t_en)
echo "step_forced = $&step_forced"
echo "release_before_late_ns = $&release_before_late_ns"
echo "late_after_en_ns = $&late_after_en_ns"
echo "forced_ok = $&forced_ok"
echo "reset_cleared = $&reset_cleared"
.endc
.end
