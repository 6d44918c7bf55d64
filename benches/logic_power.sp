cupchop logic power bench: supply power of the gate-level controller while the choppers run
* The controller is its gate-level netlist on kit standard cells (scripts/synth_ctrl.sh) on its
* own supply. The whole-IP benches run it in d_cosim, which draws nothing, while its pin buffers
* are transistors there, so here the buffers sit on a second supply that is not read. The
* netlist has no clock tree and no wiring, which the routed block would add.
.csparam supply={vdd}
.csparam half={vdd/2}
.include benches/ctrl_gates.spice

* trtol 1, as the d_cosim benches get from XSPICE. At ngspice's default of 7 the mean current of
* the controller alone from 4 to 8 us read 4.7 % above a run at trtol 1 and reltol 1e-4, against
* 0.1 % below at this setting, and Newton ran off after clock edges far more often.
.option trtol=1

* supplies
vlogic vlogic 0 {vdd}
vpins vpins 0 {vdd}

* 8 MHz clock with 1 ns edges through 50 ohm
* The pulse of standby.sp, written as a repeating PWL whose corners along each edge, just before
* it and after the rising one are breakpoints, so ngspice never crosses an edge in one step. With
* the pulse it sometimes did, and Newton went to NaN within 4 us because the kit's PSP model has
* no voltage limiting.
vclk clksrc 0 pwl(0 0 0.25n {0.25*vdd} 0.5n {0.5*vdd} 0.75n {0.75*vdd} 1n {vdd} 1.5n {vdd}
+ 2.5n {vdd} 60.5n {vdd} 62.3n {vdd} 62.5n {vdd} 62.75n {0.75*vdd} 63n {0.5*vdd} 63.25n {0.25*vdd}
+ 63.5n 0 123n 0 124.8n 0 125n 0) r=0
rclk clksrc clk 50

* en rises while the clock is low
ven ensrc 0 pwl(0 0 0.2u 0 0.21u {vdd})
ren ensrc en 50

* comparator decisions
* The SAR reads cmp at 6.5, 7.5 ... 11.5 us and the comparator is idle after calibration, so the
* pattern only sets which trim flip-flops hold ones while the choppers run.
vcmp cmpsrc 0 pwl(0 0 6.2u 0 6.21u {vdd} 7.2u {vdd} 7.21u 0 8.2u 0 8.21u {vdd} 9.2u {vdd} 9.21u 0
+ 10.2u 0 10.21u {vdd} 11.2u {vdd} 11.21u 0)
rcmp cmpsrc cmp 50
xicmp cmp_b cmp vpins 0 sg13g2_buf_1

xlogic vlogic vpins 0 clk en cmp_b ready t0 t1 t2 t3 t4 t5 chop blank cal vg_rst o1_rst out_rst
+ bias_en cmp_clk ctrl_gates

.control
set failed = 0
save i(vlogic) v(en) v(ready) v(chop)
tran 2n 29.5u 0 20n

* events
let t_en = -1
let t_ready = -1
let t_start = -1
let t_stop = -1
meas tran t_en when v(en)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_start when v(chop)=$&half rise=1 td=$&t_ready
meas tran t_stop when v(chop)=$&half rise=3 td=$&t_ready
if t_en <= 0
  set failed = 1
end
if t_ready <= t_en
  set failed = 1
end
if t_start <= t_ready
  set failed = 1
end
if t_stop <= t_start
  set failed = 1
end

* mean current over two chopper periods after ready, and during the wake
let i_run = 1
let i_wake = 1
meas tran i_run avg i(vlogic) from=$&t_start to=$&t_stop
meas tran i_wake avg i(vlogic) from=$&t_en to=$&t_ready
if i_run >= 0
  set failed = 1
end
if i_wake >= 0
  set failed = 1
end

let logic_uw = -1e6 * supply * i_run
let logic_wake_uw = -1e6 * supply * i_wake
let ready_us = 1e6 * (t_ready - t_en)
if $failed = 0
  echo "ready_us = $&ready_us"
  echo "logic_wake_uw = $&logic_wake_uw"
  echo "logic_uw = $&logic_uw"
else
  echo "Error: a measure failed, so no logic power is printed"
end
.endc
.end
