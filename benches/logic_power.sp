cupchop logic power bench: supply power of the gate-level controller while the choppers run
* The controller is its gate-level netlist on kit standard cells (scripts/synth_ctrl.sh) on its
* own supply. The whole-IP benches run it in d_cosim, which draws nothing, while its pin buffers
* are transistors there, so here the buffers sit on a second supply that is not read. The
* netlist has no clock tree and no wiring, which the routed block would add.
* The record does not walk the wake: bench switches load the registers with the state the wake
* reaches at step 176, ten cycles before ready, so the figure is the chopping power alone and the
* bench no longer reads the power of the wake itself.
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

* comparator low, as after calibration
vcmp cmpsrc 0 0
rcmp cmpsrc cmp 50
xicmp cmp_b cmp vpins 0 sg13g2_buf_1

xlogic vlogic vpins 0 clk en cmp_b ready t0 t1 t2 t3 t4 t5 chop blank cal vg_rst o1_rst out_rst
+ bias_en cmp_clk ctrl_gates

* forced start state
* The reset synchroniser lets go at the rising clock edge at 0.375 us. In the clock-low phase
* after it, each switch ties a flop's slave node (net5 of sg13g2_dfrbpq_1, which Q follows) to
* the wake's value at step 176: step 176, phase 7, trim 101010 and probe 0. The switches open
* 10 ns before the edge at 0.5 us; the slaves hold through their own feedback while the clock
* is low, and the masters have taken the next state by then. The other trim and probe flops
* already hold that value from reset; x92 and x98 store trim[5] and probe[5] inverted.
vhold hold 0 pwl(0 0 0.44u 0 0.441u 1 0.489u 1 0.49u 0)
.model force_sw sw vt=0.5 vh=0 ron=500 roff=1e12
sstep0 xlogic.xctrl.x103.net5 0 hold 0 force_sw
sstep1 xlogic.xctrl.x104.net5 0 hold 0 force_sw
sstep2 xlogic.xctrl.x105.net5 0 hold 0 force_sw
sstep3 xlogic.xctrl.x106.net5 0 hold 0 force_sw
sstep4 xlogic.xctrl.x107.net5 vlogic hold 0 force_sw
sstep5 xlogic.xctrl.x108.net5 vlogic hold 0 force_sw
sstep6 xlogic.xctrl.x109.net5 0 hold 0 force_sw
sstep7 xlogic.xctrl.x110.net5 vlogic hold 0 force_sw
sphase0 xlogic.xctrl.x99.net5 vlogic hold 0 force_sw
sphase1 xlogic.xctrl.x100.net5 vlogic hold 0 force_sw
sphase2 xlogic.xctrl.x101.net5 vlogic hold 0 force_sw
sphase3 xlogic.xctrl.x102.net5 0 hold 0 force_sw
strim1 xlogic.xctrl.x88.net5 vlogic hold 0 force_sw
strim3 xlogic.xctrl.x90.net5 vlogic hold 0 force_sw
sprobe5 xlogic.xctrl.x98.net5 vlogic hold 0 force_sw

.control
set failed = 0
save i(vlogic) v(ready) v(chop) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
save v(xlogic.xctrl.bit_cycle_0_) v(xlogic.xctrl.bit_cycle_1_) v(xlogic.xctrl.bit_cycle_2_)
save v(xlogic.xctrl.step_3_) v(xlogic.xctrl.step_4_) v(xlogic.xctrl.step_5_)
save v(xlogic.xctrl.step_6_) v(xlogic.xctrl.step_7_)
save v(xlogic.xctrl.phase_0_) v(xlogic.xctrl.phase_1_) v(xlogic.xctrl.phase_2_)
save v(xlogic.xctrl.phase_3_) v(xlogic.xctrl._abc_1147_auto_ff_cc_792_flip_bits_1131)
tran 2n 6.75u 0 20n

* state read back after the switches open
* A flop that lost its forced value shows here, before the edge at 0.5 us moves the count on.
let state = 0
let weight = 1
foreach node xlogic.xctrl.bit_cycle_0_ xlogic.xctrl.bit_cycle_1_ xlogic.xctrl.bit_cycle_2_
+ xlogic.xctrl.step_3_ xlogic.xctrl.step_4_ xlogic.xctrl.step_5_ xlogic.xctrl.step_6_
+ xlogic.xctrl.step_7_ xlogic.xctrl.phase_0_ xlogic.xctrl.phase_1_ xlogic.xctrl.phase_2_
+ xlogic.xctrl.phase_3_ t0 t1 t2 t3 t4 t5 xlogic.xctrl._abc_1147_auto_ff_cc_792_flip_bits_1131
  let level = -1
  meas tran level find v($node) at=0.495u
  if level < 0
    set failed = 1
  end
  let state = state + weight * (level gt half)
  let weight = 2 * weight
end
let step_read = state % 256
let phase_read = floor(state / 256) % 16
let trim_read = floor(state / 4096) % 64
let probe_read = 1 - floor(state / 262144)
if step_read <> 176
  set failed = 1
end
if phase_read <> 7
  set failed = 1
end
if trim_read <> 42
  set failed = 1
end
if probe_read <> 0
  set failed = 1
end

* events
* ready rises at the edge at 1.75 us and chop seven edges later, as at 23.75 and 24.625 us in the
* whole wake.
let t_ready = -1
let t_start = -1
let t_stop = -1
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_start when v(chop)=$&half rise=1 td=$&t_ready
meas tran t_stop when v(chop)=$&half rise=3 td=$&t_ready
if t_ready < 1.7u
  set failed = 1
end
if t_ready > 1.8u
  set failed = 1
end
let chop_lag = t_start - t_ready
if chop_lag < 0.85u
  set failed = 1
end
if chop_lag > 0.9u
  set failed = 1
end
if t_stop <= t_start
  set failed = 1
end

* mean current over two chopper periods after ready
let i_run = 1
meas tran i_run avg i(vlogic) from=$&t_start to=$&t_stop
if i_run >= 0
  set failed = 1
end

let logic_uw = -1e6 * supply * i_run
let ready_at_us = 1e6 * t_ready
if $failed = 0
  echo "ready_at_us = $&ready_at_us"
  echo "logic_uw = $&logic_uw"
else
  echo "Error: the forced state or a measure failed, so no logic power is printed"
end
.endc
.end
