cupchop powerup bench: wake with the controller's flip-flops started in harmful states
* Gate-level controller (scripts/synth_ctrl.sh) and core as transistors at the corner under test.
* The supply ramps from 0 V with en low and no operating point. While vdd_sw comes up after en
* rises, bench resistors hold the step counter at READY_AT (186) and the reset synchroniser at 11,
* and let go before en_late rises; en_late must then clear both, so ready waits for calibration.
* The forced states and their reset are read by benches/powerup_reset.sp, which stops 60 ns after
* en_late rises; this deck would read ready against calibration and the trim code, but stops on
* 'timestep too small' at the first clock edge after en_late (doc/failures.rst, 'Stops on NaN'),
* so no row reads it. rtl/tb/cupchop_ctrl_powerup_tb.sv reads the same forced start at gate level.
.param vcm=0.6
.param vin=25m
.csparam half={vdd/2}
* power switch, controller, core and forcing resistors
.include benches/powerup_circuit.spice
* supplies, clock, en and force, with en raised after the ramp
.include benches/powerup_late_en.spice

.control
save v(en) v(en_late) v(cal) v(ready) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 5n 33u 0 20n uic

* events
meas tran t_en when v(en)=$&half rise=1
meas tran t_late when v(en_late)=$&half rise=1
meas tran t_cal_up when v(cal)=$&half rise=1 td=$&t_late
meas tran t_cal_down when v(cal)=$&half fall=1 td=$&t_cal_up
meas tran t_ready when v(ready)=$&half rise=1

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

echo "ready_high_early = $&ready_high_early"
echo "ready_after_cal_us = $&ready_after_cal_us"
echo "ready_us = $&ready_us"
echo "trim_code = $&trim_code"
.endc
.end
